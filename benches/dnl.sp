Celbal DAC DNL into a 1.0 V load

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=0 vload=1.0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink


.control
set num_threads=1

* read the supply from the first operating point
let supply = vector(2)
op
let supply[0] = v(vdd)
destroy all

* Step every code in one run, so the run is one mismatch sample. Each point
* starts as 1 A, which no code can reach, so an operating point that fails
* leaves a mark instead of the previous code's current.
let current = vector(32)*0 + 1
let code = 0
while code < 32
  let rest = code
  let level4 = 0
  let level3 = 0
  let level2 = 0
  let level1 = 0
  let level0 = 0
  if rest >= 16
    let level4 = supply[0]
    let rest = rest - 16
  end
  if rest >= 8
    let level3 = supply[0]
    let rest = rest - 8
  end
  if rest >= 4
    let level2 = supply[0]
    let rest = rest - 4
  end
  if rest >= 2
    let level1 = supply[0]
    let rest = rest - 2
  end
  if rest >= 1
    let level0 = supply[0]
  end
  alter vd4 dc = $&level4
  alter vd3 dc = $&level3
  alter vd2 dc = $&level2
  alter vd1 dc = $&level1
  alter vd0 dc = $&level0
  op
  let current[code] = i(vload)
  destroy all
  let code = code + 1
end

* check every point
let failed = 0
let code = 0
while code < 32
  if current[code] > 0.5
    let failed = failed + 1
  end
  let code = code + 1
end

* take the endpoint LSB and the worst step
if failed > 0
  echo "$&failed operating points failed, so no figure"
else
  let lsb = (current[31] - current[0])/31
  let worst = 0
  let code = 1
  while code < 32
    let step = (current[code] - current[code - 1])/lsb - 1
    let dnl = abs(step)
    if dnl > worst
      let worst = dnl
    end
    let point_ua = current[code]*1e6
    echo "code $&code: $&point_ua uA, dnl $&step LSB"
    let code = code + 1
  end
  let lsb_ua = lsb*1e6
  echo "lsb $&lsb_ua uA"
  echo "dnl_worst_lsb = $&worst"
end
.endc

.end

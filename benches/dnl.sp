Celbal DAC DNL into a 1.0 V load

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=0 vload=1.0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink

* Gear, because trapezoidal integration rings from point to point in the long
* holds and leaves up to 3e-3 of error in the sampled current.
.option method=gear


.control
set num_threads=1

* Every point starts as 1 A, which no code can reach, so a point that fails
* leaves a mark instead of a current.
setplot const
let current = vector(32)*0 + 1
let supply = @vsupply[dc]

* Count through the codes in one transient, each bit a pulse train with 10 ns
* edges, so that every edge is a breakpoint. Each code is held 10 us, which
* settles the current well under 1e-5 of its value at every corner.
let hold = 10e-6
let edge = 10e-9
let delay = hold
let width = delay - edge
let period = 2*delay
alter @vd0[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
let delay = 2*delay
let width = delay - edge
let period = 2*delay
alter @vd1[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
let delay = 2*delay
let width = delay - edge
let period = 2*delay
alter @vd2[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
let delay = 2*delay
let width = delay - edge
let period = 2*delay
alter @vd3[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
let delay = 2*delay
let width = delay - edge
let period = 2*delay
alter @vd4[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
let span = 32*hold + edge
let largest = hold/5
save i(vload)
tran $&largest $&span 0 $&largest

* sample each code at the end of its hold, where a breakpoint leaves a point
let code = 0
while code < 32
  let at = (code + 1)*hold
  let hit = (time ge (at - 1e-12)) and (time le (at + 1e-12))
  let count = mean(hit)*length(hit)
  if count > 0.5
    let index = mean(hit*vector(length(hit)))*length(hit)/count
    let last = i(vload)[index]
    let before = i(vload)[index - 1]
    * a code still moving by 0.001 LSB over its last step is not taken
    if abs(last - before) < 8e-9
      let current[code] = last
    end
  end
  let code = code + 1
end
setplot const
destroy all

* take every code from its own operating point if the transient left one
let missing = 0
let code = 0
while code < 32
  if current[code] > 0.5
    let missing = missing + 1
  end
  let code = code + 1
end
if missing > 0
  echo "transient left $&missing codes, so every code is taken from its own operating point"
  let code = 0
  while code < 32
    let rest = code
    let bit = 0
    while bit < 5
      let level = supply*(rest - 2*floor(rest/2))
      alter vd$&bit dc = $&level
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    let current[code] = 1
    op
    let current[code] = i(vload)
    destroy all
    let code = code + 1
  end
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

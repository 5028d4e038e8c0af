Celbal DAC DNL into a 1.0 V load

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=0 vload=1.0

* feed the supply and the reference
Vsupply vdd 0 {vdd}
Iref iref 0 2u
Xbias vdd 0 iref vbp vcp vcasn iamp icmph icmpl celbal_bias

* load the comparator tails near their working voltage
Rcmph icmph 0 500k
Rcmpl icmpl 0 500k

* drive the code bits, enable and legs through 1k
Vd0 d0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Von ons 0 {vdd}
Vlegdn legdns 0 {vdd}
Vlegup legups 0 0
Rd0 d0s d0 1k
Rd1 d1s d1 1k
Rd2 d2s d2 1k
Rd3 d3s d3 1k
Rd4 d4s d4 1k
Ron ons on 1k
Rlegdn legdns legdn 1k
Rlegup legups legup 1k

* build the current path
Xdac vdd 0 vbp vcp d0 d1 d2 d3 d4 on dacout celbal_dac
Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink

* hold the bridge in the cathodic state, SWP_R and SWN_W on
Vmid mids 0 {vdd/2}
Vswpw swpws 0 {vdd}
Vswpr swprs 0 0
Vswnw swnws 0 {vdd}
Vswnr swnrs 0 0
Vswh swhs 0 0
Vpark parks 0 {vdd}
Rmid mids vmid 1k
Rswpw swpws swpw_b 1k
Rswpr swprs swpr_b 1k
Rswnw swnws swnw 1k
Rswnr swnrs swnr 1k
Rswh swhs swh 1k
Rpark parks park_b 1k
Xbridge vdd 0 vmid work ret snk swpw_b swpr_b swnw swnr swh park_b vhr celbal_bridge

* place the load, RET above WORK
Vload ret work {vload}

* start at the supply, where the bridge's floating well settles
.nodeset v(iref)={vdd-1} v(vhr)={vdd}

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
    let dnl = abs((current[code] - current[code - 1])/lsb - 1)
    if dnl > worst
      let worst = dnl
    end
    let code = code + 1
  end
  let lsb_ua = lsb*1e6
  echo "lsb $&lsb_ua uA"
  echo "dnl_worst_lsb = $&worst"
end
.endc

.end

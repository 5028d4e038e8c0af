Celbal sink loop stability by Tian's method

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=31 vload=1.0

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
Xsink vdd 0 vcasn iamp dacout snk legup legdn driven gate celbal_sink_loop

* break the loop at the amplifier output
* The probe follows Tian et al., "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001: a series voltage, then a shunt current
* into the driving side, in two AC runs.
Vprobe driven gate dc 0 ac 1
Iprobe 0 driven dc 0 ac 0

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

* inject a voltage
ac dec 20 1k 10g
let vdrive = v(driven)
let iprobe = i(vprobe)

* inject a current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 10g
let vdrive2 = v(driven)
let iprobe2 = i(vprobe)

* combine the runs into the loop gain
let vdrive1 = ac1.vdrive
let iprobe1 = ac1.iprobe
let loop = -1/(1 - 1/(2*(iprobe1*vdrive2 - vdrive1*iprobe2) + vdrive1 + iprobe2))
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let dc_gain = loop_db[0]
let dc_phase = loop_phase[0]
let margin = 180 + phase_at_unity
echo "loop gain $&dc_gain dB at $&dc_phase deg, unity at $&unity_hz Hz"
echo "phase_margin_deg = $&margin"
.endc

.end

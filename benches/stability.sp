Celbal sink loop stability by Tian's method

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=31 vload=1.0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn driven gate celbal_sink_loop

* break the loop at the amplifier output
* The probe follows Tian et al., "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001: a series voltage, then a shunt current
* into the driving side, in two AC runs.
Vprobe driven gate dc 0 ac 1
Iprobe 0 driven dc 0 ac 0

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

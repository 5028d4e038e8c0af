* Celbal power-up in either supply order with reset held

.include netlist/celbal_channel.sp

* order 0 ramps VDD first, order 1 ramps VDDL first
.param order=0
.param ramp=50u
.param vdd_start={100u+order*200u}
.param vddl_start={300u-order*200u}
.param clock=20u

* supplies ramped over 50 us each
Vdd vdd_src 0 PWL(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd})
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 PWL(0 0 {vddl_start} 0 {vddl_start+ramp} {vddl})
Rddl vddl_src vddl 0.5

* pins, channel and electrode; the reset follows the logic supply until release
.param code=31 idle=5 stim=0 balance=1 test=0 test_leg=0 release=415u rs=1000
.include benches/channel_drive.inc

.option method=gear
.ic v(mid)=0 v(ret)=0 v(work)=0

.control
set num_threads=1
* XSPICE drops trtol to 1 by default, which triples the run time for no gain in the residual
set xtrtol=7
save time i(vsense) i(vmid)
tran 100n 600u 0 1u uic
let charge = integ(i(vsense))
let charge_nc = vecmax(abs(charge)) * 1e9
let vmid_peak_ua = vecmax(abs(i(vmid))) * 1e6
echo "charge_nc = $&charge_nc"
echo "vmid_peak_ua = $&vmid_peak_ua"
.endc

.end

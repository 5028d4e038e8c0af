* Celbal power-up in either supply order with reset held

.include netlist/celbal_channel.sp

* order 0 ramps VDD first, order 1 ramps VDDL first
.param order=0
.param ramp=100u
.param vdd_start={100u+order*300u}
.param vddl_start={400u-order*300u}
.param clock=20u

* supplies ramped over 100 us each
Vdd vdd_src 0 PWL(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd})
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 PWL(0 0 {vddl_start} 0 {vddl_start+ramp} {vddl})
Rddl vddl_src vddl 0.5

* pins, channel and electrode; the reset follows the logic supply until release
.param code=31 idle=5 stim=0 balance=1 test=0 test_leg=0 release=615u rs=1000
.param ref_init=0 ref_start={vdd_start} ref_ramp={ramp}
.include benches/clock_drive.inc
.include benches/channel_drive.inc

* Gear at reltol 1e-4 with the step capped at 200 ns, because the supplies pass
* through the region where the logic barely works, and coarser settings stopped
* with a timestep too small during a supply ramp
.option method=gear reltol=1e-4
.ic v(mid)=0 v(ret)=0 v(work)=0

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present; the analog default of 7 runs about 1.5 times faster
set xtrtol=7
save time v(clk) i(vsense) i(vmid)
tran 100n 800u 0 200n uic
let charge = integ(i(vsense))
let charge_nc = vecmax(abs(charge)) * 1e9
* VMID current while RST_N holds every switch open, up to the release at 615 us
let imid = abs(i(vmid))
meas tran vmid_peak max imid from=0 to=615u
let vmid_peak_ua = vmid_peak * 1e6
echo "charge_nc = $&charge_nc"
echo "vmid_peak_ua = $&vmid_peak_ua"
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat clock
.endc

.end

* Celbal supply current, two 1 ms periods at code 31

.include netlist/celbal_channel.sp

.param clock=20u

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* pins, channel and electrode
.param code=31 idle=39 stim=1 balance=1 test=0 test_leg=0 release=15u
.param ref_init=1 ref_start=1n ref_ramp=1n rs=1000
.include benches/clock_drive.inc
.include benches/channel_drive.inc

* Gear at reltol 5e-4: coarser settings, trapezoidal integration or KLU stopped
* with a timestep too small at a phase edge at 5 kOhm once the device-stress
* cascodes were in
.option method=gear reltol=5e-4
.ic v(mid)={vdd/2} v(ret)={vdd/2} v(work)={vdd/2}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present; the analog default of 7 runs about 1.5 times faster
set xtrtol=7
save time v(clk) v(work) v(ret) i(vsense) i(vdd) i(vddl) v(x1.strobe) v(x1.swn_w) v(x1.swn_r)
tran 100n 2.11m 0 1u

* average the second period; IDLE 39 gives 1 ms periods, the first cathodic phase starts at 90 us
meas tran idd avg i(vdd) from=1.09m to=2.09m
meas tran iddl avg i(vddl) from=1.09m to=2.09m
let iabs = abs(i(vsense))
meas tran load avg iabs from=1.09m to=2.09m
let supply = (-idd - iddl - load) * 1e6
echo "supply_ua = $&supply"
let vdd_ua = -idd * 1e6
let vddl_ua = -iddl * 1e6
let load_ua = load * 1e6
echo "vdd_ua = $&vdd_ua"
echo "vddl_ua = $&vddl_ua"
echo "load_ua = $&load_ua"
let clock = v(clk)
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(x1.strobe)
let cathodic = v(x1.swn_w)
let anodic = v(x1.swn_r)
set wr_singlescale
set wr_vecnames
wrdata power.dat clock work ret ielec strobe cathodic anodic
.endc

.end

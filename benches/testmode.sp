* Celbal test mode, periods until the held leg trips a comparator

.include netlist/celbal_channel.sp

* test_leg 1 walks the residual up from just inside the lower threshold,
* test_leg 0 walks it down from just inside the upper one
.param test_leg=1 rs=1000
.param start={0.02*(1-2*test_leg)}
.param clock=20u

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* pins as the tester sets them, channel and electrode
.param code=31 idle=5 stim=1 balance=0 test=1 release=15u
.param ref_init=1 ref_start=1n ref_ramp=1n
.include benches/clock_drive.inc
.include benches/channel_drive.inc

* Gear at reltol 5e-4 with KLU, as in the loop bench
.option method=gear reltol=5e-4 klu
.ic v(mid)={vdd/2+start} v(ret)={vdd/2} v(work)={vdd/2+start}

.control
set num_threads=1
set xtrtol=7
save time v(clk) v(work) v(ret) i(vsense) v(x1.strobe) v(x1.swn_w) v(x1.swn_r) v(dec_hi) v(dec_lo) v(test_leg)
* four periods, the last decision 10 us after the fourth strobe at 1290 us
tran 100n 1.31m 0 10u
let clock = v(clk)
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(x1.strobe)
let cathodic = v(x1.swn_w)
let anodic = v(x1.swn_r)
let dec_hi = v(dec_hi)
let dec_lo = v(dec_lo)
let test_leg = v(test_leg)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat clock work ret ielec strobe cathodic anodic dec_hi dec_lo test_leg
.endc

.end

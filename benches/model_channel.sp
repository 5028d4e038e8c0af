* Model block run: whole channel over a few periods in one balance state

* The model bench supplies the cells and the parameters code, excess, rs,
* start, balance, test, test_leg and periods ahead of this deck.

.include benches/loop_drive.inc

* Gear at reltol 5e-4, as in the loop bench
.option method=gear reltol=5e-4
.csparam stop_time = {first_cathodic+13*clock+(periods-1)*period}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present; the analog default of 7 runs about 1.5 times faster
set xtrtol=7
save time v(clk) v(work) v(ret) i(vsense) v(x1.strobe) v(x1.swn_w) v(x1.swn_r)
tran 100n $&stop_time 0 2u
let clock = v(clk)
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(x1.strobe)
let cathodic = v(x1.swn_w)
let anodic = v(x1.swn_r)
set wr_singlescale
set wr_vecnames
wrdata channel.dat clock work ret ielec strobe cathodic anodic
.endc

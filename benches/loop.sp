* Celbal charge-balance loop, 15 periods at code 31

.include netlist/celbal_channel.sp

* code 31 and a 1% excess unless signoff sets them, with the restart case's
* residual left on Cdl before the first pulse in start
.param code=31 excess=1 rs=1000 start=0
.param balance=1 test=0 test_leg=0
.include benches/loop_drive.inc

* Gear at reltol 5e-4. Trapezoidal integration leaves the MOS models' internal
* source and bulk nodes ringing from step to step after a phase edge, which
* stops runs with a timestep too small and moves the residual by 0.03 mV.
* KLU, because Sparse takes ten times as long a factorisation at slow_cold as
* at tt, 40% of the run there
.option method=gear reltol=5e-4 klu

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present; the analog default of 7
* runs about 1.5 times faster. Looser values move the slow_cold residual a little
* further each period, 0.0004 mV at 12 and 0.0027 mV at 30.
set xtrtol=7
save time v(clk) v(work) v(ret) v(x1.vhr) i(vsense) v(x1.strobe) v(x1.swn_w) v(x1.swn_r)
+ @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide] @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
+ @n.x1.xbridge.xpark.nsg13_hv_nmos[ide] @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
+ v(x1.xtimer.ramp_a) v(x1.xtimer.ramp_b) v(x1.xtimer.threshold) v(clk_lost)
tran 100n 4.83m 0 10u
rusage all

* phase timer ramps against their threshold over the whole run; they are held
* at zero while the DAC is off
meas tran ramp_a_peak max v(x1.xtimer.ramp_a) from=0 to=4.83m
meas tran ramp_b_peak max v(x1.xtimer.ramp_b) from=0 to=4.83m
meas tran threshold_low min v(x1.xtimer.threshold) from=0 to=4.83m
let ramp_peak = ramp_a_peak
if ramp_b_peak > ramp_a_peak
  let ramp_peak = ramp_b_peak
end
let ramp_share = ramp_peak / threshold_low
echo "ramp_share = $&ramp_share"
let clk_lost_v = vecmax(v(clk_lost))
echo "clk_lost_v = $&clk_lost_v"

let well_forward_mv = vecmax(v(ret) - v(x1.vhr)) * 1e3
echo "well_forward_mv = $&well_forward_mv"
let clock = v(clk)
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(x1.strobe)
let cathodic = v(x1.swn_w)
let anodic = v(x1.swn_r)
let i_swpr = @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide]
let i_swpw = @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
let i_park = @n.x1.xbridge.xpark.nsg13_hv_nmos[ide]
let i_swh = @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
set wr_singlescale
set wr_vecnames
wrdata loop.dat clock work ret ielec strobe cathodic anodic i_swpr i_swpw i_park i_swh
.endc

.end

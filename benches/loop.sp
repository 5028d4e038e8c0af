* Celbal charge-balance loop, 15 periods at code 31

.include netlist/celbal_channel.sp

.param excess=1 rs=1000
* residual left on Cdl before the first pulse, for the restart case
.param start=0
.param unit_excess=2.48u
.param clock=20u
.param period={16*clock}
* the first cathodic phase starts on the fourth rising clock edge after reset
.param first_cathodic={4*clock+10u}
.param first_anodic={first_cathodic+6*clock}

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* pins, channel and electrode
.param code=31 idle=5 stim=1 balance=1 test=0 test_leg=0 release=15u
.param ref_init=1 ref_start=1n ref_ramp=1n
.include benches/channel_drive.inc

* 1% excess, cathodic from WORK or anodic from RET
* Each pulse starts 100 ns after its phase's clock edge: an edge of this source on
* the clock edge made ngspice reject a time point the co-simulated sequencer had
* already passed (design review DR13).
Iexc_c work 0 PULSE(0 {unit_excess*max(excess,0)} {first_cathodic+100n} 10n 10n {5*clock} {period})
Iexc_a ret 0 PULSE(0 {unit_excess*max(-excess,0)} {first_anodic+100n} 10n 10n {5*clock} {period})

* reltol 5e-4: at 1e-3 one run in five stopped with a timestep too small at a strobe edge
.option method=gear reltol=5e-4
.ic v(mid)={vdd/2+start} v(ret)={vdd/2} v(work)={vdd/2+start}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present; the analog default of 7 runs about 1.5 times faster
set xtrtol=7
save time v(work) v(ret) v(x1.vhr) i(vsense) v(x1.strobe) v(x1.swn_w) v(x1.swn_r)
+ @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide] @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
+ @n.x1.xbridge.xpark.nsg13_hv_nmos[ide] @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
tran 100n 4.83m 0 2u
let well_forward_mv = vecmax(v(ret) - v(x1.vhr)) * 1e3
echo "well_forward_mv = $&well_forward_mv"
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
wrdata loop.dat work ret ielec strobe cathodic anodic i_swpr i_swpw i_park i_swh
.endc

.end

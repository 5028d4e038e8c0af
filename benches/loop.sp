* Celbal charge-balance loop, 15 periods at code 31

.include netlist/celbal_channel.sp

.param excess=1 rs=1000
.param unit_excess=2.48u
.param clock=20u
.param period={16*clock}
* the first cathodic phase starts on the fourth rising clock edge after reset
.param first_cathodic={4*clock+10u}
.param first_anodic={first_cathodic+6*clock}

* supplies and references
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5
Iref iref 0 2u
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 100
Vthh vthh_src 0 {vdd/2+25m}
Rthh vthh_src vth_hi 1k
Vthl vthl_src 0 {vdd/2-25m}
Rthl vthl_src vth_lo 1k

* clock and reset
Vclk clk_src 0 PULSE(0 {vddl} 10u 5n 5n {clock/2-5n} {clock})
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 15u 0 15.005u {vddl})
Rrst rst_src rst_n 1k

* settings: stimulation on, balance on, code 31, idle 5
Vhigh high_src 0 {vddl}
Rstim high_src stim_en 1k
Rbal high_src bal_en 1k
Rcode0 high_src code0 1k
Rcode1 high_src code1 1k
Rcode2 high_src code2 1k
Rcode3 high_src code3 1k
Rcode4 high_src code4 1k
Ridle0 high_src idle0 1k
Ridle2 high_src idle2 1k
Rtest 0 test_en 1k
Rtleg 0 test_leg 1k
Ridle1 0 idle1 1k
Ridle3 0 idle3 1k
Ridle4 0 idle4 1k
Ridle5 0 idle5 1k

* channel
X1 vdd 0 vddl iref vmid vth_hi vth_lo work ret clk rst_n stim_en bal_en test_en test_leg
+ code0 code1 code2 code3 code4 idle0 idle1 idle2 idle3 idle4 idle5 dec_hi dec_lo celbal_channel

* electrode: Rs, then Cdl parallel to Rf
Vsense work welec 0
Rs welec mid {rs}
Cdl mid ret 47n
Rf mid ret 10meg

* 1% excess, cathodic from WORK or anodic from RET
Iexc_c work 0 PULSE(0 {unit_excess*max(excess,0)} {first_cathodic} 10n 10n {5*clock} {period})
Iexc_a ret 0 PULSE(0 {unit_excess*max(-excess,0)} {first_anodic} 10n 10n {5*clock} {period})

.option method=gear reltol=1e-4
.ic v(mid)={vdd/2} v(ret)={vdd/2} v(work)={vdd/2}

.control
set num_threads=1
save time v(work) v(ret) i(vsense) v(x1.strobe) v(x1.swn_w) v(x1.swn_r)
+ @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide] @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
+ @n.x1.xbridge.xpark.nsg13_hv_pmos[ide] @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
tran 100n 4.83m 0 200n
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(x1.strobe)
let cathodic = v(x1.swn_w)
let anodic = v(x1.swn_r)
let i_swpr = @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide]
let i_swpw = @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
let i_park = @n.x1.xbridge.xpark.nsg13_hv_pmos[ide]
let i_swh = @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
set wr_singlescale
set wr_vecnames
wrdata loop.dat work ret ielec strobe cathodic anodic i_swpr i_swpw i_park i_swh
.endc

.end

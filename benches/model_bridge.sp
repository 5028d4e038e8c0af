* Model block run: bridge and sink over a few periods, nominal legs, no excess

* The model bench supplies the cells and the parameters code, rs and periods
* ahead of this deck. The sequencer is replaced by bench levels at its timing,
* so the channel's own shifter wiring is not used here.

.param clock=20u
.param period={16*clock}
* the sequencer's outputs cross half VDDL about 6.9 ns after its clock edge
* starts (SWN_W and SWN_R in the loop bench at tt, 1 kOhm, +1%), and the edges
* below cross it half an edge in
.param delay=6.4n
.param edge=1n
.param first_cathodic={4*clock+10u+delay}
.param first_anodic={first_cathodic+6*clock}

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* references
Iref iref 0 2u
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 100
Vthh vthh_src 0 {vdd/2+25m}
Rthh vthh_src vth_hi 1k
Vthl vthl_src 0 {vdd/2-25m}
Rthl vthl_src vth_lo 1k

* cathodic phase: SWP_R and SWN_W
Vcathodic cathodic_src 0 PULSE(0 {vddl} {first_cathodic} {edge} {edge} {5*clock-edge} {period})
Rswpr cathodic_src swp_r 1k
Rswnw cathodic_src swn_w 1k

* anodic phase: SWP_W and SWN_R
Vanodic anodic_src 0 PULSE(0 {vddl} {first_anodic} {edge} {edge} {5*clock-edge} {period})
Rswpw anodic_src swp_w 1k
Rswnr anodic_src swn_r 1k

* park outside both phases, repeated every period
Vpark park_src 0 PWL(0 {vddl} {first_cathodic} {vddl} {first_cathodic+edge} 0
+ {first_cathodic+5*clock} 0 {first_cathodic+5*clock+edge} {vddl}
+ {first_anodic} {vddl} {first_anodic+edge} 0
+ {first_anodic+5*clock} 0 {first_anodic+5*clock+edge} {vddl} {period} {vddl}) r=0
Rpark park_src park 1k

* DAC on from the pre-run to the end of the anodic phase
Vdac_on dac_on_src 0 PULSE(0 {vddl} {first_cathodic-clock} {edge} {edge} {12*clock-edge} {period})
Rdac_on dac_on_src dac_on 1k

* hold switch off from the falling clock edge before the cathodic phase to the one after the anodic phase
Vswh swh_src 0 PULSE({vddl} 0 {first_cathodic-clock/2} {edge} {edge} {12*clock-edge} {period})
Rswh swh_src swh 1k

* strobe on the clock edge that ends the first idle period
Vstrobe strobe_src 0 PULSE(0 {vddl} {first_anodic+6*clock} {edge} {edge} {clock-edge} {period})
Rstrobe strobe_src strobe 1k

* code and nominal legs
Vd0 d0_src 0 {vddl*(floor(code/1)-2*floor(code/2))}
Vd1 d1_src 0 {vddl*(floor(code/2)-2*floor(code/4))}
Vd2 d2_src 0 {vddl*(floor(code/4)-2*floor(code/8))}
Vd3 d3_src 0 {vddl*(floor(code/8)-2*floor(code/16))}
Vd4 d4_src 0 {vddl*(floor(code/16)-2*floor(code/32))}
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k
Rd4 d4_src d4 1k
Vleg_up leg_up_src 0 0
Vleg_dn leg_dn_src 0 {vddl}
Rleg_up leg_up_src leg_up 1k
Rleg_dn leg_dn_src leg_dn 1k

* power-up guard
Xmonitor vddl vdd 0 safe ok celbal_vddl_monitor

* up shifters, SWP_R's on VHR
Xup_swpw swp_w vddl vdd 0 safe ok swpw_b celbal_level_up_b
Xup_swpr swp_r vddl vdd vhr 0 safe swpr_b celbal_level_hv
Xup_swnw swn_w vddl vdd 0 safe ok swnw_h celbal_level_up_sink
Xup_swnr swn_r vddl vdd 0 safe ok swnr_h celbal_level_up
Xup_swh swh vddl vdd 0 safe ok swh_h celbal_level_up
Xup_park park vddl vdd 0 safe ok park_b celbal_level_up_b
Xup_dac_on dac_on vddl vdd 0 safe ok dac_on_h celbal_level_up
Xup_d0 d0 vddl vdd 0 safe ok d0_h celbal_level_up
Xup_d1 d1 vddl vdd 0 safe ok d1_h celbal_level_up
Xup_d2 d2 vddl vdd 0 safe ok d2_h celbal_level_up
Xup_d3 d3 vddl vdd 0 safe ok d3_h celbal_level_up
Xup_d4 d4 vddl vdd 0 safe ok d4_h celbal_level_up
Xup_leg_up leg_up vddl vdd 0 safe ok leg_up_h celbal_level_up
Xup_leg_dn leg_dn vddl vdd 0 safe ok leg_dn_h celbal_level_up
Xup_strobe strobe vddl vdd 0 safe ok strobe_h celbal_level_up

* current path
Xbias vdd 0 iref vbp vcp vcasn iamp icmph icmpl celbal_bias
Xdac vdd 0 vbp vcp d0_h d1_h d2_h d3_h d4_h dac_on_h dac_out celbal_dac
Xsink vdd 0 vcasn iamp dac_out snk leg_up_h leg_dn_h celbal_sink

* bridge
Xbridge vdd 0 vmid work ret snk swpw_b swpr_b swnw_h swnr_h swh_h park_b vhr vddl celbal_bridge

* The comparators load WORK and the bias as in the channel; their decisions go nowhere.
Xcomp_hi vdd 0 icmph work vth_hi strobe_h comp_hi comp_hi_b celbal_comparator
Xcomp_lo vdd 0 icmpl vth_lo work strobe_h comp_lo comp_lo_b celbal_comparator
Xdown_hi comp_hi_b vddl 0 cmp_hi celbal_level_down
Xdown_lo comp_lo_b vddl 0 cmp_lo celbal_level_down

* estimated wire loads, as in the channel
Cwire_work work 0 0.5p
Cwire_ret ret 0 0.5p
Cwire_snk snk 0 0.1p
Cwire_dac dac_out 0 0.1p
Cwire_vbp vbp 0 0.1p
Cwire_vcp vcp 0 0.1p
Cwire_strobe strobe_h 0 0.05p

* electrode: Rs, then Cdl parallel to Rf, starting at VMID
Vsense work welec 0
Rs welec mid {rs}
Cdl mid ret 47n
Rf mid ret 10meg
.ic v(mid)={vdd/2} v(ret)={vdd/2} v(work)={vdd/2}

* Gear at reltol 5e-4, as in the loop bench
.option method=gear reltol=5e-4
.csparam stop_time = {first_cathodic+13*clock+(periods-1)*period}

.control
set num_threads=1
save time v(work) v(ret) i(vsense) v(strobe) v(swn_w) v(swn_r)
tran 100n $&stop_time 0 2u
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(strobe)
let cathodic = v(swn_w)
let anodic = v(swn_r)
set wr_singlescale
set wr_vecnames
wrdata bridge.dat work ret ielec strobe cathodic anodic
.endc

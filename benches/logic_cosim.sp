* Celbal sequencer in d_cosim, two periods at IDLE 5

.include netlist/celbal_logic.sp

Vddl vddl 0 {vddl}
Vss vss 0 0
Vhalf half 0 {vddl/2}

* clock, first rising edge at 10 us
Vclk clk_src 0 pulse(0 {vddl} 10u 2n 2n {10u-2n} 20u)
Rclk clk_src clk 1k

* reset released at 5 us
Vrst rst_src 0 pwl(0 0 5u 0 {5u+2n} {vddl})
Rrst rst_src rst_n 1k

* clock-lost reset low
Vlost lost_src 0 0
Rlost lost_src lost 1k

* run, balance on, test mode off
Vstim stim_src 0 {vddl}
Rstim stim_src stim_en 1k
Vbal bal_src 0 {vddl}
Rbal bal_src bal_en 1k
Vtest test_src 0 0
Rtest test_src test_en 1k
Vleg leg_src 0 0
Rleg leg_src test_leg 1k

* code 25, idle 5
Vhigh high 0 {vddl}
Vlow low 0 0
Rc0 high code0 1k
Rc1 low code1 1k
Rc2 low code2 1k
Rc3 high code3 1k
Rc4 high code4 1k
Ri0 high idle0 1k
Ri1 low idle1 1k
Ri2 high idle2 1k
Ri3 low idle3 1k
Ri4 low idle4 1k
Ri5 low idle5 1k

* comparators: LO fired at the first strobe, neither at the second
Vcmphi cmphi_src 0 0
Rcmphi cmphi_src cmp_hi 1k
Vcmplo cmplo_src 0 pwl(0 {vddl} 100u {vddl} {100u+2n} 0)
Rcmplo cmplo_src cmp_lo 1k

Xlogic vddl vss clk rst_n lost stim_en bal_en test_en test_leg
+ code0 code1 code2 code3 code4 idle0 idle1 idle2 idle3 idle4 idle5
+ cmp_hi cmp_lo dec_hi dec_lo swp_w swp_r swn_w swn_r swh park dac_on
+ d0 d1 d2 d3 d4 leg_up leg_dn strobe celbal_logic

* level shifter inputs
Cswp_w swp_w 0 5f
Cswp_r swp_r 0 5f
Cswn_w swn_w 0 5f
Cswn_r swn_r 0 5f
Cswh swh 0 5f
Cpark park 0 5f
Cdac_on dac_on 0 5f
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cleg_up leg_up 0 5f
Cleg_dn leg_dn 0 5f
Cstrobe strobe 0 5f
Cdec_hi dec_hi 0 5f
Cdec_lo dec_lo 0 5f

.control
set num_threads=1
save vddl half swp_w swp_r swh park d0 d1 d2 d3 d4 leg_up leg_dn strobe dec_lo
tran 20n 700u 0 100n

* outputs under reset
meas tran leg_dn_reset find v(leg_dn) at=2u
meas tran park_reset find v(park) at=2u
meas tran swh_reset find v(swh) at=2u

* phase edges
meas tran swh_open when v(swh)=v(half) fall=1
meas tran cath_on when v(swp_r)=v(half) rise=1
meas tran cath_off when v(swp_r)=v(half) fall=1
meas tran anod_on when v(swp_w)=v(half) rise=1
meas tran anod_off when v(swp_w)=v(half) fall=1
meas tran anod2_on when v(swp_w)=v(half) rise=2
meas tran anod2_off when v(swp_w)=v(half) fall=2
meas tran strobe_rise when v(strobe)=v(half) rise=2

* decisions and legs
meas tran dec_lo_first find v(dec_lo) at=100u
meas tran dec_lo_second find v(dec_lo) at=400u
meas tran leg_up_anod1 find v(leg_up) at=240u
meas tran leg_up_anod2 find v(leg_up) at=560u

* code in the cathodic phase
meas tran code0_v find v(d0) at=120u
meas tran code1_v find v(d1) at=120u
meas tran code2_v find v(d2) at=120u
meas tran code3_v find v(d3) at=120u
meas tran code4_v find v(d4) at=120u

let cathodic_us = (cath_off - cath_on)*1e6
let anodic_us = (anod_off - anod_on)*1e6
let anodic2_us = (anod2_off - anod2_on)*1e6
let period_us = (anod2_on - anod_on)*1e6
let strobe_after_anodic_us = (strobe_rise - anod_off)*1e6
let hold_open_before_cathodic_us = (cath_on - swh_open)*1e6
let code = (code0_v + 2*code1_v + 4*code2_v + 8*code3_v + 16*code4_v)/v(vddl)[0]
echo "cathodic_us = $&cathodic_us"
echo "anodic_us = $&anodic_us"
echo "anodic2_us = $&anodic2_us"
echo "period_us = $&period_us"
echo "strobe_after_anodic_us = $&strobe_after_anodic_us"
echo "hold_open_before_cathodic_us = $&hold_open_before_cathodic_us"
echo "code = $&code"
rusage time
.endc

.end

* Celbal channel bench drive

* The including deck drives CLK and RST_N, with clock_drive.inc where the
* clock runs throughout.

* references, from ref_init of their value ramped to the full value at ref_start
Iref iref 0 PWL(0 {ref_init*2u} {ref_start} {ref_init*2u} {ref_start+ref_ramp} 2u)
Vmid vmid_src 0 PWL(0 {ref_init*(vdd/2)} {ref_start} {ref_init*(vdd/2)} {ref_start+ref_ramp} {vdd/2})
Rmid vmid_src vmid 100
Vthh vthh_src 0 PWL(0 {ref_init*(vdd/2+25m)} {ref_start} {ref_init*(vdd/2+25m)} {ref_start+ref_ramp} {vdd/2+25m})
Rthh vthh_src vth_hi 1k
Vthl vthl_src 0 PWL(0 {ref_init*(vdd/2-25m)} {ref_start} {ref_init*(vdd/2-25m)} {ref_start+ref_ramp} {vdd/2-25m})
Rthl vthl_src vth_lo 1k

* settings from the deck's parameters
Vstim stim_src 0 {vddl*stim}
Rstim stim_src stim_en 1k
Vbal bal_src 0 {vddl*balance}
Rbal bal_src bal_en 1k
Vtest test_src 0 {vddl*test}
Rtest test_src test_en 1k
Vtleg tleg_src 0 {vddl*test_leg}
Rtleg tleg_src test_leg 1k
Vcode0 code0_src 0 {vddl*(floor(code/1)-2*floor(code/2))}
Rcode0 code0_src code0 1k
Vcode1 code1_src 0 {vddl*(floor(code/2)-2*floor(code/4))}
Rcode1 code1_src code1 1k
Vcode2 code2_src 0 {vddl*(floor(code/4)-2*floor(code/8))}
Rcode2 code2_src code2 1k
Vcode3 code3_src 0 {vddl*(floor(code/8)-2*floor(code/16))}
Rcode3 code3_src code3 1k
Vcode4 code4_src 0 {vddl*(floor(code/16)-2*floor(code/32))}
Rcode4 code4_src code4 1k
Vidle0 idle0_src 0 {vddl*(floor(idle/1)-2*floor(idle/2))}
Ridle0 idle0_src idle0 1k
Vidle1 idle1_src 0 {vddl*(floor(idle/2)-2*floor(idle/4))}
Ridle1 idle1_src idle1 1k
Vidle2 idle2_src 0 {vddl*(floor(idle/4)-2*floor(idle/8))}
Ridle2 idle2_src idle2 1k
Vidle3 idle3_src 0 {vddl*(floor(idle/8)-2*floor(idle/16))}
Ridle3 idle3_src idle3 1k
Vidle4 idle4_src 0 {vddl*(floor(idle/16)-2*floor(idle/32))}
Ridle4 idle4_src idle4 1k
Vidle5 idle5_src 0 {vddl*(floor(idle/32)-2*floor(idle/64))}
Ridle5 idle5_src idle5 1k

* channel
X1 vdd 0 vddl iref vmid vth_hi vth_lo work ret clk rst_n stim_en bal_en test_en test_leg
+ code0 code1 code2 code3 code4 idle0 idle1 idle2 idle3 idle4 idle5 dec_hi dec_lo clk_lost celbal_channel

* electrode: Rs, then Cdl parallel to Rf
Vsense work welec 0
Rs welec mid {rs}
Cdl mid ret 47n
Rf mid ret 10meg

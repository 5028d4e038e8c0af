* Celbal sequencer and its bridges

.include ../build/celbal_sequencer_gates.sp

.subckt celbal_logic VDDL VSS CLK RST_N LOST STIM_EN BAL_EN TEST_EN TEST_LEG
+ CODE0 CODE1 CODE2 CODE3 CODE4 IDLE0 IDLE1 IDLE2 IDLE3 IDLE4 IDLE5
+ CMP_HI CMP_LO DEC_HI DEC_LO SWP_W SWP_R SWN_W SWN_R SWH PARK DAC_ON
+ D0 D1 D2 D3 D4 LEG_UP LEG_DN STROBE

* inputs to digital, threshold at half VDDL
ain [CLK RST_N LOST STIM_EN BAL_EN TEST_EN TEST_LEG CODE0 CODE1 CODE2 CODE3 CODE4
+ IDLE0 IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 CMP_HI CMP_LO]
+ [clk_d rst_n_d lost_d stim_en_d bal_en_d test_en_d test_leg_d code0_d code1_d code2_d code3_d code4_d
+ idle0_d idle1_d idle2_d idle3_d idle4_d idle5_d cmp_hi_d cmp_lo_d] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* sequencer in XSPICE gates, written by make from the RTL
Xsequencer clk_d rst_n_d lost_d stim_en_d bal_en_d test_en_d test_leg_d code0_d code1_d code2_d code3_d code4_d
+ idle0_d idle1_d idle2_d idle3_d idle4_d idle5_d cmp_hi_d cmp_lo_d
+ dec_hi_d dec_lo_d swp_w_d swp_r_d swn_w_d swn_r_d swh_d park_d dac_on_d
+ d0_d d1_d d2_d d3_d d4_d leg_up_d leg_dn_d strobe_d celbal_sequencer

* complements for the output inverters, taken in the logic: dac_bridge ramps
* its output only from out_low up to out_high, and with the levels swapped
* (out_low at VDDL) it stepped each output in one time point, about 1.5 ps,
* which kicked the kit inverters' outputs 0.11 V below VSS
ainv_dec_hi dec_hi_d dec_hi_n logic_not
ainv_dec_lo dec_lo_d dec_lo_n logic_not
ainv_swp_w swp_w_d swp_w_n logic_not
ainv_swp_r swp_r_d swp_r_n logic_not
ainv_swn_w swn_w_d swn_w_n logic_not
ainv_swn_r swn_r_d swn_r_n logic_not
ainv_swh swh_d swh_n logic_not
ainv_park park_d park_n logic_not
ainv_dac_on dac_on_d dac_on_n logic_not
ainv_d0 d0_d d0_n logic_not
ainv_d1 d1_d d1_n logic_not
ainv_d2 d2_d d2_n logic_not
ainv_d3 d3_d d3_n logic_not
ainv_d4 d4_d d4_n logic_not
ainv_leg_up leg_up_d leg_up_n logic_not
ainv_leg_dn leg_dn_d leg_dn_n logic_not
ainv_strobe strobe_d strobe_n logic_not
.model logic_not d_inverter

* digital to VDDL levels, 100 ps edges
aout [dec_hi_n dec_lo_n swp_w_n swp_r_n swn_w_n swn_r_n swh_n park_n dac_on_n
+ d0_n d1_n d2_n d3_n d4_n leg_up_n leg_dn_n strobe_n]
+ [dec_hi_a dec_lo_a swp_w_a swp_r_a swn_w_a swn_r_a swh_a park_a dac_on_a
+ d0_a d1_a d2_a d3_a d4_a leg_up_a leg_dn_a strobe_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* output inverters, kit cells, as the sequencer's flops drive its pins
Xinv_dec_hi DEC_HI dec_hi_a VDDL VSS sg13g2_inv_1
Xinv_dec_lo DEC_LO dec_lo_a VDDL VSS sg13g2_inv_1
Xinv_swp_w SWP_W swp_w_a VDDL VSS sg13g2_inv_1
Xinv_swp_r SWP_R swp_r_a VDDL VSS sg13g2_inv_1
Xinv_swn_w SWN_W swn_w_a VDDL VSS sg13g2_inv_1
Xinv_swn_r SWN_R swn_r_a VDDL VSS sg13g2_inv_1
Xinv_swh SWH swh_a VDDL VSS sg13g2_inv_1
Xinv_park PARK park_a VDDL VSS sg13g2_inv_1
Xinv_dac_on DAC_ON dac_on_a VDDL VSS sg13g2_inv_1
Xinv_d0 D0 d0_a VDDL VSS sg13g2_inv_1
Xinv_d1 D1 d1_a VDDL VSS sg13g2_inv_1
Xinv_d2 D2 d2_a VDDL VSS sg13g2_inv_1
Xinv_d3 D3 d3_a VDDL VSS sg13g2_inv_1
Xinv_d4 D4 d4_a VDDL VSS sg13g2_inv_1
Xinv_leg_up LEG_UP leg_up_a VDDL VSS sg13g2_inv_1
Xinv_leg_dn LEG_DN leg_dn_a VDDL VSS sg13g2_inv_1
Xinv_strobe STROBE strobe_a VDDL VSS sg13g2_inv_1

.ends celbal_logic

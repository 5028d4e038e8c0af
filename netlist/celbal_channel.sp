* Celbal stimulator channel

.include celbal_bias.sp
.include celbal_dac.sp
.include celbal_sink.sp
.include celbal_bridge.sp
.include celbal_comparator.sp
.include celbal_level_latch.sp
.include celbal_level_up.sp
.include celbal_level_up_b.sp
.include celbal_level_up_sink.sp
.include celbal_level_hv.sp
.include celbal_level_down.sp
.include celbal_vddl_monitor.sp
.include celbal_phase_timer.sp
.include celbal_logic.sp

.subckt celbal_channel VDD VSS VDDL IREF VMID VTH_HI VTH_LO WORK RET
+ CLK RST_N STIM_EN BAL_EN TEST_EN TEST_LEG CODE0 CODE1 CODE2 CODE3 CODE4
+ IDLE0 IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 DEC_HI DEC_LO CLK_LOST

* sequencer
* held in reset while the phase timer reports a lost clock
Xlogic VDDL VSS CLK RST_N CLK_LOST STIM_EN BAL_EN TEST_EN TEST_LEG CODE0 CODE1 CODE2 CODE3 CODE4
+ IDLE0 IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 cmp_hi cmp_lo DEC_HI DEC_LO
+ swp_w swp_r swn_w swn_r swh park dac_on d0 d1 d2 d3 d4 leg_up leg_dn strobe celbal_logic

* power-up guard
Xmonitor VDDL VDD VSS safe ok celbal_vddl_monitor

* phase timer, armed while the DAC is on; a clock stopped for its trip time
* sets CLK_LOST, which holds the sequencer in reset until RST_N
Xtimer VDD VSS VDDL vbp vcp CLK dac_on_h RST_N CLK_LOST celbal_phase_timer

* up shifters
* SWP_R has its gate and well on VHR, so its shifter runs from VHR
Xup_swpw swp_w VDDL VDD VSS safe ok swpw_b celbal_level_up_b
Xup_swpr swp_r VDDL VDD vhr VSS safe swpr_b celbal_level_hv
Xup_swnw swn_w VDDL VDD VSS safe ok swnw_h celbal_level_up_sink
Xup_swnr swn_r VDDL VDD VSS safe ok swnr_h celbal_level_up
Xup_swh swh VDDL VDD VSS safe ok swh_h celbal_level_up
Xup_park park VDDL VDD VSS safe ok park_b celbal_level_up_b
Xup_dac_on dac_on VDDL VDD VSS safe ok dac_on_h celbal_level_up
Xup_d0 d0 VDDL VDD VSS safe ok d0_h celbal_level_up
Xup_d1 d1 VDDL VDD VSS safe ok d1_h celbal_level_up
Xup_d2 d2 VDDL VDD VSS safe ok d2_h celbal_level_up
Xup_d3 d3 VDDL VDD VSS safe ok d3_h celbal_level_up
Xup_d4 d4 VDDL VDD VSS safe ok d4_h celbal_level_up
Xup_leg_up leg_up VDDL VDD VSS safe ok leg_up_h celbal_level_up
Xup_leg_dn leg_dn VDDL VDD VSS safe ok leg_dn_h celbal_level_up
Xup_strobe strobe VDDL VDD VSS safe ok strobe_h celbal_level_up

* current path
Xbias VDD VSS IREF vbp vcp vcasn iamp icmph icmpl celbal_bias
Xdac VDD VSS vbp vcp d0_h d1_h d2_h d3_h d4_h dac_on_h dac_out celbal_dac
Xsink VDD VSS vcasn iamp dac_out snk leg_up_h leg_dn_h celbal_sink

* bridge
Xbridge VDD VSS VMID WORK RET snk swpw_b swpr_b swnw_h swnr_h swh_h park_b vhr VDDL celbal_bridge

* window comparator
Xcomp_hi VDD VSS icmph WORK VTH_HI strobe_h comp_hi comp_hi_b celbal_comparator
Xcomp_lo VDD VSS icmpl VTH_LO WORK strobe_h comp_lo comp_lo_b celbal_comparator

* down shifters take the complement, so CMP_HI follows the comparator
Xdown_hi comp_hi_b VDDL VSS cmp_hi celbal_level_down
Xdown_lo comp_lo_b VDDL VSS cmp_lo celbal_level_down

* estimated wire loads
* terminal nets run to the pads, about 1 mm of Metal2 with the pad and ESD
Cwire_work WORK VSS 0.5p
Cwire_ret RET VSS 0.5p
* sink output and DAC output cross the channel, about 300 um each
Cwire_snk snk VSS 0.1p
Cwire_dac dac_out VSS 0.1p
* bias lines to the DAC array and the comparators
Cwire_vbp vbp VSS 0.1p
Cwire_vcp vcp VSS 0.1p
Cwire_strobe strobe_h VSS 0.05p

.ends celbal_channel

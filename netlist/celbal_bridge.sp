* Celbal H-bridge

.subckt celbal_bridge VDD VSS VMID WORK RET SNK SWPW_B SWPR_B SWNW SWNR SWH PARK_B VHR VDDL

* supply switches
* WORK never rises above VDD, so SWP_W keeps its well on VDD
XSWPW WORK SWPW_B VDD VDD sg13_hv_pmos w=80u l=0.45u ng=8 m=1
* RET reaches VDD + 0.8 V in the anodic phase, so SWP_R sits in the VHR well.
* L 0.6u and W 60u trade 150 Ohm at slow_cold for a third of the reverse
* leakage when RET rides 0.3 V above VDD at fast_hot.
XSWPR RET SWPR_B VDD VHR sg13_hv_pmos w=60u l=0.6u ng=6 m=1

* sink switches
* 40 Ohm at 248 uA with the source at 1 V, slow_cold
XSWNW WORK SWNW SNK VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XSWNR swnr_drain SWNR SNK VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
* RET rides up to VDD + 0.8 V, so a cascode on VDD takes the excess off SWN_R's
* gate and holds SNK below VDD for the park follower and the sink. As wide as
* the switch, so the pair still passes 248 uA with RET at 1.8 V at slow_cold.
XSWNRC RET VDD swnr_drain VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1

* return hold
* carries only the Rf current, so small
XSWH swh_drain SWH VMID VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* cascode on VDD, as for SWN_R
XSWHC RET VDD swh_drain VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* park
* An nMOS follower holds SNK near VDD - 1.1 V, enough for the sink, and has no
* junction to forward-bias when SNK follows RET above VDD in the anodic phase.
* XPARKIP wide so that the park gate stays at VDD when SNK's rise couples into it
XPARKIP park PARK_B VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1
XPARKIN park PARK_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPARK VDD park SNK VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1

* well rail VHR, the higher of VDD and RET
* RET above VDD by more than a threshold takes the rail, wide so that VHR
* follows the anodic step of RET within a few hundred ns
XSELR VHR VDD RET VHR sg13_hv_pmos w=8u l=0.45u ng=1 m=1
* RET well below VDD gives the rail back to VDD
XSELV VHR RET VDD VHR sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* The clamp ties VHR to VDD outside the anodic phase, so the SWP_R shifter's
* switching charge never leaves the rail floating below VDD. Its gate is taken
* from the latch side of the hold cascodes, whose low level rests about 0.5 V
* above VB, because VHR can still be 0.4 V above VDD when the clamp closes.
XCLAMP VHR latch VDD VHR sg13_hv_pmos w=8u l=0.45u ng=1 m=1
* wide, its gate drive is only about 1.9 V

* clamp latch, VHR in the anodic phase and low otherwise
* It must release the clamp within a few ns of SWNR rising, before RET climbs
* past VDD, and draw little charge from VHR while it does.
XHOLDN1 hold_b_low SWNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* the kick of XHOLDN1's falling gate on its floating drain, under 0.05 V; tied
* to VDD rather than VSS, so that it does not hold the latch in the released
* state while VDD ramps
XCHOLD1 hold_b_low VDD cap_cmim w=6u l=6u
* The other side pulls down through a pMOS on SWNR, so that turning it off
* kicks its drain upwards, away from the cascode's gate at VDD. It stops a
* threshold above VSS, which still takes the latch down to the level that its
* leaker sets, about 0.5 V above VB (1.1 V at VDD 3.0 V, slow and cold, and
* 1.6 to 1.7 V at VDD 3.6 V), and to 0.1 to 0.2 V above that in the anodic phase.
XHOLDP3 VSS SWNR hold_low hold_low sg13_hv_pmos w=16u l=0.45u ng=1 m=1
* wide, its drive fades as its source nears a threshold above VSS; well on the
* source, because body effect from a well on VDD left the latch released at power-up

* nMOS cascodes on VDD and pMOS cascodes on VB, so that no oxide sees all of VHR
XHOLDNC1 hold_b VDD hold_b_low VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XHOLDNC2 hold VDD hold_low VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XHOLDPC1 hold_b VB latch_b latch_b sg13_hv_pmos w=6u l=0.45u ng=1 m=1
XHOLDPC2 hold VB latch latch sg13_hv_pmos w=6u l=0.45u ng=1 m=1

* loads, ratioed against the pull-downs at VDD 3.0 V, slow and cold
XHOLDP1 latch latch_b VHR VHR sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XHOLDP2 latch_b latch VHR VHR sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* power-up bias: LATCH_B follows the rail, so the clamp is on while VDD ramps
XCLB latch_b VHR cap_cmim w=5u l=5u

* cascode bias VB, three pMOS diodes below VDD
* VB must follow VDD, because VHR peaks a fixed 0.92 V above VDD after a
* stopped clock. Three diodes put VB 2.24 V (fast_hot) to 2.41 V (slow_cold)
* below VDD, so no cascode sees more than about 3.3 V, and the low latch node
* still leaves the loads 1.6 V of gate drive at VDD 3.0 V.
XVB1 vt1 vt1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
* L 4u, near threshold at 0.1 to 0.3 uA; wells on their own sources
XVB2 vt2 vt2 vt1 vt1 sg13_hv_pmos w=2u l=4u ng=1 m=1
XVB3 VB VB vt2 vt2 sg13_hv_pmos w=2u l=4u ng=1 m=1
XVBS VB VDDL VSS VSS sg13_hv_nmos w=0.45u l=40u ng=1 m=1
* long, 0.09 to 0.3 uA over the corners
XCVB VB VSS cap_cmim w=10u l=10u
* holds VB through the latch's switching

* leakers into the low latch nodes
* Each low node would otherwise hang between its pMOS cascode and an off load,
* with no DC level. A few nA from a copy of the first VB diode runs down
* through the cascode, so the node rests at VB plus one pMOS threshold, and
* an nMOS on VDD blocks the path while the node rides on VHR.
XLKP1 leak_a vt1 VDD VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
* 1/12 of the VB diode, 11 to 35 nA over the corners
XLKN1 latch VDD leak_a VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XLKP2 leak_b vt1 VDD VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
XLKN2 latch_b VDD leak_b VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* rail decoupling, 0.6 pF, small so that the rail can follow RET
XCHR VHR VSS cap_cmim w=20u l=20u

.ends celbal_bridge

* Celbal VDDL to VHR level shifter

.subckt celbal_level_hv IN VDDL VDD VHR VSS SAFE OUTB

* input gates on VDDL, both held low by SAFE so the latch below is never fought
XMAN1 A IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMAN2 A SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMAP1 AP SAFE VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 m=1
* off whenever SAFE is above VDDL; wide, A's rise opens SWP_R
XMAP2 A IN AP VDDL sg13_hv_pmos w=3u l=0.45u ng=1 m=1
* wide, as XMAP1
XMBN1 B A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
* drives the output pull-down too
XMBN2 B SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMBP1 BP SAFE VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 m=1
* off whenever SAFE is above VDDL
XMBP2 B A BP VDDL sg13_hv_pmos w=3u l=0.45u ng=1 m=1
* drives the output pull-down too

* latch pull-downs driven at VDDL
XMPDB NB B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* wide, in series with its cascode it must still beat the latch at VDDL 1.08 V
XMPDA NA A VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* wide, in series with its cascode it must still beat the latch at VDDL 1.08 V

* SAFE pull-down, full VDD gate drive
XMSAFE NA SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic

* nMOS cascodes on VDD: their sources stay below VDD, so the pull-downs never see VHR
XMCB HB VDD NB VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* as wide as the pull-down
XMCA HA VDD NA VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* as wide as the pull-down

* pMOS cascodes on VB: the low latch node rests where its leaker sets it,
* about 0.5 V above VB (1.1 V at VDD 3.0 V, slow and cold, and 1.3 to 1.9 V at
* VDD 3.6 V), so the loads and the output pMOS see at most VHR - VB and still
* get the gate drive that VDDL left them at VDD 3.0 V, slow and cold. Wells on
* their own sources avoid the body effect that would hold the low node higher.
XMCPB HB VB LB LB sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* switch
XMCPA HA VB LA LA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* switch

* cross-coupled loads on VHR
XMLB LB LA VHR VHR sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
* weak, ratioed against the pull-downs at VDDL 1.08 V with VDD 3.6 V, slow and cold
XMLA LA LB VHR VHR sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
* weak, as XMLB

* output stage
* SWP_R's gate hangs on an output stage rather than on the latch, so that it
* opens within a few ns of SWN_W. Through the weak loads it opened 60 to 220 ns
* late and passed the WORK node's recharge. LA falls fast through the pull-down,
* and the output pMOS then lifts OUTB to VHR, which is VDD whenever OUTB moves.
XMOP OUTB LA VHR VHR sg13_hv_pmos w=12u l=0.45u ng=1 m=1
* sees VHR only when LA is low, at most VHR - VB; OUTB is low only in the cathodic phase, where VHR is VDD
XMONC OUTB VDD NO VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1
* cascode on VDD, as for the latch
XMON NO B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1
* wide, it pulls OUTB down against XMOP until LA has risen; SWP_R closes ahead of SWN_W except at slow_cold (16 against 13 ns)

* cascode bias VB, three pMOS diodes below VDD, as in the bridge's clamp
* latch. It is the shifter's own, because the latch's edges kick it by 0.1 V
* and the clamp latch's low node would follow.
XVB1 vt1 vt1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
* L 4u, near threshold at 0.1 to 0.3 uA; wells on their own sources
XVB2 vt2 vt2 vt1 vt1 sg13_hv_pmos w=2u l=4u ng=1 m=1
XVB3 VB VB vt2 vt2 sg13_hv_pmos w=2u l=4u ng=1 m=1
XVBS VB VDDL VSS VSS sg13_hv_nmos w=0.45u l=40u ng=1 m=1
* long, 0.09 to 0.3 uA over the corners
XCVB VB VSS cap_cmim w=10u l=10u
* holds VB through the latch's switching

* leakers into the low latch nodes, as in the clamp latch
XLKPA leak_a vt1 VDD VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
* 1/12 of the VB diode, 11 to 35 nA over the corners
XLKNA LA VDD leak_a VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XLKPB leak_b vt1 VDD VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
XLKNB LB VDD leak_b VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* power-up bias: HB follows the rail and HA stays low while SAFE is still too weak to act
* HA's capacitor is small, because XMOP stays on until HA has risen
XCB HB VHR cap_cmim w=3u l=3u
XCA HA VSS cap_cmim w=2u l=2u

* A pull-down turning off kicks its drain below VSS, which the cascode sees
* against its gate at VDD. About 14 fF on each holds it under 0.08 V at fast_hot.
XCNA NA VSS cap_cmim w=3u l=3u
XCNB NB VSS cap_cmim w=3u l=3u

.ends celbal_level_hv

* Celbal VDDL to VHR level shifter

.subckt celbal_level_hv IN VDDL VDD VHR VSS SAFE OUT OUTB

* input gates on VDDL, both held low by SAFE so the latch below is never fought
XMAN1 A IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMAN2 A SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMAP1 AP SAFE VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic, off whenever SAFE is above VDDL
XMAP2 A IN AP VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic
XMBN1 B A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMBN2 B SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMBP1 BP SAFE VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic, off whenever SAFE is above VDDL
XMBP2 B A BP VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic

* pull-downs driven at VDDL
XMPDB NB B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* wide, in series with its cascode it must still beat the latch at VDDL 1.08 V
XMPDA NA A VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* wide, in series with its cascode it must still beat the latch at VDDL 1.08 V

* SAFE pull-down, full VDD gate drive
XMSAFE NA SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic

* nMOS cascodes on VDD: their sources stay below VDD, so the pull-downs never see VHR
XMCB OUTB VDD NB VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* as wide as the pull-down
XMCA OUT VDD NA VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* as wide as the pull-down

* pMOS cascodes on VDDL: the latch nodes stop a threshold above VDDL, so the
* latch sees at most VHR - VDDL. Wells on their own sources avoid the body effect
* that would hold the low latch node too high at VDD 3.0 V.
XMCPB OUTB VDDL LB LB sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* switch
XMCPA OUT VDDL LA LA sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* switch

* cross-coupled loads on VHR
* OUTB rises through these weak loads in about 0.2 us at slow_cold, against 5 ns
* for its fall, so SWP_R opens after SWN_W at the end of the cathodic phase and
* carries the sink's turn-off tail. A stronger pull-up needs a pMOS cascode bias
* below VDDL, or the latch locks up at slow_cold.
XMLB LB LA VHR VHR sg13_hv_pmos w=0.6u l=1u ng=1 m=1
* weak, L 1u, ratioed against the pull-downs at VDD 3.6 V, fast and hot
XMLA LA LB VHR VHR sg13_hv_pmos w=0.6u l=1u ng=1 m=1
* weak, L 1u, ratioed against the pull-downs at VDD 3.6 V, fast and hot

* power-up bias: OUTB follows the rail and OUT stays low while SAFE is still too weak to act
XCB OUTB VHR cap_cmim w=5u l=5u
XCA OUT VSS cap_cmim w=5u l=5u

.ends celbal_level_hv

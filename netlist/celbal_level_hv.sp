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
XMPDB NB B VSS VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
* wide, in series with its cascode it must still beat the loads at VDDL 1.08 V
XMPDA NA A VSS VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
* wide, in series with its cascode it must still beat the loads at VDDL 1.08 V

* SAFE pull-down, full VDD gate drive
XMSAFE NA SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic

* nMOS cascodes on VDD: their sources stay below VDD, so the pull-downs never see VHR
XMCB OUTB VDD NB VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
* as wide as the pull-down
XMCA OUT VDD NA VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
* as wide as the pull-down

* pMOS cascodes on VDDL: the latch nodes stop a threshold above VDDL, so the
* latch sees at most VHR - VDDL. Wells on their own sources avoid the body effect
* that would hold the low latch node too high at VDD 3.0 V.
XMCPB OUTB VDDL LB LB sg13_hv_pmos w=6u l=0.45u ng=1 m=1
* switch
XMCPA OUT VDDL LA LA sg13_hv_pmos w=6u l=0.45u ng=1 m=1
* switch

* cross-coupled loads on VHR
* OUTB drives SWP_R's gate through these loads. With W 0.6u L 1u its rise took
* about 0.1 us at fast_hot, and SWP_R then carried 4 pC of the WORK node's
* recharge at 5 kOhm after the cathodic phase, 0.1 mV of residual a period.
XMLB LB LA VHR VHR sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* ratioed against the 12u pull-downs at VDDL 1.08 V, slow and cold
XMLA LA LB VHR VHR sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* ratioed against the 12u pull-downs at VDDL 1.08 V, slow and cold

* power-up bias: OUTB follows the rail and OUT stays low while SAFE is still too weak to act
XCB OUTB VHR cap_cmim w=5u l=5u
XCA OUT VSS cap_cmim w=5u l=5u

.ends celbal_level_hv

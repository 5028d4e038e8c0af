* Celbal H-bridge

.subckt celbal_bridge VDD VSS VMID WORK RET SNK SWPW_B SWPR_B SWNW SWNR SWH PARK_B VHR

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
XSWNR RET SWNR SNK VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1

* return hold
* carries only the Rf current, so small
XSWH RET SWH VMID VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* park
* An nMOS follower holds SNK near VDD - 1.1 V, enough for the sink, and has no
* junction to forward-bias when SNK follows RET above VDD in the anodic phase.
XPARKIP park PARK_B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XPARKIN park PARK_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPARK VDD park SNK VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1

* well rail VHR, the higher of VDD and RET
* RET above VDD by more than a threshold takes the rail, wide so that VHR
* follows the anodic step of RET within a few hundred ns
XSELR VHR VDD RET VHR sg13_hv_pmos w=8u l=0.45u ng=1 m=1
* RET well below VDD gives the rail back to VDD
XSELV VHR RET VDD VHR sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* The clamp ties VHR to VDD outside the anodic phase, so the SWP_R shifter's
* switching charge never leaves the rail floating below VDD.
XCLAMP VHR hold VDD VHR sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* clamp gate at VHR in the anodic phase, 0 otherwise
XHOLDIP anodic_b SWNR VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XHOLDIN anodic_b SWNR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XHOLDN1 hold_b SWNR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XHOLDN2 hold anodic_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* weak loads, L 1u, ratioed against the pull-downs
XHOLDP1 hold hold_b VHR VHR sg13_hv_pmos w=0.45u l=1u ng=1 m=1
XHOLDP2 hold_b hold VHR VHR sg13_hv_pmos w=0.45u l=1u ng=1 m=1
* rail decoupling, 0.6 pF, small so that the rail can follow RET
XCHR VHR VSS cap_cmim w=20u l=20u

.ends celbal_bridge

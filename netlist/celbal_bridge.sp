* Celbal H-bridge

.subckt celbal_bridge VDD VSS VMID WORK RET SNK SWPW_B SWPR_B SWNW SWNR SWH PARK_B VHR

* supply switches
* WORK never rises above VDD, so SWP_W keeps its well on VDD
XSWPW WORK SWPW_B VDD VDD sg13_hv_pmos w=80u l=0.45u ng=8 m=1
* RET reaches VDD + 0.8 V in the anodic phase, so SWP_R sits in the VHR well
XSWPR RET SWPR_B VDD VHR sg13_hv_pmos w=80u l=0.45u ng=8 m=1

* sink switches
* 40 Ohm at 248 uA with the source at 1 V, slow_cold
XSWNW WORK SWNW SNK VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XSWNR RET SWNR SNK VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1

* return hold
* carries only the Rf current, so small
XSWH RET SWH VMID VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* park
* SNK follows RET above VDD in the anodic phase, so park sits in the VHR well too
XPARK SNK PARK_B VDD VHR sg13_hv_pmos w=20u l=0.45u ng=2 m=1

* well selector, VHR = max(VDD, RET)
* minimum width keeps the junction charge it adds to RET small
XSELV VHR RET VDD VHR sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSELR VHR VDD RET VHR sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* holds VHR while both selector devices are off and the shifters on VHR switch
XCHR VHR VSS cap_cmim w=40u l=40u

.ends celbal_bridge

* Celbal level shifter latch, VDDL in, VDD out

.subckt celbal_level_latch IN VDDL VDD VSS SAFE OK X Y

* input inverter on VDDL
XMIN INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMIP INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic
* About 14 fF on INB, so that a fast fall of IN kicks INB less than 0.08 V
* below VSS, which XMPDY sees against Y at VDD.
XCINB INB VSS cap_cmim w=3u l=3u

* pull-downs driven at VDDL
XMPDX X IN XS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* wide to overcome the load pMOS at VDDL 1.08 V, slow and cold
XMPDY Y INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* wide to overcome the load pMOS at VDDL 1.08 V, slow and cold

* SAFE holds Y low, and OK, its complement, opens the X pull-down meanwhile,
* so the latch is never fought while VDDL is too low to be trusted.
XMOK XS OK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* full VDD gate drive, a few ohms in series with XMPDX
XMSAFE Y SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic

* cross-coupled loads on the rail
XMLX X Y VDD VDD sg13_hv_pmos w=0.45u l=2u ng=1 m=1
* weak, L 2u, ratioed against the pull-downs
XMLY Y X VDD VDD sg13_hv_pmos w=0.45u l=2u ng=1 m=1
* weak, L 2u, ratioed against the pull-downs

* power-up bias: X follows the rail and Y stays low while SAFE is still too weak to act
* 100 fF each, so that a pull-down turning off kicks its node less than 0.1 V
* below VSS, which the load pMOS sees on top of VDD
XCX X VDD cap_cmim w=8u l=8u
XCY Y VSS cap_cmim w=8u l=8u

.ends celbal_level_latch

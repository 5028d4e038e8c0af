* Celbal VDDL to VDD level shifter

* Each control drives one bridge gate, so the shifter comes with one output
* driver: celbal_level_up drives an nMOS gate (OUT low while SAFE is high),
* celbal_level_up_b a pMOS gate (OUTB high while SAFE is high).

.subckt celbal_level_up IN VDDL VDD VSS SAFE OK OUT
Xlatch IN VDDL VDD VSS SAFE OK X Y celbal_level_latch
XMON OUT X VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
XMOP OUT X VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
.ends celbal_level_up

.subckt celbal_level_up_b IN VDDL VDD VSS SAFE OK OUTB
Xlatch IN VDDL VDD VSS SAFE OK X Y celbal_level_latch
XMOBN OUTB Y VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
XMOBP OUTB Y VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
.ends celbal_level_up_b

.subckt celbal_level_latch IN VDDL VDD VSS SAFE OK X Y

* input inverter on VDDL
XMIN INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMIP INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic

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
XCX X VDD cap_cmim w=5u l=5u
XCY Y VSS cap_cmim w=5u l=5u

.ends celbal_level_latch

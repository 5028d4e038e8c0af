* Celbal VDDL to VDD level shifter

* Each control drives one bridge gate, so the shifter has one output driver.
* This one drives an nMOS gate, celbal_level_up_b a pMOS gate.

* OUT is low while SAFE is high
.subckt celbal_level_up IN VDDL VDD VSS SAFE OK OUT
Xlatch IN VDDL VDD VSS SAFE OK X Y celbal_level_latch
XMON OUT X VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
XMOP OUT X VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
.ends celbal_level_up

* Celbal VDDL to VDD level shifter for a pMOS gate

* OUTB is high while SAFE is high
.subckt celbal_level_up_b IN VDDL VDD VSS SAFE OK OUTB
Xlatch IN VDDL VDD VSS SAFE OK X Y celbal_level_latch
XMOBN OUTB Y VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
XMOBP OUTB Y VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
.ends celbal_level_up_b

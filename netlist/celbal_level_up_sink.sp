* Celbal VDDL to VDD level shifter for a sink switch gate

* OUT follows Y through two inverters, so its fall is the latch's fast edge
* and the sink switch opens within a few ns of the sequencer's edge. OUT is
* low while SAFE is high.
.subckt celbal_level_up_sink IN VDDL VDD VSS SAFE OK OUT
Xlatch IN VDDL VDD VSS SAFE OK X Y celbal_level_latch
XMZN Z Y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMZP Z Y VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic
XMON OUT Z VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
XMOP OUT Z VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* drives 0.5 pF in a few ns
.ends celbal_level_up_sink

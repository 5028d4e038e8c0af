* Celbal window comparator

.subckt celbal_comparator VDD VSS IBIAS INP INN STROBE OUT OUTB

* input pair, wells on the common source for bias headroom
XMINP DA INP IBIAS IBIAS sg13_hv_pmos w=64u l=4u ng=4 m=1
* gm/ID 15, L 4u, 256 um2 for 0.4 mV pair sigma
XMINN DB INN IBIAS IBIAS sg13_hv_pmos w=64u l=4u ng=4 m=1
* gm/ID 15, L 4u, 256 um2 for 0.4 mV pair sigma

* diode loads
XMDA DA DA VSS VSS sg13_hv_nmos w=1.2u l=8u ng=1 m=1
* gm/ID 5, L 8u for matching
XMDB DB DB VSS VSS sg13_hv_nmos w=1.2u l=8u ng=1 m=1
* gm/ID 5, L 8u for matching

* cross-coupled loads at 0.8 of the diodes, for a gain near 25
XMXA DA DB VSS VSS sg13_hv_nmos w=0.96u l=8u ng=1 m=1
* gm/ID 5, L 8u, ratio 0.8 keeps the load free of hysteresis
XMXB DB DA VSS VSS sg13_hv_nmos w=0.96u l=8u ng=1 m=1
* gm/ID 5, L 8u, ratio 0.8 keeps the load free of hysteresis

* latch tail
XMTAIL TL STROBE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* switch, speed only

* latch input pair
XMLA PA DA TL VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
* L 1u, 4 um2, offset divided by the preamplifier gain
XMLB PB DB TL VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
* L 1u, 4 um2, offset divided by the preamplifier gain

* regenerative pair
XMNA YA YB PA VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
* L 1u, 2 um2 for matching
XMNB YB YA PB VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
* L 1u, 2 um2 for matching
XMPA YA YB VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
* L 1u, 2 um2 for matching
XMPB YB YA VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
* L 1u, 2 um2 for matching

* reset to VDD while STROBE is low
XMRYA YA STROBE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch
XMRYB YB STROBE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch
XMRPA PA STROBE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch
XMRPB PB STROBE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch

* output inverters, equal loads on both latch nodes
XMON OUT YB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMOP OUT YB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic
XMOBN OUTB YA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* logic
XMOBP OUTB YA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* logic

.ends celbal_comparator

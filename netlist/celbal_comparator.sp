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

* preamplifier output load
* A fast edge on WORK kicks DA or DB below VSS while the latch pair's drains sit
* at VDD; 0.85 pF a side keeps the kick under 0.1 V at fast_hot. The preamplifier
* still settles in well under the 10 us between SWH closing and the strobe.
XCDA DA VSS cap_cmim w=24u l=24u
XCDB DB VSS cap_cmim w=24u l=24u

* strobe edge
* About 180 kOhm into the strobe gates stretches STROBE's edges to a few ns.
* A fast rise kicked a P node above VDD as its reset pMOS turned off, and a
* fast fall let the rising Y node kick the other above VDD.
XRSTB STROBE STB VSS rhigh w=0.5u l=60u m=1

* latch tail
XMTAIL TL STB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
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
XMRYA YA STB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* wide, it holds the high Y node at VDD while the other rises
XMRYB YB STB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* wide, as XMRYA
XMRPA PA STB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch
XMRPB PB STB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch

* latch node loads
* The reset edge of one Y node couples into the other above VDD. 54 fF on Y
* halves that kick and still lets a 0.1 mV input resolve within 12 ns of the
* strobe. A load on the P nodes as well made the loop runs stop with a timestep
* too small at the strobe edge.
XCYA YA VSS cap_cmim w=6u l=6u
XCYB YB VSS cap_cmim w=6u l=6u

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

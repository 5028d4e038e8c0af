* Input pair fingers in both orientations, a MIM, a resistor and its floating body
.subckt pair IBIAS INP DA VSS STROBE STB
X0 DA INP IBIAS IBIAS sg13_hv_pmos ad=1p pd=4u as=3p ps=12u w=16u l=4u
X1 IBIAS INP DA IBIAS sg13_hv_pmos ad=5p pd=20u as=2p ps=8u w=16u l=4u
X2 DA VSS cap_cmim l=24u w=24u
X3 STROBE STB VSS rhigh l=60u w=0.5u
Rfloat0 net_n30_0 0 1e15
.ends pair

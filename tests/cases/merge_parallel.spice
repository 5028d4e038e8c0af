* Two drain groups, one unit of another width and a resistor
.subckt pair G VSS A B
X0 A G VSS VSS sg13_hv_nmos ad=2p pd=12u as=1p ps=6u w=6u l=2u
X1 B G VSS VSS sg13_hv_nmos ad=2p pd=12u
+ as=2p ps=12u w=6u l=2u
X2 A G VSS VSS sg13_hv_nmos ad=2p pd=12u as=3p ps=18u w=6u l=2u
X3 A G VSS VSS sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=6e-6 l=2u m=2
X4 A G VSS VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=3u l=2u
X5 A B rppd w=0.5u l=2u
C0 A VSS 1.5e-15
C1 G B 2f
.ends pair

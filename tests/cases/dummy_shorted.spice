* One unit beside a dummy ring, every dummy terminal on VSS
.subckt unit G VSS D
X0 VSS VSS VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=0.48655n ps=4.88844m w=6u l=2u
X1 D G VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u
X2 VSS VSS VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=2u
C0 G VSS 2.7e-13
.ends unit

* A dummy whose drain was left on a net of its own
.subckt unit G VSS D
X0 D G VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u
X1 VSS VSS VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u
X2 a_1_2# VSS VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u
.ends unit

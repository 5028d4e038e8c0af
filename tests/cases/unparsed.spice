* A MOS line cut short after a parameter name
.subckt unit G VSS D
X0 D G VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u
X1 D G VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as= ps=12.68u w=6u l=2u
.ends unit

* Celbal output mirror
.subckt celbal_out_mirror G VSS DIN DMAIN DDN DUP

* units of one size
* gm/ID 12 at 2.48 uA, L 2u: saturated with its drain at 0.25 V
XMin DIN G VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=25
XMmain DMAIN G VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=97
XMdn DDN G VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=3
XMup DUP G VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=3

* dummy ring, every terminal on VSS
XMdummy VSS VSS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=52
.ends celbal_out_mirror

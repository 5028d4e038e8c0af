* Celbal VDD to VDDL level shifter

.subckt celbal_level_down IN VDDL VSS OUT

* inverter on VDDL, thick oxide takes IN up to VDD
XMN OUT IN VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum, drives one standard-cell input
XMP OUT IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum, drives one standard-cell input

.ends celbal_level_down

* Oxide measurement case: cells
.subckt celbal_pair VDD VSS IN OUT
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP OUT IN mid VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XR mid VDD rppd w=0.5u l=0.5u m=1
XC OUT VSS cap_cmim w=5u l=5u
.ends celbal_pair

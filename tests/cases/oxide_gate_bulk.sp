* Oxide measurement case: gate and bulk of XMP exchanged
.subckt celbal_pair VDD VSS IN OUT
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP OUT VDD mid IN sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XR mid VDD rppd w=0.5u l=0.5u m=1
.ends celbal_pair
Vdd vdd 0 3.3
X1 vdd 0 in out celbal_pair
.end

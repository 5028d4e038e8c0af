* Oxide measurement case: a line that is no element
.subckt celbal_pair VDD VSS IN OUT
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
9MP OUT IN mid VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends celbal_pair
Vdd vdd 0 3.3
X1 vdd 0 in out celbal_pair
.end

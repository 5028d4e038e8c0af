* Celbal current DAC
.subckt celbal_dac VDD VSS VBP VCP D0 D1 D2 D3 D4 ON OUT

Xarray VDD VBP VCP out0 out1 out2 out3 out4 celbal_dac_array

* bit switches
* Widths follow the bit weight from bit 2 up, so the drop stays near 10 mV.
XMbit0 out0 D0 common VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMbit1 out1 D1 common VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMbit2 out2 D2 common VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMbit3 out3 D3 common VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMbit4 out4 D4 common VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1

* enable, about 10 mV at 62 uA
XMon common ON OUT VSS sg13_hv_nmos w=16u l=0.45u ng=2 m=1
.ends celbal_dac

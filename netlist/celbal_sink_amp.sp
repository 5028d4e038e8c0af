* Celbal sink regulation amplifier
.subckt celbal_sink_amp VDD VSS IBIAS X Y OUT

* input pair, 2 uA a side
* gm/ID 16, L 1u; the well sits on the tail, for inputs near 0.25 V
XMx left X IBIAS IBIAS sg13_hv_pmos w=20u l=1u ng=2 m=1
XMy right Y IBIAS IBIAS sg13_hv_pmos w=20u l=1u ng=2 m=1

* diode loads
* gm/ID 12, L 2u
XMleft left left VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1
XMright right right VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1

* left side turned up through a pMOS mirror
XMturn turn left VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1
* gm/ID 12, L 1u
XMturnp turn turn VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
XMpush OUT turn VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1

* right side pulls down
XMpull OUT right VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1

* compensation, 0.49 pF
* Sized at code 1 and fast_hot, where the output cascode carries 8 uA and the X pole is lowest.
XCcomp OUT VSS cap_cmim w=18u l=18u
.ends celbal_sink_amp

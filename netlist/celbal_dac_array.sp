* Celbal DAC unit array
.subckt celbal_dac_array VDD VBP VCP O0 O1 O2 O3 O4

* unit sources, 2 uA each
* gm/ID 4.9, L 4u: unit sigma 0.6% from delvto and factuo
XMsrc0 source0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMsrc1 source1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=2
XMsrc2 source2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=4
XMsrc3 source3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=8
XMsrc4 source4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=16

* cascodes
* gm/ID 9.5, L 1u: output resistance with 0.2 V of saturation margin
XMcas0 O0 VCP source0 VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMcas1 O1 VCP source1 VDD sg13_hv_pmos w=4u l=1u ng=1 m=2
XMcas2 O2 VCP source2 VDD sg13_hv_pmos w=4u l=1u ng=1 m=4
XMcas3 O3 VCP source3 VDD sg13_hv_pmos w=4u l=1u ng=1 m=8
XMcas4 O4 VCP source4 VDD sg13_hv_pmos w=4u l=1u ng=1 m=16

* dummies, off: the ring of 28 and the one spare place in the array
XMdummy VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=29
XMdummyc VDD VDD VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=29
.ends celbal_dac_array

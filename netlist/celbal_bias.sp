* Celbal bias
.subckt celbal_bias VDD VSS IREF VBP VCP VCASN IAMP ICMPH ICMPL

* reference diode, cascoded like a DAC unit
* gm/ID 4.9, L 4u: the DAC unit itself
XMref ref_source VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
* gm/ID 9.5, L 1u: the DAC cascode itself
XMrefc IREF VCP ref_source VDD sg13_hv_pmos w=4u l=1u ng=1 m=1

* The gate line leaves the diode drain through one square of poly, because
* IREF and VBP are separate pins. Its body sits on VDD to keep the terminal
* voltage inside the model's range.
XRgate IREF VBP VDD rppd w=0.5u l=0.5u m=1

* nMOS reference
* The feed has no cascode, so VCP never depends on itself and no start-up is
* needed.
* unit copy, 2 uA
XMfeed nref VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
* gm/ID 8, L 4u: 1 uA a unit
XMnref nref nref VSS VSS sg13_hv_nmos w=1.75u l=4u ng=1 m=2

* cascode gate of the pMOS copies
* gm/ID 8, L 4u: 1 uA
XMncp VCP nref VSS VSS sg13_hv_nmos w=1.75u l=4u ng=1 m=1
* gm/ID 2.5, L 4u: holds the unit source-drain near 0.4 V
XMcp VCP VCP VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* input cascode gate of the sink
* unit copy, 2 uA
XMcasn_src casn_source VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMcasn_srcc VCASN VCP casn_source VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
* gm/ID 4.2, L 8u: one input cascode VGS plus 0.25 V
XMcasn VCASN VCASN VSS VSS sg13_hv_nmos w=1.45u l=8u ng=1 m=1

* amplifier tail
* two unit copies, 4 uA
XMamp amp_source VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=2
XMampc IAMP VCP amp_source VDD sg13_hv_pmos w=4u l=1u ng=1 m=2

* comparator tails
* two unit copies each, 4 uA
XMcmph cmph_source VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=2
XMcmphc ICMPH VCP cmph_source VDD sg13_hv_pmos w=4u l=1u ng=1 m=2
XMcmpl cmpl_source VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=2
XMcmplc ICMPL VCP cmpl_source VDD sg13_hv_pmos w=4u l=1u ng=1 m=2
.ends celbal_bias

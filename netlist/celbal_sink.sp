* Celbal regulated-cascode sink
.subckt celbal_sink VDD VSS VCASN IAMP IN SNK LEGUP LEGDN
Xloop VDD VSS VCASN IAMP IN SNK LEGUP LEGDN gate gate celbal_sink_loop
.ends celbal_sink

* The same sink with the amplifier output (DRIVEN) and the output cascode gate
* on separate pins, where the stability bench breaks the loop.
.subckt celbal_sink_loop VDD VSS VCASN IAMP IN SNK LEGUP LEGDN DRIVEN GATE

* input cascode, Y near 0.25 V
* gm/ID 10 at 62 uA, L 1u
XMincas IN VCASN Y VSS sg13_hv_nmos w=40u l=1u ng=4 m=1

* mirror, gate from the cascode drain
Xmirror IN VSS Y X drain_dn drain_up celbal_out_mirror

* leg switches, about 5 mV at 7.4 uA
XMlegdn X LEGDN drain_dn VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMlegup X LEGUP drain_up VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* amplifier holds X at Y
Xamp VDD VSS IAMP X Y DRIVEN celbal_sink_amp

* output cascode
* gm/ID 16 at 248 uA, L 0.45u: 0.14 V of saturation voltage at code 31
XMoutcas SNK GATE X VSS sg13_hv_nmos w=200u l=0.45u ng=10 m=1
.ends celbal_sink_loop

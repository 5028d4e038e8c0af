* Celbal VDDL monitor

.subckt celbal_vddl_monitor VDDL VDD VSS SAFE OK

* ratioed sense inverter, trips near VDDL 0.8 V
XMSN SENSE VDDL VSS VSS sg13_hv_nmos w=0.7u l=2u ng=1 m=1
* gm/ID 10 at the trip point, 0.45 uA
XMSP1 SENSE VDDL S1 VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
* four in series, L 32u in all, weak source of about 0.45 uA
XMSP2 S1 VDDL S2 VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
* four in series
XMSP3 S2 VDDL S3 VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
* four in series
XMSP4 S3 VDDL VDD VDD sg13_hv_pmos w=0.45u l=8u ng=1 m=1
* four in series

* power-up bias: SENSE follows VDD and OK stays low, so SAFE rises with VDD on a fast ramp
XCS SENSE VDD cap_cmim w=5u l=5u
XCO OK VSS cap_cmim w=5u l=5u

* restoring inverters
XMRN OK SENSE VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 m=1
* also drives the OK gates of every up shifter, slowly, which only helps
* to hold OK low on a fast VDD ramp
XMRP OK SENSE VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 m=1
* logic
XMDN SAFE OK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* drives the SAFE gates of every up shifter
XMDP SAFE OK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* drives the SAFE gates of every up shifter

.ends celbal_vddl_monitor

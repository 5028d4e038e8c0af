# Celbal

Celbal is one biphasic current-mode stimulator channel for an implantable peripheral-nerve stimulator on IHP SG13G2. It drives a cathodic and then an anodic current pulse of up to 248 uA through an electrode, and it holds the electrode residual within ±50 mV by anodic current pulse modulation: after each pulse a clocked window comparator reads the residual on the floating electrode, and the sequencer raises or lowers the next anodic phase by 3% of the stimulation current. No extra pulse, shorting or offset current is used.

The analog blocks are hand-written SPICE subcircuits on sg13_hv MOS (VDD 3.0 to 3.6 V), sized from gm/ID tables. The sequencer is synthesisable SystemVerilog on sg13g2_stdcell (VDDL 1.08 to 1.32 V), simulated with the analog through ngspice's d_cosim and Icarus Verilog.

```
 IREF ──> bias ──> DAC array (31 x 2 uA, pMOS) ──> sink input ─┐
                      ^ dac_on, code[4:0]                      │ 25 units
                                                   out mirror ─┤ main 97, leg_dn 3, leg_up 3 units
                                            regulation amp ────┤ holds drain X at drain Y
                                                               v
 VDD ── SWP_W ── WORK ──[Rs]──[Cdl || Rf]── RET ── SWP_R ── VDD (well on VHR = max(VDD, RET))
              SWN_W ─┘                      └─ SWN_R, SWH (hold to VMID)
                 └──────── SNK (sink output) ──┘    park: nMOS follower from VDD to SNK
 WORK ──> comparator HI (vs VTH_HI), comparator LO (vs VTH_LO) ──> down shifters ──> sequencer
 sequencer (VDDL) ──> kit buffers ──> up level shifters ──> bridge, hold, park, legs, dac_on, code, strobe
```

## Results

RESULTS_TABLE

## Set up and run

You need a machine with the tools of this project's image: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 PDK in `$PDK_ROOT`, and the sign-off command `signoff`. The `signoff` command is the project's sign-off tool and must be on your PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

Set up (Debian and PyPI packages, then the sequencer and the gm/ID tables):

```
bash .ci/run        # the whole of CI: installs, builds, tests and signs off
```

Run the main job, the charge-balance loop at the typical corner, which prints the residual of every period for each excess and Rs:

```
make rtl && signoff sim signoff/celbal.toml loop --corner tt
```

Pass the tests (pytest, then `signoff run signoff/celbal.toml` whole):

```
make check
```

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One SPICE subcircuit a block, `celbal_channel` at the top |
| rtl/ | The sequencer and its d_cosim wrapper |
| tb/ | The sequencer's self-checking Icarus testbench |
| benches/ | ngspice decks, one a bench, and the model bench |
| celbal/ | Residual and charge measurement, and the charge-balance model |
| gmid/ | gm/ID sweeps, tables and the sizing rows of every block |
| flow/ | The stock OpenROAD flow on the sequencer |
| signoff/ | The sign-off configuration, the locked rows and the pending list |
| tests/ | pytest cases, written cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Design review and design failures |

## Documents

The design follows "An Implantable Neural Stimulator IC With Anodic Current Pulse Modulation Based Active Charge Balancing" (J.-Y. Son and H.-K. Cha, IEEE Access, vol. 8, 2020), Section III for the balancing technique and Section II-A for the electrode model. doc/design_review.rst holds the review of the plan and doc/failures.rst the design failures met.

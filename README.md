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

Every figure below comes from one run of `make check` (the test command that CI runs) in a clean clone at commit 5401850 on 2026-12-20, through `signoff run signoff/celbal.toml`, which ended SIGNOFF PASS. The configuration is of kind models, which judges every row on the schematic, so that verdict does not cover the layout, which signoff/pending keeps open. All analog figures are from the schematic: no block is drawn yet, so the rows that the specification states after extraction are met on the schematic only and stay open for the layout.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Full-scale current at code 31 | 223.2 to 272.8 uA | 248.31 uA | 248.21 uA | 248.47 uA | schematic |
| Current droop, load 0 to 2.0 V at code 31 | at most 2% | | 0.0021% | | schematic |
| DAC DNL, worst of 20 seeds | at most 0.5 LSB | 0.071 | 0.071 | 0.069 | schematic |
| Comparator offset, mean + 3 sigma of 30 seeds | at most 15 mV (stretch 8) | 2.78 mV | 2.72 mV | 2.87 mV | schematic |
| Residual, last 5 of 15 periods, worst of excess ±1% and Rs 1 and 5 kOhm | at most 50 mV | 29.5 mV | 29.6 mV | 29.8 mV | schematic, whole channel |
| Supply current, 1 ms period at code 31, load excluded | at most 140 uA | 48.5 uA | | | schematic, whole channel |
| Sink loop phase margin, worst of codes 1 and 31 | at least 45 deg | 73.4 deg | 74.7 deg | 72.5 deg | schematic |
| Model against transistors, worst of three balance states | at most 10% | 0.07% | | | model and schematic |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 | 5998.8 ns, 0.111 ns | | | routed, OpenSTA |
| Route violations of the sequencer | 0 | 0 | | | routed |
| Charge through the off switches a period (design review DR5) | at most 0.1 mV | 0.035 mV | 0.068 mV | 0.025 mV | schematic, whole channel |
| Same after a reset left -528 mV on Cdl, 1 kOhm (DR10) | at most 0.1 mV | | | 0.030 mV | schematic, whole channel |
| Electrode charge at power-up, either supply order (DR1) | at most 0.25 nC | 0.34 pC | 0.35 pC | 0.52 pC | schematic, whole channel |
| VMID current at power-up with RST_N low (DR1) | at most 20 uA | 0.19 nA | 0.26 nA | 0.11 nA | schematic, whole channel |

The last four rows are the project's own, from its design review. The loop bench prints the residual of every period. With a 1% cathodic excess at tt and 1 kOhm, the residual walks down by 5.1 mV a period, the LO comparator fires below -25 mV, and the raised anodic phase steps it up by 10.7 mV, so it moves between -14.7 and -30.1 mV.

### Run time

In the same run, one loop run (4.83 ms of the whole channel, one ngspice thread) took 468 to 489 s at tt, 837 to 893 s at slow_cold and 678 to 716 s at fast_hot, with eight or more simulations sharing eight cores. A run uses one thread, so its wall time is close to its CPU time. A separate `signoff sim signoff/celbal.toml loop --corner tt` of the same netlists took 1867 s of user CPU time for its four runs, 467 s a run. That is over the plan's budget of 4 minutes a loop run. The whole of `.ci/run` took 2235 s of wall time on eight cores, of which the specification rows took 1747 s and the planted faults 472 s, over the 30 minutes that CI aims at.

## Set up and run

You need a machine with the tools of this project's image: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 PDK in `$PDK_ROOT`, and the sign-off command `signoff`. The `signoff` command is the project's sign-off tool and must be on your PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

These two commands set up and run on a fresh machine, from the project's root:

```
bash .ci/run     # install packages, build from source, pass the tests: pytest, then signoff run whole
make loop        # the main job: the loop bench at tt, printing the residual of every period
```

`.ci/run` installs make and patch from Debian and pytest from PyPI, prints signoff/pending, rebuilds the gm/ID tables and the sequencer, and then runs `make check`, the test command. `make check` runs pytest on the measurement and the model, then `signoff run signoff/celbal.toml` whole, which takes about 37 minutes on eight cores. `make loop` runs the four loop cases at tt side by side, about 10 minutes.

## Open items

signoff/pending lists what is not built yet, and CI prints it with every run. The layout of `celbal_dac_array` and `celbal_out_mirror` is not drawn, so the full-scale, compliance and DNL rows, which the specification states after extraction, are met on the schematic only, and the planted layout fault waits for the layout. The datasheet (doc/datasheet.rst) holds the residual curve, made by doc/plot_loop.py (it needs the packages of doc/requirements.txt), but no other curve yet. Runs of each block's shortest bench at the crossings of the ranges have been made only in part. Every gate oxide of the channel is held to 3.7 V (rows `oxide_restart` and `oxide_loop`, from `celbal/oxide.py`) at tt and slow_cold. At fast_hot edge kicks remain: comparator latch nodes rise 0.15 V above VDD at the strobe and reset edges (3.754 V), and the latch nodes of `celbal_level_up` dip 0.13 V below VSS when a pull-down turns off (3.727 V), so both rows stay open there. The cascoded SWP_R shifter opens SWP_R up to 0.2 us after the cathodic phase ends and lets its gate lag VHR at the anodic edge, which puts the charge through the off switches at 0.136 mV a period at tt with a 1% excess, over its 0.1 mV.

Three planted faults are run by `signoff run` on copies of the project (tests/faults/): a digit swap in the sink mirror, which the fullscale row catches; a copied shifter input in the channel, which moves the model's agreement; and swapped decisions in the sequencer, which its testbench catches.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One SPICE subcircuit a block, `celbal_channel` at the top |
| rtl/ | The sequencer and its d_cosim wrapper |
| tb/ | The sequencer's self-checking Icarus testbench |
| benches/ | ngspice decks, one a bench, and the model bench |
| celbal/ | Residual and charge measurement, gate-oxide stress, and the charge-balance model |
| gmid/ | gm/ID sweeps, tables and the sizing rows of every block |
| flow/ | The stock OpenROAD flow on the sequencer |
| signoff/ | The sign-off configuration, the locked rows and the pending list |
| tests/ | pytest cases, written cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design failures, and the plot script with its picture |

## Documents

The design follows "An Implantable Neural Stimulator IC With Anodic Current Pulse Modulation Based Active Charge Balancing" (J.-Y. Son and H.-K. Cha, IEEE Access, vol. 8, 2020), Section III for the balancing technique and Section II-A for the electrode model. doc/design_review.rst holds the review of the plan and doc/failures.rst the design failures met.

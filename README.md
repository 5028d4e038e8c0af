# Celbal

Celbal is one biphasic current-mode stimulator channel for an implantable peripheral-nerve stimulator on IHP SG13G2. It drives a cathodic and then an anodic current pulse of up to 248 uA through an electrode, and it holds the electrode residual within ±50 mV by anodic current pulse modulation: after each pulse a clocked window comparator reads the residual on the floating electrode, and the sequencer raises or lowers the next anodic phase by 3% of the stimulation current. No extra pulse, shorting or offset current is used.

The analog blocks are hand-written SPICE subcircuits on sg13_hv MOS (VDD 3.0 to 3.6 V), sized from gm/ID tables. The DAC unit array and the output mirror are drawn in common centroid by one gdstk script each, and every row simulates their extracted netlists. The sequencer is synthesisable SystemVerilog on sg13g2_stdcell (VDDL 1.08 to 1.32 V), simulated with the analog through ngspice's d_cosim and Icarus Verilog.

```
 IREF ──> bias ──> DAC array (31 x 2 uA, pMOS, drawn) ──> sink input ─┐
                      ^ dac_on, code[4:0]                             │ 25 units
                                              out mirror (drawn) ─────┤ main 97, leg_dn 3, leg_up 3 units
                                                   regulation amp ────┤ holds drain X at drain Y
                                                                      v
 VDD ── SWP_W ── WORK ──[Rs]──[Cdl || Rf]── RET ── SWP_R ── VDD (well and off gate on VHR = max(VDD, RET))
              SWN_W ─┘                      └─ cascode ── SWN_R, cascode ── SWH (hold to VMID)
                 └──────── SNK (sink output) ──┘    park: nMOS follower from VDD to SNK
 WORK ──> comparator HI (vs VTH_HI), comparator LO (vs VTH_LO) ──> down shifters ──> sequencer
 sequencer (VDDL) ──> kit inverters ──> up shifters (SWP_R's on VHR, cascoded) ──> bridge, hold, park, legs, dac_on, code, strobe
```

## Results

Every figure below comes from one run of `.ci/run` (which runs `make check`, the test command) in a clean clone of commit 03053ee with an empty HOME and nothing beside the clone, on 2026-12-21: pytest 39 passed; `signoff run` ended SIGNOFF PASS on signoff/celbal_dac_array.toml and signoff/celbal_out_mirror.toml and SIGNOFF OPEN on signoff/celbal.toml, whose three failing rows are listed in signoff/pending; all five planted faults were caught; exit 0. Later commits change only documents and the wording of signoff/pending. In the channel's configuration the DAC array and the output mirror are simulated on their merged extracted netlists and every other block on its schematic, so signoff marks those rows "on the schematic"; the drawn cells' own configurations judge their rows on the extracted cell alone.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Full-scale current at code 31 | 223.2 to 272.8 uA | 248.31 uA | 248.22 uA | 248.48 uA | extracted DAC array and mirror, rest schematic |
| Same, on the drawn mirror's own configuration | 223.2 to 272.8 uA | 248.3 uA | 248.2 uA | 248.5 uA | extracted mirror |
| Current droop, load 0 to 2.0 V at code 31 | at most 2% | | 0.00206% | | extracted DAC array and mirror, rest schematic |
| DAC DNL, worst of 20 seeds | at most 0.5 LSB | 0.049 | 0.066 | 0.048 | extracted DAC array and mirror, rest schematic |
| Same, on the drawn array's own configuration | at most 0.5 LSB | 0.050 | 0.050 | 0.049 | extracted array |
| Comparator offset, mean + 3 sigma of 30 seeds | at most 15 mV (stretch 8) | 2.99 mV | 2.91 mV | 3.09 mV | schematic |
| Residual, last 5 of 15 periods, worst of excess ±1% and Rs 1 and 5 kOhm | at most 50 mV | 29.8 mV | 30.1 mV | 29.0 mV | whole channel, drawn cells extracted |
| Supply current, 1 ms period at code 31, load excluded | at most 140 uA | 48.7 uA | | | whole channel |
| Sink loop phase margin, worst of codes 1 and 31 | at least 45 deg | 70.7 deg | 72.1 deg | 70.6 deg | extracted mirror, rest schematic |
| Model against transistors, worst of three balance states | at most 10% | 0.078% | | | model and whole channel |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 | 5998.8 ns, 0.111 ns | | | routed, OpenSTA |
| Route violations of the sequencer | 0 | 0 | | | routed |
| Charge through the off switches a period (design review DR5) | at most 0.1 mV | 0.114 mV (missed) | 0.152 mV (missed) | 0.100 mV (missed) | whole channel |
| Same after a reset left -528 mV on Cdl, 1 kOhm (DR10) | at most 0.1 mV | | | 0.077 mV | whole channel |
| Largest gate-oxide voltage, restart case (DR11, DR16, DR17) | at most 3.7 V | 3.49 V | 3.35 V | 3.78 V (missed) | whole channel |
| Largest gate-oxide voltage, 1% excess at 1 kOhm | at most 3.7 V | 3.48 V | 3.15 V | 3.78 V (missed) | whole channel |
| Electrode charge at power-up, either supply order (DR1) | at most 0.25 nC | 0.47 pC | 0.53 pC | 0.38 pC | whole channel |
| VMID current at power-up with RST_N low (DR1) | at most 20 uA | 0.24 nA | 0.24 nA | 3.8 nA | whole channel |

The rows from the charge through the off switches down are the project's own, from its design review. The loop bench prints the residual of every period; with a 1% cathodic excess at tt and 1 kOhm the residual walks down by 5.1 mV a period, the LO comparator fires below -25 mV, and the raised anodic phase steps it up by 10.7 mV.

## Run time

The first landing's CI took about 11,000 s of CPU and 34 minutes on eight cores ("Cost of a CI run" in the architecture): 7,155 s in the 12 loop runs, 1,091 s in the comparator runs, 693 s in the DNL runs, 511 s in the restart run, 474 s in the model bench and as much again in its planted fault, and 390 s in the power-up runs. The run above took 1,775 s of wall time on eight cores and 10,408 s of CPU (10,292 s user, 116 s system, children included, from /usr/bin/time), so it misses the budget of 8,000 s, and on a 2-core machine it would take about 90 minutes. doc/cpu_time.py sampled it by configuration and bench (a run under a quarter of a second is missed, so the sum is 10,191 s):

| Configuration | Bench or check | ngspice runs | CPU s |
|---|---|---|---|
| celbal | loop | 12 | 5440 |
| celbal | dnl | 60 | 994 |
| celbal_dac_array | dnl | 60 | 952 |
| celbal | comparator | 90 | 750 |
| celbal | powerup | 6 | 391 |
| celbal | restart | 1 | 329 |
| celbal | faults (three) | 11 | 323 |
| celbal | model | 8 | 308 |
| celbal | oxide_restart | 3 | 207 |
| celbal | oxide_loop | 3 | 202 |
| flow | sequencer to GDS and timing | 0 | 124 |
| celbal | power | 1 | 98 |
| both drawn cells | drc, lvs, pex, their rows and faults | 6 | 64 |
| celbal | stability, fullscale, compliance | 10 | 12 |

One loop run took 369 to 386 s at tt, 639 to 679 s at slow_cold and 317 to 332 s at fast_hot, against a budget of 200 s at tt. With looser settings (KLU, reltol 1e-3, trapezoidal integration, xtrtol 15, a 10 us step cap) and the lean shifters, a loop run took 194 s of CPU at tt on the netlists before the device-stress work, every period within 0.01 mV of a reference run with the first landing's settings, and the model bench fell from 474 to 170 s. The device-stress circuits made loop runs with those settings stop at phase edges, so the loop, power and oxide benches went back to the first landing's settings. Every attempt, kept or not, is in doc/failures.rst, and loop_run_time stays in signoff/pending. The comparator bench (reltol 1e-3, 750 s against 1,091) and the model bench keep their savings.

On the drawn cells (DR19), a two-period loop run cost 105.8 and 113.7 s of user CPU on the merged mirror against 104.2 and 111.2 s on the schematic one, and 163.3 s on Magic's unit-by-unit netlist (layout/README.md).

## Co-simulation

The sequencer runs in Icarus inside ngspice through d_cosim, which cannot step Icarus back when ngspice rejects a time point. The first landing handed the sequencer's outputs over 1 ns after the input event that caused them. When the analog step that held the event was longer, d_cosim cut that step back to 0.33 ns after the event, and when the shortened step was rejected as well, ngspice fell behind the time that Icarus had reached ("XSPICE time is behind vtime", "time reversal in Icarus Shim VPI"), which a loop run at a bench excess of 1.5% showed 4 ns after the first cathodic clock edge. The outputs now leave 10 ns after their input event (netlist/celbal_logic.sp), longer than the analog step across any clock or comparator edge, so d_cosim hands them over within the step and never cuts it back.

`make cosim-sweep` runs the loop at tt, 1 kOhm, over bench excesses of 0, ±0.5% and ±1.5%, and fails on any co-simulation message or ngspice error (benches/cosim_check.sh). It ran at commit d17d6ce on 2026-12-20: five runs, no message and no error, residual 2.5 to 29.5 mV. It has not been run again on the final netlists, whose loop runs in CI carry the same check only through signoff's own voiding of a run with an error.

## Device stress

No gate oxide may see more than 3.7 V. celbal/oxide.py reads the simulated netlist of a run, finds every MOS of the channel itself, and takes the largest of its gate-to-source, gate-to-drain and gate-to-bulk voltages at every saved time point; benches/oxide.sp runs two periods of the whole channel for it, after a reset that left -528 mV on Cdl (row `oxide_restart`) and with a 1% excess (row `oxide_loop`), both at 1 kOhm and every corner.

| Run | Corner | First cut | Now |
|---|---|---|---|
| oxide_restart | tt | 4.08 V (SWP_R shifter) | 3.49 V (clamp latch cascode XHOLDPC2) |
| oxide_restart | slow_cold | 3.78 V (SWP_R shifter) | 3.35 V |
| oxide_restart | fast_hot | 4.39 V (SWP_R shifter) | 3.78 V (an up shifter's pull-down XMPDY, gate to drain) |
| oxide_loop | tt | not run | 3.48 V |
| oxide_loop | slow_cold | not run | 3.15 V |
| oxide_loop | fast_hot | 3.98 V (comparator latch) | 3.78 V (an up shifter's pull-down XMPDY, gate to drain) |

The first cut put all of VHR across the SWP_R shifter's and the well clamp's oxide and all of RET across SWH and SWN_R. SWP_R now has a shifter of its own on VHR (celbal_level_hv) with nMOS cascodes on VDD and pMOS cascodes on VDDL, the clamp latch is cascoded on VDD and on a bias VB, and SWH and SWN_R have nMOS cascodes with their gates on VDD, which also keep SNK below VDD. At fast_hot the input inverter of every up shifter latch kicks its output 0.19 V below VSS, which the pull-down XMPDY sees against its drain at VDD, and a comparator latch node is kicked about 0.13 V above VDD at its reset edge, so both rows stay open there, and the cascoded SWP_R shifter opens SWP_R late enough to put the charge through the off switches over its 0.1 mV at 5 kOhm (signoff/pending, doc/failures.rst). The compliance droop at slow_cold was 0.00206% before the cascodes and 0.00206% after (CI run above), so the sink's margin against the 2% limit is unchanged.

## Drawn cells

layout/celbal_dac_array.py and layout/celbal_out_mirror.py draw the two cells from the kit's pmosHV and nmosHV PCells through KLayout's Python and place them with gdstk; `make layout` writes build/gds/. Each has a configuration of kind analog that runs DRC, LVS, extraction and its locked row. layout/README.md gives the placement maps, the centroid error of every group and the wiring.

| Cell | Array | Area | Wiring capacitance | MOS drawn (dummies) | Row on the extracted cell |
|---|---|---|---|---|---|
| celbal_dac_array | 31 units and one dummy in 4 by 8, one ring of 28 dummies | 3087.7 um² | 444.3 fF | 120 (58) | DNL, worst of 20 seeds: 0.050 LSB at tt, 0.050 at slow_cold, 0.049 at fast_hot |
| celbal_out_mirror | 128 units in 8 by 16, one ring of 52 dummies | 5324.9 um² | 658.8 fF | 180 (52) | full-scale current: 248.3 uA at tt, 248.2 at slow_cold, 248.5 at fast_hot |

Magic's netlist holds every unit as a device of its own, 300 MOS for the two cells against 14 once merged. `make extracted` merges each drawn cell's extraction into one instance a group with m equal to its units, drops the shorted dummies and keeps every wiring capacitor (layout/merge_extracted.py); signoff matches that netlist against the layout before it simulates it, and every configuration uses it. A loop run costs the same on it as on the schematic cells (layout/README.md, two-period runs of 105.8 and 113.7 s against 104.2 and 111.2 s on the schematic mirror, where Magic's unit-by-unit mirror took 163.3 s).

## Set up and run

You need a machine with the tools of this project's image: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module, Magic and Netgen, the IHP SG13G2 PDK in `$PDK_ROOT`, and the sign-off command `signoff`. The `signoff` command is the project's sign-off tool and must be on your PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

These commands set up and run on a fresh machine, from the project's root:

```
bash .ci/run       # install packages, build from source, pass the tests: pytest, then signoff run on every configuration
make loop          # the main job: the loop bench at tt, printing the residual of every period
make cosim-sweep   # the loop at tt over five bench excesses, failing on any co-simulation message
make trains        # the model's 10,000-period trains at every code, writes doc/trains.rst and doc/trains.png (TRAINS_CORNER=tt)
make crossings     # each block's shortest bench at the crossings of the ranges, outside CI, writes doc/crossings.rst
```

`.ci/run` installs make, patch and time from Debian and pytest, gdstk and klayout from PyPI, prints signoff/pending, and runs `make check`, the test command, under `/usr/bin/time` while doc/cpu_time.py samples the CPU time of every process in build/. `make check` rebuilds the gm/ID tables, the sequencer, the layouts and their merged extractions, runs pytest, and then `signoff run` on every configuration in signoff/, the drawn cells first. At the end it prints the CPU time by configuration and bench.

## Open items

signoff/pending lists what is not met or not built yet, and CI prints it with every run: the charge through the off switches at 5 kOhm and the two oxide rows at fast_hot (above), the loop run's CPU time, the comparator's layout, the model's parameters from block runs and its long trains, the test-mode row, the sequencer's power, the datasheet's other curves and the crossings of the ranges.

Five planted faults are run by `signoff run` on copies of the project (tests/faults/): a reference diode copied with m=2 in the bias, which the full-scale row catches; a copied shifter input in the channel, which moves the model's agreement; swapped decisions in the sequencer, which its testbench catches; one DAC unit's drain on the wrong bit in the layout script, and a digit swap in the mirror's schematic, which the LVS of the drawn cells catches.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One SPICE subcircuit a block, `celbal_channel` at the top |
| layout/ | One gdstk script a drawn cell, the merge of their extractions, and the layout notes |
| rtl/ | The sequencer and its d_cosim wrapper |
| tb/ | The sequencer's self-checking Icarus testbench |
| benches/ | ngspice decks, one a bench, the model bench and the co-simulation check |
| celbal/ | Residual and charge measurement, gate-oxide stress, and the charge-balance model |
| gmid/ | gm/ID sweeps, tables and the sizing rows of every block |
| flow/ | The stock OpenROAD flow on the sequencer |
| signoff/ | The sign-off configurations, the locked rows and the pending list |
| tests/ | pytest cases, written cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design failures, plot scripts with their pictures, and the CPU time sampler |

## Documents

The design follows "An Implantable Neural Stimulator IC With Anodic Current Pulse Modulation Based Active Charge Balancing" (J.-Y. Son and H.-K. Cha, IEEE Access, vol. 8, 2020), Section III for the balancing technique and Section II-A for the electrode model. doc/design_review.rst holds the review of the plan and of the first landing, and doc/failures.rst the design failures met.

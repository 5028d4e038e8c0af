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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | Analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | Logic supply |
| IREF | current output | near VDD - 1 V | Draw 2 uA out of this pin to set every current |
| VMID | input | VDD/2 | Holds RET between pulses |
| VTH_HI, VTH_LO | input | VMID ± 25 mV | Window comparator thresholds |
| WORK, RET | analog | 0 to VDD + 1.0 V | Electrode terminals; RET rises above VDD in the anodic phase at low Rs |
| CLK, RST_N | input | VDDL | 50 kHz clock; asynchronous reset, active low |
| STIM_EN, BAL_EN, TEST_EN, TEST_LEG, CODE[4:0], IDLE[5:0] | input | VDDL | Pulse trains, balance, test mode, current (8 uA a step), idle length |
| DEC_HI, DEC_LO | output | VDDL | Decision of the last period |

doc/datasheet.rst gives the timing, the procedures and every characteristic.

## Results

Every figure below marked CI comes from one run of `.ci/run` (which runs `make check`, the test command) in a clean clone of commit 4cb6de7 with an empty HOME and nothing beside the clone, on 2026-12-21: pytest 100 passed; `signoff run` ended SIGNOFF PASS on signoff/celbal_dac_array.toml, signoff/celbal_out_mirror.toml and signoff/celbal.toml (22 of 22 rows met, 3 of 3 planted faults caught in the channel, the layout faults caught in the drawn cells), so `make check` returned 0. Later commits change only documents, the layout notes and signoff/pending. In the channel's configuration the DAC array and the output mirror are simulated on their merged extracted netlists and every other block on its schematic, so signoff marks those rows "on the schematic"; the drawn cells' own configurations judge their rows on the extracted cell alone. Figures marked model come from celbal/model.py with parameters from block runs, and those marked routed from the sequencer's routed netlist.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Full-scale current at code 31 | 223.2 to 272.8 uA | 248.31 uA | 248.22 uA | 248.48 uA | CI, extracted DAC array and mirror, rest schematic |
| Same, on the drawn mirror's own configuration | 223.2 to 272.8 uA | 248.31 uA | 248.22 uA | 248.48 uA | CI, extracted mirror |
| Current droop, load 0 to 2.0 V at code 31 | at most 2% | | 0.00206% | | CI, extracted DAC array and mirror, rest schematic |
| DAC DNL, worst of 20 seeds | at most 0.5 LSB | 0.049 | 0.066 | 0.048 | CI, extracted DAC array and mirror, rest schematic |
| Same, on the drawn array's own configuration | at most 0.5 LSB | 0.050 | 0.050 | 0.049 | CI, extracted array |
| Comparator offset, mean ± 3 sigma of 30 seeds | at most 15 mV (stretch 8) | -2.59 / +2.39 mV | -2.51 / +2.34 mV | -2.68 / +2.46 mV | CI, schematic |
| Same, on the drawn comparator's own configuration | at most 15 mV | -2.54 / +2.14 mV | -2.00 / +2.55 mV | -2.68 / +2.09 mV | `make comparator` at 2f25f90, extracted comparator, outside CI |
| Residual, last 5 of 15 periods, worst of excess ±1% and Rs 1 and 5 kOhm | at most 50 mV | 29.38 mV | 29.27 mV | 30.13 mV | CI, whole channel, drawn array and mirror extracted |
| Supply current, 1 ms period at code 31, load excluded | at most 140 uA | 48.83 uA | | | CI, whole channel |
| Same with the sequencer's own cells (estimate) | | 49.0 uA | | | CI, with 0.17 uA from the routed flow's power estimate |
| Sink loop phase margin, worst of codes 1 and 31 | at least 45 deg | 70.7 deg | 72.1 deg | 70.6 deg | CI, extracted mirror, rest schematic |
| Model against transistors, worst of three balance states | at most 10% | 0.063% | 0.046% | 0.060% | tt: CI; slow_cold and fast_hot: `signoff sim signoff/celbal.toml model --corner C` at ce3cc0d, outside CI |
| Worst residual over the last 9,000 of 10,000 periods, codes 1 to 31, excess ±1% and ±2%, offsets ±3.09 mV | | 38.62 mV | | | model, `make trains` at 0372688 (doc/trains.rst) |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | CI, Icarus |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 | 5998.8 ns, 0.111 ns | | | CI, routed, OpenSTA |
| Route violations of the sequencer | 0 | 0 | | | CI, routed |
| Sequencer power, 1 ms period at code 31 | | 0.21 uW | | | CI flow bench, routed, typical Liberty corner, estimate |
| Charge through the off switches a period (design review DR5) | at most 0.1 mV | 0.044 mV | 0.074 mV | 0.034 mV | CI, whole channel |
| Same at slow process, 3.0 V and 70 C, 1% cathodic excess, 5 kOhm | at most 0.1 mV | | 0.074 mV | | CI, whole channel |
| Same after a reset left -528 mV on Cdl, 1 kOhm (DR10) | at most 0.1 mV | | | 0.035 mV | CI, whole channel |
| Test-mode threshold, distance from ±25 mV in leg steps | at most 1 | 0.34 (up), 0.66 (down) | | | CI, whole channel |
| Largest gate-oxide voltage, restart case (DR11, DR16, DR17) | at most 3.7 V | 3.49 V | 3.35 V | 3.69 V | CI, whole channel |
| Largest gate-oxide voltage, 1% excess at 1 kOhm | at most 3.7 V | 3.40 V | 3.08 V | 3.69 V | CI, whole channel |
| Electrode charge at power-up, either supply order (DR1) | at most 0.25 nC | 0.46 pC | 0.52 pC | 0.34 pC | CI, whole channel |
| VMID current at power-up with RST_N low (DR1) | at most 20 uA | 0.24 nA | 0.24 nA | 3.7 nA | CI, whole channel |

The rows from the charge through the off switches down are the project's own, from its design review and the crossings of the ranges. The loop bench prints the residual of every period; with a 1% cathodic excess at tt and 1 kOhm the residual walks down by 5.1 mV a period, the LO comparator fires below -25 mV, and the raised anodic phase steps it up by 10.7 mV. The DNL of 0.066 LSB at slow_cold comes from seed 16, where one operating point of the DNL bench settles on a false point 1.2e-3 high at code 27; a transient through the codes read 0.036 LSB for that seed and 0.049 LSB for the worst of the 20 (doc/failures.rst).

## Run time

The first landing's CI took about 11,000 s of CPU and 34 minutes on eight cores ("Cost of a CI run" in the architecture), and the run before this one 10,408 s. The CI run above took 1,536 s of wall time for `make check` on eight cores and 9,249 s of CPU (9,155 s user, 94 s system, children included, from /usr/bin/time), so it still misses the budget of 8,000 s, and on a 2-core machine it would take about 80 minutes. A second run, in a clean clone of commit fcd059f, whose changes after 4cb6de7 are documents and make targets outside CI, also ended SIGNOFF PASS on all three configurations with exit 0, in 1,662 s of wall time and 9,860 s of CPU, so CPU time moves by about 6% from one run to the next. doc/cpu_time.py sampled the first run by configuration and bench (a process under a quarter of a second is missed, so the sum is 9,079 s):

| Configuration | Bench or check | ngspice runs | CPU s |
|---|---|---|---|
| celbal | loop (12 runs and the crossing row) | 13 | 4130 |
| celbal_dac_array | dnl | 60 | 1059 |
| celbal | dnl | 60 | 961 |
| celbal | comparator | 90 | 720 |
| celbal | powerup | 6 | 444 |
| celbal | restart | 1 | 313 |
| celbal | faults (three) | 9 | 310 |
| celbal | model | 6 | 256 |
| celbal | oxide_restart | 3 | 224 |
| celbal | oxide_loop | 3 | 209 |
| celbal | testmode | 2 | 169 |
| flow | sequencer to GDS, timing and power | 0 | 102 |
| celbal | power | 1 | 93 |
| both drawn cells | drc, lvs, pex, their rows and faults | 6 | 73 |
| celbal | stability, fullscale, compliance, cells | 10 | 16 |

The loop and test-mode benches now run Gear at reltol 5e-4 and xtrtol 7 with KLU and a 10 us step cap, which took a loop run (1% excess, 5 kOhm) from 268 to 247 s of CPU at tt, from 529 to 339 s at slow_cold and from 257 to 226 s at fast_hot (commit 3bcfe78), every period of all 12 cases within 0.0041 mV of runs with Sparse and a 2 us cap. With the device-stress circuits, trapezoidal integration rings on the transistor models' internal nodes and looser truncation tolerances move the slow_cold residual a little further each period, and about 21 time points follow every clock edge whatever the tolerances, so a loop run stays over its 200 s at tt (doc/failures.rst, "Loop run over its CPU budget" and the entries after it). The oxide and power benches keep Sparse and a 2 us cap, because the oxide peak of the restart case at slow_cold depends on them.

A transient through the codes took the DNL bench from 12 to 15 s a run to about 4 s, which would have saved about 1,400 s of this run, but it stopped at two crossings of the ranges with a timestep too small at a code edge, and signoff voids a run whose log holds an ngspice error, so the DNL bench is back at one operating point a code (doc/failures.rst). The drawn comparator's own configuration would add about 570 s, so it runs outside CI with `make comparator`.

On the drawn cells (DR19), a two-period loop run cost 105.8 and 113.7 s of user CPU on the merged mirror against 104.2 and 111.2 s on the schematic one, and 163.3 s on Magic's unit-by-unit netlist (layout/README.md).

## Co-simulation

The sequencer runs in Icarus inside ngspice through d_cosim, which cannot step Icarus back when ngspice rejects a time point. The first landing handed the sequencer's outputs over 1 ns after the input event that caused them. When the analog step that held the event was longer, d_cosim cut that step back to 0.33 ns after the event, and when the shortened step was rejected as well, ngspice fell behind the time that Icarus had reached ("XSPICE time is behind vtime", "time reversal in Icarus Shim VPI"), which a loop run at a bench excess of 1.5% showed 4 ns after the first cathodic clock edge. The outputs now leave 10 ns after their input event (netlist/celbal_logic.sp), longer than the analog step across any clock or comparator edge, so d_cosim hands them over within the step and never cuts it back.

`make cosim-sweep` runs the loop at 1 kOhm over bench excesses of 0, ±0.5% and ±1.5% at each corner of COSIM_CORNERS (tt and slow_cold unless you set it), and fails on any co-simulation message or ngspice error (benches/cosim_check.sh). At commit 4d4befd the run at -0.5% stopped with a timestep too small, "cause unrecorded", at 960 us, the falling clock edge where SWH closes after the third anodic phase. Stops of this kind were traced this time with `set ngdebug`: on the step that holds a fast internal transition Newton runs into NaN at every node, PSP 103 has no voltage limiting, and ngspice's OSDI interface restarts each shorter retry from the last iterate, so every retry fails down to 1e-18 s (doc/failures.rst). The sweep has not been run on the channel with the leakers and the phase timer, so it stays in signoff/pending.

## Device stress

No gate oxide may see more than 3.7 V. celbal/oxide.py reads the simulated netlist of a run, finds every MOS of the channel itself, and takes the largest of its gate-to-source, gate-to-drain and gate-to-bulk voltages at every saved time point; benches/oxide.sp runs two periods of the whole channel for it, after a reset that left -528 mV on Cdl (row `oxide_restart`) and with a 1% excess (row `oxide_loop`), both at 1 kOhm and every corner.

| Run | Corner | First cut | Now (CI) |
|---|---|---|---|
| oxide_restart | tt | 4.08 V (SWP_R shifter) | 3.49 V |
| oxide_restart | slow_cold | 3.78 V (SWP_R shifter) | 3.35 V (the SWP_R shifter's pMOS cascode XMCPB as the first anodic phase ends) |
| oxide_restart | fast_hot | 4.39 V (SWP_R shifter) | 3.69 V (the load pMOS XMLY of the SWN_W shifter's latch, its gate kicked 0.087 V below VSS) |
| oxide_loop | tt | not run | 3.40 V |
| oxide_loop | slow_cold | not run | 3.08 V |
| oxide_loop | fast_hot | 3.98 V (comparator latch) | 3.69 V (the same load pMOS) |

The first cut put all of VHR across the SWP_R shifter's and the well clamp's oxide and all of RET across SWH and SWN_R. SWP_R now has a shifter of its own on VHR (celbal_level_hv) with nMOS cascodes on VDD and pMOS cascodes on a bias of its own, VB, three pMOS diodes below VDD (2.24 to 2.41 V below it over the corners), so that VB follows VDD while VHR peaks a fixed amount above it, and SWP_R's gate hangs on an output stage driven from the latch's low node, so SWP_R opens within a few ns of the cathodic phase's end. SWN_W has a shifter of its own (celbal_level_up_sink) whose output follows the latch's fast edge. The clamp latch is cascoded on VDD and on a VB of the same kind, each low latch node gets a few tens of nA from a copy of the first VB diode, so it rests about 0.5 V above VB and has a DC level, and SWH and SWN_R have nMOS cascodes with their gates on VDD, which also keep SNK below VDD. Small capacitors on the shifters' input inverters and pull-down drains and a resistor that slows the comparators' strobe hold every edge kick under 0.1 V. The worst device is now an up shifter's load pMOS, whose gate is kicked 0.087 V below VSS, 13 mV inside the limit at fast_hot. The compliance droop at slow_cold is 0.00206% with the cascodes, as before them, so the sink's margin against the 2% limit is unchanged.

## Model and long trains

celbal/model.py is the charge-balance model: the residual of each period from the sink current of the code, the leg ratios, each comparator's own offset and the bridge's charge error a period. The model bench (benches/model.py, row `model_agreement`) takes every parameter from a block run of its own at the corner it runs at: the sink over codes (benches/model_sink.sp), both comparators in their channel roles (benches/model_comparator.sp) and the bridge with the sink alone at the sequencer's timing (benches/model_bridge.sp). It then compares the model's residual change a period with the whole channel's in each balance state (benches/model_channel.sp). The datasheet's "Model" section lists every parameter at every corner with its block run.

`make trains` runs the model for 10,000 periods at every code from 1 to 31, with each code's current and leg ratios from one sink run, a cathodic or anodic excess of 1% or 2% and each comparator's offset at plus and minus its 3-sigma figure. doc/trains.rst holds the worst residual of every case and the periods that a restart from -528 mV takes, with the run that made it. One model period costs about 1.3 us of CPU against about 25 s for the transistors.

## Test mode

benches/testmode.sp follows the datasheet's tester procedure on the whole channel at code 31: test mode with TEST_LEG high from -20 mV, counting periods until DEC_HI rises, and with TEST_LEG low from +20 mV until DEC_LO rises. celbal/testmode.py turns the count into the threshold that a tester would infer, and the project row `testmode_threshold` holds it within one leg step (15.8 mV) of +25 and -25 mV.

## Sequencer power

The flow bench also estimates the routed sequencer's own power, which the simulated supply current leaves out because the sequencer runs in Icarus. tb/celbal_sequencer_activity_tb.sv runs the routed netlist at gate level in Icarus, driven like the loop bench (code 31, IDLE 39 and IDLE 5, decisions that change), and checks it against the same testbench on the RTL. OpenSTA reads its switching activity and the routed parasitics at the typical Liberty corner (flow/power.tcl). The run has zero delays, so the estimate leaves out glitches.

## Crossings of the ranges

`make crossings` runs each block's shortest bench once at the crossings of the ranges that no corner covers (slow at 70 C and 3.0 V, fast at 0 C and 3.6 V, slow and cold at 3.6 V, fast and hot at 3.0 V) with `signoff sim --at` on the existing corners, and at the resistors and capacitors' worst case against fast transistors and best case against slow ones through crossings/celbal.toml, a configuration outside signoff/ that CI does not run. The loop and the power-up each run once at a crossing. doc/crossings.rst holds every figure with the run that made it: at commit ce3cc0d every row was met at every crossing. The off-switch charge at slow process, 3.0 V and 70 C was over its limit before the SWP_R shifter's output stage, and is now a project row of its own (`offswitch_slow_hot`).

## Drawn cells

layout/celbal_dac_array.py, layout/celbal_out_mirror.py and layout/celbal_comparator.py draw the three cells from the kit's PCells through KLayout's Python and place them with gdstk; `make layout` writes build/gds/. Each has a configuration of kind analog in signoff/ that runs DRC, LVS, extraction and its locked row, and the channel's configuration simulates all three on their merged extractions. layout/README.md gives the placement maps, the centroid error of every group and the wiring.

| Cell | Array | Area | Wiring capacitance | MOS drawn (dummies) | Row on the extracted cell |
|---|---|---|---|---|---|
| celbal_dac_array | 31 units and one dummy in 4 by 8, one ring of 28 dummies | 3087.7 um² | 444.3 fF | 120 (58) | DNL, worst of 20 seeds: 0.050 LSB at tt, 0.050 at slow_cold, 0.049 at fast_hot |
| celbal_out_mirror | 128 units in 8 by 16, one ring of 52 dummies | 5324.9 um² | 658.8 fF | 180 (52) | full-scale current: 248.3 uA at tt, 248.2 at slow_cold, 248.5 at fast_hot |
| celbal_comparator | one preamplifier-latch comparator, input pair ABBA BAAB with a dummy at each end, rows mirrored about the axis | 6463.5 um² | 190.2 fF | 31 (4) | offset, mean ± 3 sigma of 30 seeds: -2.54 to +2.14 mV at tt, -2.00 to +2.55 at slow_cold, -2.68 to +2.09 at fast_hot (`make comparator` at commit 2f25f90, SIGNOFF PASS, outside CI) |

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

signoff/pending lists what is not met or not built yet, and CI prints it with every run: the loop run's CPU time and the CI run's (above), the drawn comparator's configuration, which runs outside CI because the budget cannot hold it, and the run of `make cosim-sweep` that stopped (above). Every row of the specification and of the project is met in CI.

Five planted faults are run by `signoff run` on copies of the project (tests/faults/): a reference diode copied with m=2 in the bias, which the full-scale row catches; a copied shifter input in the channel, which moves the model's agreement; swapped decisions in the sequencer, which its testbench catches; one DAC unit's drain on the wrong bit in the layout script, and a digit swap in the mirror's schematic, which the LVS of the drawn cells catches. A sixth, one input-pair finger's drain on the wrong track in the comparator's layout script, is caught by its LVS in `make comparator`, outside CI.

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
| crossings/ | The configuration and script of `make crossings`, outside CI |
| tests/ | pytest cases, written cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design failures, plot scripts with their pictures, and the CPU time sampler |

## Documents

The design follows "An Implantable Neural Stimulator IC With Anodic Current Pulse Modulation Based Active Charge Balancing" (J.-Y. Son and H.-K. Cha, IEEE Access, vol. 8, 2020), Section III for the balancing technique and Section II-A for the electrode model. doc/design_review.rst holds the review of the plan and of the first landing, and doc/failures.rst the design failures met.

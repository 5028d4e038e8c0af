# Celbal

Celbal is one biphasic current-mode stimulator channel for an implantable peripheral-nerve stimulator on IHP SG13G2. It drives a cathodic and then an anodic current pulse of up to 248 uA through an electrode, and it holds the electrode residual within ±50 mV by anodic current pulse modulation: after each pulse a clocked window comparator reads the residual on the floating electrode, and the sequencer raises or lowers the next anodic phase by 3% of the stimulation current. No extra pulse, shorting or offset current is used.

The analog blocks are hand-written SPICE subcircuits on sg13_hv MOS (VDD 3.0 to 3.6 V), sized from gm/ID tables. The DAC unit array and the output mirror are drawn in common centroid by one gdstk script each, and every row simulates their extracted netlists. The sequencer is synthesisable SystemVerilog on sg13g2_stdcell (VDDL 1.08 to 1.32 V), simulated with the analog as its Yosys gate netlist in ngspice's own XSPICE digital primitives.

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
 CLK, shifted dac_on ──> phase timer (two ramps on MIM) ──> CLK_LOST ──> sequencer's clock-lost reset, CLK_LOST pin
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
| CLK, RST_N | input | VDDL | 50 kHz clock; asynchronous reset, active low, shortest pulse 1 us, which also clears CLK_LOST |
| STIM_EN, BAL_EN, TEST_EN, TEST_LEG, CODE[4:0], IDLE[5:0] | input | VDDL | Pulse trains, balance, test mode, current (8 uA a step), idle length |
| DEC_HI, DEC_LO | output | VDDL | Decision of the last period |
| CLK_LOST | output | VDDL | Clock stopped for about 29 us with the DAC on; holds the channel in reset until RST_N |

doc/datasheet.rst gives the timing, the procedures and every characteristic.

## Results

Every figure below marked CI comes from one run of `.ci/run` (which runs `make check`, the test command) in a clean clone of commit acc095a with an empty HOME and nothing beside the clone, on an otherwise idle machine on 2026-12-21: pytest 141 passed; `signoff run` ended SIGNOFF PASS on signoff/celbal_comparator.toml, signoff/celbal_dac_array.toml and signoff/celbal_out_mirror.toml, and SIGNOFF OPEN on signoff/celbal.toml, where 33 of 35 row groups and 4 of 4 planted faults were met and the two open rows, the gate oxide at VDD 3.6 V and tt with a 1% excess and over a stopped clock, both from SWN_W's gate (design review DR31), are listed in signoff/pending; `.ci/run` returned 0. Later commits change only documents, the reasons in signoff/pending, and where the model bench takes the clock's 5 ns edge time from (commit cff31cf, the same value). The sequencer ran as XSPICE gates and the phase timer sat in the channel in every whole-channel bench. In the channel's configuration the DAC array, the output mirror and the comparator are simulated on their merged extracted netlists and every other block on its schematic, so signoff marks those rows "on the schematic"; the drawn cells' own configurations judge their rows on the extracted cell alone. Figures marked model come from celbal/model.py with parameters from block runs, and those marked routed from the sequencer's routed netlist.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Full-scale current at code 31 | 223.2 to 272.8 uA | 248.21 to 248.47 uA | fast_hot | CI, extracted DAC array and mirror, rest schematic |
| Current droop, load 0 to 2.0 V at code 31 | at most 2% | 0.00206% | slow_cold | CI, as above |
| DAC DNL, worst of 20 seeds | at most 0.5 LSB | 0.051 LSB | slow_cold, seed 19 | CI, as above, one transient through the codes |
| Comparator offset, 3 sigma of 30 seeds | at most 15 mV (stretch 8) | -2.68 / +2.55 mV | fast_hot | CI, extracted comparator inside the channel |
| Same, on the drawn comparator's own configuration | at most 15 mV | -2.68 / +2.55 mV, SIGNOFF PASS | fast_hot | CI, extracted comparator |
| Residual, last 5 of 15 periods, excess ±1%, Rs 1 and 5 kOhm | at most 50 mV | 30.06 mV (29.43 mV at tt) | fast_hot, -1%, 5 kOhm | CI, whole channel |
| Supply current, 1 ms period at code 31, load excluded | at most 140 uA | 49.13 uA | tt | CI, whole channel, phase timer included |
| Sink loop phase margin, codes 1 and 31 | at least 45 deg | 70.6 deg | fast_hot, code 1 | CI |
| Model against transistors, worst of three balance states | at most 10% | 0.07% | tt | CI |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | CI, Icarus |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 | 5998.4 ns, 0.104 ns | | CI, routed, OpenSTA |
| Route violations of the sequencer | 0 | 0 | | CI, routed |
| Charge through the off switches a period (DR5) | at most 0.1 mV | 0.075 mV | slow_cold, +1%, 5 kOhm | CI, whole channel |
| Same at slow process, 3.0 V and 70 C | at most 0.1 mV | 0.079 mV | | CI, whole channel |
| Same after a reset left -528 mV on Cdl (DR10) | at most 0.1 mV | 0.036 mV | fast_hot | CI, whole channel |
| Test-mode threshold, distance from ±25 mV in leg steps | at most 1 | 0.343 (up and down) | tt | CI, whole channel |
| Gate oxide, restart case | at most 3.7 V | 3.687 V | fast_hot | CI, whole channel |
| Gate oxide, 1% excess at 1 kOhm | at most 3.7 V | 3.687 V | fast_hot | CI, whole channel |
| Gate oxide, restart case at VDD 3.6 V (DR27) | at most 3.7 V | 3.664 V | tt | CI, whole channel |
| Gate oxide, 1% excess at VDD 3.6 V (DR27) | at most 3.7 V | 3.7058 V, missed (slow_cold 3.670 V) | tt | CI, whole channel, open in signoff/pending |
| Electrode current 50 us after the clock stopped low 90 us into a cathodic phase (DR21) | below 1 uA | 19.9 pA (4.3 pA at tt) | fast_hot | CI, whole channel with the phase timer |
| CLK_LOST 1 us after a 1 us RST_N pulse, clock running again (DR35) | at most 0.1 V | 9.9 nV | fast_hot | CI, whole channel |
| Gate oxide over the stopped clock, the RST_N pulse and two periods | at most 3.7 V | 3.687 V | fast_hot | CI, whole channel, the timer's MOS included |
| Same at VDD 3.6 V (DR27) | at most 3.7 V | 3.7023 V, missed (slow_cold 3.670 V) | tt | CI, whole channel, open in signoff/pending |
| Charge through the off switches a period after the stopped clock | at most 0.1 mV | 0.084 mV | slow_cold | CI, whole channel |
| Largest phase-timer ramp in the loop runs, share of its threshold | at most 0.6 | 0.363 | fast_hot | CI, whole channel, 12 loop runs |
| Highest CLK_LOST in the loop runs | at most 0.1 V | 14.8 uV | fast_hot | CI, whole channel, 12 loop runs |
| Electrode charge at power-up, either supply order (DR1) | at most 0.25 nC | 0.42 pC | fast_hot | CI, whole channel |
| VMID current at power-up with RST_N low (DR1) | at most 20 uA | 0.90 nA | fast_hot | CI, whole channel |
| Clock edges without a time point at both corners, every loop run (DR36) | 0 | 0 of 482 in each of 12 runs | every corner | CI, whole channel |
| Phase timer trip after the last clock edge, stopped low or high (DR21) | 20 to 40 us | 28.74 to 28.89 us | every corner | CI, timer cell |
| LOST_L 1 us after a 1 us RST_N pulse, clock still stopped (DR35) | at most 0.1 V | 0.37 uV | fast_hot | CI, timer cell |
| Phase timer supply current | at most 1 uA | 0.33 uA | tt | CI, timer cell |
| Worst residual over the last 9,000 of 10,000 periods, codes 1 to 31, excess ±1% and ±2% | | 38.62 mV | tt | model, `make trains` at 0372688 (doc/trains.rst) |
| Largest phase mismatch held within ±50 mV | | 3.00% at every code | tt | model, `make capture` (doc/capture.rst) |

The rows from the charge through the off switches down are the project's own, from its design review and the crossings of the ranges.

## Run time

The CI run above took 1,038.7 s of wall time for `make check` on eight cores and 6,212 s of CPU (6,175.4 s user, 36.8 s system, children included, from /usr/bin/time), on a machine with nothing else running, against the ceiling of 10,000 s for a landing and the goal of 8,000 s. The run at commit f1902c9, before the phase timer was placed in the channel, took 5,109 s in the same way. Most of the 1,103 s between them is the timer's: the 13 loop runs took 2,869 s against 2,459 s (199 to 243 s of ngspice's analysis time each, about 28,500 accepted and 6,900 rejected time points against 23,000 and 5,000), the five clock-stop runs 534 s, and the other whole-channel benches 20 to 35% more each, while the comparator's 180 samples fell from 729 s to 595 s. About 2.5% of a loop run's Newton iterations come from the sequencer's output bridges, which now ramp in 100 ps (doc/failures.rst, "Output bridges stepped in one time point"). On the first millisecond of the loop, the timer as placed now adds 22% to the accepted time points and 28% to the Newton iterations at tt, where as first placed at commit 28f28de it added 43% and 56% (doc/failures.rst, "Phase timer's cost, cut in the circuit"). The clock-stop run at slow_cold takes 165 s against 65 s at tt, because it solves with Sparse, which factorises ten times slower there; KLU, as in the loop bench, is a lever not yet taken. doc/cpu_time.py sampled the run by configuration and bench (a process under a quarter of a second is missed):

| Configuration | Bench or check | ngspice runs | CPU s |
|---|---|---|---|
| celbal | loop | 13 | 2869 |
| celbal | clock_stop | 5 | 534 |
| celbal | oxide_restart | 5 | 322 |
| celbal | oxide_loop | 5 | 314 |
| celbal | comparator | 90 | 299 |
| celbal_comparator | comparator | 90 | 296 |
| celbal | powerup | 6 | 272 |
| celbal | restart | 1 | 240 |
| celbal | faults | 15 | 216 |
| celbal | model | 6 | 201 |
| celbal | testmode | 2 | 132 |
| celbal_dac_array | dnl | 60 | 95 |
| celbal | dnl | 60 | 93 |
| celbal | power | 1 | 67 |
| other | flow | 0 | 56 |
| celbal | phase_timer | 7 | 18 |
| celbal_out_mirror | drc | 0 | 13 |
| celbal_dac_array | drc | 0 | 11 |
| celbal_comparator | drc | 0 | 11 |
| celbal | stability | 6 | 3 |
| celbal | fullscale | 3 | 1 |
| celbal_out_mirror | fullscale | 3 | 1 |
| celbal | cells | 0 | 1 |
| all | sampled | 379 | 6070 |

Rows of the sampler under 0.5 s are left out. The run was not repeated pinned to two cores; the run at 920b653 took 0.86 of its eight-core CPU there.

## Sequencer in the analog benches

Every analog bench runs the sequencer as its gate netlist in ngspice's own XSPICE digital primitives. `make rtl` synthesises rtl/celbal_sequencer.sv with Yosys to generic gates (AND, NAND, OR, NOR, XOR, XNOR, MUX, NOT) and flip-flops with an active-high asynchronous set or reset, and rtl/gates.py writes them as d_and, d_lut, d_dff and the like, each with ngspice's default 1 ns delay, into build/celbal_sequencer_gates.sp, a build product that is not committed. netlist/celbal_logic.sp brings the pins in through adc_bridge at VDDL/2 and out through d_inverter, dac_bridge with 100 ps edges and kit inverters. ngspice keeps the gates' state in its event memory and backs it up with the analog solution, so a rejected time point is undone in the logic as well. d_cosim with Icarus could not undo it, and lost runs to "XSPICE time is behind vtime" wherever a step was rejected just after a clock edge (doc/failures.rst). Icarus still runs the RTL for the logic bench, the reset test and the flow.

Before d_cosim left the benches, the loop ran both ways on commit 8dc5b8f, whose only difference between the two was the sequencer's netlist, four runs side by side on eight cores. The leg state of every anodic phase came out the same both ways, so every decision that took effect agreed, and every period's residual agreed within 0.0036 mV:

| Case | Sequencer | Residual row | Largest difference in a period | Accepted time points | Rejected | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|
| tt, 1 kOhm, 1% cathodic | XSPICE gates | 29.431 mV | 0.0009 mV | 22,939 | 4,977 | 91,622 | 192.3 |
| tt, 1 kOhm, 1% cathodic | d_cosim | 29.432 mV | | 22,703 | 4,789 | 90,391 | 196.4 |
| slow_cold, 5 kOhm, 1% anodic | XSPICE gates | 29.114 mV | 0.0036 mV | 23,542 | 5,153 | 94,898 | 196.7 |
| slow_cold, 5 kOhm, 1% anodic | d_cosim | 29.117 mV | | 23,507 | 5,286 | 96,427 | 203.2 |

CPU is ngspice's own analysis time from `rusage all`. The clock of these runs already listed every edge (below).

ngspice's PULSE source can lose the breakpoint of an edge, and the clock then rises over a whole time step. In the loop at tt with the PULSE clock and d_cosim, 8 of 482 edges held no time point at either corner (rising edges at 270, 350, 390, 430, 470, 550, 2190 and 2510 us, each crossed by one step of 655 ns), and with the XSPICE gates the same run stopped at 390.66 us, just after one of them. Every clocked bench is now driven from a PWL source that lists each corner of the clock (benches/clock_edges.py writes benches/clock_drive.inc and benches/clock_stop_drive.inc, and the timer bench lists its five periods itself). celbal/clock.py counts the edges whose corners hold no time point, every clocked bench and the model bench print that count, and the project row `clock_edges` holds it at zero on every loop run.

`make loop-sweep` runs the loop at 1 kOhm over bench excesses of 0, ±0.5% and ±1.5% at each corner of SWEEP_CORNERS (tt and slow_cold unless you set it), and fails on any ngspice error or stopped run, on any clock edge without a time point, on a phase-timer ramp past 0.6 of its threshold and on CLK_LOST rising (benches/loop_sweep_check.sh). With the timer in the channel, at commit 98590fc, all ten runs went through with CLK_LOST below 9 uV and the ramps below 0.359 of their threshold, and the residual rows came out as at 0705272 within 0.003 mV: 2.550, 27.018, 26.129, 29.377 and 26.042 mV at tt and 2.767, 26.870, 26.373, 29.245 and 26.346 mV at slow_cold, 186 to 197 s of CPU a run with five side by side. At commit 0705272 all ten runs went through, every clock edge resolved, with residual rows of 2.55, 27.02, 26.13, 29.38 and 26.04 mV at tt and 2.77, 26.87, 26.38, 29.24 and 26.35 mV at slow_cold (excess 0, +0.5, -0.5, +1.5 and -1.5%), 161 to 180 s of CPU a run with five side by side. Under d_cosim at commit 4d4befd the run at -0.5% had stopped at 960 us.

## Phase timer

A stopped clock would hold a phase on and drive DC through the electrode, so the channel holds a phase timer, netlist/celbal_phase_timer.sp on VDD, biased from IREF. Two ramps on MIM capacitors run from 64 nA bias copies, one while CLK is low and one while it is high, and each is reset at the other level by a minimum switch; an inverter on the shifted DAC enable holds both at zero while the DAC is off (design review DR34), so the idle periods hold no ramp reset and no net that swings to VHR enters the timer. A ramp that passes the switching point of a replica inverter, about 0.41 VDD, sets a latch whose output, CLK_LOST, holds the sequencer in reset through its clock-lost input and drives the CLK_LOST pin; the reset opens every switch through the shifters in their usual order and closes the park switch. SAFE stays with the VDDL monitor, because SAFE from the timer stopped every clock-stop run with every node NaN (DR28, doc/failures.rst). RST_N clears the latch 64 to 67 ns after it falls, so the datasheet's shortest RST_N pulse of 1 us clears it with margin (DR35). benches/phase_timer.sp runs the cell alone (trip, clear, supply, and the planted fault `ramp_reset_on_clock`), and benches/clock_stop.sp runs the whole channel with the clock stopped low 90 us into a cathodic phase, restarted, RST_N pulsed for 1 us and two periods after it. Its stopped clock holds a corner every 200 ns, because in 2 us steps ngspice set the timer's latch 1.4 us early (doc/failures.rst, "Timer latch set early in long time steps"). The figures are in the results above and in the datasheet's "Stopped clock".

## Device stress

No gate oxide may see more than 3.7 V. celbal/oxide.py reads the simulated netlist of a run, finds every MOS of the channel itself, and takes the largest of its gate-to-source, gate-to-drain and gate-to-bulk voltages at every saved time point; benches/oxide.sp runs two periods of the whole channel for it, after a reset that left -528 mV on Cdl (row `oxide_restart`) and with a 1% excess (row `oxide_loop`), both at 1 kOhm and every corner, and benches/clock_stop.sp runs it over a clock stopped 90 us into a cathodic phase, the phase timer's trip, the shortest RST_N pulse and two periods after it (row `oxide_clock_stop`), the timer's MOS included.

| Run | Corner | First cut | Now (CI at acc095a) |
|---|---|---|---|
| oxide_restart | tt | 4.08 V (SWP_R shifter) | 3.36 V |
| oxide_restart | slow_cold | 3.78 V (SWP_R shifter) | 3.17 V |
| oxide_restart | fast_hot | 4.39 V (SWP_R shifter) | 3.69 V |
| oxide_loop | tt | not run | 3.40 V |
| oxide_loop | slow_cold | not run | 3.09 V |
| oxide_loop | fast_hot | 3.98 V (comparator latch) | 3.69 V |
| oxide_restart at VDD 3.6 V | tt, slow_cold | not run | 3.664 V, 3.653 V |
| oxide_loop at VDD 3.6 V | tt, slow_cold | not run | 3.7058 V (missed, SWN_W's gate), 3.670 V |
| clock_stop | tt, slow_cold, fast_hot | not run | 3.40 V, 3.27 V, 3.69 V |
| clock_stop at VDD 3.6 V | tt, slow_cold | not run | 3.7023 V (missed, SWN_W's gate), 3.670 V |

The first cut put all of VHR across the SWP_R shifter's and the well clamp's oxide and all of RET across SWH and SWN_R. SWP_R now has a shifter of its own on VHR (celbal_level_hv) with nMOS cascodes on VDD and pMOS cascodes on a bias of its own, VB, three pMOS diodes below VDD (2.24 to 2.41 V below it over the corners), so that VB follows VDD while VHR peaks a fixed amount above it, and SWP_R's gate hangs on an output stage driven from the latch's low node, so SWP_R opens within a few ns of the cathodic phase's end. SWN_W has a shifter of its own (celbal_level_up_sink) whose output follows the latch's fast edge. The clamp latch is cascoded on VDD and on a VB of the same kind, each low latch node gets a few tens of nA from a copy of the first VB diode, so it rests about 0.5 V above VB and has a DC level, and SWH and SWN_R have nMOS cascodes with their gates on VDD, which also keep SNK below VDD. Small capacitors on the shifters' input inverters and pull-down drains and a resistor that slows the comparators' strobe hold every edge kick under 0.1 V. At VDD 3.6 V and tt the gate of SWN_W is lifted 0.1 V above VDD at the start of a cathodic phase, when SWP_R pulls RET to VDD and Cdl carries WORK up with it, which puts 3.7059 V from its gate to bulk with a 1% excess; that row is open. The compliance droop at slow_cold is 0.00206% with the cascodes, as before them, so the sink's margin against the 2% limit is unchanged.

## Model and long trains

celbal/model.py is the charge-balance model: the residual of each period from the sink current of the code, the leg ratios, each comparator's own offset and the bridge's charge error a period. The model bench (benches/model.py, row `model_agreement`) takes every parameter from a block run of its own at the corner it runs at: the sink over codes (benches/model_sink.sp), both comparators in their channel roles (benches/model_comparator.sp) and the bridge with the sink alone at the sequencer's timing (benches/model_bridge.sp). It then compares the model's residual change a period with the whole channel's in each balance state (benches/model_channel.sp). The datasheet's "Model" section lists every parameter at every corner with its block run.

`make trains` runs the model for 10,000 periods at every code from 1 to 31, with each code's current and leg ratios from one sink run, a cathodic or anodic excess of 1% or 2% and each comparator's offset at plus and minus its 3-sigma figure. doc/trains.rst holds the worst residual of every case and the periods that a restart from -528 mV takes, with the run that made it. One model period costs about 1.3 us of CPU against about 25 s for the transistors.

## Test mode

benches/testmode.sp follows the datasheet's tester procedure on the whole channel at code 31: test mode with TEST_LEG high from -20 mV, counting periods until DEC_HI rises, and with TEST_LEG low from +20 mV until DEC_LO rises. celbal/testmode.py turns the count into the threshold that a tester would infer, and the project row `testmode_threshold` holds it within one leg step (15.8 mV) of +25 and -25 mV.

## Sequencer power

The flow bench also estimates the routed sequencer's own power, which the simulated supply current leaves out because the sequencer's XSPICE gates draw no current. tb/celbal_sequencer_activity_tb.sv runs the routed netlist at gate level in Icarus, driven like the loop bench (code 31, IDLE 39 and IDLE 5, decisions that change), and checks it against the same testbench on the RTL. OpenSTA reads its switching activity and the routed parasitics at the typical Liberty corner (flow/power.tcl). The run has zero delays, so the estimate leaves out glitches.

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

You need a machine with the tools of this project's image: ngspice 45 with XSPICE, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module, Magic and Netgen, the IHP SG13G2 PDK in `$PDK_ROOT`, and the sign-off command `signoff`. The `signoff` command is the project's sign-off tool and must be on your PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

These commands set up and run on a fresh machine, from the project's root:

```
bash .ci/run       # install packages, build from source, pass the tests: pytest, then signoff run on every configuration
make loop          # the main job: the loop bench at tt, printing the residual of every period
make loop-sweep    # the loop over five bench excesses at tt and slow_cold (SWEEP_CORNERS), failing on any error or stop
make trains        # the model's 10,000-period trains at every code, writes doc/trains.rst and doc/trains.png (TRAINS_CORNER=tt)
make capture       # the model over phase mismatches of 1% to 4% at every code, writes doc/capture.rst and doc/capture.png
make crossings     # each block's shortest bench at the crossings of the ranges, outside CI, writes doc/crossings.rst
```

`.ci/run` installs make, patch and time from Debian and pytest, gdstk and klayout from PyPI, prints signoff/pending, and runs `make check`, the test command, under `/usr/bin/time` while doc/cpu_time.py samples the CPU time of every process in build/. `make check` rebuilds the gm/ID tables, the sequencer, the layouts and their merged extractions, runs pytest, and then `signoff run` on every configuration in signoff/, the drawn cells first. At the end it prints the CPU time by configuration and bench.

## Open items

signoff/pending lists what is not met or not built yet, and CI prints it with every run: the gate oxide at VDD 3.6 V and tt with a 1% excess (3.7058 V) and over a stopped clock (3.7023 V) against 3.7 V, both from SWN_W's gate lifted above VDD at the start of a cathodic phase (design review DR31); the short bench at code 1 and `make codes` (DR30); the VDDL-dropout case with SAFE closing the park switch (DR33); and the four-channel array. Every other row of the specification and of the project is met in CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One SPICE subcircuit a block, `celbal_channel` at the top |
| layout/ | One gdstk script a drawn cell, the merge of their extractions, and the layout notes |
| rtl/ | The sequencer and the script that writes its XSPICE gate netlist |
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

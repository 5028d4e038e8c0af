Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by reading and arithmetic and ran no simulation. A second reading of the plan added one case (DR10), and a review of the first landing's netlists and runs added the device-stress cases DR11, DR16 and DR17. Each finding below names the test or run that covers it, with its worst figure from the CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - VDD comes up before VDDL. Each up shifter sees both inputs low and its latch settles on mismatch, so SWP_R with SWH can short VDD to VMID, SWP_W with SWH can charge Cdl to +1.65 V, and SWP_R, SWN_W and the DAC can drive DC cathodic current until the sink runs out of headroom. RST_N cannot act while VDDL is down.
     - high
     - ``celbal_vddl_monitor`` asserts SAFE on every up shifter while VDDL is below about 0.8 V. SAFE forces every switch, the park, the DAC and the strobe off until VDDL is up and RST_N has acted.
     - powerup bench, both supply orders with RST_N low and then released. Project rows ``powerup_charge`` (at most 0.25 nC, 0.52 pC at worst) and ``powerup_vmid`` (at most 20 uA, 0.26 nA at worst).
   * - DR2
     - RST_N, STIM_EN or CODE changes in the gap after a cathodic phase, so no anodic phase follows or it carries another code (31 to 1 leaves 0.51 V). The next anodic phase at 1 kOhm then lifts RET about 0.76 V above VDD.
     - medium
     - CODE, IDLE, STIM_EN, BAL_EN, TEST_EN and TEST_LEG are registered once a period at the pre-run, and a fall of STIM_EN finishes the pulse under way. The effect of RST_N in mid-pulse is stated in the datasheet.
     - logic bench (row ``logic_bench``): every input toggled in every interval, with checks that both phases of each pulse carry the same code and that STIM_EN never cuts a pulse.
   * - DR3
     - CLK stops during a phase. The bridge stays on and Cdl charges until the sink loses headroom, about 136 nC of one polarity at 5 kOhm.
     - medium
     - RST_N opens every switch without the clock, and the chip's clock monitor must assert it. An in-channel phase timer is planned once the specification is built.
     - logic bench: RST_N asserted in each interval with the clock stopped opens every switch.
   * - DR4
     - The model-agreement row in the nominal state. Test mode reaches only raise and lower, and with no excess the nominal change is about 0.14 mV a period against a model figure of 0.
     - medium
     - All three states run with the 1% cathodic excess (nominal with BAL_EN low, raise and lower in test mode). The model includes Rf and the bridge's measured charge error.
     - model bench and ``model_agreement`` row, 0.07% at tt.
   * - DR5
     - Anodic phase at Rs 1 kOhm. RET sits about 0.26 V above VDD for half the phase, so the off switches to VDD can conduct backwards.
     - medium
     - SWH is an nMOS switch with no well on RET. The park switch is an nMOS follower, so SNK above VDD finds no junction. SWP_R sits in a well rail VHR that follows RET above VDD.
     - loop bench at every corner prints the charge through the off switches a period. Project row ``offswitch`` holds it under 0.1 mV of residual (0.068 mV at worst, slow_cold).
   * - DR6
     - At code 1 the output cascode carries 8 uA and its gm falls about 12 times, so the X pole drops near the loop's unity gain and the phase margin falls to about 32 deg.
     - high
     - A compensation capacitor at the amplifier output, sized at code 1 and fast_hot.
     - stability bench at codes 1 and 31, every corner (row ``sink_stability``, 72.5 deg at worst, code 1 at fast_hot).
   * - DR7
     - The offset row takes the mean plus 3 sample sigmas of 30 seeds. With a 2.5 mV sigma the 8 mV stretch fails in about 41% of draws.
     - medium
     - Budget the mean plus 3 x 1.21 sigma, with large pMOS input devices.
     - comparator bench over 30 seeds at every corner (rows ``comparator_offset`` and its stretch row, 2.87 mV at worst).
   * - DR8
     - About 150 mismatch runs queue ahead of the 12 loop runs, and an extracted loop run may take 3 to 12 minutes, so CI can pass 30 minutes.
     - medium
     - Time one loop run at tt and slow_cold first. The comparator bench is a bisection in one run, only measured nodes are saved, and the loop rows come first in the configuration.
     - run times recorded in the README. One loop run takes 468 to 893 s, over the 4 minute budget, and CI takes 37 minutes.
   * - DR9
     - The plan's settling band with a 1% cathodic excess was -16 to -27 mV, while the residual really moves between -30.3 and -14.4 mV. The bound of 46.3 mV at the offset limit still holds.
     - low
     - Text corrected.
     - loop bench prints the residual of every period. At tt and 1 kOhm it moves between -14.8 and -30.1 mV.
   * - DR10
     - RST_N acts in the gap at code 31 and 1 kOhm and leaves -528 mV on Cdl. The next cathodic phase takes Cdl to -1.056 V, so in the anodic phase RET sits near VDD + 0.76 V. With its gate and well at VDD, SWP_R would conduct and discharge Cdl outside the sink's control.
     - high
     - The well and the off-level gate drive of SWP_R come from VHR, the higher of VDD and RET, and the park switch is an nMOS follower.
     - restart run (bench ``restart``) from -528 mV at code 31, 1 kOhm, fast_hot. Project row ``restart_offswitch``, 0.035 mV a period (CI run at commit 4cb6de7). RET still rides up to 0.5 V above the well rail for a moment at each anodic edge.

Review of the first landing
---------------------------

The first landed channel was read block by block, its CI was run once in a clean clone, and the waveforms of its loop runs were read. A further reading of the fixes against the netlists and the restart run added DR16 to DR20.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR11
     - Restart at fast_hot, 1 kOhm, code 31: RET reaches VDD + 0.79 V, and the SWP_R shifter, a VDD shifter run from VHR, put up to 4.39 V across gate oxide. In every anodic phase at 1 kOhm SWH, open with its gate at 0 V, saw RET at up to VDD + 0.28 V from gate to drain. The thick oxide is made for 3.3 V.
     - high
     - No gate oxide may see more than 3.7 V, the highest VDD plus 0.1 V for switching edges. SWP_R has a shifter of its own on VHR (``celbal_level_hv``), with nMOS cascodes on VDD under its latch nodes and pMOS cascodes on a bias VB (VDDL less an nMOS threshold) above them, so its latch sees at most VHR - VB. SWP_R's gate hangs on an output stage, a pMOS on VHR driven by the latch's low node and a pull-down cascoded on VDD, and still swings from 0 V to VHR. SWH has an nMOS cascode with its gate on VDD.
     - project rows ``oxide_restart`` and ``oxide_loop`` (at most 3.7 V), benches of two periods of the whole channel at every corner, every MOS of the simulated netlist at every time point. Figures at every corner are in the README, from the CI run. Edge kicks past the rails are held under 0.1 V: 100 fF on each latch node and about 14 fF on the input inverter's output of every ``celbal_level_up`` latch, about 14 fF on the pull-down drains of ``celbal_level_hv``, and a resistor of about 180 kOhm that slows the comparators' strobe edges. The first cut reached 4.39 V at fast_hot, 4.08 V at tt and 3.78 V at slow_cold, in its SWP_R shifter.
   * - DR12
     - CI took 34 minutes on 8 cores and about 11,000 s of CPU, two thirds of it in 12 loop runs of about 600 s. On a 2-core CI machine that is over 90 minutes before the layout adds its checks.
     - high
     - CPU budget of 8,000 s for the whole run and 200 s for a loop run at tt. A co-simulation that no longer cuts the analog step back, leaner shifters and kit inverters on the sequencer's outputs, merged extracted netlists of the drawn cells, and cheaper settings for the comparator, power-up and DNL benches. Looser loop settings (KLU, reltol 1e-3, trapezoidal integration, xtrtol 15, a 10 us cap) took a loop run to 194 s at tt, but with the device-stress circuits trapezoidal integration rings on the transistor models' internal nodes and looser tolerances drift at slow_cold. The loop runs use Gear at reltol 5e-4 with KLU and a 10 us cap (247 s at tt, 339 s at slow_cold), and the budgets stay open in signoff/pending: the CI run at commit 4cb6de7 took 9,249 s of CPU.
     - CPU time by configuration and bench, printed by every CI run and recorded in the README, with the loop run's time against a reference run of the first landing's settings (every period within 0.01 mV).
   * - DR13
     - A loop run with another bench excess stopped with "XSPICE time is behind vtime" and a time reversal in Icarus, so signoff voids it.
     - medium
     - The sequencer's outputs left 10 ns after their input event, longer than the analog step across any clock or comparator edge, so d_cosim never cut a step back behind the time that Icarus had reached. The sequencer has since left d_cosim for XSPICE gates (DR29).
     - ``make loop-sweep``: the loop at 1 kOhm over bench excesses of 0, ±0.5% and ±1.5% at tt and slow_cold, failing on any ngspice error or stopped run.
   * - DR14
     - The model takes the bridge's charge error from a whole-channel run, one comparator's offset for both comparators and no DAC step, and runs 3 periods only.
     - medium
     - Every parameter from block runs at the corner, each comparator's own offset and the DAC step of the code in use, and long trains outside CI.
     - model bench (row ``model_agreement``): the sink over codes, both comparators in their channel roles, and the bridge with the sink alone, each a deck of its own at the bench's corner; 0.063% at tt in the CI run at commit 4cb6de7, 0.046% at slow_cold and 0.060% at fast_hot outside CI (commit ce3cc0d). ``make trains`` (doc/trains.rst): 10,000 periods at every code with 1% and 2% excess and offsets of ±3.09 mV, worst 38.62 mV at tt.
   * - DR15
     - The pin range of WORK and RET was given as 0 to VDD + 0.6 V while the restart run reaches VDD + 0.76 V, and the supply figure leaves out the sequencer's own cells.
     - low
     - The datasheet states the range that the restart run shows. The sequencer's power from the routed flow is added to the supply figure as an estimate.
     - datasheet pin table and "Terminal range" from the restart run (RET at VDD + 0.79 V at fast_hot). The flow bench prints the sequencer's power from OpenSTA with the activity of a gate-level run of the routed netlist, 0.21 uW at the typical corner (0.17 uA from VDDL), and the datasheet adds it to the supply figure as an estimate.
   * - DR16
     - After the restart's anodic phase RET rests at 3.72 to 3.78 V for about 10 us while the gates of SWN_R and SWH are at 0 V, and the plan cascoded SWH alone. SNK follows RET while SWN_R is on, so the park follower and the sink's output cascode saw RET too. The same holds at every phase boundary where a switch opens while RET is above VDD.
     - high
     - SWN_R has an nMOS cascode with its gate on VDD, like SWH, which also keeps SNK below VDD. The rows look at every time point, phase boundaries included.
     - the oxide rows over the restart run and a 1 kOhm loop run. At fast_hot SWH, SWN_R and their cascodes stay at or under 3.63 V, and SNK peaks at 3.05 V.
   * - DR17
     - The clamp latch that ties VHR to VDD outside the anodic phase had all of VHR across one oxide whenever VHR rose, and its clamp closes while VHR can still be 0.4 V above VDD.
     - high
     - The latch has nMOS cascodes on VDD and pMOS cascodes on a bias VB (VDDL less an nMOS threshold), and the clamp's gate comes from the latch side, whose low level stays above VB. It releases the clamp within 3 ns of SWNR at every corner, before RET passes VDD. The oxide rows find every MOS in the simulated netlist, which also showed edge kicks in the comparator, the park gate and the latch's own pull-down nodes, now held under 3.7 V.
     - the oxide rows. At fast_hot the clamp latch stays at or under 3.64 V. The restart row ``restart_offswitch`` is 0.035 mV a period.
   * - DR18
     - The 8,000 s budget left out the drawn cells' own configurations, each of which runs its row at every corner on the extracted netlist.
     - medium
     - The budget counts every configuration, and CI runs every configuration in signoff/.
     - CPU time by configuration and bench, recorded in the README with the run.
   * - DR19
     - Drawing the array and the mirror with dummies takes the channel from about 445 MOS to about 728, and the loop runs 1.3 to 1.5 times longer.
     - medium
     - One ring of dummies a group. The channel and both drawn cells' configurations simulate a merged extraction (one instance a group with m equal to its units, shorted dummies dropped, every wiring capacitor kept), which signoff matches against the layout.
     - layout notes (layout/README.md) and the README: the loop run's CPU time on the schematic and on the extracted cells.
   * - DR20
     - The schematic's DAC array shares one source-to-cascode node a bit, so separate fingers with no strap give LVS extra nets, half-tied dummies add floating nets, and groups of odd size cannot be centred exactly.
     - medium
     - Each bit's source-to-cascode node is strapped in Metal3 across its units, every dummy has all its terminals on the rail, its inner node included, and the layout notes state each group's centroid error.
     - LVS of the array and the mirror (signoff/celbal_dac_array.toml, signoff/celbal_out_mirror.toml), and the planted fault ``dac_unit_on_wrong_bit`` that LVS catches.

Review of the stopped clock, the operating point and the array plan
-------------------------------------------------------------------

The channel as landed at commit aa399f9 was read again, with the logs of its CI run, a run beyond its capture range and its oxide waveforms, and the plan's new sections (operating point, stopped clock, four-channel array) were read against it by a reviewer who had no part in them. DR22 and DR23 belong to the four-channel array, which is not built yet, and are listed as planned.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR21
     - The clock stops low just after the falling edge 90 us into a cathodic phase. A timer that trips as late as 100 us lets the phase run 190 us (-1.00 V on Cdl), and after RST_N the next anodic phase lifts RET to about VDD + 1.23 V.
     - high
     - ``celbal_phase_timer`` in the channel: two ramps on MIM capacitors, each charged from a bias copy while CLK is at one level and reset at the other, armed while the DAC is on (DR34), trip 20 to 40 us after the last edge and raise CLK_LOST, a VDDL output and pin held until RST_N that holds the sequencer in reset through its clock-lost input (DR28). The clock-stop bench resolves the stop in steps of at most 200 ns, because in 2 us steps ngspice set the timer's latch early (doc/failures.rst).
     - timer bench (rows ``timer_trip`` at every corner, both levels, ``timer_clear`` and ``timer_supply`` at tt) and its planted fault ``ramp_reset_on_clock``; the clock-stop bench on the whole channel at every corner (rows ``clock_stop_current``, ``clock_lost_cleared``, ``oxide_clock_stop``, ``oxide_clock_stop_vdd_high``, ``clock_stop_offswitch``); rows ``timer_ramp_share`` and ``clock_lost_running`` over the loop runs; the logic bench asserts the clock-lost input in every interval. Figures in the README with the CI run.
   * - DR22
     - The array's residual and crosstalk rows are two 10-period runs of four slices, about 700 s each, and the timer adds runs and devices, so CI would pass 10,000 s of CPU.
     - high
     - Planned with the array: CI runs the array's routing row alone, and the residual and crosstalk rows run in ``make array`` outside CI. 10,000 s of CPU is the ceiling for every landing.
     - CPU table of ``.ci/run`` by bench, in the README with the run.
   * - DR23
     - The array's routing row as first planned gives three distinct decisions for four channels, so swapped selects of channels 2 and 3 would pass.
     - medium
     - Planned with the array: two successive decisions a channel from starts of +40, -40 and 0 mV (test mode on channels 2 and 3), and a planted fault that swaps SEL[2] and SEL[3].
     - array routing bench and its planted fault, with the array.
   * - DR24
     - The channel had no DC operating point: the low nodes of the clamp latch and of the SWP_R shifter hung between a cascode and an off device, the loop's operating point fell back to a transient one, benches started those nodes by .ic, and the DC benches needed nodesets and rshunt.
     - high
     - A few tens of nA from a copy of the VB diode into each low latch node through an nMOS on VDD, so each rests about 0.5 V above VB. No bench sets .ic, nodeset or rshunt on an inner node. Every operating point still goes through dynamic gmin stepping, because a plain Newton start fails on PSP's unlimited voltages even for the reference diode alone.
     - every bench's log at every corner in the CI run (no transient fallback); ``make loop-sweep`` at tt and slow_cold.
   * - DR25
     - The drawn comparator was signed off outside CI, and the channel simulated the schematic comparator.
     - medium
     - Its configuration is in signoff/, and the channel's configuration simulates its merged extraction.
     - CI, ``signoff run`` on every configuration in signoff/.
   * - DR26
     - A phase mismatch larger than the leg walks the residual out of the window, and a fixed excess current is a larger share at a low code; neither the datasheet nor the model stated the range.
     - medium
     - The datasheet states the capture range from the model and the walk-out rate beyond it.
     - ``make capture`` (doc/capture.rst): 3.00% held at every code and 3.25% at none; the loop at a 4% anodic excess at tt walked out at 5.386 mV a period against the model's 5.397 mV.
   * - DR27
     - The cascode bias VB of the SWP_R shifter and the clamp latch followed VDDL, while VHR peaks a fixed amount above VDD, so at VDD 3.6 V with a low VDDL their pMOS cascodes would see 3.8 to 3.95 V.
     - high
     - VB is three pMOS diodes below VDD, 2.24 V (fast_hot) to 2.41 V (slow_cold), so no cascode sees more than about 3.3 V. Every stress row also runs at VDD 3.6 V at tt and slow_cold, each with its own process, temperature and VDDL.
     - rows ``oxide_restart_vdd_high``, ``oxide_loop_vdd_high`` and ``oxide_clock_stop_vdd_high``.

Review of the channel with the phase timer built beside it
----------------------------------------------------------

The channel as landed at commit 920b653 was read with the phase timer, the leakers, the decks, the failure notes and the pending list, and its CI was run twice in clean clones on an otherwise idle machine, once on eight cores and once pinned to two. The loop runs' time points and the developers' failure notes gave the rows below. DR28, DR34 and DR35 belong to the phase timer in the channel, which is now built. DR30, DR31 and DR33 belong to the channel at the edges of its range and are listed in signoff/pending until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR28
     - With the phase timer driving SAFE on every up shifter, every clock-stop run stopped at the trip with every node NaN: forcing each shifter's latch against its input in one step is a regenerative event on which Newton fails.
     - high
     - The timer acts through the sequencer's asynchronous clock-lost reset, which opens every switch through the shifters in their usual order and closes the park switch; SAFE stays with the VDDL monitor.
     - clock-stop bench at every corner and at VDD 3.6 V at tt and slow_cold, every run through, with the electrode current 50 us after the last edge as row ``clock_stop_current``.
   * - DR29
     - With the timer in the channel, one sign-off run lost the loop at fast_hot, the oxide runs at slow_cold and the clock-stop runs to "XSPICE time is behind vtime" 15 to 20 ns after a clock edge. d_cosim runs Icarus forward while an analog step is pending and cannot undo it when ngspice rejects that step.
     - high
     - Every analog bench runs the sequencer's Yosys gate netlist in ngspice's own XSPICE primitives (rtl/gates.py at build time), whose state ngspice backs up with the analog solution. The d_cosim wrapper and its build are gone.
     - the loop run both ways on commit 8dc5b8f at tt, 1 kOhm, +1% and at slow_cold, 5 kOhm, -1%: the same leg state in every anodic phase and every period's residual within 0.0036 mV (README, "Sequencer in the analog benches"); ``make loop-sweep`` at tt and slow_cold, ten of ten runs through at commit 0705272, and again with the timer in the channel at commit 98590fc, CLK_LOST low in every run; every clock-stop run of the CI run through.
   * - DR32
     - CPU seconds depend on the machine's load, and the timer adds about 45% to every whole-channel run, so with it CI would take about 10,500 s of idle-machine CPU.
     - high
     - Budget figures come only from runs on an otherwise idle machine. The timer is armed from the shifted DAC enable (DR34), which took the ramps' slow discharges out of the idle periods, and its reset switches are minimum, which took 1.8 um2 of gate off each clock edge: on the first millisecond of the loop at 1 kOhm and a 1% cathodic excess it adds 22% to the accepted time points and 28% (tt) and 24% (slow_cold) to the Newton iterations, against 43% and 56% at tt as placed at 28f28de (doc/failures.rst, "Phase timer's cost, cut in the circuit").
     - the paired 1 ms runs with and without the timer at tt and slow_cold, and each variant, in doc/failures.rst; ``.ci/run`` on an idle machine with its CPU table by bench, in the README with the run.
   * - DR34
     - Arming the timer from the shifted signals that close the bridge would bring SWP_R's gate, which sits at VHR for the whole anodic phase, into VDD-domain gates.
     - medium
     - The timer is armed from the shifted DAC enable alone, a VDD-level net that is high from the pre-run to the end of the anodic phase: while it is low an inverter on VDD holds both ramps at zero. No VHR-level net enters the timer. In the array it will be the OR of the four slices' DAC enables.
     - rows ``oxide_clock_stop`` and ``oxide_clock_stop_vdd_high``, whose oxide script reads every MOS of the timer; the array's clock-stop run with channel 0 idle is planned with the array.
   * - DR35
     - The timer's latch was cleared through a node pulled up by a 64 nA bias copy into the gates of the clear and hold switches, several hundred ns to act, so a 100 ns RST_N pulse could reset the sequencer and leave CLK_LOST holding it in reset.
     - medium
     - The ramps are held by the disarm inverter (DR34), so that node drives the clear switch's gate alone, and CLK_LOST falls 64 to 67 ns after RST_N at every corner. The datasheet states a shortest RST_N pulse of 1 us.
     - row ``timer_clear`` (LOST_L 1 us after a 1 us RST_N pulse, every corner, both levels) and row ``clock_lost_cleared`` on the clock-stop bench, whose RST_N pulse is 1 us, at every corner, slow_cold included.
   * - DR36
     - In every CI loop run at 920b653, 7 or 8 of the 482 rising clock edges held no time point, because ngspice's PULSE source lost their breakpoints, so the clock rose over a whole step and the sequencer acted late.
     - medium
     - Every clocked bench runs on a PWL clock that lists each corner (benches/clock_edges.py), and prints the count of edges whose corners hold no time point (celbal/clock.py).
     - project row ``clock_edges`` at zero on every loop run (0 of 482 in each at commit f1902c9, against 8 of 482 with the PULSE clock); the count printed by every other clocked bench and the model bench, zero in every run of that CI run.

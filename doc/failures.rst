Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix. They are kept so that the same trap is not met twice.

Circuits
--------

Kit devices instantiated with M
   ngspice stopped with "could not find a valid modelname". The kit's MOS devices, resistors and capacitors are subcircuits, so every device line must start with X.

Leg drains tied to the leg gates
   The sink carried almost no current and X sat at 1.28 V. The internal nodes ``legdn`` and ``legup`` had the names of the ports LEGDN and LEGUP, and SPICE ignores case, so the leg drains were tied to the gate lines. The internal nodes are now ``drain_dn`` and ``drain_up``.

Sink input cascode bias too high
   Y sat at 0.53 V instead of about 0.25 V. The VCP pMOS diode was too weak and the VCASN nMOS diode too strong. They were resized (0.5u/4u and 1.45u/8u), which puts Y at 0.24 V.

Poly resistor body at VSS
   The poly resistor between IREF and VBP gave model warnings on its maximum voltage. Its body terminal now goes to VDD.

VDDL monitor released too high
   With one pMOS load of W 0.45u L 8u (1.7 uA), the monitor released SAFE at VDDL 1.17 V at tt, above the lowest VDDL. Four such pMOS in series against an nMOS of W 0.7u L 2u put the release between 0.71 and 0.88 V over the corners, at 0.24 to 0.70 uA.

Comparator tail out of headroom
   With the input pair's wells on VDD, body effect put the tail node at 2.64 V at tt and left 0.66 V for the cascoded tail source. The wells now sit on the common source, which leaves 0.94 V at tt and 0.71 V at slow_cold.

Shifter outputs on during a fast VDD ramp
   With VDD ramped in 1 us and VDDL at 0, SAFE stayed low until VDD reached about 1.4 V, and OUTB of a shifter fell to 0.19 V at VDD 1.32 V, which would turn a bridge pMOS on. Small cap_cmim capacitors in the monitor and in each shifter now set the power-up state, so OUTB lags VDD by at most 0.018 V.

Shifter latch nodes kicked below VSS
   With the lean up shifter, the oxide row read 3.79 V at fast_hot. A pull-down whose gate falls fast kicks its drain, the latch node, below VSS as it turns off (X by 0.2 V, driven straight from the kit inverter, and Y by 0.16 V, driven from the local inverter), and the load pMOS then sees VDD plus that across its gate oxide. A second local inverter for X cured X but made loop runs stop with a timestep too small at slow_cold, at a phase edge, and was taken out again. Each latch node now carries 100 fF in place of 37 fF, which holds both kicks under 0.1 V, and the shifter's slowest edge grew from 11 to 18 ns at slow_cold. The latch's own input inverter then kicked INB 0.19 V below VSS when IN fell fast, and XMPDY saw it against Y at VDD, 3.785 V at fast_hot. Smaller inverter devices brought it to 0.11 to 0.13 V only. About 14 fF on INB holds it under 0.08 V, and the edges that pass through INB grew by 0.3 to 1.3 ns.

Loop runs stopped at phase edges
   After the cascodes of the device-stress work and the shifter changes, loop runs stopped with a timestep too small, "cause unrecorded", within 0.4 us of a phase edge: every slow_cold run at first, and later mostly the runs at 5 kOhm, at every corner. Trapezoidal integration, a sequencer delay of 100 ns or 1 us, and tying the drawn DAC array's floating substrate node to ground all stopped too, at other edges, and so did the channel with the DAC array and mirror on their schematics. Dropping the shifter's second input inverter let the first 0.45 ms through at slow_cold, but the whole runs still stopped later. On a run that stopped at 310 us, Gear at reltol 1e-4, or the first landing's settings (Gear, reltol 5e-4, xtrtol 7, a 2 us cap, Sparse), ran through, while Gear at reltol 1e-3 with Sparse stopped at the same point. The loop, power and oxide benches therefore went back to the first landing's settings, which costs most of the run time saved above. With the output stage on the SWP_R shifter and the sink switch's own shifter, all twelve loop runs of the off-switch and residual rows ran through at these settings. The stops under trapezoidal integration were later traced to ringing on the models' internal nodes (see "Trapezoidal ringing on the models' internal nodes").

Charge through SWP_R after the cathodic phase
   With the cascoded SWP_R shifter on VHR, the off-switch row rose from 0.02 to 0.04 mV to 0.08 to 0.15 mV a period, over its 0.1 mV at 5 kOhm, at tt and slow_cold. Integrating each switch's current over its off window put 2 to 4 pC a period on SWP_R in the gap after the cathodic phase, against 0.4 pC before. The shifter pulls SWP_R's gate up through weak latch loads (W 0.6u L 1u) behind pMOS cascodes biased at VDDL, so SWP_R opens 60 to 220 ns late and carries part of the WORK node's recharge. Loads four times as strong, with the pull-downs and cascodes widened to match, left the gap charge at 4 pC at tt and made the slow_cold loop runs stop at a phase edge, so they were taken out. A pull-up from VHR to the shifter's output cured the charge (0.112 mV) but locked the shifter at slow_cold. The row's window for SWP_R starts at the sequencer's edge, so it also counted the sink current that still flowed while SWN_W's shifter turned off (11 ns at tt, 15 ns at slow_cold, 2.6 to 3.6 pC). Both switches now open within a few ns of the edge. The shifter's pMOS cascodes sit on a bias VB made as the clamp latch's (VDDL less an nMOS threshold), which puts the low latch node near 1 V in place of about 2 V, and SWP_R's gate hangs on an output stage: a pMOS on VHR driven by that latch node and a cascoded pull-down driven at VDDL. SWN_W has a shifter of its own (celbal_level_up_sink) whose output follows the latch node that falls fast. SWP_R's gap charge fell from 4.4 to 0.6 pC at tt and from 5.3 to 1.2 pC at slow_cold, at 5 kOhm. In exchange SWN_W closes 10 to 14 ns after the edge in place of 2 to 3 ns, so the park follower carries the sink's current a little longer at the start of the cathodic phase (1.2 pC in place of 0.8 pC at slow_cold). The output stage draws SWP_R's gate charge from VHR, which sags 0.2 to 0.3 V below VDD for about 10 ns at each edge of the cathodic phase.

Cascode sources of the SWP_R shifter kicked below VSS
   With the output stage and faster input gates, the drains NA and NB of the shifter's pull-downs were kicked 0.09 to 0.1 V below VSS as the pull-downs turned off, and the nMOS cascodes saw that against their gates at VDD (3.694 V at fast_hot). The kick on NA did not follow the size of the input gates, and a capacitor on A slowed SWP_R's opening by 1 to 3 ns at slow_cold for 0.03 V less. About 14 fF on each drain holds the kick under 0.08 V and delays SWP_R's closing at slow_cold from 14 to 16 ns.

Comparator latch nodes kicked above VDD
   In the restart case the HI comparator's preamplifier is driven to one side, so one input of the latch pair sits at 0 V. At fast_hot the strobe's rise kicked the P node on that side 0.13 V above VDD as its reset pMOS turned off, 3.73 V against that input's gate, and the strobe's fall let the rising Y node kick the other Y node 0.14 V above VDD, 3.74 V against its inverter's drain at 0 V. Both kicks shrink with the overdrive of the reset pMOS while the nodes move. A rhigh resistor of about 180 kOhm into the strobe gates stretches the edges to a few ns, and the Y reset pMOS are twice as wide, which holds P under 3.62 V and Y under 3.67 V in a run of two comparators at fast_hot. A weaker Y reset made the Y kick worse (3.72 V), and larger Y capacitors without the resistor left P at 3.74 V.

Clamp latch node left below VSS at the start of a run
   With the SWP_R shifter's cascodes on the clamp latch's own VB, the oxide row at slow_cold rose from 3.15 to 3.55 V in XCLAMP, whose gate, the clamp latch's low node, sat 0.46 V below VSS from the start of the run to the first anodic phase. The channel's operating point fails at every corner, and the transient operating point that ngspice falls back on leaves the latch's floating low nodes wherever the supply ramp takes them. In the first 3 us of the loop deck at slow_cold, the clamp latch's node started at 0.42 V before the change and at -0.46 V after it, and the shifter's own low node LA started near 0 V. Giving the shifter a VB of its own did not change that start, so the loop and oxide benches now start both nodes at VDDL, from where their cascodes take them down to their level, as the first anodic phase did. A VB shared with the shifter was dropped all the same, because the shifter's edges kick VB by up to 0.1 V and the clamp latch's floating node can follow a kick down but not back up.

Charge through the off switches at slow process and 70 C
   At the crossing of slow process, 3.0 V and 70 C, which no corner covers, the loop at 5 kOhm with a 1% cathodic excess held the residual at 25.4 mV but put 0.170 mV a period through the off switches, against 0.152 mV at slow_cold and the 0.1 mV of design review DR5 (``make crossings``, doc/crossings.rst). Integrating each switch's current over its off window in periods 11 and 12 gave 6.1 and 6.2 pC on SWP_R in the gap after the cathodic phase, where its current fell below 10 uA only 43 ns after the cathodic control fell, and 0.86 to 0.89 pC on the park follower in each phase. The charge comes from the late opening of SWP_R through its cascoded shifter on VHR (above), 6 pC here against 2 to 4 pC at the corners, and the park follower's leakage adds to it. The netlists were not changed, and the case stays open with the off-switch row.

Well rail of the return switch left floating below VDD
   In the first loop runs the residual settled near +10 mV whatever the loop did, and about 6 nC a period bypassed the sink. The well rail VHR of SWP_R and the park switch was held only by a two-transistor selector, which leaves it floating while RET is within a threshold of VDD. The switching charge of the shifters on that rail pulled it about 0.5 V below VDD, so SWP_R and the park switch conducted during both phases. The park switch is now an nMOS follower on VDD, which needs no well rail, and a clamp ties VHR to VDD outside the anodic phase.

Reverse leakage of SWP_R at fast_hot
   At fast_hot and 1 kOhm the charge through the off switches reached 0.116 mV of residual a period against the 0.1 mV of design review DR5. RET rides about 0.3 V above VDD in the anodic phase, inside the selector's dead zone, so SWP_R leaks in subthreshold. SWP_R went from W 80u L 0.45u to W 60u L 0.6u, which keeps it at 150 Ohm at slow_cold and brings the figure to 0.061 mV.

Timer latch fought its set during reset
   With the phase timer's set pMOS fed straight from VDD (W 0.45u L 8u), RST_N low against a tripped ramp drew 5.5 uA in the operating point. Every pull-up of the cleared node now draws on one bias copy of about 0.5 uA, and that state draws 0.74 uA in all at tt.

Timer latch set before the threshold
   With a bias-limited set pMOS driven straight from the ramp comparator's inverter, the latch set once the comparator output fell one threshold below VDD, at 0.957 of the replica voltage at fast_hot, a trip of 27.1 us. A NAND that switches near mid-supply, where the comparators' gain is highest, followed by an inverter, now sets it within 1% above the replica voltage at every corner.

Ramp reset kicked the comparator output below VSS
   A minimum reset switch emptied ramp A from VDD in about 20 ns at the first clock edge and kicked the comparator output 0.18 V below VSS, so the next stage's pMOS saw 3.78 V at fast_hot. With the switch at L 4u the kick is 0.012 V, and a ramp takes about 4 us to empty from VDD at slow_cold.

Timer latch nodes kicked below VSS
   With nMOS sets on the latch's complement, the latch's snap kicked its node 0.11 V below VSS at slow_cold, and a W 1u clear nMOS kicked the complement 0.10 V below VSS, which put 3.70 V on pMOS gates at fast_hot. The sets and the keeper now pull the cleared node up from the bias copy, so nothing snaps it, and the clear nMOS is L 2u. Every node of the cell stays between -0.035 V and VDD + 0.023 V.

Timer cleared from VDDL at power-up
   The first timer cleared its latch through an inverter on VDDL. At power-up with VDD first the clock's complement, also on VDDL, stayed low, so ramp B ran on and set the latch, and as VDDL rose the clear came in slowly against the set. The powerup bench then stopped at tt with a timestep too small at 461.8 us, VDDL near 0.74 V, with reltol 1e-4 or 5e-4 and a 100 or 200 ns cap alike. A capacitor on the latch node let that run through but moved a stop in the clock-stop run. The clear is now driven from a ratioed inverter on VDD whose pull-up is a bias copy, so RST_N low, or a logic supply not yet up, holds the latch cleared with all of VDD on its gate and the latch is never set during power-up.

Leaker of L 24u in the clamp latch
   The first leakers into the clamp latch's low nodes were pMOS of L 24u, about 4 to 12 nA. With them the loop run at tt stopped with a timestep too small, "trouble with node iref", at 30.02 us, where the park shifter switches for the first time, while either leaker alone, or both at L 8u, ran through. The leakers are L 8u, 11 to 35 nA over the corners.

Phase timer on SAFE stopped the clock-stop run
   The phase timer first drove the VDDL monitor's output gate as well as the sequencer's reset, so that a lost clock asserted SAFE on every up shifter. The clock-stop run then stopped with a timestep too small, "cause unrecorded", on the step that holds the trip, at 207.281 us at tt, slow_cold and fast_hot and at 3.6 V alike, and ``set ngdebug`` showed every node NaN ("non-convergence, node vdd is nan"). None of these ran through: reltol 1e-4 or 3e-4, itl4 40, gmin 1e-11, abstol 1e-11, maxord 2, pivtol 1e-25 or pivrel 0.1, step caps of 4 us, 1 us, 500 ns and 10 ns, xtrtol 1 (which stopped at a clock edge at 70 us instead), a filtered bias line to the timer, capacitors on the timer's comparator, latch and supply nodes, the timer's output to the monitor slowed by 0.2 us or by a current-starved edge of about 10 us, and SAFE taken to one shifter alone. KLU ran for over 15 minutes of CPU and was stopped. An ideal source in place of the timer's output, with a 10 ns edge between two breakpoints, ran through, while the same source with a 100 ns or 1 us edge stopped, and the timer with its output left off the monitor ran through. A Newton step that holds a self-timed regenerative event (the shifters' latches forced by SAFE against their inputs) runs into NaN, PSP 103 has no voltage limiting, and ngspice's OSDI interface restarts from the last iterate, so every shorter retry fails. The timer now holds the sequencer in reset alone, which opens every switch in its usual order through the shifters, and SAFE from the timer is listed in signoff/pending.

Output cascode gate kicked past VDD after a stopped clock
   In the first clock-stop runs the sequencer's reset opened the park switch with the bridge, as the power-up state does. The sink still carried 248 uA when the switches opened, so its output node SNK fell to 0 V while the regulation amplifier drove the output cascode's gate to the rail. When the park follower closed again after RST_N, SNK rose by 2.2 V in a few ns, and the cascode, fully on and 200 um wide, coupled about 0.84 V of it into its own gate: 4.14 V from gate to bulk at tt and 4.53 V at 3.6 V. The sequencer's reset state now closes the park switch, so SNK stays near VDD - 1.1 V through a stopped clock and a reset, as it does between pulses. SAFE still holds the park switch open while VDDL is low.

Bench errors
------------

VMID and IREF fixed while VDD ramped
   The first powerup runs showed 100 to 135 uA out of VMID. The bench held VMID, the thresholds and the IREF current at their final values while VDD was still at 0 V, and it measured over the whole run, including the first SWH closure after reset. The references now ramp with VDD, and the VMID current is taken while RST_N is low.

Operating point failures in the DNL loop
   With the bridge in the load path, the operating point failed at slow_cold in fullscale and compliance, and the DNL loop went on past the failed points and reported 3.5e6 LSB. A ``.nodeset`` on IREF and on the bridge's well rail fixes the operating point, and every code now starts from a marker value, so a failed point leaves no figure.

Measurement
-----------

Last strobe missed
   The residual measurement counted only strobe pulses that had ended, so a run that stopped while the fifteenth strobe was high gave 14 periods. Rising edges are now found directly, and a test case ends during a strobe.

Breakpoint written twice
   The reference loop run with a 200 ns cap wrote one time point twice, and the residual measurement refused the file because time did not increase. Equal times are now accepted and only a time that goes backwards is an error, with a test case of each.

Parameters in measures
   ``meas`` in a ``.control`` block cannot read a ``.param``, and a ``.meas`` with ``par()`` builds a hidden source whose node the bench's ``save`` list leaves out. The power and powerup benches' measures failed both ways. They now use ``meas`` in the control block with the window's times written out beside a comment.

Run parameters replaced by a shared include
   The model bench writes each block run's parameters as ``.param`` lines ahead of the block deck. A two-line test deck showed that ngspice keeps the last definition of a parameter, so the ``excess``, ``balance`` and ``test`` lines in the loop drive include would have replaced the bench's values without a message. Those parameters now stand in the loop and oxide decks, or come from the model bench ahead of its channel deck, and an oxide run at tt before and after the move wrote the same waveforms, bit for bit.

Simulator
---------

Loop run of 20 minutes
   The first loop run took about 20 minutes of CPU. XSPICE lowers trtol to 1 whenever A devices are present, the deck had reltol 1e-4, and the step was capped at 200 ns. On the first 200 us at tt, reltol 1e-3 ran 2.5 times faster than 1e-4 and ``set xtrtol=7`` another 1.5 times. With xtrtol 7, reltol 5e-4 and a 2 us cap, a loop run takes about 8 minutes at tt. A reference run at tt (excess 1, 1 kOhm) with reltol 1e-4, trtol 1 and a 200 ns cap took 25 minutes and gave the same residual within 1 uV in each of the 15 periods.

Timestep too small at a strobe edge
   At reltol 1e-3, three of about sixteen loop runs stopped with a timestep too small, each 10 ns after the strobe's falling edge while the comparator latches reset. The same deck ran through with reltol 5e-4, with xtrtol 3, or with the shifter's power-up capacitors removed, so the stop is numerical. The loop and power benches ran at reltol 5e-4 until the sequencer's outputs stopped cutting the analog step back (see "Sequencer stepped back in time").

Sequencer stepped back in time
   A loop run at tt with a bench excess of 1.5% printed "XSPICE time is behind vtime" and Icarus reported "time reversal" 4 ns after the clock edge that starts the first cathodic phase (90 us), so signoff voided the run. The sequencer's outputs left 1 ns after their input event, while the analog step that held the event was longer. d_cosim then cut that step back to 0.33 ns after the event, and when the shortened step was rejected as well, the analog time fell behind the time that Icarus had already reached, which Icarus cannot undo. The sequencer's outputs now leave 10 ns after their input event, longer than any analog step across a clock or comparator edge, so d_cosim hands them over within the step and never cuts it back. The same case ran through with no message. The timer's resets later brought the same failure back (see "Phase timer in the channel"), and the sequencer now runs as XSPICE gates, whose state ngspice steps back with the analog solution.

Loop run over its CPU budget
   A loop run took about 480 s of CPU at tt against a budget of 200 s. Each change below was timed on the first 0.75 ms of the loop at tt, 1 kOhm and a 1% cathodic excess (user CPU from ``/usr/bin/time``, with other runs sharing the machine, so figures wander by about 10%), and kept only where every period's residual stayed within 0.01 mV of the run before it:

   - The sequencer's outputs 10 ns after their input (above): 112 s against 110 s, kept for the fix, not for speed.
   - KLU in place of Sparse: 97 s, kept.
   - reltol 1e-3 in place of 5e-4: 89 s alone, 81 s with KLU, kept. The stop at a strobe edge that ruled out 1e-3 before (below) did not come back once the sequencer's outputs no longer cut the step back.
   - Trapezoidal integration in place of Gear: 65 s with the two above, kept at first, then dropped when the slow_cold runs stopped (see "Loop runs stopped at slow_cold").
   - A 10 us step cap in place of 2 us: 56 s, kept.
   - The lean up shifter (12 MOS in place of 17, so the channel has 370 MOS in place of 445): 50 s, kept.
   - xtrtol 15 in place of 7: 40 s against 52 s, kept.
   - One output driver a shifter, since each control drives one bridge gate, and kit inverters in place of buffers on the sequencer's outputs, with the bridges handing over the complement: 305 MOS in place of 370, kept.
   - Output bridges with 1 ns edges in place of 100 ps: 118 s against 112 s, more iterations, not kept.
   - chgtol 1e-13: 41 s against 52 s, but the residual moved by 0.03 mV in the second period, not kept.
   - abstol 1e-10 with vntol 1e-5: no gain, not kept.

   The whole loop run at tt with every change up to the lean shifter took 285 s of wall time with seven other runs on the machine, where the first landing's settings took 664 s beside it, and each of its 15 periods lay within 0.01 mV of that reference run. With the single-output shifters and the inverters it took 194 s of CPU (191.5 s user, 2.8 s system, three other runs on the machine), again within 0.01 mV of the reference in every period. The device-stress work later added 39 MOS and the return to Gear, so the CI run's own figure, in the README, is the one that counts.

Power-up run at reltol 1e-4
   The powerup bench ran at reltol 1e-4, about 61 s of CPU a run and 366 s for its six. At reltol 1e-3 with KLU it took 27 to 30 s, and the electrode charge and the peak VMID current moved by under 7%. Once the device-stress cascodes were in, every power-up run at reltol 1e-3 stopped with a timestep too small during a supply ramp, 0.8 us after a clock edge, and at reltol 1e-4 the fast_hot run stopped the same way. Gear at reltol 1e-4 with the step capped at 200 ns runs through at tt and fast_hot, and the bench stays there.

Trapezoidal ringing on the models' internal nodes
   With the SWP_R output stage and the shifter capacitors in (commit d7a340e), the loose settings of "Loop run over its CPU budget" (trapezoidal integration, reltol 1e-3, KLU, xtrtol 15, a 10 us cap) ran the loop at 5 kOhm and a 1% cathodic excess through at tt, slow_cold and fast_hot in 151, 168 and 149 s of CPU. By the fifteenth period, though, the residual had moved from the reference run by 0.034, 0.051 and 0.024 mV. Trapezoidal integration at reltol 5e-4, with the rest unchanged, stopped at tt with a timestep too small, "cause unrecorded", about 20 ns after the clock edge that ends the eighth anodic phase (2550.02 us). A rerun of that deck that saved every node over its last 0.6 us showed the internal source and bulk nodes of the PSP models changing sign from one time point to the next while the shifter latches switched, for example the source node of each shifter's input nMOS by 14 mV either side of VSS and the internal source of SWP_W by 15 mV. Trapezoidal integration leaves such fast modes undamped, and Gear damps them. The message names no node because ngspice clears its trouble node whenever a device model reports its own limiting as still active. Every Gear run below ran through, so the loop, oxide and test mode benches stay on Gear.

Loop run with KLU and a 10 us cap
   With Gear, reltol 5e-4, xtrtol 7, a 2 us cap and Sparse, the loop at 5 kOhm and a 1% cathodic excess took 268 s of CPU at tt, 529 s at slow_cold and 257 s at fast_hot (``signoff sim`` at commit 0764c52). Each change below was compared with those runs period by period, at tt over the whole run and at slow_cold over the first three periods. Times are user CPU from ``/usr/bin/time`` with three to seven other runs on the machine, so the Newton iterations are given as well:

   - KLU with a 10 us cap: at tt every period within 0.0001 mV and the same 93,000 iterations. At slow_cold Sparse spent 55 of 138 s factorising, 2.6 ms a factorisation against 0.26 ms at tt, and KLU 7 s. KLU's first period came out 0.0017 mV lower, and the next two kept that offset within 0.0002 mV. Kept.
   - xtrtol 15: 76,000 iterations at tt and every period within 0.0011 mV, but at slow_cold the residual moved about 0.0006 mV further each period.
   - xtrtol 30, or reltol 1e-3 with xtrtol 15: 63,000 iterations and 185 to 204 s at tt, every period within 0.0014 mV. At slow_cold the residual moved 0.0027 mV further each period, 0.034 mV by the fifteenth (0.032 and 0.015 mV in two other slow_cold cases), so it was not kept.
   - xtrtol 60, or reltol 1e-3 with xtrtol 30: 50,000 iterations and 148 to 160 s at tt, with the residual row 0.0049 mV lower, too close to the 0.005 mV allowed. Not kept.
   - Sparse in place of KLU at xtrtol 30: the same iterations at tt, with 21 s of factorisation and solution against 19 s.
   - xtrtol 12 with KLU: 81,000 iterations at tt and every period within 0.0005 mV. At slow_cold the first three periods lay within 0.0010 mV, moving about 0.0004 mV a period, and three whole slow_cold runs took 240 to 250 s. In one of them (-1% excess, 5 kOhm) the residual row moved by 0.0054 mV, over the 0.005 mV allowed, so it was not kept.

   The loop and test mode benches keep xtrtol 7 and take KLU and the 10 us cap. On the d7a340e channel the case above then took 247 s at tt, 339 s at slow_cold and 226 s at fast_hot, measured like the runs before it (commit 3bcfe78). On the channel with the SWP_R shifter's own cascode bias (commit e73c7fe) all 12 loop cases ran through, each period within 0.0041 mV of the Sparse runs on that channel, the residual rows within 0.0037 mV and the off-switch rows within 0.0002 mV. CPU times of those runs wandered from 278 to 422 s with the load on the machine, while the time points stayed those of the earlier runs, so 200 s at tt is not reached.

   The oxide bench with KLU and the 10 us cap gave the same figures within 0.7 mV at every corner but one. In the restart case at slow_cold it read 3.075 V against 3.348 V, because the 3.35 V across the gate of the SWP_R shifter's pMOS cascode and the clamp latch's (at 210.4 and 210.5 us, as the first anodic phase ends) did not occur. The oxide bench therefore stays at the settings it had, where a run takes about 60 s.

   About 21 time points follow every clock edge even where nothing switches, because ngspice restarts the step at a tenth of the source's 5 ns edge and doubles it from there. That is 6,400 of the 24,000 points of a tt run, and no tolerance moves it.

Phase timer's share of every channel run
   The phase timer was expected to add about 5% to each whole-channel run. On the first millisecond of the loop run at tt, 1 kOhm and a 1% anodic excess it added 43% to the accepted time points (6,733 against 4,717), 91% to the rejected ones and 54% to the Newton iterations (30,244 against 19,656), about 13 accepted and 9 rejected points at every clock edge, where one ramp is reset. None of these brought it down by more than a few per cent: a reset switch of W 2u L 0.45u (29,094 iterations), W 1u (28,678) or L 1u (29,080), a reset through a current sink of about 250 nA so that the ramp falls linearly (29,962), the same with comparators of L 5u and a replica of L 20u (28,658), a ramp capacitor without the kit's series resistor (30,097), and the ramps alone without comparators or latch (30,076). A reset switch of W 40u, which empties the ramp within the clock edge, took 33,622. Taking ramp B and its clock inverter out halved the increase, so the cost was taken to be the reset event itself. The study below, on the XSPICE gates, found the L 4u reset switches' gates on the clock edge to be half of it.

Phase timer's cost, cut in the circuit
   Each variant below ran the loop bench's first millisecond at 1 kOhm and a 1% cathodic excess (``signoff sim`` of the loop bench cut to 1 ms on copies of commit 5be6c8e with the change, every accepted time point written), at tt and at slow_cold. Accepted and rejected points and Newton iterations are ngspice's ``rusage`` counts; CPU is its analysis time with up to twelve runs on the eight cores, so it is given for scale only. The accepted points are sorted by their time after the last clock edge, and a step shorter than 0.9 of the step before, away from a source's breakpoint, is counted as a step cut: ngspice takes the next step at 0.9 or more of the last unless it rejected a step, so the cuts mark where the rejected points fall. Reading ``rusage`` at stops around each edge was tried first, but every resumed run stopped with a timestep too small 5 us after the clock edge that starts the first cathodic phase, with or without the timer, so the stops were dropped.

   ========================================================  ==========================  ==========================
   Variant                                                   tt: accepted, rejected,     slow_cold: accepted,
                                                             iterations, CPU             rejected, iterations, CPU
   ========================================================  ==========================  ==========================
   No timer (commit 5be6c8e)                                 4,783, 1,022, 19,136, 48 s  4,771, 1,007, 18,971, 51 s
   Always armed, L 4u reset switches (the timer of 28f28de)  6,852, 2,017, 29,896, 83 s  6,492, 1,768, 27,899, 72 s
   Armed from the shifted DAC enable, L 4u reset switches    6,550, 1,847, 28,382, 83 s  6,239, 1,653, 26,824, 82 s
   Armed, minimum reset switches (kept)                      5,847, 1,391, 24,448, 61 s  5,800, 1,329, 23,537, 51 s
   Armed, reset switches W 1u L 0.45u                        6,238, 1,550, 27,170, 47 s  not run
   Armed, reset switches W 0.45u L 1u                        6,365, 1,619, 27,654, 49 s  not run
   Armed, L 4u, the kit's sg13g2_inv_1 as clock complement   6,749, 1,756, 30,085, 62 s  not run
   Armed, L 4u, an ideal complement (a VCVS, to measure)     5,922, 1,452, 23,934, 47 s  not run
   ========================================================  ==========================  ==========================

   By time after the last clock edge, the accepted points at tt fell as follows (0 to 20 ns, 20 ns to 0.5 us, 0.5 to 5 us, 5 us to the next edge), with the step cuts in brackets: no timer 2,905 (515), 1,210 (79), 439 (10), 199 (0); always armed with L 4u switches 3,738 (825), 1,310 (132), 1,562 (151), 212 (7); armed with L 4u switches 3,743 (796), 1,312 (112), 1,255 (100), 210 (7); armed with minimum switches 3,019 (513), 2,107 (189), 479 (11), 212 (7). At slow_cold the same four read 2,434, 1,664, 447, 196; 3,016, 1,657, 1,539, 250; 3,026, 1,700, 1,244, 239; and 2,490, 2,522, 543, 215.

   Arming alone took the ramps' slow discharges out of the idle periods (the 0.5 to 5 us group fell by 307 points at tt) but left the edge group as it was, because the clock complement and the reset switches still switch at every edge while the ramps are held. That group came from the L 4u switches, 1.8 um2 of gate on CLK and on the complement: the ideal complement took a quarter of it away, and minimum switches took all of it, 3,019 against 2,905 points without the timer. A minimum switch empties the ramp within 0.5 us, so its discharge moved from the 0.5 to 5 us group into the 20 ns to 0.5 us one, about 12 accepted points and 1.5 step cuts a reset there, and that is now where the extra rejected points fall. Wider or longer switches put more gate on the edge and cost more. The kept timer adds 22% to the accepted points at both corners, 36% (tt) and 32% (slow_cold) to the rejected ones and 28% and 24% to the Newton iterations, against 43%, 97% and 56% at tt for the timer as placed at 28f28de. The minimum switch could kick the comparator output below VSS only when a ramp was emptied from VDD, which arming and the hold at zero no longer allow.

Phase timer in the channel
   With the timer placed in the channel (commit 28f28de) one ``signoff run signoff/celbal.toml`` lost runs to the co-simulation: the loop at fast_hot, 1 kOhm and a 1% anodic excess ("XSPICE time is behind vtime", 350.0205 us), the oxide runs at slow_cold, and the clock-stop runs at slow_cold and fast_hot (790.0145 us), each about 15 to 20 ns after a clock edge, where the sequencer's outputs have just changed. The power run stopped with a timestep too small at 70 us. Each ramp reset at a clock edge adds about 9 rejected time points right after the edge (see "Phase timer's share of every channel run"), and a time point rejected after d_cosim has advanced past it is what the co-simulation cannot undo. A d_cosim delay of 20 ns in place of 10 ns and KLU with a 2 us cap did not help the clock-stop runs, and the loop runs took 850 to 1,100 s of CPU each on a loaded machine, about three times the figure before. The timer then stayed out of the channel. It is placed again with the sequencer in XSPICE gates, armed from the shifted DAC enable and with minimum reset switches (see "Phase timer's cost, cut in the circuit").

Timer latch set early in long time steps
   In the first clock-stop runs with the armed timer, the step grew to 2 us and then 0.5 us while the clock was stopped, and in one 0.5 us step ngspice took the timer's latch to its set state with ramp A still below its threshold: at tt and VDD 3.6 V the latch set at 209.25 us with the ramp at 1.403 V against 1.472 V and the comparator output still at 3.03 V, 1.4 us before the crossing, and at tt and 3.3 V the run stopped with a timestep too small at 207.24 us, just after the same jump. 37 fF on each latch node did not stop it, nor did a bias of its own for the latch's hold-down nMOS, whose gate is the threshold replica node and which the jump moved by 54 mV. With the step capped at 200 ns the latch set at the crossing, 31.1 us after the last edge, and the run went through. The stopped clock of the clock-stop bench now holds a corner every 200 ns (benches/clock_edges.py), so the run follows the ramp in steps of at most 200 ns, as the timer bench does with 100 ns, and costs about 350 more points than a 2 us cap, where a 200 ns cap over the whole run cost 4,200 more (73 s of analysis against 53 s). The datasheet tells a user who stops the clock in a bench to do the same. In the loop runs the ramps stay below 0.4 of their threshold, so the comparator outputs stay near VDD, and the row ``clock_lost_running`` holds CLK_LOST low over every loop run.

Timer latch node lifted above VDD after a trip
   When the sequencer's reset turned the DAC off after a trip, the disarmed hold emptied the ramp in about 50 ns, the trip gate's output fell and set_b rose in 0.4 ns, and the set pMOS's gate charge lifted the latch node 0.13 V above VDD: 3.727 V from gate to source on the latch inverter's nMOS at tt and VDD 3.6 V. About 37 fF of MIM on each latch node holds it; the latch then sets in about 0.1 us. With these capacitors and the minimum reset switches the timer bench's trip at tt is 28.89 us, against 28.63 us before.

DNL sweep in one DC analysis
   Each code of the DNL bench is an operating point that needs dynamic gmin stepping (32 a run, about 12 s). A DC sweep of the code through behavioural bit sources did no better, because every point still fell back to gmin stepping (18 s a run), and a transient through the codes stopped with a timestep too small where a behavioural bit switched without a breakpoint. ``.option noopiter``, which goes to gmin stepping without the plain Newton attempt, gave the same DNL in about 20% less time at first. With the device-stress bridge in, one slow_cold sample then lost three codes' operating points and read 0.29 LSB, so noopiter was dropped, and the sink path benches set the bridge's clamp latch, its bias and its cascodes to their state outside the anodic phase with .nodeset, which brings every code back (0.031 and 0.033 LSB for the two slow_cold samples that had failed). Without the nodesets one sample read 0.63 LSB and another lost an operating point altogether. In the CI run that followed, other slow_cold samples still settled on false operating points (0.27 to 0.57 LSB) or lost one, so the sink path benches also put 1 TOhm from every node to ground (``.option rshunt=1e12``, under 4 pA a node), after which the two worst samples converged at every code with no fallback and read 0.023 and 0.022 LSB.

DNL codes counted through in one transient
   The DNL bench counted through the codes in one Gear transient, each bit driven by a pulse train with 10 ns edges, so that every edge is a breakpoint, and each code held 10 us and sampled at the end of its hold. A run takes about 4 s of CPU in place of 12 to 15 s (``signoff sim`` at tt, slow_cold and fast_hot, 5 samples each, on both configurations, at commit f1a1be0 plus this change). Over those 30 runs every code's current stayed within 1.9e-6 of the operating point bench and the worst DNL within 3.8e-5 LSB. Over 20 samples at slow_cold, 18 agreed as closely, and in the other two the operating point bench had settled on a false point at one code (code 25 of sample 14 and code 27 of sample 16, each 1.2e-3 high), which had raised sample 16 from 0.036 to 0.066 LSB. A single operating point at code 27 of sample 16, with the code given as a parameter, agreed with the transient within 2e-7. When the transient leaves a code unsampled, or still moving by 0.001 LSB over its last time step, the bench takes every code from its own operating point as before, which a run with that check forced reproduced to the last printed digit.

DNL sweep from the previous code's solution
   A DC sweep of the code with each bit ramped over 0.6 of a code, 0.1 code a point, fell back to gmin stepping at 46 points (22.5 s a run at tt). A sweep of one bit's gate in 0.05 V steps fell back where the bit switch reached its full current (1.40 to 1.45 V), and with ``itl2`` at 200 or 1000 every code of a stepped sweep still fell back (17 s and 52 s a run). Newton from the previous code's solution does not converge at all, so more iterations do not help, and the DC sweep was dropped.

Trapezoidal ringing in the DNL holds
   The first transient through the codes used trapezoidal integration with a 2 us step cap. The sampled current rang from point to point and did not decay over a 10 us hold, with errors up to 2.8e-3 of the current at code 16. Gear integration settles it to 7e-7 within the same hold.

DNL transient stopped at a rising bit edge
   At tt sample 1 the transient stopped with a timestep too small, "trouble with node iref", on the first step after a rising bit edge, with edges of 3, 30, 50 and 100 ns, and ran through with 5, 10, 15 and 20 ns. The stop stayed with KLU, with ``pivrel`` 0.1 or 1, ``itl4`` 100, reltol 1e-4, vntol 1e-5, trapezoidal integration, 1 pF on IREF, and with the reference resistor replaced by an ideal one. The 3 ns case ran through without rshunt, without the bridge, and with rshunt at 1e10 or 1e14, so the stop is not tied to one element and its cause is not found. The bench kept 10 ns edges, which ran through on all 60 samples above, and fell back to operating points if the transient stopped. ``make crossings`` then stopped the transient in sample 18 at ff, 3.0 V, 70 C and in one sample at ff, 3.6 V, 70 C with R and C at their worst case, again at the first rising edge with "trouble with node iref". The fallback printed a figure (0.013 LSB), but signoff counts a run whose log holds an ngspice error as failed, which is right, so a fallback inside the deck cannot serve. The DNL bench is back at one operating point a code, and the transient is kept here for a later attempt once the stop is understood.

DNL transient stopped at a rising bit edge, found again
   On the bridge with its leakers (commit 828f939) the binary transient through the codes stopped at fast_hot, 3.0 V, sample 14 at 160.003 us, and at tt sample 7 at 10.003 us, each on the third step into a rising bit edge. With ``set ngdebug`` every node reads NaN ("non-convergence, node iref is nan"), and IREF is named only because it is the first node in the list. At code 0 and tt the DAC output node of bit 0 falls from 3.3 V to 0.04 V between 2.0 and 3.5 ns into the edge, the steps were 1, 2 and then about 4 ns, and Newton failed on the last one and ran into NaN. PSP 103 has no voltage limiting, and ngspice's OSDI interface takes device voltages from the last iterate, so after a NaN every shorter retry fails down to 2.5e-18 s. With a plain 350 Ohm resistor in place of the rppd gate resistor a 5 ns edge still stopped.

DNL transient in Gray order alone
   Counting the codes in Gray order switches one bit a step, but the transient still stopped at the first rising edge (code 0 to 1, 10.003 us) in 10 of about 170 runs. The order is kept for cost, about 4,100 Newton iterations a run against 5,000.

Breakpoint in the middle of each rising bit edge
   Splitting each rising bit edge into two pieces with a breakpoint between them ran through all 11 failing cases and then 240 runs at every corner and crossing of the ranges in both configurations, and 160 more on two other seed draws. The DNL bench is one transient through the codes again, at about 4.4 s of CPU a run against 17.8 s, and its worst DNL agrees with the operating-point bench within 4.1e-5 LSB on 36 samples. Every operating point of the channel needs dynamic gmin stepping, about 720 iterations, even for the cascaded reference diode alone; ``noopiter`` saved about 90, and source stepping alone or spice3 gmin stepping fell back to a transient operating point, so cheaper operating points would have saved at most about 15%.

Power-up run stopped at the monitor threshold
   The powerup bench with VDD first stopped with a timestep too small as VDDL crossed about 0.77 V, where the VDDL monitor switches. Its sense node had almost no capacitance, so the ratioed inverter switched with a very high gain. The monitor now holds its sense node with a capacitor to VDD and its restoring node with one to VSS, which also sets the power-up state, and the run goes through at every corner.

Loop run at a -0.5% excess stopped under KLU
   ``make cosim-sweep`` at commit 4d4befd ran the loop at tt and 1 kOhm over bench excesses of 0, ±0.5% and ±1.5% with the loop bench's KLU and 10 us step cap. Four runs went through, and the run at -0.5% stopped with a timestep too small, "cause unrecorded", at 960 us. The same deck with Sparse and a 2 us cap ran through in 327 s of CPU. KLU and the 10 us cap were accepted on the 12 loop cases of CI, the restart and the test mode, so they were kept. With the sequencer in XSPICE gates and every clock edge a breakpoint, ``make loop-sweep`` at commit 0705272 ran all ten runs at tt and slow_cold through under KLU, the run at -0.5% included.

Clock edges stepped over by the PULSE source
   In the loop at tt, 1 kOhm and a 1% cathodic excess, on the channel of commit 8dc5b8f with d_cosim and the PULSE clock of commit 920b653, 8 of the 482 clock edges held no time point at either corner: the rising edges at 270, 350, 390, 430, 470, 550, 2190 and 2510 us, each crossed by one step of 655 ns, so the sequencer acted up to 655 ns late there (``python3 -m celbal.clock`` on the run's waveforms). ngspice's PULSE source sets each edge's breakpoint from the one before, and where that chain slips it loses the edge. With the sequencer in XSPICE gates the same bench stopped with a timestep too small at 390.658 us, 0.66 us after the stepped-over rising edge that starts the second pre-run and turns the DAC on. The bench clocks now list every corner in a PWL source (benches/clock_edges.py writes them), each corner stays a breakpoint, and the same case ran through with every edge resolved, 29.431 mV against 29.442 mV with the PULSE clock. The stop at the DAC's turn-on is the kind that the loop at code 1 and the loop at tt and 70 C showed (design review DR30). On the XSPICE gates with every edge resolved, both ran through at commit 07088a4 (``signoff sim`` of the loop bench, 1 kOhm): code 1 with 1% of its own current as a cathodic excess at tt (residual row 2.47 mV, 0.811 nC a cathodic phase) and at slow_cold (2.46 mV, 0.810 nC), and code 31 at tt and 70 C with a 1% cathodic excess (29.35 mV). The rising edges at 70 us and 390 us, where those stops fell, start a pre-run and turn the DAC on, and 390 us is one of the edges that the PULSE clock stepped over, but no circuit cause of the stops was traced, so DR30 stays open.

Output bridges stepped in one time point
   With the timer in the channel, the rows ``oxide_restart_vdd_high``, ``oxide_loop_vdd_high`` and ``oxide_clock_stop_vdd_high`` read 3.710 V at tt and VDD 3.6 V (``signoff run`` at commit 76d576d), the input pull-down of every up shifter from gate to drain at a sequencer output edge, where the restart case had read 3.665 V before. The kit inverter that drives each shifter's input dipped 0.11 V below VSS for one time point, because the dac_bridge before it stepped from VDDL to 0 V in about 1.5 ps instead of its 100 ps edge: dac_bridge ramps its output only from out_low up to out_high, and with the levels swapped (out_low at VDDL, so that the kit inverter restores the sense) it sets the new level at once. The timer's extra time points near the edges only made the dip visible. The complement is now taken in the logic by one d_inverter an output, and the bridges run from 0 V to VDDL with real 100 ps edges. The restart case at tt and 3.6 V then read 3.664 V, the loop case 3.706 V from SWN_W's gate (design review DR31), and the sequencer's outputs cross half VDDL 6.9 ns after the clock edge starts in place of 5.8 ns, so the model bench's bridge run follows them 6.4 ns after its edge. A loop run at tt took 2.5% more Newton iterations, and its residual row stayed at 29.431 mV.

First test-mode periods off by a few mV
   In the testmode bench the first two anodic phases after reset carry more charge than the held leg gives, 0.65% more with KLU and a 10 us step cap (CI run at commit 4cb6de7) and 0.2% more with Sparse and a 2 us cap on the same netlist, so the first residual steps are off by up to 3.6 mV, while the third and fourth phases agree to 0.1 pC. The loop bench, whose legs stay nominal in its first periods, agrees between the two settings to 0.0041 mV. The channel's operating point fails and ngspice's transient fallback leaves some nodes unsettled, so a node of the leg path probably starts from a state that depends on the solver. The cause is not found; the test-mode count and its row are the same with both settings, and the datasheet says to count from the third period where a threshold finer than a step is needed. With a DC level at every latch node and no .ic on inner nodes, the operating point converges by gmin stepping, and the first steps at tt came out at +16.15 and -15.54 mV against a held leg of 15.83 mV, both counts three periods (``signoff sim signoff/celbal.toml testmode --corner tt`` at this change).

Capture range with too short a train
   A 200-period model train showed codes 1 to 3 holding a 3.25% mismatch or more. Past the leg ratio the walk at low codes is slow (0.009 mV a period at code 1 and 3.25%), and Rf times Cdl is about 1,470 periods, so the residual had not yet passed 50 mV. ``make capture`` judges the last 9,000 of 10,000 periods, which gives the same table as 20,000.

Sequencer
---------

Bench stuck at X
   The self-checking bench declared ``rst_n`` with an initial 0, so there was never a falling edge and the reset never ran. It now starts at 1 and falls after time 0.

Enum assignment
   Icarus refused a conditional expression assigned to an enum without a cast. The assignment is an if/else.

Slack by corner
   The flow's timing script called a per-corner slack command that OpenSTA 3.1 does not have. It uses ``worst_slack -max`` and ``-min`` with ``-corner`` now.

Power from a VCD of the sequencer's nets
   OpenSTA annotated 36 of 784 pins from a VCD that held only the nets of the routed sequencer's own scope, because read_vcd matches instance pins and ports and not nets, and it propagated default activities to the rest, which gave 0.32 uW at IDLE 5 in place of 0.21 uW. The activity bench now dumps the ports of every cell, one level below the sequencer, and the flow stops unless every pin is annotated.

Gate-level run with the routed delays
   Icarus refused the SDF that OpenSTA writes for the routed sequencer ("Chosen value not defined" on its min::max triplets, "Invalid/malformed COND" on the conditional paths of the mux and flop cells), so the gate-level activity run uses the kit models' zero delays. A zero-delay run can race where the clock tree is deeper than a data path, so the flow runs the same bench on the RTL and stops unless both give the same output signature, decisions and residual.

Activity bench reset at time 0
   The first activity bench declared ``rst_n`` with an initial 0, as the logic bench once did, so the reset had no edge: the RTL's outputs stayed unknown until the first clock edges and the gate-level run took another course (-22.1 mV against -27.4 mV after 32 periods). The bench now starts with ``rst_n`` high and asserts it at 1 us.

Reset level present at time zero
   With the clock-lost input initialised high at time 0, the sequencer's outputs stayed unknown in Icarus, and after the first rising edge the falling-edge registers were still unknown, because an edge-triggered process never sees a level that is already there when the run starts. The reset test starts the input unknown and raises it 1 ns in, as it does for RST_N.

Ports of the gate netlist in Yosys's order
   In the gate netlist's test case, read_slang listed an output named ``first`` second among the module's ports, ahead of the inputs after the clock, while Yosys's own Verilog reader kept the header's order. The analog benches instantiate the gate netlist by position, so a moved port would silently drive another pin. rtl/gates.py takes the port order from the module's header and stops when the header and the netlist name different ports.

Outputs merged into one net
   Yosys merges registers with the same input into one, so SWP_R and SWN_W come out as one net, and so do SWP_W and SWN_R. A subcircuit cannot bring one net out on two ports, so rtl/gates.py gives every output port a copy of its own flip-flop, which switches at the same time as the original.

Layout
------

Via pads under the Metal2 minimum area
   The first DRC run of the comparator found five Metal2 areas under 0.144 um². The via stacks from the tie strips to the VSS spines had Metal2 pads of 0.3 by 0.3 um, and the STB gate track of the latch reached one device on the axis, so it was only 0.5 um long. The tie pads are now 0.6 um wide, and a track shorter than 0.8 um is widened to that length.

Pair fingers split by their orientation
   Magic writes two of the four fingers of each input device with source and drain exchanged, because the right half of the row is the mirror image of the left. The merge took them for different devices and would have simulated XMINP and XMINN as two instances of m=2 each, which draw their mismatch apart. The merge now puts source and drain of every MOS in one order and exchanges the junction values with them.

Offset bench probing the pair by name
   On the extracted comparator the offset bench stopped with "vector @n.xdut.xminp.nsg13_hv_pmos[ids] is not available", because Magic's netlist renumbers the devices. The bench now reads the tail current from the bias cell's output cascode (XMcmphc), which feeds the comparator alone and is simulated on its schematic in both configurations.

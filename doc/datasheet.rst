Celbal datasheet
================

Celbal is one biphasic current-mode stimulator channel for an implantable peripheral-nerve stimulator on IHP SG13G2. It sinks a programmable current of 8 to 248 uA through an electrode in a cathodic and then an anodic phase, and it holds the electrode residual within ±50 mV by raising or lowering the next anodic phase by 3% of the stimulation current. No extra pulse, shorting or offset current is used. The analog runs from VDD (3.0 to 3.6 V) and the sequencer from VDDL (1.08 to 1.32 V), from 0 to 70 C.

Every figure below names its source. Unless stated otherwise it comes from the CI run recorded in the README (commit 4cb6de7), in which the DAC unit array and the output mirror are simulated on their extracted layout and every other block on its schematic. Figures marked "model" come from celbal/model.py with parameters from block runs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - Analog supply and ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - Logic supply
   * - IREF
     - current output
     - near VDD - 1 V
     - Draw 2 uA out of this pin to set every current of the channel
   * - VMID
     - input
     - VDD/2
     - Mid-supply voltage that holds RET between pulses
   * - VTH_HI, VTH_LO
     - input
     - VMID ± 25 mV
     - Window comparator thresholds
   * - WORK, RET
     - analog
     - 0 to VDD + 1.0 V
     - Working and return electrode terminals. RET rises above VDD at the start of each anodic phase at low Rs (see "Terminal range")
   * - CLK
     - input
     - VDDL
     - 50 kHz sequencer clock
   * - RST_N
     - input
     - VDDL
     - Asynchronous reset, active low, opens every switch without the clock and clears CLK_LOST; shortest pulse 1 us
   * - STIM_EN, BAL_EN
     - input
     - VDDL
     - Run pulse trains, enable anodic modulation
   * - TEST_EN, TEST_LEG
     - input
     - VDDL
     - Test mode and its leg
   * - CODE[4:0]
     - input
     - VDDL
     - Stimulation current, 8 uA a step
   * - IDLE[5:0]
     - input
     - VDDL
     - Idle length in clock periods, values under 3 act as 3
   * - DEC_HI, DEC_LO
     - output
     - VDDL
     - Decision of the last period
   * - CLK_LOST
     - output
     - VDDL
     - High once CLK has stopped for about 29 us with the DAC on; holds the channel in reset until RST_N is pulsed (see "Stopped clock")

Connecting the channel
----------------------

Draw 2 uA out of IREF with a current source that stays in compliance near VDD - 1 V. Every current of the channel scales with it, so its accuracy sets the stimulation current directly. Drive VMID at VDD/2 from a source below 100 ohm, because it holds RET through the hold switch after every pulse. Set VTH_HI and VTH_LO at VMID + 25 mV and VMID - 25 mV through up to 1 kOhm. The comparators see only their gates, so these pins draw no DC current.

The channel is characterised with an electrode of Rs from 1 to 5 kOhm in series with Cdl of 47 nF parallel to Rf of 10 MOhm between WORK and RET. A larger Cdl lowers the residual steps in proportion, and a larger Rs uses up the sink's headroom (see the current droop under "Characteristics").

Operation
---------

One stimulation period is 5 cathodic, 1 gap, 5 anodic and IDLE idle clock periods of 20 us, so IDLE 5 gives 320 us and IDLE 39 gives 1 ms. CODE, IDLE, STIM_EN, BAL_EN, TEST_EN and TEST_LEG are registered once a period at the start of the last idle period, so both phases of a pulse always carry the same code and mode. A fall of STIM_EN takes effect after the anodic phase of the pulse under way.

.. list-table::
   :header-rows: 1

   * - Interval
     - Bridge
     - RET hold
     - DAC
   * - Last idle period
     - off
     - on, opens at its falling clock edge
     - on
   * - Cathodic, 100 us
     - current from RET to WORK
     - off
     - on
   * - Gap, 20 us
     - off
     - off
     - on
   * - Anodic, 100 us
     - current from WORK to RET, legs as decided
     - off
     - on
   * - First idle period
     - off
     - closes at its falling clock edge
     - off

The stimulation current is CODE times 8 uA, so one phase carries 24.8 nC at code 31. Between pulses the electrode floats except for RET, which is held at VMID, so WORK carries the residual. The comparators are strobed on the clock edge that ends the first idle period, and their decision is registered 10 us later and shown on DEC_HI and DEC_LO.

.. list-table::
   :header-rows: 1

   * - Decision
     - Meaning
     - Next anodic current
   * - DEC_LO
     - residual below -25 mV
     - 103%
   * - DEC_HI
     - residual above +25 mV
     - 97%
   * - neither
     - inside the window
     - 100%

With BAL_EN low every anodic phase is at 100%, and the decision is still shown.

With a 1% cathodic excess at code 31 into 47 nF, the residual walks down by 5.3 mV a period until it passes -25 mV, and the raised anodic phase then steps it up by 10.5 mV, so it settles between about -30 and -14 mV. An anodic excess gives the mirror image. One pulse at code 31 moves the residual by 15.8 mV with a leg on and 5.3 mV for each 1% of excess, and Rf pulls it about 0.14 mV a period toward zero.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst over corners
   * - Full-scale current
     - code 31, 1.0 V on the load, untrimmed
     - 223.2 to 272.8 uA
     - 248.22 to 248.48 uA (extracted array and mirror)
   * - Current step
     - code 31 less code 30, tt
     -
     - 8.019 uA (sink block run of the model bench)
   * - Current droop
     - code 31, 0 to 2.0 V on the load, 3.0 V, ss, 0 C
     - at most 2%
     - 0.0021% (extracted array and mirror)
   * - DNL
     - 20 mismatch seeds, endpoint LSB
     - ±0.5 LSB
     - 0.066 LSB (extracted array and mirror)
   * - Comparator offset
     - mean ± 3 sigma of 30 seeds
     - ±15 mV
     - -2.68 to +2.46 mV (schematic); -2.68 to +2.55 mV on the drawn comparator
   * - Electrode residual
     - code 31, ±1% excess, Rs 1 and 5 kOhm, last 5 of 15 periods
     - ±50 mV
     - 30.1 mV
   * - Electrode residual, long trains
     - codes 1 to 31, ±1% and ±2% excess, offsets ±3.09 mV, last 9,000 of 10,000 periods
     - ±50 mV
     - 38.6 mV (model, tt)
   * - Charge through the off switches
     - a period, as residual on Cdl, ±1% excess, Rs 1 and 5 kOhm
     - at most 0.1 mV
     - 0.074 mV; 0.074 mV at ss, 3.0 V, 70 C; 0.035 mV after a reset that left -528 mV
   * - Supply current
     - code 31, 1 ms period, load current excluded, tt
     - 140 uA
     - 48.8 uA, 49.0 uA with the sequencer's estimate
   * - Sink loop phase margin
     - codes 1 and 31
     - at least 45 deg
     - 70.6 deg
   * - Gate-oxide voltage, any MOS
     - two periods at code 31, 1 kOhm, 1% excess or after a reset that left -528 mV on Cdl
     - at most 3.7 V
     - 3.69 V (fast_hot)
   * - Electrode charge at power-up
     - either supply order, RST_N low
     - at most 0.25 nC
     - 0.52 pC
   * - VMID current at power-up
     - either supply order, RST_N low
     - at most 20 uA
     - 3.7 nA
   * - Test-mode threshold
     - code 31, distance of the counted threshold from ±25 mV, tt
     - at most one leg step
     - 0.34 step (DEC_HI), 0.66 step (DEC_LO)
   * - Sequencer slack
     - slow and fast Liberty corners, 5% derate
     - at least 0
     - setup 5998.8 ns, hold 0.111 ns (routed)

Every row runs at tt, slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 70 C) unless its conditions name one corner. The DNL of 0.066 LSB comes from one seed whose operating point settles on a false point at one code; a transient through the codes reads 0.036 LSB for that seed.

Curves
------

.. figure:: dac.png

   Sink current into a 1.0 V load against CODE, and the DNL of each code's step against the endpoint LSB, for 20 mismatch seeds at tt, extracted DAC array and mirror (dnl bench, CI run at commit 4cb6de7).

.. figure:: compliance.png

   Change of the code-31 current as the DC voltage across the load rises from 0 to 2.0 V at slow_cold (ss, 3.0 V, 0 C), extracted DAC array and mirror (compliance bench, CI run at commit 4cb6de7). The dashed line is the 2% limit.

.. figure:: pulse.png

   One period at code 31, tt, 1 kOhm, with a 1% cathodic excess, from 20 us after a strobe: electrode current from WORK to RET and both terminal voltages (loop bench, last period, CI run at commit 4cb6de7). The spikes at the phase edges are the charging of the terminals' capacitance.

.. figure:: residual.png

   Residual at each strobe over 15 periods at code 31, IDLE 5, for each corner, excess and Rs (loop bench, CI run at commit 4cb6de7). Dotted lines are the comparator window, dashed lines the ±50 mV limit.

.. figure:: trains.png

   Worst residual over the last 9,000 of 10,000 periods against CODE, model with parameters from block runs at tt, for cathodic and anodic excesses of 1% and 2% and each comparator offset at ±3 sigma (``make trains``, doc/trains.rst).

Supply current
--------------

The supply current row counts VDD and VDDL over one 1 ms period (IDLE 39) at code 31, with the load current taken out (power bench, tt, CI run at commit 4cb6de7). The sequencer runs as ngspice's event-driven XSPICE gates inside the simulation and draws nothing there, so the figure holds the kit inverters on its outputs but not its own cells. The routed flow estimates the sequencer's own power at 0.21 uW at the typical corner (0.17 uA from VDDL at 1.2 V), from OpenSTA with the routed parasitics and the switching activity of a zero-delay gate-level run of the routed netlist over the same period. Added to the simulated figure, that is an estimated 49.0 uA against the simulated 48.8 uA. The estimate leaves out glitches, which a zero-delay run cannot show.

Test mode
---------

Test mode lets a tester see the loop's decisions without a long residual record. With TEST_EN high, every anodic phase holds leg_up on (TEST_LEG high, 103%) or leg_dn off (TEST_LEG low, 97%) whatever the comparators decide, so the residual walks outward by one leg step a period, 0.51 mV times CODE into 47 nF (15.8 mV at code 31), and DEC_HI and DEC_LO still show each period's decision.

To test the window comparator and the legs:

1. Hold RST_N low, set CODE to 31, IDLE to 5, BAL_EN low, TEST_EN high and TEST_LEG high, and measure the residual V(WORK) - V(RET) at the pins. It must lie inside the window, and just inside the lower threshold gives the longest count.
2. Release RST_N with STIM_EN high. Read DEC_HI and DEC_LO once a period, at any time between the decision (10 us after the strobe) and the next strobe.
3. Count the periods n until DEC_HI is first seen. The threshold, offset included, lies between start + (n - 1) steps and start + n steps, where start is the residual of step 1.
4. Lower TEST_EN and raise BAL_EN as soon as DEC_HI is seen (see the limit below). The loop brings the residual back inside the window at about 15.8 mV a period.
5. Repeat from just inside the upper threshold with TEST_LEG low, and count to DEC_LO.

Test mode drives the residual outward by a full leg step every period, so it must end before the residual leaves the ±50 mV that the channel holds in normal operation. From a start v0 inside the window that allows at most ``(50 mV - |v0|) / step`` further periods after the start, which is 4 periods from the far threshold at code 31 and more at lower codes. Because the decision appears once the residual has passed the threshold, the residual is then at most one step beyond it (about 41 mV at code 31), so the tester must lower TEST_EN before the next pre-run: within (IDLE - 2) x 20 us - 10 us of the decision, 50 us at IDLE 5.

The testmode bench follows this procedure on the whole channel at tt, code 31, 1 kOhm (project row ``testmode_threshold``, CI run at commit 4cb6de7). Walking up from -20 mV, DEC_HI was first seen after period 3 (residuals -0.44, +19.11 and +35.09 mV at the strobes), which implies +19.57 mV against +25 mV, 0.34 of a step away. Walking down from +20 mV, DEC_LO was first seen after period 4 (+7.67, -4.64, -20.28 and -35.92 mV), which implies -35.40 mV, 0.66 of a step away. Note that the first two anodic phases after reset carry 0.2 to 0.7% more charge than the held leg gives, so the first steps are off by up to 4 mV, and the size of that error changes with the simulator's settings. Count from the third period onward when you need the threshold to better than a step.

Reset, clock and power-up
-------------------------

RST_N opens every bridge switch, the RET hold and the DAC at once, without the clock, and closes the park switch, which holds the sink output near VDD - 1.1 V so that it never collapses while the electrode floats. RST_N asserted in the middle of a pulse leaves that pulse unbalanced by up to one phase (528 mV at code 31), which the loop then removes at 15.8 mV a period, or 10.5 mV against a 1% excess. In the model, the residual is back inside ±50 mV 46 periods after a reset that left -528 mV, with a 1% cathodic excess, and 24 periods with a 1% anodic one (91 and 19 with 2%, doc/trains.rst).

At power-up, in either supply order, the VDDL monitor holds every switch, the DAC and the strobe off until VDDL passes about 0.8 V, and RST_N must be held low until VDDL is up. Less than 1 pC passes through the electrode (powerup bench, every corner).

Stopped clock
-------------

A stopped clock would hold a phase on, and Cdl would charge until the sink runs out of headroom. The channel's phase timer, ``celbal_phase_timer``, watches CLK whenever the DAC is on, from the pre-run to the end of the anodic phase, which is whenever a bridge switch can conduct. Two ramps on MIM capacitors are charged from copies of the IREF bias, one while CLK is low and one while it is high, and each is reset in the other half period; while the DAC is off both are held at zero. While the clock runs neither passes 0.363 of its threshold (row ``timer_ramp_share`` over the loop runs, CI run at commit acc095a). If CLK stops at either level with the DAC on, one ramp runs on and the timer trips 28.74 to 28.89 us after the last edge at the three corners (timer bench, row ``timer_trip``), 23.9 to 34.6 us at the crossings of the ranges (timer bench, ``signoff sim crossings/celbal.toml phase_timer`` at commit 76d576d, the passives at their worst case setting the extremes), and in the channel 28.7 to 28.9 us, 31.1 us at tt and 33.7 us at slow_cold with VDD at 3.6 V, since the threshold follows VDD (clock-stop bench, CI run at commit acc095a, as every clock-stop figure below). It then sets CLK_LOST, which holds the sequencer in reset: every bridge switch and the DAC open through the level shifters in their usual order, the park switch closes, and the electrode floats. 50 us after the last edge the electrode carries 4.1 to 20 pA (row ``clock_stop_current``). A clock stopped while the DAC is off is not flagged, since no switch then conducts; the next pre-run does not start without the clock. The timer draws about 0.33 uA at tt.

CLK_LOST stays high until RST_N is pulsed low. The shortest RST_N pulse is 1 us: CLK_LOST falls 64 to 67 ns after RST_N falls at every corner and 60 to 71 ns at the crossings (timer bench, row ``timer_clear``), and a 1 us pulse clears it on the whole channel at every corner (row ``clock_lost_cleared``). When CLK_LOST rises, the system controller should restore the clock, pulse RST_N low for at least 1 us, and start stimulation again. The phase that the stop held on runs 90 us plus the trip time, so the first period after the restart starts with about -0.61 V on Cdl at code 31 and 1 kOhm (-0.64 V at slow_cold and VDD 3.6 V), which the loop removes at about 15.8 mV a period; the first anodic phase after the restart takes RET to VDD + 0.877 to VDD + 0.904 V (see "Terminal range"), and the charge through the off switches stays under 0.1 mV a period (row ``clock_stop_offswitch``).

A bench that stops the clock should let ngspice take steps of at most about 200 ns while a ramp runs on: in 2 us steps ngspice set the timer's latch 1.4 us before the ramp reached its threshold (doc/failures.rst). The clock-stop bench holds a clock corner every 200 ns of the stop for this.


Terminal range
--------------

RET rises above VDD at the start of each anodic phase at low Rs, because Cdl still holds the cathodic charge: about VDD + 0.28 V at 1 kOhm and code 31 in steady operation, and VDD + 0.79 V at fast_hot in the first anodic phase after a reset that left -528 mV on Cdl (restart bench). A clock that stops 90 us into a cathodic phase, so that the timer ends the phase about 29 us later, followed by RST_N and a restart, takes RET to VDD + 0.877 to VDD + 0.904 V in the first anodic phase at 1 kOhm (clock-stop bench at every corner and at VDD 3.6 V, CI run at commit acc095a), so the terminal range is given as 0 to VDD + 1.0 V. WORK stays within 15 mV of the supply range. The return switch sits in a well that follows RET above VDD, its gate driver and the well clamp are cascoded on a bias three pMOS thresholds below VDD, so their oxide follows VDD and not VDDL, and the switches from RET to VMID and to the sink have cascodes with their gates on VDD, so no gate oxide sees all of RET. The charge through the off switches stays under 0.1 mV a period in this case (row ``restart_offswitch``).

No gate oxide may see more than 3.7 V, the highest VDD plus 0.1 V for switching edges. The oxide rows check every MOS of the channel at every time point of two periods, in the restart case and with a 1% excess, and over a stopped clock, the shortest RST_N pulse and two periods after it.

Crossings of the ranges
-----------------------

The three corners (tt; slow_cold: ss, 3.0 V, 0 C; fast_hot: ff, 3.6 V, 70 C) do not cover every combination that the ranges allow. Each block's shortest bench was run once at the crossings (slow at 70 C and 3.0 V, fast at 0 C and 3.6 V, slow and cold at 3.6 V, fast and hot at 3.0 V, and the resistors and capacitors at their worst case against fast transistors and their best case against slow ones), and the loop and the power-up once each. doc/crossings.rst gives every figure with its run (``make crossings`` at commit ce3cc0d). Every row is met at every crossing: full-scale current 248.21 to 248.51 uA, current droop at most 0.053%, DNL at most 0.050 LSB, comparator offset at most 2.67 mV at 3 sigma and phase margin at least 68.1 deg, and the VDDL monitor releases between 0.71 and 0.88 V of VDDL. At slow process, 3.0 V and 70 C with a 1% cathodic excess at 5 kOhm the residual stays within 28.9 mV and the off switches carry 0.074 mV a period, and at slow process, 3.6 V and 0 C the power-up puts 0.53 pC through the electrode.

Model
-----

celbal/model.py predicts the residual period by period from the sink current of the code, the leg ratios, each comparator's offset and the bridge's charge error a period. The model bench takes each of these from a block run at the corner it runs at and compares the model's residual change a period with the whole channel's in each balance state (row ``model_agreement``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
     - slow_cold
     - fast_hot
   * - Sink current, code 31
     - sink over codes, nominal legs
     - 248.31 uA
     - 248.22 uA
     - 248.48 uA
   * - DAC step, code 31 less code 30
     - same
     - 8.019 uA
     - 8.012 uA
     - 8.028 uA
   * - leg_up and leg_dn ratios, code 31
     - same, each leg state
     - 2.996%, 2.996%
     - 2.996%, 2.997%
     - 2.996%, 2.996%
   * - HI and LO comparator offsets, a positive one widens the window
     - both comparators in their channel roles, bisected
     - 0.005 mV, 0.005 mV
     - 0.015 mV, 0.015 mV
     - 0.005 mV, 0.005 mV
   * - Bridge charge error a period, positive is anodic
     - bridge and sink alone at the sequencer's timing, nominal legs, no excess
     - +8.25 pC
     - +8.76 pC
     - +5.66 pC
   * - Agreement with the channel, worst of three balance states
     - 3-period channel runs
     - 0.063%
     - 0.046%
     - 0.060%

The tt column comes from the CI run at commit 4cb6de7, and the other two from ``signoff sim signoff/celbal.toml model --corner C`` at commit ce3cc0d, whose netlists and benches are those of 4cb6de7; CI runs the model bench at tt only. The offsets are systematic, because the corners draw no mismatch. One model period takes about 1.3 us of CPU against about 25 s for the transistors.

``make trains`` runs the model for 10,000 periods at every code from 1 to 31, with each code's current and leg ratios from one sink run at tt, a cathodic or anodic excess of 1% or 2%, and each comparator's offset at plus and minus 3.09 mV (the comparator row's worst 3 sigma). The worst residual over the last 9,000 periods rises from 28.2 mV at code 1 to 33.4 mV with 1% and 38.6 mV with 2% at code 31, and no case exceeds 50 mV (doc/trains.rst, commit 0372688, 45 s of CPU in all). The trains leave out the bridge's charge error, which is measured at code 31 only and moves the residual by about 0.1 mV a period.

Capture range
-------------

A leg moves the anodic charge by 3% of the stimulation current, so the loop can correct a phase mismatch of up to about 3% and no more. A phase mismatch is any charge difference between the two phases that repeats every period, such as a leakage path at a terminal, and it counts as a share of the current that CODE sets. A fixed excess current is therefore a larger share at a low code.

Within ±50 mV the model holds a mismatch of 3.00% of the code's own current at every code from 1 to 31, cathodic or anodic, and none holds 3.25%. As a fixed current that is 0.24 uA times CODE (1.92 uA at code 8, 7.45 uA at code 31), so you must keep a repeating excess current below that figure at the lowest code you use. A 2.48 uA excess, 1% of the code-31 current, is 3.9% of the code-8 current and is not held there. The model ran 10,000 periods at each code with each comparator's offset at plus and minus 2.68 mV (the comparator_offset row's worst 3 sigma in the CI run at commit aa399f9) and with mismatches of 1% to 4% in steps of 0.25%, so the true limit lies between 3.00% and 3.25% (``make capture``, doc/capture.rst, sink run at tt, commit aa399f9).

Beyond the range the leg is on in every period and the residual walks out by the part of the mismatch that the leg leaves, less the pull of Rf. At 3.25% that is 0.01 mV a period at code 1, 0.31 mV at code 8 and 1.30 mV at code 31, and at 4% it is 0.14, 1.33 and 5.25 mV a period. The table leaves out the bridge's charge error, which is measured at code 31 only. At code 31 its +8.25 pC a period (model bench at tt) adds 0.18 mV a period to the anodic side, so there the largest held anodic step is 2.75%, and 4% walks out at 5.43 mV a period anodic against 5.08 mV cathodic.

The loop bench checks the walk on transistors at code 31, tt, 27 C, 1 kOhm, with a bench excess of -4 (9.92 uA drawn from RET in the anodic phase, 3.995% of the code-31 current), the side that the bridge's charge error makes worse. The residual passed 50 mV after period 4 and then rose by 5.386 mV a period to 112.61 mV at period 15. The model with the model bench's parameters at tt predicts 5.397 mV a period, 0.2% more, and each period's residual within 0.16 mV (``signoff sim signoff/celbal.toml loop --corner tt --at temp=27 --at excess=-4 --at rs=1000 -j 1`` at commit aa399f9, doc/capture.rst).

.. figure:: capture.png

   Largest phase mismatch held within ±50 mV against CODE, as a share of the code's current and as a fixed current, and the walk-out rate with a 4% mismatch, model with parameters from block runs at tt and each comparator offset at ±3 sigma (``make capture``, doc/capture.rst).

Layout
------

.. figure:: celbal_dac_array.png

   The DAC unit array: 31 units of 2 uA and one dummy in a 4 by 8 common-centroid array, with one ring of dummies (3087.7 um²).

.. figure:: celbal_out_mirror.png

   The output mirror: 128 units in an 8 by 16 common-centroid array (input 25, main 97, leg_dn 3, leg_up 3), with one ring of dummies (5324.9 um²).

.. figure:: celbal_comparator.png

   One comparator of the window, drawn once and used for HI and LO: the input pair in ABBA BAAB with a dummy at each end, and every other row mirrored about the axis (6463.5 um²). Its offset on the extracted cell is -2.68 to +2.55 mV at 3 sigma over 30 seeds at every corner (``make comparator`` at commit 2f25f90, outside CI).

Celbal datasheet
================

Celbal is one biphasic current-mode stimulator channel for an implantable peripheral-nerve stimulator on IHP SG13G2. It sinks a programmable current of 8 to 248 uA through an electrode in a cathodic and then an anodic phase, and it holds the electrode residual within ±50 mV by raising or lowering the next anodic phase by 3% of the stimulation current. The analog runs from VDD (3.0 to 3.6 V) and the sequencer from VDDL (1.08 to 1.32 V), from 0 to 70 C.

All figures below come from the CI run recorded in the README. The DAC unit array and the output mirror are simulated on their extracted layout, and every other block on its schematic.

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
     - 0 to VDD + 0.8 V
     - Working and return electrode terminals
   * - CLK
     - input
     - VDDL
     - 50 kHz sequencer clock
   * - RST_N
     - input
     - VDDL
     - Asynchronous reset, active low, opens every switch without the clock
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

Between pulses the electrode floats except for RET, which is held at VMID, so WORK carries the residual. The comparators are strobed on the clock edge that ends the first idle period, and their decision is registered 10 us later and shown on DEC_HI and DEC_LO.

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
   * - Current droop
     - code 31, 0 to 2.0 V on the load, 3.0 V, ss, 0 C
     - at most 2%
     - 0.0021% (extracted array and mirror)
   * - DNL
     - 20 mismatch seeds
     - ±0.5 LSB
     - 0.066 LSB (extracted array and mirror)
   * - Comparator offset
     - mean + 3 sigma of 30 seeds
     - 15 mV
     - 3.09 mV
   * - Electrode residual
     - code 31, ±1% excess, Rs 1 and 5 kOhm, last 5 of 15 periods
     - ±50 mV
     - 30.1 mV
   * - Supply current
     - code 31, 1 ms period, load current excluded, tt
     - 140 uA
     - 48.7 uA
   * - Sink loop phase margin
     - codes 1 and 31
     - at least 45 deg
     - 70.6 deg
   * - Gate-oxide voltage, any MOS
     - two periods at code 31, 1 kOhm, 1% excess or after a reset that left -528 mV on Cdl
     - at most 3.7 V
     - 3.49 V at tt, 3.35 V at slow_cold; 3.78 V at fast_hot, open (see the README)

The supply current counts VDD and VDDL. The sequencer's own standard cells are simulated in Icarus and draw nothing in ngspice, so the figure holds the kit inverters on its outputs but not its registers.

.. figure:: residual.png

   Residual at each strobe over 15 periods at code 31, IDLE 5, for each corner, excess and Rs. Dotted lines are the comparator window, dashed lines the ±50 mV limit.

Test mode
---------

Test mode lets a tester see the loop's decisions without a long residual record. With TEST_EN high, every anodic phase holds leg_up on (TEST_LEG high, 103%) or leg_dn off (TEST_LEG low, 97%) whatever the comparators decide, so the residual walks outward by about 2% or 4% of a phase's charge a period, and DEC_HI and DEC_LO still show each period's decision.

To test the window comparator and the legs:

1. Hold RST_N low, then set CODE to 31, IDLE to 5, BAL_EN low, TEST_EN high and TEST_LEG high, and release RST_N with STIM_EN high.
2. Read DEC_HI and DEC_LO once a period, at any time between the decision (10 us after the strobe) and the next strobe. Into a 47 nF load the residual rises by about 15.8 mV a period.
3. DEC_HI must rise in the period where WORK passes VTH_HI. The number of periods to that point, times the step, gives the threshold plus the comparator's offset.
4. Repeat with TEST_LEG low to walk the residual down and see DEC_LO.
5. Set TEST_EN low and BAL_EN high. The loop must bring the residual back inside the window at about 15.8 mV a period.

Reset and clock
---------------

RST_N opens every bridge switch, the RET hold, the park switch and the DAC at once, without the clock. A stopped clock would hold a phase on, and Cdl would charge until the sink runs out of headroom, so the chip's clock monitor must assert RST_N when the clock stops. RST_N asserted in the middle of a pulse leaves that pulse unbalanced by up to one phase (528 mV at code 31), which the loop then removes at 15.8 mV a period, or 10.5 mV against a 1% excess. While it does, RET rises up to VDD + 0.79 V at the start of each anodic phase at 1 kOhm, against VDD + 0.28 V in steady operation, while WORK stays within 15 mV of the supply range. The return switch sits in a well that follows RET above VDD, its gate driver and the well clamp are cascoded, and the switches from RET to VMID and to the sink have cascodes with their gates on VDD, so no gate oxide sees all of RET. The charge through the off switches stays at 0.077 mV a period at fast_hot in this case.

At power-up, in either supply order, the VDDL monitor holds every switch, the DAC and the strobe off until VDDL passes about 0.8 V, and RST_N must be held low until VDDL is up. Less than 1 pC passes through the electrode.

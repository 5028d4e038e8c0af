* Celbal phase timer

.subckt celbal_phase_timer VDD VSS VDDL VBP VCP CLK ARM RST_N LOST_L

* ARM is the shifted DAC enable, a VDD-level net that is high from the pre-run
* to the end of the anodic phase, whenever a bridge switch can conduct. While
* it is low both ramps are held at zero, so the idle periods hold no ramp
* reset and a clock stopped with the DAC off is not flagged. The sequencer's
* reset turns the DAC off, so RST_N low or a lost clock also holds them.
XMarmn disarm ARM VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum, drives the two hold gates
XMarmp disarm ARM VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum

* clock complement on VDDL
XMclkn clk_b CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum, drives one reset gate
XMclkp clk_b CLK VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum, drives one reset gate

* ramp A, runs while CLK is low
XMsrca src_a VBP VDD VDD sg13_hv_pmos w=0.45u l=16u ng=1 m=1
* W/L 1/36 of a bias unit, about 64 nA
XMcasa ramp_a VCP src_a VDD sg13_hv_pmos w=0.45u l=2u ng=1 m=1
* cascode on VCP, holds the source's drain while the ramp rises
XMrsta ramp_a CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum: the ramp falls from at most half its threshold, since it is held at
* zero while disarmed, and empties within 0.5 us. An L 4u switch put 1.8 um2 of
* gate on the clock edge and spread each reset over 5 us, 40% of the timer's
* time points in a loop run.
XCa ramp_a VSS cap_cmim w=29u l=29u
* disarmed, the ramp is held at 0 V, so the operating point under reset has
* no ramp past its threshold and the timer starts from zero at the pre-run
XMholda ramp_a disarm VSS VSS sg13_hv_nmos w=0.45u l=4u ng=1 m=1
* L 4u, with all of VDD on its gate it empties a ramp from its threshold after
* a trip in about 50 ns

* ramp B, runs while CLK is high
XMsrcb src_b VBP VDD VDD sg13_hv_pmos w=0.45u l=16u ng=1 m=1
* W/L 1/36 of a bias unit, about 64 nA
XMcasb ramp_b VCP src_b VDD sg13_hv_pmos w=0.45u l=2u ng=1 m=1
* cascode on VCP, holds the source's drain while the ramp rises
XMrstb ramp_b clk_b VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum, as ramp A's
XCb ramp_b VSS cap_cmim w=29u l=29u
XMholdb ramp_b disarm VSS VSS sg13_hv_nmos w=0.45u l=4u ng=1 m=1
* held at 0 V while disarmed, as ramp A

* ramp comparators
* Each is an inverter whose switching point, near 0.41 VDD, is the threshold.
* The ramp passes it slowly only once, at a trip.
XMcmpan below_a ramp_a VSS VSS sg13_hv_nmos w=0.45u l=20u ng=1 m=1
* L 20u, a few nA while the running ramp stays under 0.6 V
XMcmpap below_a ramp_a VDD VDD sg13_hv_pmos w=0.45u l=20u ng=1 m=1
* same size as the nMOS, switching point 0.41 VDD
XMcmpbn below_b ramp_b VSS VSS sg13_hv_nmos w=0.45u l=20u ng=1 m=1
* L 20u, a few nA while the running ramp stays under 0.6 V
XMcmpbp below_b ramp_b VDD VDD sg13_hv_pmos w=0.45u l=20u ng=1 m=1
* same size as the nMOS, switching point 0.41 VDD

* threshold replica
* The comparator inverter with its input on its output sits at its switching
* point, the voltage at which either ramp trips. L 80u keeps its standing
* current near 0.14 uA and raises the switching point by 0.4%. A ramp sets the
* latch within 1% above v(threshold) at every corner.
XMthrn threshold threshold VSS VSS sg13_hv_nmos w=0.45u l=80u ng=1 m=1
* comparator nMOS at four times its L
XMthrp threshold threshold VDD VDD sg13_hv_pmos w=0.45u l=80u ng=1 m=1
* comparator pMOS at four times its L

* either ramp past its threshold
* The gate switches near mid-supply, where the comparators' gain is highest,
* so the set follows the ramp crossing the threshold within a few mV.
XMtripan trip below_a trip_stack VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum, and one ramp is always in reset, so the stack node never floats
XMtripbn trip_stack below_b VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum
XMtripap trip below_a VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum
XMtripbp trip below_b VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum
XMsetn set_b trip VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum
XMsetp set_b trip VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum

* trip latch, set through a bias copy and cleared by RST_N
* Every pull-up of the cleared node draws on one limited current, so RST_N low
* holds it down against a ramp still past its threshold. The sequencer's reset
* disarms the timer, so both ramps start from zero when the DAC is next on, and
* a clock still stopped then trips it one trip time later.
XMsetsrc set_supply VBP VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
* a quarter of a bias unit, about 0.5 uA, over twice the sink at every corner
XMset tripped set_b set_supply VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
* minimum, switch
XMsink tripped threshold VSS VSS sg13_hv_nmos w=0.45u l=80u ng=1 m=1
* copy of the replica nMOS, about 0.14 uA, holds the latch low until a set
XMkeep tripped tripped_b set_supply VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
* minimum, holds the set latch from the same bias copy
XMlatchn tripped_b tripped VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum
XMlatchp tripped_b tripped VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum
* About 37 fF on each latch node: set_b rising in 0.4 ns after a trip lifted
* the bare node 0.13 V above VDD at 3.6 V through the set pMOS's gate charge.
* The set then takes about 0.1 us.
XCtripped tripped VSS cap_cmim w=5u l=5u
XCtripped_b tripped_b VSS cap_cmim w=5u l=5u

* reset on VDD, a ratioed inverter whose pull-up is a bias copy
* RST_N low, or VDDL not yet up, clears the latch with all of VDD on its
* gate. An inverter on VDDL cleared it only as VDDL rose through a threshold
* at power-up, against a latch set meanwhile, and that slow fight stopped the
* power-up run with a timestep too small.
XMresetp reset VBP VDD VDD sg13_hv_pmos w=0.45u l=16u ng=1 m=1
* as a ramp source, about 64 nA, which RST_N at VDDL 1.08 V overcomes many times
XMresetn reset RST_N VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* minimum
XMclear tripped reset VSS VSS sg13_hv_nmos w=0.45u l=2u ng=1 m=1
* L 2u, several times the bias copy. A faster edge kicked tripped_b 0.1 V
* below VSS.

* output
XMdownn LOST_L tripped_b VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* down shifter on VDDL, thick oxide takes its input up to VDD
XMdownp LOST_L tripped_b VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* minimum, drives the CLK_LOST pin and one standard-cell input

.ends celbal_phase_timer

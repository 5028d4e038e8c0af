* Celbal gate-oxide stress, two periods at code 31

.include netlist/celbal_channel.sp

.param excess=1 rs=1000
* residual left on Cdl before the first pulse, for the restart case
.param start=0
.param unit_excess=2.48u
.param clock=20u
.param period={16*clock}
.param first_cathodic={4*clock+10u}
.param first_anodic={first_cathodic+6*clock}

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* pins, channel and electrode
.param code=31 idle=5 stim=1 balance=1 test=0 test_leg=0 release=15u
.param ref_init=1 ref_start=1n ref_ramp=1n
.include benches/channel_drive.inc

* 1% excess, cathodic from WORK or anodic from RET
* Each pulse starts 100 ns after its phase's clock edge: an edge of this source on
* the clock edge made ngspice reject a time point the co-simulated sequencer had
* already passed (design review DR13).
Iexc_c work 0 PULSE(0 {unit_excess*max(excess,0)} {first_cathodic+100n} 10n 10n {5*clock} {period})
Iexc_a ret 0 PULSE(0 {unit_excess*max(-excess,0)} {first_anodic+100n} 10n 10n {5*clock} {period})

* reltol 5e-4 as in the loop bench
.option method=gear reltol=5e-4
.ic v(mid)={vdd/2+start} v(ret)={vdd/2} v(work)={vdd/2+start}

.control
set num_threads=1
set xtrtol=7

* keep every node voltage, the oxide script finds the devices itself
save all
tran 100n 0.67m 0 2u
write oxide.raw
.endc

.end

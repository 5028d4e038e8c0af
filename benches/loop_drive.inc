* Celbal loop bench drive: IDLE 5, the bench excess and the electrode

* The including deck sets code, excess, rs, start, balance, test and test_leg.
.param unit_excess=2.48u
.param clock=20u
.param period={16*clock}
* the first cathodic phase starts on the fourth rising clock edge after reset
.param first_cathodic={4*clock+10u}
.param first_anodic={first_cathodic+6*clock}

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* pins, channel and electrode
.param idle=5 stim=1 release=15u
.param ref_init=1 ref_start=1n ref_ramp=1n
.include benches/clock_drive.inc
.include benches/channel_drive.inc

* 1% excess, cathodic from WORK or anodic from RET
Iexc_c work 0 PULSE(0 {unit_excess*max(excess,0)} {first_cathodic} 10n 10n {5*clock} {period})
Iexc_a ret 0 PULSE(0 {unit_excess*max(-excess,0)} {first_anodic} 10n 10n {5*clock} {period})

* electrode at VMID, with the restart case's residual on Cdl
.ic v(mid)={vdd/2+start} v(ret)={vdd/2} v(work)={vdd/2+start}

* Celbal clock stopped in a cathodic phase, then RST_N and two periods

.include netlist/celbal_channel.sp

* code 31 at 1 kOhm, no bench excess
.param code=31 rs=1000
.param balance=1 test=0 test_leg=0
.param clock=20u

* The clock stops low after the falling edge 90 us into the first cathodic
* phase (180 us), and the phase timer's CLK_LOST holds the sequencer in reset.
* The clock runs again from 250 us, and RST_N is pulsed low from 262 us, between
* edges, for the datasheet's shortest RST_N pulse of 1 us, which clears
* CLK_LOST, so the sequencer starts its next period from reset.
.param stop_edge=180u
.param restart=250u
.param pulse_start=262u
.param release=15u
.param rearm=263u

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5

* clock, nine periods from 10 us and again from the restart
.include benches/clock_stop_drive.inc

* reset released at 15 us, pulsed once the clock runs again
Vrst rst_src 0 PWL(0 0 {release} 0 {release+5n} {vddl} {pulse_start} {vddl} {pulse_start+5n} 0
+ {rearm} 0 {rearm+5n} {vddl})
Rrst rst_src rst_n 1k

* pins, channel and electrode
.param idle=5 stim=1
.param ref_init=1 ref_start=1n ref_ramp=1n
.include benches/channel_drive.inc
.ic v(mid)={vdd/2} v(ret)={vdd/2} v(work)={vdd/2}

* Gear at reltol 5e-4 with Sparse and a 2 us cap, as in the oxide bench
.option method=gear reltol=5e-4

.control
set num_threads=1
set xtrtol=7

* keep every node voltage for the oxide script, and the off switches' currents
save all @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide] @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
+ @n.x1.xbridge.xpark.nsg13_hv_nmos[ide] @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
tran 100n 1.05m 0 2u
rusage all
write oxide.raw

* electrode current 50 us after the last clock edge
meas tran ielec_stopped find i(vsense) at=230u
let electrode_ua = abs(ielec_stopped) * 1e6
echo "electrode_ua = $&electrode_ua"

* CLK_LOST set by the stopped clock, the time from the last edge to it, and
* CLK_LOST 1 us after the end of the shortest RST_N pulse
let half = v(vddl)[0] / 2
meas tran t_lost when v(clk_lost)=$&half rise=1
let trip_us = (t_lost - 180u) * 1e6
echo "trip_us = $&trip_us"
meas tran lost_stopped_v find v(clk_lost) at=240u
echo "lost_stopped_v = $&lost_stopped_v"
meas tran lost_after_reset_v find v(clk_lost) at=264u
echo "lost_after_reset_v = $&lost_after_reset_v"
let lost_run_v = 0
meas tran lost_run_v max v(clk_lost) from=264u to=1.05m
echo "lost_run_v = $&lost_run_v"

* RET after the restart, above VDD
meas tran ret_peak max v(ret) from=275u to=1.05m
meas tran vdd_level find v(vdd) at=275u
let ret_over_vdd_v = ret_peak - vdd_level
echo "ret_over_vdd_v = $&ret_over_vdd_v"

* waves for the residual script
let clock = v(clk)
let work = v(work)
let ret = v(ret)
let ielec = i(vsense)
let strobe = v(x1.strobe)
let cathodic = v(x1.swn_w)
let anodic = v(x1.swn_r)
let i_swpr = @n.x1.xbridge.xswpr.nsg13_hv_pmos[ide]
let i_swpw = @n.x1.xbridge.xswpw.nsg13_hv_pmos[ide]
let i_park = @n.x1.xbridge.xpark.nsg13_hv_nmos[ide]
let i_swh = @n.x1.xbridge.xswh.nsg13_hv_nmos[ide]
set wr_singlescale
set wr_vecnames
wrdata clock_stop.dat clock work ret ielec strobe cathodic anodic i_swpr i_swpw i_park i_swh
.endc

.end

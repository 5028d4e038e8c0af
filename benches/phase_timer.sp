* Celbal phase timer, trip after the clock stops

* level 0 stops the clock low after its last falling edge, level 1 high after one more rising edge
.param level=0
.param clock=20u
* the clock below lists five periods
.param periods=5
.param last_edge={10u+periods*clock-clock/2+level*clock/2}
.param reset_start={last_edge+60u}
.param reset_end={reset_start+1u}

* supplies, the timer's own current through its ammeters
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5
Vtimer_vdd vdd vdd_timer 0
Vtimer_vddl vddl vddl_timer 0

* bias from the 2 uA reference, tail outputs near their working voltage
Iref iref 0 2u
Xbias vdd 0 iref vbp vcp vcasn iamp icmph icmpl celbal_bias
Rcmph icmph 0 500k
Rcmpl icmpl 0 500k
Riamp iamp 0 250k

* clock, first rising edge at 10 us, stopped after the last pulse or one edge later;
* every corner is listed, so that each stays a breakpoint
Vclk clk_pulse 0 PWL(0 0
+ {10u+0*clock} 0 {10u+0*clock+5n} {vddl} {10u+0*clock+clock/2} {vddl} {10u+0*clock+clock/2+5n} 0
+ {10u+1*clock} 0 {10u+1*clock+5n} {vddl} {10u+1*clock+clock/2} {vddl} {10u+1*clock+clock/2+5n} 0
+ {10u+2*clock} 0 {10u+2*clock+5n} {vddl} {10u+2*clock+clock/2} {vddl} {10u+2*clock+clock/2+5n} 0
+ {10u+3*clock} 0 {10u+3*clock+5n} {vddl} {10u+3*clock+clock/2} {vddl} {10u+3*clock+clock/2+5n} 0
+ {10u+4*clock} 0 {10u+4*clock+5n} {vddl} {10u+4*clock+clock/2} {vddl} {10u+4*clock+clock/2+5n} 0)
Vstop clk_src clk_pulse PWL(0 0 {10u+periods*clock} 0 {10u+periods*clock+5n} {level*vddl})
Rclk clk_src clk 1k

* reset released at 15 us, pulsed again with the clock still stopped for the
* datasheet's shortest RST_N pulse
Vrst rst_src 0 PWL(0 0 15u 0 {15u+5n} {vddl} {reset_start} {vddl} {reset_start+5n} 0
+ {reset_end} 0 {reset_end+5n} {vddl})
Rrst rst_src rst_n 1k

* the shifted DAC enable on VDD, which the sequencer's reset turns off: low
* while RST_N is, and high again at its release, so that the clock still
* stopped trips the timer once more
Varm arm_src 0 PWL(0 0 15u 0 {15u+5n} {vdd} {reset_start} {vdd} {reset_start+5n} 0
+ {reset_end} 0 {reset_end+5n} {vdd})
Rarm arm_src arm 1k

* timer
Xtimer vdd_timer 0 vddl_timer vbp vcp clk arm rst_n lost_l celbal_phase_timer

* one standard-cell input on LOST_L
Xreset_load reset_load lost_l vddl 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 10n {reset_end+45u} 0 100n

.control
set num_threads=1
save time v(clk) v(rst_n) v(lost_l) v(vddl) i(vtimer_vdd) i(vtimer_vddl)
+ v(xtimer.ramp_a) v(xtimer.ramp_b) v(xtimer.threshold)
run

* find the last clock edge, the reset pulse and the trip between them
let half = v(vddl)[0] / 2
meas tran t_edge when v(clk)=$&half cross=last
meas tran reset_start when v(rst_n)=$&half fall=1
meas tran reset_end when v(rst_n)=$&half rise=2
let running_end = t_edge - 1u
* A timer still untripped at the reset pulse gets the span up to the pulse,
* a lower bound on its trip time that fails the row.
let t_trip = -1
meas tran t_trip when v(lost_l)=$&half rise=1 from=$&t_edge to=$&reset_start
if t_trip > 0
  let trip_us = (t_trip - t_edge) * 1e6
else
  let trip_us = (reset_start - t_edge) * 1e6
  echo "LOST_L stayed low up to the reset pulse, so trip_us is that span, a lower bound"
end
echo "trip_us = $&trip_us"

* supply over three whole periods with the clock running
meas tran idd avg i(vtimer_vdd) from=30u to=90u
meas tran iddl avg i(vtimer_vddl) from=30u to=90u
let supply_ua = (idd + iddl) * 1e6
let vdd_na = idd * 1e9
let vddl_na = iddl * 1e9
echo "supply_ua = $&supply_ua"
echo "vdd_na = $&vdd_na"
echo "vddl_na = $&vddl_na"

* clock for the edge count
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata timer.dat clock

* largest ramp over the running clock, as a share of the threshold
let ramp_a = v(xtimer.ramp_a)
let ramp_b = v(xtimer.ramp_b)
let top = (ramp_a gt ramp_b) * ramp_a + (ramp_a le ramp_b) * ramp_b
let share = top / v(xtimer.threshold)
meas tran ramp_share max share from=20u to=$&running_end
echo "ramp_share = $&ramp_share"
meas tran threshold_v avg v(xtimer.threshold) from=30u to=90u
echo "threshold_v = $&threshold_v"

* ramp at the trip, as a share of the threshold
if t_trip > 0
  meas tran trip_top find top at=$&t_trip
  let trip_share = trip_top / threshold_v
  echo "trip_share = $&trip_share"
end

* the shortest RST_N pulse clears LOST_L with the clock still stopped, read
* 1 us after its release; the ramps were held at zero under it, so the timer
* trips again one trip time later
let cleared_at = reset_end + 1u
meas tran cleared_v find v(lost_l) at=$&cleared_at
echo "cleared_v = $&cleared_v"
meas tran t_cleared when v(lost_l)=$&half fall=1 from=$&reset_start
let clear_ns = (t_cleared - reset_start) * 1e9
echo "clear_ns = $&clear_ns"
let t_again = -1
meas tran t_again when v(lost_l)=$&half rise=1 from=$&reset_end
if t_again > 0
  let retrip_us = (t_again - reset_end) * 1e6
  echo "retrip_us = $&retrip_us"
else
  echo "LOST_L did not rise again after the reset pulse"
end
.endc

.end

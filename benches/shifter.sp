* Level shifter and VDDL monitor testbench

.include netlist/celbal_level_up.sp
.include netlist/celbal_vddl_monitor.sp

.param vrail = {vdd + 0.8}
.param tr = 3n

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VRAIL vrail 0 {vrail}
VSS vss 0 0

* VDDL-level input with two edges, then held high
VIN in_src 0 pwl(0 0 1u 0 {1u+tr} {vddl} 3u {vddl} {3u+tr} 0 5u 0 {5u+tr} {vddl})
RIN in_src in 1k

* SAFE raised at 7 us with IN high, released at 10 us
VSAFE safe_src 0 pwl(0 0 7u 0 {7u+tr} {vdd} 10u {vdd} {10u+tr} 0)
RSAFE safe_src safe 1k
VOK ok_src 0 pwl(0 {vdd} 7u {vdd} {7u+tr} 0 10u 0 {10u+tr} {vdd})
ROK ok_src ok 1k

* shifter under test with its bridge switch loads, pMOS source on the rail
XUP in vddl vdd vss safe ok out celbal_level_up
XUPB in vddl vdd vss safe ok outb celbal_level_up_b
XLOADP vdd outb vdd vdd sg13_hv_pmos w=60u l=0.45u ng=4 m=1
XLOADN 0 out 0 0 sg13_hv_nmos w=30u l=0.45u ng=2 m=1

* shifter on the rail 0.8 V above VDD, SAFE at VDD level
XUPR in vddl vrail vss safe ok outr celbal_level_up
XUPRB in vddl vrail vss safe ok outbr celbal_level_up_b
XLOADPR vrail outbr vrail vrail sg13_hv_pmos w=60u l=0.45u ng=4 m=1
XLOADNR 0 outr 0 0 sg13_hv_nmos w=30u l=0.45u ng=2 m=1

* shifter with VDDL down and SAFE high
VIN0 in0 0 0
VSAFE0 safe0 0 {vdd}
VOK0 ok0 0 0
XUP0 in0 0 vdd vss safe0 ok0 out0 celbal_level_up
XUP0B in0 0 vdd vss safe0 ok0 outb0 celbal_level_up_b
XLOADP0 vdd outb0 vdd vdd sg13_hv_pmos w=60u l=0.45u ng=4 m=1
XLOADN0 0 out0 0 0 sg13_hv_nmos w=30u l=0.45u ng=2 m=1

* monitor with VDDL ramped from 0 over 10 us
VMON vmon 0 pwl(0 0 10u {vddl})
VDDM vddm 0 {vdd}
XMON vmon vddm vss safe_mon ok_mon celbal_vddl_monitor
XMONLOAD safe_mon ok_mon 0 celbal_safe_load

* power-up with VDDL down, monitor drives SAFE: VDD ramped in 1 us
VDDR vddr 0 pwl(0 0 1u 0 2u {vdd})
XMONR 0 vddr vss safe_r ok_r celbal_vddl_monitor
XMONRLOAD safe_r ok_r 0 celbal_safe_load
XUPP 0 0 vddr vss safe_r ok_r outp celbal_level_up
XUPPB 0 0 vddr vss safe_r ok_r outbp celbal_level_up_b
XLOADPP vddr outbp vddr vddr sg13_hv_pmos w=60u l=0.45u ng=4 m=1
XLOADNP 0 outp 0 0 sg13_hv_nmos w=30u l=0.45u ng=2 m=1

* the same with VDD ramped in 100 us
VDDS vdds 0 pwl(0 0 1u 0 101u {vdd})
XMONS 0 vdds vss safe_s ok_s celbal_vddl_monitor
XMONSLOAD safe_s ok_s 0 celbal_safe_load
XUPS 0 0 vdds vss safe_s ok_s outs celbal_level_up
XUPSB 0 0 vdds vss safe_s ok_s outbs celbal_level_up_b
XLOADPS vdds outbs vdds vdds sg13_hv_pmos w=60u l=0.45u ng=4 m=1
XLOADNS 0 outs 0 0 sg13_hv_nmos w=30u l=0.45u ng=2 m=1

* SAFE and OK gates of 16 up shifters, as gate capacitance
.subckt celbal_safe_load SAFE OK VSS
XMG VSS SAFE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=16
XMOK VSS OK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=16
.ends celbal_safe_load

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vddl) v(vrail) v(in) v(out) v(outb) v(outr) v(outbr) v(out0) v(outb0) v(vmon) v(safe_mon) v(vddr) v(outp) v(outbp) i(VDD) i(VDDM) i(VRAIL) i(VDDL)
tran 2n 12u

* supply levels for the thresholds
let vdd_v = v(vdd)[0]
let vddl_v = v(vddl)[0]
let vrail_v = v(vrail)[0]
let half = vdd_v / 2
let half_l = vddl_v / 2
let half_r = vrail_v / 2

* delay from IN to OUT, both edges
meas tran t_in_up when v(in)=$&half_l rise=1
meas tran t_out_up when v(out)=$&half rise=1
meas tran t_in_dn when v(in)=$&half_l fall=1
meas tran t_out_dn when v(out)=$&half fall=1
let delay_up_ns = (t_out_up - t_in_up) * 1e9
let delay_down_ns = (t_out_dn - t_in_dn) * 1e9
meas tran t_outb_dn when v(outb)=$&half fall=1
meas tran t_outb_up when v(outb)=$&half rise=1
let delay_outb_down_ns = (t_outb_dn - t_in_up) * 1e9
let delay_outb_up_ns = (t_outb_up - t_in_dn) * 1e9
meas tran t_outr_up when v(outr)=$&half_r rise=1
meas tran t_outr_dn when v(outr)=$&half_r fall=1
let delay_rail_up_ns = (t_outr_up - t_in_up) * 1e9
let delay_rail_down_ns = (t_outr_dn - t_in_dn) * 1e9

* settled levels before and after SAFE
meas tran out_hi find v(out) at=6.5u
meas tran outb_lo find v(outb) at=6.5u
meas tran outr_hi find v(outr) at=6.5u
meas tran out_safe find v(out) at=9u
meas tran outb_safe find v(outb) at=9u
meas tran outr_safe find v(outr) at=9u
meas tran outbr_safe find v(outbr) at=9u
meas tran out0_safe find v(out0) at=9u
meas tran outb0_safe find v(outb0) at=9u
meas tran out_release find v(out) at=11.9u
meas tran outr_release find v(outr) at=11.9u

* quiescent supply currents with IN high and with SAFE high
meas tran ivdd_high avg i(VDD) from=6u to=6.9u
meas tran ivdd_safe avg i(VDD) from=8.5u to=9.9u
meas tran irail_safe avg i(VRAIL) from=8.5u to=9.9u

* fast power-up: OUT stays low, OUTB follows VDD
meas tran powerup_out_max_v max v(outp) from=0 to=12u
let outb_lag = v(vddr) - v(outbp)
meas tran powerup_outb_lag_v max outb_lag from=0 to=12u

* monitor trip point on the rising VDDL ramp
meas tran t_release when v(safe_mon)=$&half fall=1
meas tran monitor_release_v find v(vmon) at=t_release
meas tran imon avg i(VDDM) from=11.5u to=12u

let hi = vdd_v - 0.1
let hir = vrail_v - 0.1
let safe_ok = (out_hi gt hi) and (outb_lo lt 0.1) and (outr_hi gt hir) and (out_safe lt 0.1) and (outb_safe gt hi) and (outr_safe lt 0.1) and (outbr_safe gt hir) and (out0_safe lt 0.1) and (outb0_safe gt hi) and (out_release gt hi) and (outr_release gt hir)
let static_up_na = -ivdd_safe * 1e9
let static_rail_na = -irail_safe * 1e9

echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "delay_outb_down_ns = $&delay_outb_down_ns"
echo "delay_outb_up_ns = $&delay_outb_up_ns"
echo "delay_rail_up_ns = $&delay_rail_up_ns"
echo "delay_rail_down_ns = $&delay_rail_down_ns"
echo "monitor_release_v = $&monitor_release_v"
echo "safe_ok = $&safe_ok"
echo "out_safe_v = $&out_safe"
echo "outbr_safe_v = $&outbr_safe"
echo "supply_safe_na = $&static_up_na"
echo "rail_safe_na = $&static_rail_na"
let monitor_ua = -imon * 1e6
echo "monitor_ua = $&monitor_ua"
echo "powerup_out_max_v = $&powerup_out_max_v"
echo "powerup_outb_lag_v = $&powerup_outb_lag_v"

* slow power-up in a run of its own
save v(vdds) v(outs) v(outbs)
tran 50n 110u
meas tran slow_powerup_out_max_v max v(outs) from=0 to=110u
let outb_lag_slow = v(vdds) - v(outbs)
meas tran slow_powerup_outb_lag_v max outb_lag_slow from=0 to=110u
echo "slow_powerup_out_max_v = $&slow_powerup_out_max_v"
echo "slow_powerup_outb_lag_v = $&slow_powerup_outb_lag_v"
.endc

.end

* Model block run: offsets of the HI and LO comparators in their channel roles

* The model bench supplies the cells ahead of this deck.

.param vmid = {vdd / 2}
.param window = 25m
.param tr = 3n

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* bias cell with its reference drawn by the bench
IREF iref 0 2u
XBIAS vdd 0 iref vbp vcp vcasn iamp icmph icmpl celbal_bias

* sink amplifier tail, one pMOS input with its gate at VSS
XAMPLOAD 0 0 iamp vdd sg13_hv_pmos w=8u l=1u ng=1 m=1

* thresholds through 1k as at the channel's pins
VTHH vthh_src 0 {vmid + window}
RTHH vthh_src vth_hi 1k
VTHL vthl_src 0 {vmid - window}
RTHL vthl_src vth_lo 1k

* WORK of each comparator from its own source through 1k, moved by alter
VWHI work_hi_src 0 {vmid}
RWHI work_hi_src work_hi 1k
VWLO work_lo_src 0 {vmid}
RWLO work_lo_src work_lo 1k

* strobe from a VDDL pulse through an up shifter
VSTB stb_src 0 pwl(0 0 50n 0 {50n+tr} {vddl})
RSTB stb_src stb_l 1k
VSAFE safe 0 0
VOK ok 0 {vdd}
XSTB stb_l vddl vdd 0 safe ok strobe celbal_level_up

* comparators as in the channel: HI takes WORK on INP, LO on INN
XHI vdd 0 icmph work_hi vth_hi strobe comp_hi comp_hi_b celbal_comparator
XLO vdd 0 icmpl vth_lo work_lo strobe comp_lo comp_lo_b celbal_comparator

* next stages: down shifters into standard-cell buffers
XDNHI comp_hi_b vddl 0 cmp_hi celbal_level_down
XDNLO comp_lo_b vddl 0 cmp_lo celbal_level_down
XBUFHI cmp_hi_buf cmp_hi vddl 0 sg13g2_buf_1
XBUFLO cmp_lo_buf cmp_lo vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-3
.csparam vmid_v = {vmid}
.csparam window_v = {window}

.control
set num_threads=1
save v(comp_hi) v(comp_lo)

* keep the search state in the constants plot, visible from every run
setplot const
let hi_low = 0
let hi_high = 2 * window_v
let lo_low = -2 * window_v
let lo_high = 0
let hi_middle = 0
let lo_middle = 0
let level = 0
let decision = 0

* Bisect both trip points on the residual WORK - VMID, one strobe a step,
* to 0.8 uV. HI decides high above its trip point and LO below its own.
let step = 0
while step lt 16
  let hi_middle = (hi_low + hi_high) / 2
  let lo_middle = (lo_low + lo_high) / 2
  let level = vmid_v + hi_middle
  alter vwhi dc = $&level
  let level = vmid_v + lo_middle
  alter vwlo dc = $&level
  tran 2n 70n
  let decision = v(comp_hi)[length(v(comp_hi)) - 1]
  if decision gt vmid_v
    let hi_high = hi_middle
  else
    let hi_low = hi_middle
  end
  let decision = v(comp_lo)[length(v(comp_lo)) - 1]
  if decision gt vmid_v
    let lo_low = lo_middle
  else
    let lo_high = lo_middle
  end
  destroy
  let step = step + 1
end

* offsets that move each threshold outward
let hi_trip = (hi_low + hi_high) / 2
let lo_trip = (lo_low + lo_high) / 2
let bracket_ok = (hi_trip gt 0.001) and (hi_trip lt 2 * window_v - 0.001) and (lo_trip lt -0.001) and (lo_trip gt -2 * window_v + 0.001)
let offset_hi_mv = (hi_trip - window_v) * 1e3
let offset_lo_mv = (-window_v - lo_trip) * 1e3
echo "bracket_ok = $&bracket_ok"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
.endc

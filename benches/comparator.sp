* Comparator offset testbench

.include netlist/celbal_comparator.sp
.include netlist/celbal_level_latch.sp
.include netlist/celbal_level_up.sp
.include netlist/celbal_level_down.sp
.include netlist/celbal_bias.sp

.param vmid = {vdd / 2}
.param tr = 3n

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VSS vss 0 0

* bias cell with its reference drawn by the bench
IREF iref 0 2u
XBIAS vdd vss iref vbp vcp vcasn iamp icmph icmpl celbal_bias

* sink amplifier tail, one pMOS input with its gate at VSS
XAMPLOAD vss vss iamp vdd sg13_hv_pmos w=8u l=1u ng=1 m=1

* the other comparator on ICMPL, held in reset to save run time
XLO vdd vss icmpl inp_lo inn_lo vss out_lo outb_lo celbal_comparator
RINPLO inp_src_lo inp_lo 1k
RINNLO inp_src_lo inn_lo 1k
VINLO inp_src_lo 0 {vmid}

* inputs near VMID through a source impedance, differential set by alter
VINP inp_src 0 {vmid}
VINN inn_src 0 {vmid}
RINP inp_src inp 1k
RINN inn_src inn 1k

* strobe from a VDDL pulse through an up shifter
VSTB stb_src 0 pwl(0 0 50n 0 {50n+tr} {vddl})
RSTB stb_src stb_l 1k
VSAFE safe 0 0
VOK ok 0 {vdd}
XSTB stb_l vddl vdd vss safe ok strobe celbal_level_up

* comparator under test
XDUT vdd vss icmph inp inn strobe out outb celbal_comparator

* next stages: down shifters into standard-cell buffers
XDNP out vddl vss cmp celbal_level_down
XDNN outb vddl vss cmpb celbal_level_down
XBUFP cmp_buf cmp vddl vss sg13g2_buf_1
XBUFN cmpb_buf cmpb vddl vss sg13g2_buf_1

.option method=gear reltol=1e-3
.csparam vmid_v = {vmid}
.csparam vdd_v = {vdd}

.control
set num_threads=1
save v(out) v(xdut.da) v(xdut.db) v(icmph) @n.xbias.xmcmphc.nsg13_hv_pmos[ids]

* keep the search state in the constants plot, visible from every run
setplot const
let low = -0.02
let high = 0.02
let middle = 0
let decision = 0
let diff_low = 0
let diff_high = 0
let tail_ua = 0
let tail_headroom_v = 0
let hold_high = 0
let vp = 0
let vn = 0

* bisect on one strobe a step
let step = 0
while step lt 12
  let middle = (low + high) / 2
  let vp = vmid_v + middle / 2
  let vn = vmid_v - middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 2n 70n
  let decision = v(out)[length(v(out)) - 1]
  destroy
  if decision gt vmid_v
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* preamplifier gain about the trip point, latch in reset
let middle = (low + high) / 2
let vp = vmid_v + (middle + 0.5e-3) / 2
let vn = vmid_v - (middle + 0.5e-3) / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
op
let diff_high = v(xdut.db) - v(xdut.da)
destroy
let vp = vmid_v + (middle - 0.5e-3) / 2
let vn = vmid_v - (middle - 0.5e-3) / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
op
let diff_low = v(xdut.db) - v(xdut.da)
let tail_ua = abs(@n.xbias.xmcmphc.nsg13_hv_pmos[ids]) * 1e6
let tail_headroom_v = vdd_v - v(icmph)
destroy

* hold a decision for 20 us just above the trip point
let vp = vmid_v + (middle + 2e-3) / 2
let vn = vmid_v - (middle + 2e-3) / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 200n 20.05u
let hold_high = v(out)[length(v(out)) - 1]
destroy

* report
let bracket_ok = (abs(middle) lt 0.019)
let hold_ok = hold_high gt vmid_v
let offset_mv = middle * 1e3
let preamp_gain = (diff_high - diff_low) / 1e-3
echo "bracket_ok = $&bracket_ok"
echo "offset_mv = $&offset_mv"
echo "preamp_gain = $&preamp_gain"
echo "hold_ok = $&hold_ok"
echo "tail_ua = $&tail_ua"
echo "tail_headroom_v = $&tail_headroom_v"
.endc

.end

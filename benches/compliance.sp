Celbal sink compliance at code 31

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=31 vload=0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink

.control
set num_threads=1

* sweep the load voltage
dc vload 0 2.0 0.05
let current = i(vload)
let last = length(current) - 1
let droop = 100*(current[0] - current[last])/current[0]
let start_ua = current[0]*1e6
let end_ua = current[last]*1e6
let sink_end = v(snk)[last]
echo "code 31 current $&start_ua uA at 0 V, $&end_ua uA at 2.0 V with SNK at $&sink_end V"
echo "droop_pct = $&droop"

* keep the curve for the datasheet
let sink = v(snk)
set wr_singlescale
set wr_vecnames
wrdata compliance.dat current sink
.endc

.end

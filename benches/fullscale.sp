Celbal full-scale sink current at code 31

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=31 vload=1.0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink

.control
set num_threads=1
op
let current = i(vload)*1e6
echo "current_ua = $&current"

* worst DAC switch drop, bit 4 and enable in series
let drop = v(xdac.out4) - v(dacout)
echo "DAC switch drop $&drop V"
.endc

.end

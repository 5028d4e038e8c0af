* Celbal sink path bench drive: bias, code, legs, DAC and the bridge held in the cathodic state

* feed the supply and the reference
Vsupply vdd 0 {vdd}
Iref iref 0 2u
Xbias vdd 0 iref vbp vcp vcasn iamp icmph icmpl celbal_bias

* load the comparator tails near their working voltage
Rcmph icmph 0 500k
Rcmpl icmpl 0 500k

* drive the code bits, enable and legs through 1k
Vd0 d0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Von ons 0 {vdd}
Vlegdn legdns 0 {vdd*legdn}
Vlegup legups 0 {vdd*legup}
Rd0 d0s d0 1k
Rd1 d1s d1 1k
Rd2 d2s d2 1k
Rd3 d3s d3 1k
Rd4 d4s d4 1k
Ron ons on 1k
Rlegdn legdns legdn 1k
Rlegup legups legup 1k

* build the current path, the sink instance is the deck's own
Xdac vdd 0 vbp vcp d0 d1 d2 d3 d4 on dacout celbal_dac

* hold the bridge in the cathodic state, SWP_R and SWN_W on
Vmid mids 0 {vdd/2}
Vswpw swpws 0 {vdd}
Vswpr swprs 0 0
Vswnw swnws 0 {vdd}
Vswnr swnrs 0 0
Vswh swhs 0 0
Vpark parks 0 {vdd}
Rmid mids vmid 1k
Rswpw swpws swpw_b 1k
Rswpr swprs swpr_b 1k
Rswnw swnws swnw 1k
Rswnr swnrs swnr 1k
Rswh swhs swh 1k
Rpark parks park_b 1k
Vlogic vddl 0 {vddl}
Xbridge vdd 0 vmid work ret snk swpw_b swpr_b swnw swnr swh park_b vhr vddl celbal_bridge

* place the load, RET above WORK
Vload ret work {vload}

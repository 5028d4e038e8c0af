* Celbal gate-oxide stress, two periods at code 31

.include netlist/celbal_channel.sp

* code 31 and a 1% excess unless signoff sets them, with the restart case's
* residual left on Cdl before the first pulse in start
.param code=31 excess=1 rs=1000 start=0
.param balance=1 test=0 test_leg=0
.include benches/loop_drive.inc

* Gear at reltol 5e-4, xtrtol 7, a 2 us cap and Sparse. KLU with a 10 us cap
* missed the 3.35 V peak of the restart case at slow_cold.
.option method=gear reltol=5e-4

.control
set num_threads=1
set xtrtol=7

* keep every node voltage, the oxide script finds the devices itself
save all
tran 100n 0.67m 0 2u
write oxide.raw
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata oxide_clock.dat clock
.endc

.end

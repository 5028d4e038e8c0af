* Celbal gate-oxide stress, two periods at code 31

.include netlist/celbal_channel.sp

.include benches/loop_drive.inc

* Gear at reltol 5e-4, as in the loop bench
.option method=gear reltol=5e-4

.control
set num_threads=1
set xtrtol=7

* keep every node voltage, the oxide script finds the devices itself
save all
tran 100n 0.67m 0 2u
write oxide.raw
.endc

.end

* Celbal gate-oxide stress, two periods at code 31

.include netlist/celbal_channel.sp

.include benches/loop_drive.inc

* Gear, which does not ring at the switch edges where the peaks are read
.option method=gear reltol=1e-3 klu

.control
set num_threads=1
set xtrtol=7

* keep every node voltage, the oxide script finds the devices itself
save all
tran 100n 0.67m 0 2u
write oxide.raw
.endc

.end

* Oxide measurement case: one pair in a cell
.include oxide_cells.spice
.param vdd=3.3
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 1n 3.3 2n 0 3n 1)
X1 vdd 0 in out celbal_pair
.control
tran 1n 3n
.endc
.end

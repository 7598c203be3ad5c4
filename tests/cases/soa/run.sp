* two stages under test
.include cells.spice
xdut in out vdd 0 pair
vdd vdd 0 5
.control
run
.endc
.end

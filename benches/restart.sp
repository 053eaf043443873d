DCO restart at the bottom of the band after EN low for 100 ns
* Coarse 31 and fine 32: every code line high. The runs are in restart_runs.spice.
.param low = 100n
.param code = {vdd}
.include restart_runs.spice
.end

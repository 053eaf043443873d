DCO restart at the top of the band after EN low for 400 ns
* Coarse 0 and fine 0: every code line low. The runs are in restart_runs.spice.
.param low = 400n
.param code = 0
.include restart_runs.spice
.end

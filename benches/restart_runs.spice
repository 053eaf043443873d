* RESTART RUNS, included by restart.sp and restart_top.sp after their low (EN low, s) and code (the
* level of every code line, V)
* The steady run starts from the operating point with EN high and END at 0, so the bypass holds the
* tail copy's gate at NB, and a pulse of 2 mA for 0.3 ns puts the tank near its final swing, as in
* the startupmc bench. Its last cycles, at 70 ns, give the steady state at the corner and code. The
* restart starts from the operating point with EN high and END at VDD, as after a long enable (the
* bypass off, NG at NB). EN falls at 2 ns and rises low later, and the run goes on for 225 ns after
* EN rises. A kick of 4e-17 C, below the thermal level of the tank, crosses it every 5 ns from 1 ns
* in the steady run and from EN's rise in the restart.
.param restart = 0
.param rise = {2n + low}
.param low_level = {restart > 0.5 ? 0 : vdd}
.param kick = {restart > 0.5 ? 0 : 2m}
.param kicks_from = {restart > 0.5 ? rise : 1n}

VSUP sup 0 {vdd}
VCODE code 0 {code}
VEN en 0 pwl(0 {vdd} 2n {vdd} 2.1n {low_level} {rise} {low_level} {rise + 0.1n} {vdd})
* The run's length, read by the control lines
VSTOP stop 0 {restart > 0.5 ? rise + 225n : 70n}
.include next_stage.spice

VDD1 vdd1 0 {vdd}
IB sup ibias 25u
X1 vdd1 0 ibias en code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code code
+ outp outn dco_core
XL sp sn vdd1 0 dco_spiral_3port
XR sp sn outp outn dco_rails
IK outn outp pulse(0 8u {kicks_from} 5p 5p 0 5n)
IS outn outp pwl(0 0 1n 0 1.01n {kick} 1.3n {kick} 1.31n 0)
XSP outp sup next_stage
XSN outn sup next_stage
.ic v(x1.end)={restart * vdd}

* A reset drops every save, so each run saves again after it
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach restart 0 1
  set run = steady
  if $restart gt 0
    set run = restart
    alterparam restart = 1
    reset
  end
  let stop = @vstop[dc]
  save v(outp) v(outn) v(en) i(vdd1) v(x1.ng) v(x1.nb) v(x1.end)
  tran 10p $&stop
  wrdata {$run}.txt v(outp) v(outn) v(en) i(vdd1) v(x1.ng) v(x1.nb) v(x1.end)
end
.endc

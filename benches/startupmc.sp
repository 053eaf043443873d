DCO at the bottom of the band, for mismatch samples: swing and current in steady oscillation
* Coarse 31 and fine 32 with EN high from the start; the swing and the supply current are taken from
* 22 to 32 ns.

VSUP sup 0 {vdd}
VDD_lo vdd_lo 0 {vdd}
IB_lo sup ibias_lo 25u
Xlo vdd_lo 0 ibias_lo sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup
+ outp_lo outn_lo dco_core
XLlo sp_lo sn_lo vdd_lo 0 dco_spiral_3port
XRlo sp_lo sn_lo outp_lo outn_lo dco_rails
* A 2 mA pulse of 0.3 ns puts the tank near its final swing
IK_lo outn_lo outp_lo pwl(0 0 0.1n 2m 0.3n 2m 0.4n 0)
XSP_lo outp_lo sup next_stage
XSN_lo outn_lo sup next_stage

* END starts at 0, as the core has it at each rise of EN, so that the bypass holds the
* tail copy's gate at the unit diode's while the oscillation builds up (doc/dco.md, Tail gate filter)
.ic v(xlo.end)=0
.include next_stage.spice

.save v(outp_lo) v(outn_lo) i(vdd_lo)
.control
set num_threads=1
tran 10p 32n
let vd = v(outp_lo) - v(outn_lo)
meas tran swing_vpp pp vd from=22n to=32n
meas tran supply avg i(vdd_lo) from=22n to=32n
let current_ma = -supply * 1e3
print current_ma
.endc
.end

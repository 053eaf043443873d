DCO start-up at both ends of the tuning range
* Copy lo runs at coarse 31 and fine 32, copy hi at coarse 0 and fine 0, each on its own supply.

VSUP sup 0 {vdd}
VEN en 0 pwl(0 0 5n 0 5.1n {vdd})
.include next_stage.spice

* COPY LO
VDD_lo vdd_lo 0 {vdd}
IB_lo sup ibias_lo 25u
Xlo vdd_lo 0 ibias_lo en sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup sup
+ outp_lo outn_lo dco_core
XLlo sp_lo sn_lo vdd_lo 0 dco_spiral_3port
XRlo sp_lo sn_lo outp_lo outn_lo dco_rails
* A kick of 4e-17 C, 20 uV on this tank and 40 uV on hi, below the thermal level of either
IK_lo outn_lo outp_lo pwl(0 0 5n 0 5.005n 8u 5.01n 0)
XSP_lo outp_lo sup next_stage
XSN_lo outn_lo sup next_stage

* COPY HI
VDD_hi vdd_hi 0 {vdd}
IB_hi sup ibias_hi 25u
Xhi vdd_hi 0 ibias_hi en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ outp_hi outn_hi dco_core
XLhi sp_hi sn_hi vdd_hi 0 dco_spiral_3port
XRhi sp_hi sn_hi outp_hi outn_hi dco_rails
IK_hi outn_hi outp_hi pwl(0 0 5n 0 5.005n 8u 5.01n 0)
XSP_hi outp_hi sup next_stage
XSN_hi outn_hi sup next_stage

.save v(outp_lo) v(outn_lo) v(xlo.tail) i(vdd_lo) v(outp_hi) v(outn_hi) v(xhi.tail) i(vdd_hi)
.control
set num_threads=1
tran 10p 230n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp_lo) v(outn_lo) v(xlo.tail) i(vdd_lo) v(outp_hi) v(outn_hi) v(xhi.tail) i(vdd_hi)
.endc
.end

DCO coarse bank: the oscillation at both ends of the band and the resonance of every coarse code

VSUP sup 0 {vdd}
VDD vdd 0 {vdd}
IB sup ibias 25u
VEN en 0 {vdd}
X1 vdd 0 ibias en c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ outp outn dco_core
XL sp sn vdd 0 dco_spiral_3port
XR sp sn outp outn dco_rails
IAC outn outp dc 0 ac 1
IK outn outp pwl(0 0 0.1n 2m 0.3n 2m 0.4n 0)
XSP outp sup next_stage
XSN outn sup next_stage

* END starts each transient at 0, as the core has it at each rise of EN, so that the
* bypass holds the tail copy's gate at the unit diode's while the oscillation builds up (doc/dco.md,
* Tail gate filter). The AC runs' operating point keeps END at EN.
.ic v(x1.end)=0
.include next_stage.spice

* CODES, each bit its own source so that the control block can alter it
VC4 c4 0 0
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VF31 f31 0 0
VF30 f30 0 0
VF29 f29 0 0
VF28 f28 0 0
VF27 f27 0 0
VF26 f26 0 0
VF25 f25 0 0
VF24 f24 0 0
VF23 f23 0 0
VF22 f22 0 0
VF21 f21 0 0
VF20 f20 0 0
VF19 f19 0 0
VF18 f18 0 0
VF17 f17 0 0
VF16 f16 0 0
VF15 f15 0 0
VF14 f14 0 0
VF13 f13 0 0
VF12 f12 0 0
VF11 f11 0 0
VF10 f10 0 0
VF9 f9 0 0
VF8 f8 0 0
VF7 f7 0 0
VF6 f6 0 0
VF5 f5 0 0
VF4 f4 0 0
VF3 f3 0 0
VF2 f2 0 0
VF1 f1 0 0
VF0 f0 0 0

* SWEEP AND TRANSIENTS
* An analysis after a transient starts from the state that the transient left: an AC run there
* found +15 mS at coarse 0 and fine 16 where a fresh one finds -9.9 mS (tt), and a second transient
* began 9 MHz off. Each transient therefore follows a reset, which also drops the alters, so the
* codes are set again after it.
.control
set num_threads=1
save v(outp) v(outn)
let vhi = @vsup[dc]
set hi = "$&vhi"
let fz = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  .include coarse_code.spice
  foreach k 0 16 32
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      if $j lt $k
        alter vf$j dc = $hi
      else
        alter vf$j dc = 0
      end
    end
    * Resonance at the zero of Im(1/Z), interpolated on a 5 MHz grid from 1.4 to 3.6 GHz. After the
    * first sweep only the 61 points of that grid round the last zero are run, because no step of
    * one code or 16 fine units moves the zero by 150 MHz; a zero outside them fails the measure.
    if fz > 0
      let fa = 1.4e9 + 5e6 * (floor((fz - 1.4e9) / 5e6) - 30)
      let fb = fa + 300e6
      set fa = "$&fa"
      set fb = "$&fb"
      ac lin 61 $fa $fb
    else
      ac lin 441 1.4e9 3.6e9
    end
    let y = 1 / (v(outp) - v(outn))
    let b = imag(y)
    let g = real(y)
    meas ac fz when b=0 cross=1
    meas ac gz find g at=fz
    let fi = floor(fz / 1e6)
    let fr = fz - fi * 1e6
    echo "resonance $c $k $&fi $&fr $&gz"
  end
end
* A 2 mA pulse of 0.3 ns puts the tank near its final swing. The frequency is taken over 16 cycles
* after 20 ns, and the swing near 20 ns and near 30 ns, so that a ringing tank is not taken for an
* oscillation.
foreach c 31 0
  reset
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vf$j dc = $hi
  end
  .include coarse_code.spice
  tran 5p 32n
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=20n
  meas tran tb when vd=0 rise=17 td=20n
  meas tran va pp vd from=20n to=22n
  meas tran vb pp vd from=29n to=31n
  let fosc = 16 / (tb - ta)
  let fi = floor(fosc / 1e6)
  let fr = fosc - fi * 1e6
  echo "oscillation $c 16 $&fi $&fr $&va $&vb"
end
.endc
.end

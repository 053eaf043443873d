DCO phase noise at two codes in the band, from random sources sized by .noise and the tail current's noise through pushing

VSUP sup 0 {vdd}
VDD vdd 0 {vdd}
IB sup ibias dc 25u ac 0
VEN en 0 {vdd}
X1 vdd 0 ibias en c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ outp outn dco_core
XL sp sn ct 0 dco_spiral_3port
XR sp sn outp outn dco_rails
IAC outn outp dc 0 ac 1
IK outn outp pwl(0 0 0.1n 2m 0.3n 2m 0.4n 0)
XSP outp sup next_stage
XSN outn sup next_stage
.include next_stage.spice
BTEMP celsius 0 v = temper

* TAIL CURRENT
* The tail current reaches the tank through the spiral's centre tap alone, so VCT carries it and
* nothing else. HCT copies it onto sense at 1 V/A for .noise.
VCT vdd ct 0
HCT sense 0 VCT 1

* NOISE SOURCES
* Each stays silent until the control block sizes it, and serves .noise as the probe at its own
* nodes: the drain of either device of the pair, the drain of the tail and the tank. Each holds a
* Gaussian value for one step. trrandom draws from the generator that the seed option of signoff's
* header starts, so a run repeats; trnoise does not follow the seed.
INA outp x1.tail dc 0 ac 0 trrandom(2 10p 0 0 0)
INB outn x1.tail dc 0 ac 0 trrandom(2 10p 0 0 0)
INT x1.tail x1.enabled dc 0 ac 0 trrandom(2 10p 0 0 0)
INK outn outp dc 0 ac 0 trrandom(2 10p 0 0 0)

* RESISTORS OF THE BIAS PATH
* The kit's poly resistors have a voltage-dependent body, which ngspice makes a behavioural
* source, and .noise takes it as noiseless. Each such resistor between IBIAS and the tail's gate
* gets a current source across it here (IR followed by its name, dc 0 ac 0) and an entry
* "SOURCE A B" in the list resistors of the control block, with A and B its two nodes, both named
* (ngspice has no vector for node 0). The core has one, the filter's snake XRF from the unit diode's
* node NB to the tail copy's gate NG.
IRF x1.ng x1.nb dc 0 ac 0

* END starts each transient at 0, as the core has it at each rise of EN, so that the
* bypass holds the tail copy's gate at the unit diode's while the oscillation builds up (doc/dco.md,
* Tail gate filter). The operating point of .noise and AC keeps END at EN, the bypass off.
.ic v(x1.end)=0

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

* ANALYSES
* An analysis after a transient starts from the state that the transient left, so each code and
* each pushing run begins with a reset. A reset also drops every alter and save, so the code is set
* again after it.
.control
set num_threads=1
let vhi = @vsup[dc]
set hi = "$&vhi"
let ibias = @ib[dc]
set ibias = "$&ibias"

* Codes as NAME COARSE FINE: the code nearest 2.40 GHz and one in the middle of 2.45 to 2.50 GHz,
* picked by transients of 30 ns at tt on the extracted core (scratch decks of this netlist), which
* oscillated at 2.4005 and 2.4746 GHz
set codes = ( near 7 16 upper 2 32 )
* Resistors as SOURCE A B
set resistors = ( irf x1.ng x1.nb )

set k = 1
while $k le $#codes
  set name = $codes[$k]
  let next = $k + 1
  set c = $codes[$&next]
  let next = $k + 2
  set f = $codes[$&next]
  echo "code $name $c $f"

  reset
  .include coarse_code.spice
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    if $j lt $f
      alter vf$j dc = $hi
    end
  end

  * TANK with the tail off: resonance, loss and slope of Im(1/Z)
  alter ven dc = 0
  ac lin 441 1.4e9 3.6e9
  let y = 1 / (v(outp) - v(outn))
  let b = imag(y)
  let g = real(y)
  let db = deriv(b)
  meas ac fz when b=0 cross=1
  meas ac gz find g at=fz
  meas ac dz find db at=fz
  let fi = floor(fz / 1e6)
  let fr = fz - fi * 1e6
  echo "tank $name $&fi $&fr $&gz $&dz"
  set fn = "$&fz"
  set gt = "$&gz"
  alter ven dc = $hi

  * DENSITIES
  * The thermal drain noise (id) of each device at the operating point, referred to its own nodes
  * through the probe there: S = (onoise of the device * inoise / onoise)^2. ngspice's noise
  * analysis runs only on the Sparse solver, so it takes that one here and KLU, which the
  * configuration sets for every deck, again for the transients. The devices are found by the
  * schematic's names, which the extracted core keeps (pespiral fingers).
  option sparse
  op
  let kelvin = v(celsius) + 273.15
  set kelvin = "$&kelvin"
  noise v(outp, outn) ina lin 1 $fn $fn 1
  let s = (onoise.m.x1.xma.msky130_fd_pr__nfet_01v8_lvt.id * inoise_spectrum / onoise_spectrum)^2
  set sa = "$&s"
  noise v(outp, outn) inb lin 1 $fn $fn 1
  let s = (onoise.m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt.id * inoise_spectrum / onoise_spectrum)^2
  set sb = "$&s"
  noise v(x1.tail, x1.enabled) int lin 1 $fn $fn 1
  let s = (onoise.m.x1.xmt.msky130_fd_pr__nfet_01v8_lvt.id * inoise_spectrum / onoise_spectrum)^2
  set st = "$&s"
  * The spiral's series resistances follow temper, so ngspice turns them into behavioural sources,
  * which .noise takes as noiseless. The tank therefore gets 4 k T G of its loss with the tail off.
  let s = 4 * 1.380649e-23 * $kelvin * $gt
  set sk = "$&s"
  echo "density $name pair_a $sa"
  echo "density $name pair_b $sb"
  echo "density $name tail $st"
  echo "density $name tank $sk"

  * TAIL CURRENT NOISE at 1 MHz, and the tail device's own part, which INT already carries
  noise v(sense) ib lin 1 1e6 1e6 1
  let total = onoise_spectrum^2
  let own = onoise.m.x1.xmt.msky130_fd_pr__nfet_01v8_lvt.id^2
  echo "current $name $&total $&own"

  * RESISTORS
  * R across the resistor from an AC run at 1 Hz with its source alone at 1 A, and the squared
  * gain from that source to the tail current at 1 MHz
  set r = 1
  while $r le $#resistors
    set probe = $resistors[$r]
    let next = $r + 1
    set one = $resistors[$&next]
    let next = $r + 2
    set other = $resistors[$&next]
    alter iac acmag = 0
    alter $probe acmag = 1
    ac lin 1 1 1
    let ohm = mag(v($one, $other))
    set ohm = "$&ohm"
    alter $probe acmag = 0
    noise v(sense) $probe lin 1 1e6 1e6 1
    let gain = (onoise_spectrum / inoise_spectrum)^2
    echo "resistor $name $probe $ohm $&gain"
    let next = $r + 3
    set r = "$&next"
  end
  option klu

  * WHITE PART
  * A source that holds a Gaussian value of rms NA for each step NT has the one-sided density
  * 2 NA^2 NT sinc^2(pi f NT), 0.2 % under 2 NA^2 NT at 2.4 GHz for a step of 10 ps. Every density
  * is raised by the factor, which lifts the phase diffusion 33 dB above the numerical floor of a
  * run with every source at 1e-12 of its density.
  let factor = 100
  let step = 10e-12
  echo "sources $name $&factor $kelvin"
  let na = sqrt(factor * $sa / (2 * step))
  alter @ina[trrandom] = [ 2 $&step 0 $&na 0 ]
  let na = sqrt(factor * $sb / (2 * step))
  alter @inb[trrandom] = [ 2 $&step 0 $&na 0 ]
  let na = sqrt(factor * $st / (2 * step))
  alter @int[trrandom] = [ 2 $&step 0 $&na 0 ]
  let na = sqrt(factor * $sk / (2 * step))
  alter @ink[trrandom] = [ 2 $&step 0 $&na 0 ]
  * The 2 mA pulse puts the tank near its final swing. From 30 ns on, 160 ns holds about 315 cycles.
  save v(outp) v(outn)
  tran 5p 160n
  set wr_singlescale
  set wr_vecnames
  wrdata noise_{$name}.txt v(outp) v(outn)

  * PUSHING
  * IBIAS 5 % under and over its value, the noise sources silent, each run from its operating point
  * with the same kick. Runs of 40 ns at 4 ps gave a pushing 0.8 % (near) and 1.1 % (upper) away
  * from these (tt, extracted core, scratch decks of this netlist).
  foreach fraction 0.95 1.05
    reset
    .include coarse_code.spice
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      if $j lt $f
        alter vf$j dc = $hi
      end
    end
    let current = $fraction * $ibias
    alter ib dc = $&current
    if $fraction lt 1
      set side = low
    else
      set side = high
    end
    save v(outp) v(outn) i(vct)
    tran 5p 30n
    wrdata push_{$name}_{$side}.txt v(outp) v(outn) i(vct)
  end

  let next = $k + 3
  set k = "$&next"
end
.endc
.end

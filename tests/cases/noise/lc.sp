Known LC tank: 2 nH and a capacitance per code with 300 ohm across, held by a limiting negative conductance, and a tail current that pushes it

* TANK, with the noise of its resistor in INK. The pair's and the tail's sources of the bench
* have no place here, so their densities are zero. CP adds 36.7 fF per mA of the tail current,
* which pushes the tank by -f0 CP / (2 C I).
LP outp 0 1n
LN outn 0 1n
C1 outp outn 2.1p
CP outp outn C = '36.7e-12 * v(sense)'
R1 outp outn 300
BPAIR outp outn i = -10m * 0.1 * tanh(v(outp, outn) / 0.1) * v(en)
VEN en 0 1
IAC outn outp dc 0 ac 1
IK outn outp pwl(0 0 0.1n 1m 0.3n 1m 0.4n 0)
INK outn outp dc 0 ac 0 trrandom(2 10p 0 0 0)
BTEMP celsius 0 v = temper
.temp 27
* trrandom draws from the generator that this seed starts, so a run repeats
.options seed=1

* TAIL CURRENT
* IBIAS sets 5 V on RB, which BRS passes to the transconductance GT, 0.5 mS. BRS is a behavioural
* resistor, so .noise takes it as noiseless and the resistor records carry its noise. Both
* resistors reach the tail current as gm^2 4 k T R.
IB 0 ibias dc 25u ac 0
RB ibias 0 200k
BRS ibias gate i = v(ibias, gate) / 200k
IRS ibias gate dc 0 ac 0
GT ct 0 gate 0 0.5m
VDD vdd 0 1.2
VCT vdd ct 0
HCT sense 0 VCT 1

.control
set num_threads=1
* Codes as NAME CAPACITANCE
set codes = ( near 2.1043e-12 upper 1.9731e-12 )
set resistors = ( irs ibias gate )
let ibias = @ib[dc]
set ibias = "$&ibias"

set k = 1
while $k le $#codes
  set name = $codes[$k]
  let next = $k + 1
  set capacitance = $codes[$&next]
  echo "code $name 0 0"

  reset
  alter c1 $capacitance

  * TANK with the pair off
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
  set gt = "$&gz"
  alter ven dc = 1

  * DENSITIES
  option sparse
  op
  let kelvin = v(celsius) + 273.15
  set kelvin = "$&kelvin"
  let s = 4 * 1.380649e-23 * $kelvin * $gt
  set sk = "$&s"
  echo "density $name pair_a 0"
  echo "density $name pair_b 0"
  echo "density $name tail 0"
  echo "density $name tank $sk"

  * TAIL CURRENT NOISE at 1 MHz
  noise v(sense) ib lin 1 1e6 1e6 1
  let total = onoise_spectrum^2
  echo "current $name $&total 0"

  * RESISTORS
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

  * WHITE PART, about 1000 cycles after 10 ns
  let factor = 100
  let step = 10e-12
  echo "sources $name $&factor $kelvin"
  let na = sqrt(factor * $sk / (2 * step))
  alter @ink[trrandom] = [ 2 $&step 0 $&na 0 ]
  save v(outp) v(outn)
  tran 5p 430n
  set wr_singlescale
  set wr_vecnames
  wrdata noise_{$name}.txt v(outp) v(outn)

  * PUSHING
  foreach fraction 0.95 1.05
    reset
    alter c1 $capacitance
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

  let next = $k + 2
  set k = "$&next"
end
.endc
.end

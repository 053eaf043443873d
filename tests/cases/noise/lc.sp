Known LC tank: 2 nH and 2.2 pF with 300 ohm across, held by a limiting negative conductance

* TANK, with the noise of its resistor in INK. The pair's and the tail's sources of the bench
* have no place here, so their densities are zero.
LP outp 0 1n
LN outn 0 1n
C1 outp outn 2.2p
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

.control
set num_threads=1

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
echo "tank $&fi $&fr $&gz $&dz"
set gt = "$&gz"
alter ven dc = 1

* DENSITIES
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
let s = 4 * 1.380649e-23 * $kelvin * $gt
set sk = "$&s"
echo "density pair_a 0"
echo "density pair_b 0"
echo "density tail 0"
echo "density tank $sk"

* TRANSIENT, about 1000 cycles after 10 ns
let factor = 100
let step = 10e-12
echo "sources $&factor $kelvin"
let na = sqrt(factor * $sk / (2 * step))
alter @ink[trrandom] = [ 2 $&step 0 $&na 0 ]
save v(outp) v(outn)
tran 5p 430n
set wr_singlescale
set wr_vecnames
wrdata noise.txt v(outp) v(outn)
.endc
.end

# The DCO

The DCO is an NMOS-only cross-coupled pair (nfet_01v8_lvt) on the centre-tapped met5 spiral, whose
tap is tied to VDD. An NMOS tail mirror sets the current from IBIAS, and EN gates the tail. A 5-bit
binary coarse bank and a 32-unit thermometer fine bank of cap_mim_m3_1 units tune the tank, beside a
fixed capacitor of two MIMs in series. The spiral cell exists (doc/spiral_cell.md), and every device
size is in design/dco_sizes.tcl, written by `make size` with its reasons in design/sizing.md. The
core, the top cell and their benches come next, and must keep the rules below, which came out of the
second review of the plan.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.14 to 1.26 V |
| VSS | supply | ground, substrate and guard ring |
| IBIAS | input | 25 uA sunk into a diode-connected nfet |
| EN | input | 1.2 V logic, high enables the tail |
| C[4:0] | input | coarse code, binary, high adds capacitance |
| F[31:0] | input | fine code, thermometer, high adds capacitance |
| OUTP, OUTN | output | tank nodes |

## Bias mirror

The tail copies the IBIAS diode 140 times, so the diode's threshold mismatch passes whole into the
tail current. The mirror is sized to three rules:

- the tail current at +3 sigma keeps the block under 4 mA at ff_cold,
- the tail current at -3 sigma keeps the swing at or above 0.6 Vpp at ss_hot,
- the copy stays in saturation at the lowest tail-node voltage of the oscillation, so that its mean
  ratio holds.

A mismatch study on the kit's own models (benches/study/mirror_mismatch.tcl, 30 samples with seeds 1
to 30, the copy's drain at 0.3 V) sets the ground rules. At 25 uA the diode sits in strong inversion
(gm/ID of 3 to 5 at 1 by 1 um), so the ratio error falls as 1/L and hardly depends on W. Width sets
the copy's headroom and the gate capacitance that IBIAS must charge.

| diode W x L (um) | corner | mean ratio | 3 sigma | gate node | charge over 0.6 V |
|---|---|---|---|---|---|
| 1 x 1 | ss_hot | 103.6 | 4.5 % | 0.76 pF | 18 ns |
| 1 x 1 | ff_cold | 125.3 | 9.0 % | 0.77 pF | 18 ns |
| 4 x 2 | ss_hot | 128.0 | 2.7 % | 6.3 pF | 151 ns |
| 4 x 2 | ff_cold | 134.7 | 4.6 % | 6.4 pF | 154 ns |
| 8 x 2 | ss_hot | 133.3 | 2.5 % | 12.1 pF | 291 ns |
| 8 x 2 | ff_cold | 133.9 | 3.8 % | 12.6 pF | 301 ns |

The ratio is nominally 140. The 1 by 1 um copy is in triode at 0.3 V, which costs a quarter of the
tail current at ss_hot. The 8 by 2 um diode is the smallest that keeps 3 sigma under 5 % with that
headroom, and its mean ratio is the same at both corners, so the copy count can trim it. Its gate
node takes about 0.3 us to charge from 25 uA, longer than the 200 ns start-up row, so with that
diode the bias must run before EN asserts (EN then gates the tail and not the mirror), or the gate
must be pre-charged. A sampled sigma from 30 samples is good to about 13 %, so the study also gives
the figure from the kit's matching constant (5.46 mV um for nfet_01v8_lvt), which agrees within
that.

The rows swing_mismatch and current_mismatch in signoff/dco.toml hold the block over 30 mismatch
samples with fixed seeds.

## Start-up bench

Swing is least at the lowest frequency and stress is greatest at the highest, so no single code is
worst for both. The start-up bench runs at both ends of the tuning range, coarse code 0 with fine
code 0 and coarse code 31 with all 32 fine units on, and prints the least swing and the largest
settling time, current and stress of the two runs.

## LEF of the top cell

The spiral's field must stay free of the user's wires, power grid and fill, because a loop under the
winding takes loss and lowers L. The LEF of dco therefore obstructs li1 and met1 to met5 over the
whole spiral field and guard ring, leaving only the pins, and the datasheet states that area as a
keep-out for routing and fill.

A plain `lef write` of dco_spiral obstructs only met4 and met5 where they are drawn. With `-hide`,
Magic covers li1 and met1 over the whole cell but still leaves met2 and met3 free and obstructs met4
only over the box of the underpasses, because it hides only the layers that the cell draws. The top
cell therefore draws Magic's obstruction layers over the field as well. These figures come from
`lef write` and `lef write -hide` on the dco_spiral of design/dco_sizes.tcl.

# The DCO

The DCO is an NMOS-only cross-coupled pair (nfet_01v8_lvt) on the centre-tapped met5 spiral, whose
tap is tied to VDD. An NMOS tail mirror sets the current from IBIAS, and EN gates the mirror. A 5-bit
binary coarse bank and a 32-unit thermometer fine bank of cap_mim_m3_1 units tune the tank. Only the
spiral cell exists so far (doc/spiral_cell.md). The core, the top cell and their benches come next,
and must keep the rules below, which came out of the second review of the plan.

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
tail current. The mirror must be sized so that its 3-sigma ratio error fits both margins:

- the tail current at +3 sigma keeps the block under 4 mA at ff_cold,
- the tail current at -3 sigma keeps the swing at or above 0.6 Vpp at ss_hot.

A larger diode lowers the mismatch but grows the tail with it, and the same 25 uA must charge both
gates, so the gate's charge time is checked against the start-up row too. The rows swing_mismatch and
current_mismatch in signoff/dco.toml hold the block over 30 mismatch samples with fixed seeds.
MIRROR_NUMBERS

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

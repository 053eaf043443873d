.subckt dco_core vdd vss ibias en c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ outp outn
XBANK c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ outp outn vss known_bank
BPAIR outp outn i = -11m * 0.5 * tanh(v(outp, outn) / 0.5) * v(en, vss) / v(vdd, vss)
RTAIL vdd tail 450
ITAIL tail vss 2m
RBIAS ibias vss 10k
.ends dco_core

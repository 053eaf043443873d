* A bit puts its capacitor across P and N while its code is high. The switch is a resistor of an
* expression, because an sw element kept its first state through the benches' altered AC runs.
.subckt known_bank c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ p n vss
C0 p n 3p
CC4 p xc4 1.6p
RC4 xc4 n r = 'v(c4, vss) > 0.6 ? 0.01 : 1e12'
CC3 p xc3 800f
RC3 xc3 n r = 'v(c3, vss) > 0.6 ? 0.01 : 1e12'
CC2 p xc2 400f
RC2 xc2 n r = 'v(c2, vss) > 0.6 ? 0.01 : 1e12'
CC1 p xc1 200f
RC1 xc1 n r = 'v(c1, vss) > 0.6 ? 0.01 : 1e12'
CC0 p xc0 100f
RC0 xc0 n r = 'v(c0, vss) > 0.6 ? 0.01 : 1e12'
CF0 p xf0 10f
RF0 xf0 n r = 'v(f0, vss) > 0.6 ? 0.01 : 1e12'
CF1 p xf1 10f
RF1 xf1 n r = 'v(f1, vss) > 0.6 ? 0.01 : 1e12'
CF2 p xf2 10f
RF2 xf2 n r = 'v(f2, vss) > 0.6 ? 0.01 : 1e12'
CF3 p xf3 10f
RF3 xf3 n r = 'v(f3, vss) > 0.6 ? 0.01 : 1e12'
CF4 p xf4 10f
RF4 xf4 n r = 'v(f4, vss) > 0.6 ? 0.01 : 1e12'
CF5 p xf5 10f
RF5 xf5 n r = 'v(f5, vss) > 0.6 ? 0.01 : 1e12'
CF6 p xf6 10f
RF6 xf6 n r = 'v(f6, vss) > 0.6 ? 0.01 : 1e12'
CF7 p xf7 10f
RF7 xf7 n r = 'v(f7, vss) > 0.6 ? 0.01 : 1e12'
CF8 p xf8 10f
RF8 xf8 n r = 'v(f8, vss) > 0.6 ? 0.01 : 1e12'
CF9 p xf9 10f
RF9 xf9 n r = 'v(f9, vss) > 0.6 ? 0.01 : 1e12'
CF10 p xf10 10f
RF10 xf10 n r = 'v(f10, vss) > 0.6 ? 0.01 : 1e12'
CF11 p xf11 10f
RF11 xf11 n r = 'v(f11, vss) > 0.6 ? 0.01 : 1e12'
CF12 p xf12 10f
RF12 xf12 n r = 'v(f12, vss) > 0.6 ? 0.01 : 1e12'
CF13 p xf13 10f
RF13 xf13 n r = 'v(f13, vss) > 0.6 ? 0.01 : 1e12'
CF14 p xf14 10f
RF14 xf14 n r = 'v(f14, vss) > 0.6 ? 0.01 : 1e12'
CF15 p xf15 10f
RF15 xf15 n r = 'v(f15, vss) > 0.6 ? 0.01 : 1e12'
CF16 p xf16 10f
RF16 xf16 n r = 'v(f16, vss) > 0.6 ? 0.01 : 1e12'
CF17 p xf17 10f
RF17 xf17 n r = 'v(f17, vss) > 0.6 ? 0.01 : 1e12'
CF18 p xf18 10f
RF18 xf18 n r = 'v(f18, vss) > 0.6 ? 0.01 : 1e12'
CF19 p xf19 10f
RF19 xf19 n r = 'v(f19, vss) > 0.6 ? 0.01 : 1e12'
CF20 p xf20 10f
RF20 xf20 n r = 'v(f20, vss) > 0.6 ? 0.01 : 1e12'
CF21 p xf21 10f
RF21 xf21 n r = 'v(f21, vss) > 0.6 ? 0.01 : 1e12'
CF22 p xf22 10f
RF22 xf22 n r = 'v(f22, vss) > 0.6 ? 0.01 : 1e12'
CF23 p xf23 10f
RF23 xf23 n r = 'v(f23, vss) > 0.6 ? 0.01 : 1e12'
CF24 p xf24 10f
RF24 xf24 n r = 'v(f24, vss) > 0.6 ? 0.01 : 1e12'
CF25 p xf25 10f
RF25 xf25 n r = 'v(f25, vss) > 0.6 ? 0.01 : 1e12'
CF26 p xf26 10f
RF26 xf26 n r = 'v(f26, vss) > 0.6 ? 0.01 : 1e12'
CF27 p xf27 10f
RF27 xf27 n r = 'v(f27, vss) > 0.6 ? 0.01 : 1e12'
CF28 p xf28 10f
RF28 xf28 n r = 'v(f28, vss) > 0.6 ? 0.01 : 1e12'
CF29 p xf29 10f
RF29 xf29 n r = 'v(f29, vss) > 0.6 ? 0.01 : 1e12'
CF30 p xf30 10f
RF30 xf30 n r = 'v(f30, vss) > 0.6 ? 0.01 : 1e12'
CF31 p xf31 10f
RF31 xf31 n r = 'v(f31, vss) > 0.6 ? 0.01 : 1e12'
.ends known_bank

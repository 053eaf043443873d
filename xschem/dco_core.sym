v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} -40 165 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=inout}
L 4 -100 40 -80 40 {}
T {IBIAS} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=in}
L 4 -100 60 -80 60 {}
T {EN} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=C[4:0] dir=in}
L 4 -100 80 -80 80 {}
T {C[4:0]} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=F[31:0] dir=in}
L 4 -100 100 -80 100 {}
T {F[31:0]} -75 96 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTP dir=inout}
L 4 80 40 100 40 {}
T {OUTP} 75 36 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=OUTN dir=inout}
L 4 80 80 100 80 {}
T {OUTN} 75 76 0 1 0.2 0.2 {}

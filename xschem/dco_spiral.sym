v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist dco_spiral"
template="name=XL"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 60 60 60 {}
L 4 -60 -40 -60 60 {}
L 4 60 -40 60 60 {}
T {dco_spiral} -40 -65 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
T {written by pespiral netlist} -45 35 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=P dir=inout}
L 4 -80 -20 -60 -20 {}
T {P} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=N dir=inout}
L 4 -80 0 -60 0 {}
T {N} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CT dir=inout}
L 4 -80 20 -60 20 {}
T {CT} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 36 0 0 0.2 0.2 {}

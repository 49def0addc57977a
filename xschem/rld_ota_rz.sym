v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -10 -30 10 -30 {}
L 4 10 -30 10 30 {}
L 4 10 30 -10 30 {}
L 4 -10 30 -10 -30 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 10 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=PLUS dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=MINUS dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=VSS dir=inout}
T {38 x rppd 1/20 um} 14 -28 0 0 0.12 0.12 {}
T {@name} 14 10 0 0 0.15 0.15 {}

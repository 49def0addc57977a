v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 60 60 0 {}
L 4 60 0 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -30 -60 -30 -45 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -32.5 -62.5 -27.5 -57.5 {name=IBIAS dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {-} -55 -30 0 0 0.25 0.25 {}
T {+} -55 10 0 0 0.25 0.25 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.15 0.15 {}

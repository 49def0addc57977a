v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -30 -80 -30 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCM dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RLD dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VCM} -75 -27 0 0 0.15 0.15 {}
T {VREF} -75 13 0 0 0.15 0.15 {}
T {RLD} 50 -7 0 0 0.15 0.15 {}
T {@name} 10 -55 0 0 0.2 0.2 {}
T {@symname} -45 25 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 0 -40 0 -30 {}
L 4 -40 0 -20 0 {}
L 4 0 30 0 40 {}
L 4 20 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=D dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
T {D} 4 -42 0 0 0.15 0.15 {}
T {G} -38 -12 0 0 0.15 0.15 {}
T {S} 4 32 0 0 0.15 0.15 {}
T {B} 30 -12 0 0 0.15 0.15 {}
T {@symname} -18 -5 0 0 0.12 0.12 {}
T {@name} 24 -28 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XB"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcmp dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=pb dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vcmp} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {pb} 55 -6 0 1 0.2 0.2 {}
T {vss} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 6 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -60 0 0 0.25 0.25 {}

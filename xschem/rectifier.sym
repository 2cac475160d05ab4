v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 80 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ac1 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=ac2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vrec dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vcmp dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ac1} -75 -26 0 0 0.2 0.2 {}
T {ac2} -75 14 0 0 0.2 0.2 {}
T {vrec} 75 -26 0 1 0.2 0.2 {}
T {vcmp} 75 14 0 1 0.2 0.2 {}
T {vss} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -100 0 0 0.25 0.25 {}

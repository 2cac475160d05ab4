v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XC1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 0 -80 0 -60 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcmp dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -75 -26 0 0 0.2 0.2 {}
T {vcmp} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {pb} -75 14 0 0 0.2 0.2 {}
T {gate} 75 -6 0 1 0.2 0.2 {}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 22 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -80 0 0 0.25 0.25 {}

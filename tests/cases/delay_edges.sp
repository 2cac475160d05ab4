* edges of the turn-off path set by hand, for the measure lines of ottsize.delay

* The terminal rises through 0 V at 110 ns. hx is least, 0.4 V, at 104 ns, passes 0.5 V at 108 ns
* and is 0.8 V at 112 ns, when hxb falls through half of vcmp. out and o2 rise through it at 113 and
* 114 ns, and the gate falls through it at 115 ns. Each node also crosses the half level once in the
* other sense, so that a measure of the wrong sense finds a different time.
vterminal ac1 0 pwl(0 0.5 90n 0.5 100n -0.1 110n 0 120n 0.5 200n 0.5)
vsupply pincmp 0 2.5
xdut rectifier

.subckt rectifier
vhx xc1_hx 0 pwl(0 2.5 96n 2.5 104n 0.4 106n 0.45 108n 0.5 112n 0.8 120n 2.5 200n 2.5)
vhxb xc1_hxb 0 pwl(0 0 100n 0 102n 2.5 111n 2.5 113n 0 200n 0)
vout xc1_out 0 pwl(0 2.5 100n 2.5 102n 0 112n 0 114n 2.5 200n 2.5)
vo2 xc1_o2 0 pwl(0 2.5 100n 2.5 102n 0 113n 0 115n 2.5 200n 2.5)
vgate gn1 0 pwl(0 0 100n 0 102n 2.5 114n 2.5 116n 0 200n 0)
.ends

.control
tran 0.1n 200n
let start = 95n
let finish = 200n
* measurements
.endc
.end

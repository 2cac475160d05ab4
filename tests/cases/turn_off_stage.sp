* turn-off stage of the comparator set stage_starved alone, its input driven by a ramp

* bias: one unit of 0.6 uA into the PMOS diode pb
vsupply vcmp 0 2.5
iunit pb 0 0.6u
XMPB pb pb vcmp vcmp sg13_hv_pmos w=0.7u l=1u ng=1

* references nh and nr
XMP1 nh pb vcmp vcmp sg13_hv_pmos w=0.7u l=1u ng=1
XMN6 nh nh nr 0 sg13_hv_nmos w=2u l=1u ng=1
XMN1 nr nr 0 0 sg13_hv_nmos w=2u l=1u ng=1

* Input, cascode and load. The load passes through a meter, and hx carries a capacitor of 100 fF
* beside which the device capacitances are small, so that the node's capacitance is known.
XMN2 m nr in 0 sg13_hv_nmos w=4u l=1u ng=2
XMN40 hx nh m 0 sg13_hv_nmos w=0.5u l=1u ng=1
XMP2 load pb vcmp vcmp sg13_hv_pmos w=4.2u l=1u ng=6
vload load hx 0
chx hx 0 100f

* follower from its capped source
XMP40 k pb vcmp vcmp sg13_hv_pmos w=4.2u l=1u ng=6
XMN41 k nh hx 0 sg13_hv_nmos w=2u l=1u ng=1

* starved inverter
XMP41 s pb vcmp vcmp sg13_hv_pmos w=1.4u l=1u ng=2
XMP16 hxb hx s vcmp sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN26 hxb hx 0 0 sg13_hv_nmos w=0.5u l=1u ng=1

* The input falls slowly to -0.15 V, rests, and steps back to 0.3 V within 0.1 ns, so that the input
* current stops at once and the load alone lifts hx to the inverter's trip. The step passes any
* threshold between its ends within 0.1 ns, so the delay is taken from its crossing of 0 V.
vin in 0 pwl(0 0.3 20n 0.3 120n -0.15 160n -0.15 160.1n 0.3 300n 0.3)

.options method=gear
.control
tran 5p 300n

* arming on the slow fall, delay after the step back
let half = 1.25
meas tran armed when v(hxb)=$&half rise=1
meas tran clamp find v(hx) at=159.9n
meas tran current find i(vload) at=159.9n
meas tran crossing when v(in)=0 rise=1 from=160n
meas tran released when v(hxb)=$&half fall=1 from=160n
meas tran trip find v(hx) at=$&released
let delay_ns = 1e9*(released - crossing)
let armed_ns = 1e9*armed
let clamp_v = clamp
let trip_v = trip
let current_ua = 1e6*current
let capacitance_ff = 100
echo "armed_ns = $&armed_ns"
echo "clamp_v = $&clamp_v"
echo "trip_v = $&trip_v"
echo "current_ua = $&current_ua"
echo "capacitance_ff = $&capacitance_ff"
echo "delay_ns = $&delay_ns"
.endc
.end

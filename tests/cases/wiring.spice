* comparator nets of an extracted netlist in the form Magic writes, with values chosen for the tests
.subckt rectifier ac1 ac2 vrec vcmp vss
Cw0 xc1_hx__a_10_20n0 vss__label3xn1 4e-15
Cw1 xc1_hx__a_10_20n1 vcmp__label4xn2 6e-15
Cw2 xc1_hx__a_10_20n1 xc1_hxb__a_30_20n0 1e-15
Cw3 xc1_m__a_5_5n0 vss 2e-15
Cw4 xc1_hxb__a_30_20n0 vss 3e-15
Cw5 xc1_k vss 1e-15
Cw6 xc1_s vcmp 1e-15
Cw7 xc1_out__a_1_1n0 xc1_o1__a_2_2n0 2e-15
Cw8 xc1_o1__a_2_2n0 vss 1e-15
Cw9 xc1_o2 vss 5e-15
Cw10 gn1__a_164_248n19 vss 30e-15
Cw11 gn1__a_164_248n20 ac1__label0xn69 40e-15
Cw12 xc1_arm vss 3e-15
Cw13 xc1_armb vss 2e-15
Cw14 xc1_ax vss 1e-15
Cw15 xc1_d vss 1e-15
Cw16 xc1_nr vss 20e-15
Cw17 xc1_nh xc1_nr 10e-15
Rw0 xc1_hx__a_10_20n0 xc1_hx__a_10_20n1 12.5
X0 xc1_hxb xc1_hx vss vss sg13_hv_nmos w=1u l=0.5u
.ends rectifier

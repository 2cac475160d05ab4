v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -390 -200 -440 {}
N 200 -390 200 -440 {}
N -200 -360 -280 -360 {}
N 200 -360 280 -360 {}
N -160 -360 -120 -360 {}
N -120 -360 120 -300 {}
N 120 -300 200 -300 {}
N 160 -360 120 -360 {}
N 120 -360 -120 -300 {}
N -120 -300 -200 -300 {}
N -200 -330 -200 -300 {}
N -200 -300 -200 -220 {}
N -200 -220 -200 70 {}
N -200 -220 -660 -220 {}
N -660 -220 -760 -220 {}
N -200 130 -200 300 {}
N -200 100 -120 100 {}
N -660 -220 -660 80 {}
N -660 80 -580 80 {}
N -580 120 -600 120 {}
N -480 20 -480 -10 {}
N -480 180 -480 300 {}
N -380 100 -330 100 {}
N -330 100 -320 100 {}
N -320 100 -240 100 {}
N -320 170 -320 100 {}
N -320 230 -320 300 {}
N -360 200 -380 200 {}
N -320 200 -260 200 {}
N 200 -330 200 -300 {}
N 200 -300 200 -220 {}
N 200 -220 200 70 {}
N 200 -220 660 -220 {}
N 660 -220 760 -220 {}
N 200 130 200 300 {}
N 200 100 120 100 {}
N 660 -220 660 80 {}
N 660 80 580 80 {}
N 580 120 600 120 {}
N 480 20 480 -10 {}
N 480 180 480 300 {}
N 380 100 330 100 {}
N 330 100 320 100 {}
N 320 100 240 100 {}
N 320 170 320 100 {}
N 320 230 320 300 {}
N 360 200 380 200 {}
N 320 200 260 200 {}
N 0 -180 0 -200 {}
N 0 -200 -80 -200 {}
N 80 -120 120 -120 {}
N 0 -60 0 300 {}
N -200 -440 200 -440 {}
N 200 -440 260 -440 {}
N -760 300 -480 300 {}
N -480 300 -320 300 {}
N -320 300 -200 300 {}
N -200 300 0 300 {}
N 0 300 200 300 {}
N 200 300 320 300 {}
N 320 300 480 300 {}
N 480 300 760 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -360 0 1 {name=MP1 l=0.45u w=120u ng=24 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -360 0 0 {name=MP2 l=0.45u w=120u ng=24 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 100 0 0 {name=MN1 l=0.5u w=40u ng=8 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 1 {name=MN2 l=0.5u w=40u ng=8 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 200 0 0 {name=MH1 l=0.5u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 1 {name=MH2 l=0.5u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -360 0 0 {name=l1 sig_type=std_logic lab=vrec}
C {lab_pin.sym} 280 -360 0 1 {name=l2 sig_type=std_logic lab=vrec}
C {iopin.sym} -760 -220 0 1 {name=l3 lab=ac1}
C {lab_pin.sym} -120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {rect_cmp.sym} -480 100 0 0 {name=XC1}
C {lab_pin.sym} -600 120 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} -480 -10 0 1 {name=l6 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} -330 100 0 0 {name=l7 sig_type=std_logic lab=gn1}
C {lab_pin.sym} -380 200 0 0 {name=l8 sig_type=std_logic lab=ac1}
C {lab_pin.sym} -260 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {iopin.sym} 760 -220 0 0 {name=l10 lab=ac2}
C {lab_pin.sym} 120 100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {rect_cmp.sym} 480 100 0 1 {name=XC2}
C {lab_pin.sym} 600 120 0 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 -10 0 0 {name=l13 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 330 100 0 1 {name=l14 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 380 200 0 1 {name=l15 sig_type=std_logic lab=ac2}
C {lab_pin.sym} 260 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {rect_bias.sym} 0 -120 0 0 {name=XB}
C {iopin.sym} -80 -200 0 1 {name=l17 lab=vcmp}
C {lab_pin.sym} 120 -120 0 1 {name=l18 sig_type=std_logic lab=pb}
T {cross-coupled pair} -120 -520 0 0 0.4 0.4 {layer=8}
T {comparator and hold-off, ac1} -720 -40 0 0 0.4 0.4 {layer=8}
T {comparator and hold-off, ac2} 400 -40 0 0 0.4 0.4 {layer=8}
C {iopin.sym} 260 -440 0 0 {name=l19 lab=vrec}
C {iopin.sym} -760 300 0 1 {name=l20 lab=vss}

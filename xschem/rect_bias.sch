v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -350 320 -400 {}
N 80 -350 80 -400 {}
N 80 -320 0 -320 {}
N 320 -320 400 -320 {}
N 80 -100 0 -100 {}
N 320 -100 400 -100 {}
N 120 -320 240 -320 {}
N 240 -320 280 -320 {}
N 240 -320 240 -260 {}
N 240 -260 320 -260 {}
N 320 -290 320 -260 {}
N 320 -260 320 -200 {}
N 320 -200 320 -130 {}
N 320 -200 480 -200 {}
N 80 -290 80 -180 {}
N 80 -180 80 -130 {}
N 120 -100 160 -100 {}
N 160 -100 280 -100 {}
N 80 -180 160 -180 {}
N 160 -180 160 -100 {}
N 80 -70 80 1160 {}
N 320 -70 320 -50 {}
N 320 -50 320 -30 {}
N 320 30 320 50 {}
N 320 50 320 70 {}
N 320 130 320 150 {}
N 320 150 320 170 {}
N 320 230 320 250 {}
N 320 250 320 270 {}
N 320 330 320 350 {}
N 320 350 320 370 {}
N 320 430 320 450 {}
N 320 450 320 470 {}
N 320 530 320 550 {}
N 320 550 320 570 {}
N 320 630 320 650 {}
N 320 650 320 670 {}
N 320 730 320 750 {}
N 320 750 320 770 {}
N 320 830 320 850 {}
N 320 850 320 870 {}
N 320 930 320 950 {}
N 320 950 320 970 {}
N 320 1030 320 1050 {}
N 320 1050 320 1070 {}
N 320 1130 320 1160 {}
N -480 -340 -400 -340 {}
N -520 -340 -560 -340 {}
N -480 -240 -400 -240 {}
N -520 -240 -560 -240 {}
N -480 -140 -400 -140 {}
N -520 -140 -560 -140 {}
N -480 -40 -400 -40 {}
N -520 -40 -560 -40 {}
N -480 -370 -480 -400 {}
N -480 -310 -480 -290 {}
N -480 -290 -480 -270 {}
N -480 -210 -480 -190 {}
N -480 -190 -480 -170 {}
N -480 -110 -480 -90 {}
N -480 -90 -480 -70 {}
N -560 -340 -560 -240 {}
N -560 -240 -560 -140 {}
N -560 -140 -560 -40 {}
N -560 -40 -560 200 {}
N -560 200 -560 240 {}
N -560 240 -560 1160 {}
N -480 -10 -480 60 {}
N -480 60 -480 120 {}
N -480 120 -480 210 {}
N -480 60 -320 60 {}
N -480 240 -560 240 {}
N -440 240 -400 240 {}
N -480 270 -480 1160 {}
N -280 60 -200 60 {}
N -280 30 -280 -20 {}
N -280 90 -280 1160 {}
N -700 -400 -480 -400 {}
N -480 -400 80 -400 {}
N 80 -400 320 -400 {}
N 320 -400 560 -400 {}
N -700 1160 -560 1160 {}
N -560 1160 -480 1160 {}
N -480 1160 -280 1160 {}
N -280 1160 80 1160 {}
N 80 1160 320 1160 {}
N 320 1160 560 1160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=MP1 l=2u w=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 1 {name=MP2 l=2u w=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 1 {name=MN1 l=2u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN2 l=2u w=8u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=R2 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R3 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=R4 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=R5 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 500 0 0 {name=R6 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R7 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 700 0 0 {name=R8 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=R9 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 900 0 0 {name=R10 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=R11 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=R12 w=0.5e-6 l=30e-6 model=rppd body=vss b=0 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MS1 l=1u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 240 0 1 {name=MS2 l=1u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -40 0 0 {name=MS3 l=10u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -140 0 0 {name=MS4 l=10u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -240 0 0 {name=MS5 l=10u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -340 0 0 {name=MS6 l=10u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 400 -320 0 1 {name=l2 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 0 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {opin.sym} 480 -200 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 160 -180 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -50 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 50 0 0 {name=l8 sig_type=std_logic lab=r1}
C {lab_pin.sym} 320 150 0 0 {name=l9 sig_type=std_logic lab=r2}
C {lab_pin.sym} 320 250 0 0 {name=l10 sig_type=std_logic lab=r3}
C {lab_pin.sym} 320 350 0 0 {name=l11 sig_type=std_logic lab=r4}
C {lab_pin.sym} 320 450 0 0 {name=l12 sig_type=std_logic lab=r5}
C {lab_pin.sym} 320 550 0 0 {name=l26 sig_type=std_logic lab=r6}
C {lab_pin.sym} 320 650 0 0 {name=l27 sig_type=std_logic lab=r7}
C {lab_pin.sym} 320 750 0 0 {name=l28 sig_type=std_logic lab=r8}
C {lab_pin.sym} 320 850 0 0 {name=l29 sig_type=std_logic lab=r9}
C {lab_pin.sym} 320 950 0 0 {name=l30 sig_type=std_logic lab=r10}
C {lab_pin.sym} 320 1050 0 0 {name=l31 sig_type=std_logic lab=r11}
C {lab_pin.sym} -400 -340 0 1 {name=l13 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} -400 -240 0 1 {name=l14 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} -400 -140 0 1 {name=l15 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} -400 -40 0 1 {name=l16 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} -480 -290 0 0 {name=l17 sig_type=std_logic lab=s3}
C {lab_pin.sym} -480 -190 0 0 {name=l18 sig_type=std_logic lab=s2}
C {lab_pin.sym} -480 -90 0 0 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} -480 120 0 0 {name=l20 sig_type=std_logic lab=st}
C {lab_pin.sym} -400 240 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} -200 60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -20 0 1 {name=l23 sig_type=std_logic lab=pb}
T {start-up} -640 -480 0 0 0.4 0.4 {layer=8}
T {beta multiplier} 0 -480 0 0 0.4 0.4 {layer=8}
T {degeneration, twelve rppd segments} 380 -40 0 0 0.4 0.4 {layer=8}
C {iopin.sym} -700 -400 0 1 {name=l24 lab=vcmp}
C {iopin.sym} -700 1160 0 1 {name=l25 lab=vss}

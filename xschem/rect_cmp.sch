v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -250 -20 -300 {}
N 220 -250 220 -300 {}
N -20 -220 -100 -220 {}
N 220 -220 300 -220 {}
N -20 -20 -100 -20 {}
N 220 -20 300 -20 {}
N 20 -220 100 -220 {}
N 100 -220 180 -220 {}
N 100 -220 100 -160 {}
N 100 -160 80 -160 {}
N -20 -190 -20 -120 {}
N -20 -120 -20 -50 {}
N -20 -120 40 -120 {}
N 40 -120 40 -20 {}
N 20 -20 40 -20 {}
N 40 -20 110 -20 {}
N 110 -20 180 -20 {}
N -20 10 -20 120 {}
N 220 -190 220 -120 {}
N 220 -120 220 -50 {}
N 220 10 220 60 {}
N 220 60 120 60 {}
N 420 -250 420 -300 {}
N 420 10 420 120 {}
N 420 -220 500 -220 {}
N 420 -20 500 -20 {}
N 380 -220 360 -220 {}
N 360 -220 360 -120 {}
N 360 -120 360 -20 {}
N 360 -20 380 -20 {}
N 220 -120 290 -120 {}
N 290 -120 360 -120 {}
N 420 -190 420 -120 {}
N 420 -120 420 -50 {}
N 620 -250 620 -300 {}
N 620 10 620 120 {}
N 620 -220 700 -220 {}
N 620 -20 700 -20 {}
N 580 -220 560 -220 {}
N 560 -220 560 -120 {}
N 560 -120 560 -20 {}
N 560 -20 580 -20 {}
N 420 -120 490 -120 {}
N 490 -120 560 -120 {}
N 620 -190 620 -120 {}
N 620 -120 620 -50 {}
N 820 -250 820 -300 {}
N 820 10 820 120 {}
N 820 -220 900 -220 {}
N 820 -20 900 -20 {}
N 780 -220 760 -220 {}
N 760 -220 760 -120 {}
N 760 -120 760 -20 {}
N 760 -20 780 -20 {}
N 620 -120 690 -120 {}
N 690 -120 760 -120 {}
N 820 -190 820 -120 {}
N 820 -120 820 -50 {}
N 820 -120 900 -120 {}
N -200 -300 -20 -300 {}
N -20 -300 220 -300 {}
N 220 -300 420 -300 {}
N 420 -300 620 -300 {}
N 620 -300 820 -300 {}
N 820 -300 900 -300 {}
N -200 120 -20 120 {}
N -20 120 420 120 {}
N 420 120 620 120 {}
N 620 120 820 120 {}
N 820 120 900 120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 1 {name=MP1 l=1u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -220 0 0 {name=MP2 l=1u w=6u ng=6 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 1 {name=MN1 l=0.5u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=MN2 l=0.5u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -220 0 0 {name=MP3 l=0.45u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MN3 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -220 0 0 {name=MP4 l=0.45u w=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 0 0 {name=MN4 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -220 0 0 {name=MP5 l=0.45u w=10u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -20 0 0 {name=MN5 l=0.45u w=5u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -220 0 0 {name=l1 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 300 -220 0 1 {name=l2 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} -100 -20 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -20 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} 80 -160 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 110 -20 0 0 {name=l6 sig_type=std_logic lab=nr}
C {ipin.sym} 120 60 0 0 {name=l7 lab=in}
C {lab_pin.sym} 500 -220 0 1 {name=l8 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 500 -20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 -120 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 -220 0 1 {name=l11 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 700 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 -120 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 900 -220 0 1 {name=l14 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 900 -20 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 -120 0 0 {name=l16 sig_type=std_logic lab=o2}
C {opin.sym} 900 -120 0 0 {name=l17 lab=gate}
T {mirror and common-gate input} -120 -420 0 0 0.4 0.4 {layer=8}
T {inverters and switch driver} 380 -420 0 0 0.4 0.4 {layer=8}
C {iopin.sym} -200 -300 0 1 {name=l18 lab=vcmp}
C {iopin.sym} -200 120 0 1 {name=l19 lab=vss}

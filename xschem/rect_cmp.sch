v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -420 100 -420 {}
N 20 -450 20 -520 {}
N -120 -420 -20 -420 {}
N 20 -260 100 -260 {}
N 20 -120 100 -120 {}
N 20 -90 20 0 {}
N 20 -390 20 -330 {}
N 20 -330 20 -290 {}
N -20 -260 -40 -260 {}
N -40 -260 -40 -330 {}
N -40 -330 20 -330 {}
N 20 -230 20 -190 {}
N 20 -190 20 -150 {}
N -20 -120 -40 -120 {}
N -40 -120 -40 -190 {}
N -40 -190 20 -190 {}
N 20 -330 80 -330 {}
N 20 -190 80 -190 {}
N -140 -330 -40 -330 {}
N -140 -190 -40 -190 {}
N -180 -360 -180 -330 {}
N -180 -330 -180 -300 {}
N -180 -300 -180 -220 {}
N -180 -220 -180 -190 {}
N -180 -190 -180 -160 {}
N -180 -160 -180 0 {}
N 340 -420 420 -420 {}
N 340 -450 340 -520 {}
N 300 -420 260 -420 {}
N 340 -260 420 -260 {}
N 340 -120 420 -120 {}
N 340 -390 340 -330 {}
N 340 -330 340 -290 {}
N 300 -260 260 -260 {}
N 340 -230 340 -190 {}
N 340 -190 340 -150 {}
N 340 -190 400 -190 {}
N 300 -120 260 -120 {}
N 620 -260 700 -260 {}
N 620 -120 700 -120 {}
N 620 -290 620 -330 {}
N 580 -260 540 -260 {}
N 620 -230 620 -190 {}
N 620 -190 620 -150 {}
N 620 -190 680 -190 {}
N 580 -120 540 -120 {}
N 340 -90 340 -50 {}
N 340 -50 620 -50 {}
N 620 -50 620 -90 {}
N 240 -50 340 -50 {}
N 900 -420 980 -420 {}
N 900 -450 900 -520 {}
N 900 -260 980 -260 {}
N 900 -230 900 0 {}
N 860 -420 860 -330 {}
N 860 -330 860 -260 {}
N 900 -390 900 -330 {}
N 900 -330 900 -290 {}
N 340 -330 480 -330 {}
N 480 -330 620 -330 {}
N 620 -330 860 -330 {}
N 1180 -420 1260 -420 {}
N 1180 -450 1180 -520 {}
N 1180 -260 1260 -260 {}
N 1180 -230 1180 0 {}
N 1140 -420 1140 -330 {}
N 1140 -330 1140 -260 {}
N 1180 -390 1180 -330 {}
N 1180 -330 1180 -290 {}
N 900 -330 1020 -330 {}
N 1020 -330 1140 -330 {}
N 1460 -420 1540 -420 {}
N 1460 -450 1460 -520 {}
N 1460 -260 1540 -260 {}
N 1460 -230 1460 0 {}
N 1420 -420 1420 -330 {}
N 1420 -330 1420 -260 {}
N 1460 -390 1460 -330 {}
N 1460 -330 1460 -290 {}
N 1180 -330 1300 -330 {}
N 1300 -330 1420 -330 {}
N 1460 -330 1560 -330 {}
N 1820 -420 1900 -420 {}
N 1820 -450 1820 -520 {}
N 1820 -260 1900 -260 {}
N 1820 -230 1820 0 {}
N 1780 -420 1780 -330 {}
N 1780 -330 1780 -260 {}
N 1820 -390 1820 -330 {}
N 1820 -330 1820 -290 {}
N 1740 -330 1780 -330 {}
N 1820 -330 1920 -330 {}
N 1920 -330 2000 -330 {}
N 2000 -330 2000 -120 {}
N 2000 -120 2020 -120 {}
N 2060 -150 2060 -120 {}
N 2060 -120 2060 -90 {}
N 2060 -90 2060 0 {}
N 2340 -420 2420 -420 {}
N 2340 -450 2340 -520 {}
N 2340 -260 2420 -260 {}
N 2340 -230 2340 0 {}
N 2300 -420 2300 -330 {}
N 2300 -330 2300 -260 {}
N 2340 -390 2340 -330 {}
N 2340 -330 2340 -290 {}
N 2260 -330 2300 -330 {}
N 2700 -420 2780 -420 {}
N 2700 -450 2700 -520 {}
N 2700 -260 2780 -260 {}
N 2700 -230 2700 0 {}
N 2660 -420 2660 -330 {}
N 2660 -330 2660 -260 {}
N 2700 -390 2700 -330 {}
N 2700 -330 2700 -290 {}
N 2340 -330 2500 -330 {}
N 2500 -330 2580 -330 {}
N 2580 -330 2660 -330 {}
N 2500 -120 2580 -120 {}
N 2500 -90 2500 0 {}
N 2500 -150 2500 -330 {}
N 2460 -120 2420 -120 {}
N 2900 -120 2980 -120 {}
N 2900 -90 2900 0 {}
N 2700 -330 2800 -330 {}
N 2800 -330 2900 -330 {}
N 2900 -330 2900 -150 {}
N 2860 -120 2820 -120 {}
N -320 -520 20 -520 {}
N 20 -520 340 -520 {}
N 340 -520 900 -520 {}
N 900 -520 1180 -520 {}
N 1180 -520 1460 -520 {}
N 1460 -520 1820 -520 {}
N 1820 -520 2340 -520 {}
N 2340 -520 2700 -520 {}
N 2700 -520 3040 -520 {}
N -320 0 -180 0 {}
N -180 0 20 0 {}
N 20 0 900 0 {}
N 900 0 1180 0 {}
N 1180 0 1460 0 {}
N 1460 0 1820 0 {}
N 1820 0 2060 0 {}
N 2060 0 2340 0 {}
N 2340 0 2500 0 {}
N 2500 0 2700 0 {}
N 2700 0 2900 0 {}
N 2900 0 3040 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MP1 l=1u w=0.7u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -420 0 0 {name=MP2 l=1u w=21u ng=30 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=MN6 l=1u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MN1 l=1u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -120 0 0 {name=MN2 l=1u w=4u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -260 0 0 {name=MN8 l=0.45u w=2u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MN7 l=1u w=4u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -260 0 0 {name=MN9 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -190 0 1 {name=MN16 l=10u w=14u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -330 0 1 {name=MN17 l=7u w=7u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -420 0 0 {name=MP3 l=0.45u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -260 0 0 {name=MN3 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -420 0 0 {name=MP4 l=0.45u w=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -260 0 0 {name=MN4 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -420 0 0 {name=MP5 l=0.45u w=6u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -260 0 0 {name=MN5 l=0.45u w=3u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -420 0 0 {name=MP6 l=2.5u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -260 0 0 {name=MN10 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -120 0 0 {name=MN11 l=1u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -120 0 0 {name=MN12 l=1u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -120 0 0 {name=MN13 l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -420 0 0 {name=MP7 l=2u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -260 0 0 {name=MN14 l=1u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -420 0 0 {name=MP8 l=2u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -260 0 0 {name=MN15 l=1u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -420 0 1 {name=l1 sig_type=std_logic lab=vcmp}
C {ipin.sym} -120 -420 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -330 0 1 {name=l5 sig_type=std_logic lab=nh}
C {lab_pin.sym} 80 -190 0 1 {name=l6 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 -420 0 1 {name=l7 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 260 -420 0 0 {name=l8 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -260 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -260 0 0 {name=l11 sig_type=std_logic lab=o1}
C {lab_pin.sym} 400 -190 0 1 {name=l12 sig_type=std_logic lab=hx}
C {lab_pin.sym} 260 -120 0 0 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} 700 -260 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -260 0 0 {name=l16 sig_type=std_logic lab=arm}
C {lab_pin.sym} 680 -190 0 1 {name=l17 sig_type=std_logic lab=ax}
C {lab_pin.sym} 540 -120 0 0 {name=l18 sig_type=std_logic lab=nh}
C {ipin.sym} 240 -50 0 0 {name=l19 lab=in}
C {lab_pin.sym} 480 -330 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -420 0 1 {name=l21 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 980 -260 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -420 0 1 {name=l23 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 1260 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -330 0 0 {name=l25 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1540 -420 0 1 {name=l26 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 1540 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -330 0 0 {name=l28 sig_type=std_logic lab=o2}
C {opin.sym} 1560 -330 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 1900 -420 0 1 {name=l30 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 1900 -260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -330 0 0 {name=l32 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1920 -330 0 0 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 2420 -420 0 1 {name=l34 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 2420 -260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -330 0 0 {name=l36 sig_type=std_logic lab=armb}
C {lab_pin.sym} 2780 -420 0 1 {name=l37 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 2780 -260 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -330 0 0 {name=l39 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2580 -120 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -120 0 0 {name=l41 sig_type=std_logic lab=d}
C {lab_pin.sym} 2980 -120 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 -330 0 0 {name=l43 sig_type=std_logic lab=armb}
C {lab_pin.sym} 2820 -120 0 0 {name=l44 sig_type=std_logic lab=in}
C {iopin.sym} -320 -520 0 1 {name=l45 lab=vcmp}
C {iopin.sym} -320 0 0 1 {name=l46 lab=vss}
T {reference} -300 -640 0 0 0.4 0.4 {layer=8}
T {turn-off path} 220 -640 0 0 0.4 0.4 {layer=8}
T {turn-on path} 540 -640 0 0 0.4 0.4 {layer=8}
T {chain} 1000 -640 0 0 0.4 0.4 {layer=8}
T {minimum on-time} 1700 -640 0 0 0.4 0.4 {layer=8}
T {arm latch} 2400 -640 0 0 0.4 0.4 {layer=8}
T {load} 360 -500 0 0 0.3 0.3 {layer=8}

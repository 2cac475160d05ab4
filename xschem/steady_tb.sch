v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1400 70 -1400 40 {}
N -1400 130 -1400 150 {}
N -1280 70 -1280 -200 {}
N -1280 -200 -1050 -200 {}
N -1050 -200 -900 -200 {}
N -1280 130 -1280 150 {}
N -900 -140 -900 -125 {}
N -900 -50 -900 -35 {}
N -900 -35 -900 -20 {}
N -900 40 -900 55 {}
N -900 55 -900 70 {}
N -900 130 -900 150 {}
N -660 130 -660 145 {}
N -660 145 -660 160 {}
N -660 70 -660 40 {}
N -660 40 -540 40 {}
N -540 40 -420 40 {}
N -420 40 -360 40 {}
N -360 40 -300 40 {}
N -660 220 -660 250 {}
N -660 250 -540 250 {}
N -540 250 -420 250 {}
N -420 250 -360 250 {}
N -360 250 -240 250 {}
N -540 40 -540 115 {}
N -540 175 -540 250 {}
N -420 40 -420 70 {}
N -420 130 -420 150 {}
N -420 250 -420 280 {}
N -420 340 -420 360 {}
N -300 100 -300 150 {}
N -300 150 -200 150 {}
N -200 150 -150 150 {}
N -240 190 -200 190 {}
N -200 190 -150 190 {}
N -50 270 -50 290 {}
N 50 150 100 150 {}
N 100 150 100 20 {}
N 100 20 140 20 {}
N 140 20 180 20 {}
N 50 190 120 190 {}
N 120 190 180 190 {}
N 180 80 180 100 {}
N 180 100 230 100 {}
N 230 100 260 100 {}
N 260 100 340 100 {}
N 180 250 260 250 {}
N 260 250 260 100 {}
N 340 160 340 180 {}
N 340 180 400 180 {}
N 400 180 640 180 {}
N 640 180 760 180 {}
N 760 180 880 180 {}
N 640 240 640 260 {}
N 760 240 760 260 {}
N 880 240 880 260 {}
N -1400 470 -1400 440 {}
N -1400 530 -1400 550 {}
N -1200 470 -1200 440 {}
N -1200 530 -1200 550 {}
N -1000 470 -1000 440 {}
N -1000 530 -1000 550 {}
N -800 470 -800 440 {}
N -800 530 -800 550 {}
N -600 470 -600 440 {}
N -600 530 -600 560 {}
N -270 470 -270 440 {}
N -270 530 -270 550 {}
N -40 470 -40 440 {}
N -40 530 -40 560 {}
C {vsource.sym} -1400 100 0 0 {name=vamplitude value=\{a0\}}
C {lab_pin.sym} -1400 40 0 0 {name=l1 sig_type=std_logic lab=amplitude}
C {gnd.sym} -1400 150 0 0 {name=l2 lab=0}
C {bsource.sym} -1280 100 0 0 {name=bdrive VAR=V FUNC="v(amplitude)*(dp*sin(w0*time)-dq*cos(w0*time))/dm"}
C {lab_pin.sym} -1050 -200 0 0 {name=l3 sig_type=std_logic lab=source}
C {gnd.sym} -1280 150 0 0 {name=l4 lab=0}
C {res.sym} -900 -170 0 0 {name=rsource value=\{rs\}}
C {capa.sym} -900 -80 0 0 {name=cprimary value=\{c1\}}
C {lab_pin.sym} -900 -125 0 0 {name=l5 sig_type=std_logic lab=p1}
C {res.sym} -900 10 0 0 {name=rprimary value=\{r1\}}
C {lab_pin.sym} -900 -35 0 0 {name=l6 sig_type=std_logic lab=p2}
C {ind.sym} -900 100 0 0 {name=lprimary value=\{l1\}}
C {lab_pin.sym} -900 55 0 0 {name=l7 sig_type=std_logic lab=p3}
C {gnd.sym} -900 150 0 0 {name=l8 lab=0}
C {k.sym} -780 250 0 0 {name=kcoupling K=\{kc\} L1=lprimary L2=lsecondary}
C {ind.sym} -660 100 0 0 {name=lsecondary value=\{l2\}}
C {res.sym} -660 190 0 0 {name=rsecondary value=\{r2\}}
C {lab_pin.sym} -660 145 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} -360 40 0 0 {name=l10 sig_type=std_logic lab=ac1}
C {lab_pin.sym} -360 250 0 0 {name=l11 sig_type=std_logic lab=ac2}
C {capa.sym} -540 145 0 0 {name=csecondary value=\{c2\}}
C {res.sym} -420 100 0 0 {name=rbleed1 value=1g}
C {gnd.sym} -420 150 0 0 {name=l12 lab=0}
C {res.sym} -420 310 0 0 {name=rbleed2 value=1g}
C {gnd.sym} -420 360 0 0 {name=l13 lab=0}
C {vsource.sym} -300 70 0 0 {name=vm1 value=0}
C {vsource.sym} -240 220 2 1 {name=vm2 value=0}
C {rectifier.sym} -50 170 0 0 {name=xdut}
C {lab_pin.sym} -200 150 0 0 {name=l14 sig_type=std_logic lab=pin1}
C {lab_pin.sym} -200 190 0 1 {name=l15 sig_type=std_logic lab=pin2}
C {gnd.sym} -50 290 0 0 {name=l16 lab=0}
C {vsource.sym} 180 50 0 0 {name=vmrec value=0}
C {lab_pin.sym} 140 20 0 0 {name=l17 sig_type=std_logic lab=pinrec}
C {vsource.sym} 180 220 2 1 {name=vmcmp value=0}
C {lab_pin.sym} 120 190 0 0 {name=l18 sig_type=std_logic lab=pincmp}
C {lab_pin.sym} 230 100 0 0 {name=l19 sig_type=std_logic lab=vrec}
C {vsource.sym} 340 130 0 0 {name=vmout value=0}
C {lab_pin.sym} 400 180 0 0 {name=l20 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 640 210 0 0 {name=cl model=cap_cmim w=\{side\} l=\{side\} spiceprefix=x}
C {gnd.sym} 640 260 0 0 {name=l21 lab=0}
C {res.sym} 760 210 0 0 {name=rload value=\{rl\}}
C {gnd.sym} 760 260 0 0 {name=l22 lab=0}
C {bsource.sym} 880 210 0 0 {name=bclamp VAR=I FUNC="10*(v(out)-vstart)*(time<nclamp*tper)"}
C {gnd.sym} 880 260 0 0 {name=l23 lab=0}
C {vsource.sym} -1400 500 0 0 {name=vperiod value=\{tper\}}
C {lab_pin.sym} -1400 440 0 0 {name=l24 sig_type=std_logic lab=period}
C {gnd.sym} -1400 550 0 0 {name=l25 lab=0}
C {vsource.sym} -1200 500 0 0 {name=vtarget value=\{vdd\}}
C {lab_pin.sym} -1200 440 0 0 {name=l26 sig_type=std_logic lab=target}
C {gnd.sym} -1200 550 0 0 {name=l27 lab=0}
C {lab_pin.sym} -900 -110 0 1 {name=l28 sig_type=std_logic lab=p1c}
C {vsource.sym} -1000 500 0 0 {name=vstep value=\{tmax\}}
C {lab_pin.sym} -1000 440 0 0 {name=l35 sig_type=std_logic lab=step}
C {gnd.sym} -1000 550 0 0 {name=l36 lab=0}
C {vsource.sym} -800 500 0 0 {name=vprobe value=\{tprobe\}}
C {lab_pin.sym} -800 440 0 0 {name=l43 sig_type=std_logic lab=probe}
C {gnd.sym} -800 550 0 0 {name=l44 lab=0}
C {vsource.sym} -600 500 0 0 {name=vset1 value="pwl(0 \{vc1+a0*dq/dm\} 1p 0)"}
C {lab_pin.sym} -600 440 0 0 {name=l37 sig_type=std_logic lab=p1c}
C {lab_pin.sym} -600 560 0 0 {name=l38 sig_type=std_logic lab=p1}
C {isource.sym} -270 500 2 1 {name=iset1 value="pwl(0 \{il1\} 1p 0)"}
C {lab_pin.sym} -270 440 0 0 {name=l39 sig_type=std_logic lab=p3}
C {gnd.sym} -270 550 0 0 {name=l40 lab=0}
C {isource.sym} -40 500 0 0 {name=iset2 value="pwl(0 \{il2\} 1p 0)"}
C {lab_pin.sym} -40 440 0 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} -40 560 0 0 {name=l42 sig_type=std_logic lab=ac1}
T {steady bench} -1400 -420 0 0 0.6 0.6 {}
T {f0, l1, q1, rs, l2, q2, kc, rl, cl and vdd come from the corner in signoff/rectifier.limits.toml.
The other parameters, the start point and the analysis are in benches/steady.sp.
Its control script sets vamplitude and the start point from one probe and measures over three carrier cycles, cycles 4 to 7.} -1400 -360 0 0 0.3 0.3 {}
T {drive} -1400 -260 0 0 0.4 0.4 {layer=8}
T {primary} -960 -260 0 0 0.4 0.4 {layer=8}
T {secondary} -700 -30 0 0 0.4 0.4 {layer=8}
T {block and meters} -320 -30 0 0 0.4 0.4 {layer=8}
T {load} 340 20 0 0 0.4 0.4 {layer=8}
T {start state} -660 380 0 0 0.4 0.4 {layer=8}

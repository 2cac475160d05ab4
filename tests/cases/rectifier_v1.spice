* Rectifier v1, the reference netlist at the sizes of commit 547bf43. The reference follows the
* present design, and this copy keeps the schematic of Rectifier v1 as a case of the benches.

.subckt rect_bias vcmp pb vss
XMP1 pb pb vcmp vcmp sg13_hv_pmos w=2u l=2u ng=1
XMP2 nb pb vcmp vcmp sg13_hv_pmos w=2u l=2u ng=1
XMN1 nb nb vss vss sg13_hv_nmos w=1u l=2u ng=1
XMN2 pb nb ns vss sg13_hv_nmos w=8u l=2u ng=2
XR1 ns r1 vss rppd w=0.5u l=30u b=0
XR2 r1 r2 vss rppd w=0.5u l=30u b=0
XR3 r2 r3 vss rppd w=0.5u l=30u b=0
XR4 r3 r4 vss rppd w=0.5u l=30u b=0
XR5 r4 r5 vss rppd w=0.5u l=30u b=0
XR6 r5 r6 vss rppd w=0.5u l=30u b=0
XR7 r6 r7 vss rppd w=0.5u l=30u b=0
XR8 r7 r8 vss rppd w=0.5u l=30u b=0
XR9 r8 r9 vss rppd w=0.5u l=30u b=0
XR10 r9 r10 vss rppd w=0.5u l=30u b=0
XR11 r10 r11 vss rppd w=0.5u l=30u b=0
XR12 r11 vss vss rppd w=0.5u l=30u b=0
XMS1 pb st vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XMS2 st nb vss vss sg13_hv_nmos w=2u l=1u ng=1
XMS3 st vss s1 vcmp sg13_hv_pmos w=0.3u l=10u ng=1
XMS4 s1 vss s2 vcmp sg13_hv_pmos w=0.3u l=10u ng=1
XMS5 s2 vss s3 vcmp sg13_hv_pmos w=0.3u l=10u ng=1
XMS6 s3 vss vcmp vcmp sg13_hv_pmos w=0.3u l=10u ng=1
.ends

.subckt rect_cmp in vcmp pb gate vss
XMP1 nh pb vcmp vcmp sg13_hv_pmos w=0.7u l=1u ng=1
XMP2 out pb vcmp vcmp sg13_hv_pmos w=21u l=1u ng=30
XMN6 nh nh nr vss sg13_hv_nmos w=2u l=1u ng=1
XMN1 nr nr vss vss sg13_hv_nmos w=2u l=1u ng=1
XMN2 hx nr in vss sg13_hv_nmos w=4u l=1u ng=2
XMN8 out o1 hx vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN7 ax nh in vss sg13_hv_nmos w=4u l=1u ng=1
XMN9 out arm ax vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN16 vss nr vss vss sg13_hv_nmos w=14u l=10u ng=2
XMN17 vss nh vss vss sg13_hv_nmos w=7u l=7u ng=1
XMP3 o1 out vcmp vcmp sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN3 o1 out vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP4 o2 o1 vcmp vcmp sg13_hv_pmos w=2u l=0.45u ng=1
XMN4 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP5 gate o2 vcmp vcmp sg13_hv_pmos w=6u l=0.45u ng=2
XMN5 gate o2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMP6 d o2 vcmp vcmp sg13_hv_pmos w=0.3u l=2.5u ng=1
XMN10 d o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN11 vss d vss vss sg13_hv_nmos w=1u l=1u ng=1
XMN12 armb in vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XMN13 arm d vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP7 arm armb vcmp vcmp sg13_hv_pmos w=0.3u l=2u ng=1
XMN14 arm armb vss vss sg13_hv_nmos w=0.3u l=1u ng=1
XMP8 armb arm vcmp vcmp sg13_hv_pmos w=0.3u l=2u ng=1
XMN15 armb arm vss vss sg13_hv_nmos w=0.3u l=1u ng=1
.ends

.subckt rectifier ac1 ac2 vrec vcmp vss
XMP1 ac1 ac2 vrec vrec sg13_hv_pmos w=120u l=0.45u ng=24
XMP2 ac2 ac1 vrec vrec sg13_hv_pmos w=120u l=0.45u ng=24
XMN1 ac1 gn1 vss vss sg13_hv_nmos w=40u l=0.5u ng=8
XMN2 ac2 gn2 vss vss sg13_hv_nmos w=40u l=0.5u ng=8
XMH1 gn1 ac1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMH2 gn2 ac2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XC1 ac1 vcmp pb gn1 vss rect_cmp
XC2 ac2 vcmp pb gn2 vss rect_cmp
XB vcmp pb vss rect_bias
.ends

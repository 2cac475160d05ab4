* The rectifier of commit c48c774, Rectifier v0 at the committed sizes of that commit, with one
* threshold and no arming. It is kept so that the steady bench is shown to catch its double pulse.

.subckt rect_bias vcmp pb vss
XMP1 pb pb vcmp vcmp sg13_hv_pmos w=2u l=2u ng=1
XMP2 nb pb vcmp vcmp sg13_hv_pmos w=2u l=2u ng=1
XMN1 nb nb vss vss sg13_hv_nmos w=1u l=2u ng=1
XMN2 pb nb ns vss sg13_hv_nmos w=8u l=2u ng=2
XR1 ns r1 vss rppd w=0.5u l=25u b=0
XR2 r1 r2 vss rppd w=0.5u l=25u b=0
XR3 r2 r3 vss rppd w=0.5u l=25u b=0
XR4 r3 r4 vss rppd w=0.5u l=25u b=0
XR5 r4 r5 vss rppd w=0.5u l=25u b=0
XR6 r5 vss vss rppd w=0.5u l=25u b=0
XMS1 pb st vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XMS2 st nb vss vss sg13_hv_nmos w=2u l=1u ng=1
XMS3 st vss s1 vcmp sg13_hv_pmos w=0.3u l=10u ng=1
XMS4 s1 vss s2 vcmp sg13_hv_pmos w=0.3u l=10u ng=1
XMS5 s2 vss s3 vcmp sg13_hv_pmos w=0.3u l=10u ng=1
XMS6 s3 vss vcmp vcmp sg13_hv_pmos w=0.3u l=10u ng=1
.ends

.subckt rect_cmp in vcmp pb gate vss
XMP1 nr pb vcmp vcmp sg13_hv_pmos w=1u l=1u ng=1
XMP2 out pb vcmp vcmp sg13_hv_pmos w=6u l=1u ng=6
XMN1 nr nr vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMN2 out nr in vss sg13_hv_nmos w=1u l=0.5u ng=1
XMP3 o1 out vcmp vcmp sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN3 o1 out vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP4 o2 o1 vcmp vcmp sg13_hv_pmos w=2u l=0.45u ng=1
XMN4 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP5 gate o2 vcmp vcmp sg13_hv_pmos w=10u l=0.45u ng=2
XMN5 gate o2 vss vss sg13_hv_nmos w=5u l=0.45u ng=1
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

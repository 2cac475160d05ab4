* The rectifier with both switch gates held at vss through resistors, so that the gate nets gn1 and
* gn2 exist but never rise. It stands for a block whose switches never close.

.subckt rectifier ac1 ac2 vrec vcmp vss
XMP1 ac1 ac2 vrec vrec sg13_hv_pmos w=120u l=0.45u ng=24
XMP2 ac2 ac1 vrec vrec sg13_hv_pmos w=120u l=0.45u ng=24
XMN1 ac1 gn1 vss vss sg13_hv_nmos w=40u l=0.5u ng=8
XMN2 ac2 gn2 vss vss sg13_hv_nmos w=40u l=0.5u ng=8
Rhold1 gn1 vss 10k
Rhold2 gn2 vss 10k
Rload vcmp vss 1meg
.ends

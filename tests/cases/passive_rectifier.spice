* The rectifier with both switch gates tied to vss, so that only the PMOS pair and the switch
* drain junctions rectify. It stands for a block whose bias never starts.

.subckt rectifier ac1 ac2 vrec vcmp vss
XMP1 ac1 ac2 vrec vrec sg13_hv_pmos w=120u l=0.45u ng=24
XMP2 ac2 ac1 vrec vrec sg13_hv_pmos w=120u l=0.45u ng=24
XMN1 ac1 vss vss vss sg13_hv_nmos w=40u l=0.5u ng=8
XMN2 ac2 vss vss vss sg13_hv_nmos w=40u l=0.5u ng=8
Rload vcmp vss 1meg
.ends

* A subcircuit that is never closed.
.subckt rect_bias vcmp pb vss
XMP1 pb pb vcmp vcmp sg13_hv_pmos w=2u l=2u ng=1

* A stand-in that loads the coil with a resistor and draws CL down through another, so that no
* charge ever leaves through the vrec pin. Its probe measures a negative efficiency, which without
* bounds on the probe's corrections gives the link a negative input resistance. The gate nets gn1
* and gn2 exist and are held at vss.

.subckt rectifier ac1 ac2 vrec vcmp vss
Rinput ac1 ac2 2k
Rdrain vrec vss 2k
Rhold1 gn1 vss 10k
Rhold2 gn2 vss 10k
Rload vcmp vss 1meg
.ends

ICAS to VSUB under Ccas
=======================

The extracted pass_device carries 2.75 fF from ICAS to VSUB, although Ccas's
top plate lies over its own bottom plate on VNEG and most of ICAS's routes
run over VNEG metal. With Ccas left out of a scratch copy, ICAS had 1.19 fF
to VSUB, so about 1.6 fF comes with the top plate (``signoff run CONFIG
--only pex``, extracted).

A 1 um met3 ring on VNEG around the bottom plate, meant to catch the top
plate's fringe, changed ICAS to VSUB by less than 0.01 fF, which points at
Magic counting part of the plate's area towards the substrate rather than
at its edge. Dropped. The 1.6 fF is small beside ICAS's 13.5 fF to VOUT
inside the cascode, and Ccas itself is 2 pF.

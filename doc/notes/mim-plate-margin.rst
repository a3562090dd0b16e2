VOUT landing against Ccas's bottom plate
========================================

Once the VOUT landing on the trunk was widened to 2 um, pass_device failed
met3.2 and met3.3d in Magic (0.3 um, and 0.4 um beside met3 wider than
3 um) and m3.3cd in KLayout. The landing had been placed 1.5 um from Ccas's
capm for capm.11, but on the side of the generator's met4 strip the bottom
plate's met3 reaches 1.66 um beyond capm, so the landing overlapped the
plate's edge. The landing now starts 0.4 um beyond the plate's met3, and
the script stops if less than 0.6 um of the trunk is left for it.

Dummy gate ties with two dummies a row
======================================

A resized error_amp with two dummy fingers a tail row failed met1.2 (0.14 um)
in Magic and KLayout at the right end of both rows. Each dummy gate had been
tied to the strip beyond it, so the raised strip between the two dummies sat
0.05 um from the next dummy's gate contact. All dummy gate contacts of a row
are now joined by one met1 bar, and the strips beyond the last active finger
rise into it.

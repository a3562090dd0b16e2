Tap rings in a 5 V n-well
=========================

The first VDD region of the gate driver failed Magic's diff/tap.19 at 2576
places: the n-well must reach 0.33 um past an MV n-tap. Magic turns every
n-well that holds a 5 V device into an MV n-well, and a 1.8 V tap inside one
is illegal, so our own n-tap ring round the 5 V PMOS has to sit under the
thick-oxide marker (hvi, 75/20) like the devices' guard rings. Under the
marker the ring is an MV tap, and the 0.2 um of n-well that error_amp leaves
round its 1.8 V rings was too little. The gate driver draws the n-well 0.4 um
past its ring and the marker 0.2 um past the n-well.

The deep n-well gets the same marker over its n-well ring, because xinvert_p
is a 5 V PMOS whose n-well band merges with that ring.

Tall tail rows too far from their taps
======================================

The first error_amp drawn after the tail grew to W=16 L=16 failed Magic's LU.3
at four places: P-diffusion must lie within 15 um of an n-tap. Each tail row
is 16 um tall with its gates on the channel side, and with taps only on the
ring the channel edge of each row was about 17 um from the nearest one. A VDD
n-tap strip now runs along the channel under the PBIAS resistor, 0.9 um from
the lower row's channel edge and 5.4 um from the upper row's.

The first strip ended 0.3 um short of the ring's right side and failed
KLayout's nsdm.1 (0.38 um) in the gap between the two implants. The strip now
runs on into the ring, so the implants merge. The tail rows' psdm is drawn per
row so it stays off the strip.

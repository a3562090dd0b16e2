* divider: VREF to TAP to VOUT, res_high_po units over the deep n-well
.subckt divider VREF TAP VOUT VSS VSUB

* Unit 5 kohm, w=2.85 l=42.6 (135 um2 for matching, head 108 ohm included)
* R1 = 7 units from VREF to TAP, R2 = 6 units from TAP to VOUT.
* With the 1 kohm reference source, R1 + 1k = 1.2 R2 sets -0.500 V.
* VSUB only reaches the substrate ring around the deep n-well.
xr1a VREF n1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr1b n1 n2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr1c n2 n3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr1d n3 n4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr1e n4 n5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr1f n5 n6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr1g n6 TAP VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr2a TAP m1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr2b m1 m2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr2c m2 m3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr2d m3 m4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr2e m4 m5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xr2f m5 VOUT VSS sky130_fd_pr__res_high_po w=2.85 l=42.6

* dummies at both ends
xdummy1 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
xdummy2 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
.ends divider

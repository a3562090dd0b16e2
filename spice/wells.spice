* wells: junctions to the deep n-well and the substrate that the devices' own models leave out
.subckt wells VDD VSS VNEG VSUB GATE VOUT

* The vertical PNPs and the p-well's DC junction, which no extraction gives.
* Every block is drawn, and its extraction already holds its wells' capacitance.

* isolated p-wells at VNEG inside the deep n-well (VSS)
* All of them are drawn. This small diode only keeps the p-well's DC junction
* for an undriven VNEG; the drawn cells give its capacitance.
xpwell VNEG VSS pwell_diode area=10 perim=10

* Vertical PNP of the p-well, deep n-well and substrate. Forward p-well
* current reaches VSUB through these rather than returning to VSS.
xpwell_pnp1 VSUB VSS VNEG sky130_fd_pr__pnp_05v5_W3p40L3p40
xpwell_pnp2 VSUB VSS VNEG sky130_fd_pr__pnp_05v5_W3p40L3p40
xpwell_pnp3 VSUB VSS VNEG sky130_fd_pr__pnp_05v5_W3p40L3p40
xpwell_pnp4 VSUB VSS VNEG sky130_fd_pr__pnp_05v5_W3p40L3p40

* GATE's p+ drain in the VDD n-well, vertical PNP to the substrate
xgate_pnp VSUB VDD GATE sky130_fd_pr__pnp_05v5_W0p68L0p68

* the VOUT clamps' p+ in their VSS n-well, vertical PNP to the substrate
xvout_pnp VSUB VSS VOUT sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends wells

* Junction models from the kit's ngspice parasitics folder
* These are bare .models whose scale factors only the kit's ngspice corner
* files define (0.85 to 1.12), so they are nominal here at every corner. This
* file is included as it stands, because signoff would turn a D element with a
* kit model name into a subcircuit call. The combined library's pw2dn
* subcircuit is not used: under the scale option it leaks about 10 kohm to
* ground at -1.5 V in ngspice.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1.0

* isolated p-well to deep n-well diode, the kit's pw2dn model
.subckt pwell_diode anode cathode area=1 perim=1
djunction anode cathode sky130_fd_pr__model__parasitic__diode_pw2dn area={area} pj={perim}
.ends pwell_diode

Reference p-well left off VNEG
==============================

The first LVS of pass_device found a net of its own in the layout holding
the bodies of two nfet_g5v0d10v5 (the VCAS diode and the NMOS clamp) and one
end of xrcas. The n-well strip across the deep n-well makes the pass band's
p-well and the VCAS band's p-well two separate nodes, each tied to VNEG only
through its own p-tap ring, so the rings must be joined on metal. The met1
link between them had been drawn at the pass band ring's right side, which
the narrower VCAS ring does not reach, and it touched only the lower ring.
The link now runs at the left sides, where both rings start at the same x.

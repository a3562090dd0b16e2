Implant notches between separate units
======================================

The first error_amp layout failed KLayout's nsdm.1 and psdm.1 (0.38 um
spacing) at 32 places, and Magic found nothing. The pair and the loads are
rows of separate generator cells 0.5 um apart, each with its implant 0.125 um
beyond its diffusion. We had filled the gaps with one implant box drawn to the
diffusion edges, which left a notch 0.25 um wide and 0.125 um deep at both ends
of every gap. Magic draws the implants again from its diffusion types, so only
KLayout sees the GDS layer. The fill box is now grown by the implant margin and
meets the units' own implant edges.

Bottom-plate vias under capm
============================

The first error_amp with the tail in two n-wells failed Magic's capm.8 with
via2.4 at 22 places (via2 must keep 0.1 um from capm), and KLayout found
nothing. The bottom plate of xcbias had been tied to VDD by a met1 to met3
stack on each tail ring straight under the plate, and both stacks lay under
capm, which covers the plate to within 0.2 um of its left, top and bottom
edges. The plate is now reached from a stack on the lower ring's left side,
outside capm, through a met3 tab into the plate's margin, and the two rings
are joined on met1 across the channel instead of through the plate.

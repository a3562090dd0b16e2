Resistor implant too close to its ring
======================================

The first pass_device failed KLayout's psdm.1 (0.38 um) at the right end of
xrcas, and Magic found nothing. The res_high_po generator stops its psdm
0.09 um inside the resistor's outline at the ends of the units, and the VCAS
band's p-tap ring stood 0.3 um outside that outline, as the rings around the
transistors do, so the ring's own psdm came within 0.265 um of the
resistor's. The ring now keeps 0.6 um from the resistor's outline, which
leaves 0.565 um between the two implants.

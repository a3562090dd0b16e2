Neighbours in the logic channel
===============================

With the channel's tracks packed only by their spans, the first extraction
(``signoff extract``, extracted) put 47.6 fF on ICAS to nets other than VNEG,
21.0 fF of it to BIAS_OK and 20.0 fF to VSS on the tracks beside it, and 33.7
fF on SINK_REF, 11.8 fF of it to VSUB and 8.5 fF to BIAS_OK. ICAS holds the
pass cascode's gate on VNEG through Ccas, against which the cascode's own Cgd
of a few tens of fF already sets most of the drain's error, and SINK_REF must
follow VNEG within a few hundredths of a percent on Cf (pbias5-ripple.rst),
where 10 fF is 0.1 %.

SINK_REF and ICAS now each run between two VNEG tracks over a VNEG met1 plate.
BIAS_OK, which then sat beside the VNEG tracks with 30.5 fF to VNEG, would
carry near 4 % of VNEG's ripple against its 0.8 pF, so it runs between two VDD
tracks over a VDD plate. SINK_REF still had 7.4 fF to VSUB from Cf's top plate
and its met4 rise to the channel, so a VNEG met4 ring surrounds the top plate,
closed on the bottom plate's strip, and VNEG lines follow the rise. ICAS is
left with 4.1 fF and SINK_REF with 12.0 fF off VNEG, most of it to nets that
follow VNEG, and BIAS_OK with 8.0 fF to VNEG.

Two faults came on the way. The first VNEG plate ran to the channel's end,
under the outer substrate ring, and LVS found VNEG shorted to VSUB; the plates
now stop inside the ring. Then one shield track was missed when the plate's
joints were placed, and the plate floated with 49 fF to ICAS, which LVS passes
without a word; the joints are now placed on every track of the group, and the
extraction is read for nets without a name.

PBIAS against the VSS side
==========================

With the bias block drawn and extracted, the VDD rejection at ss_cold and no
load fell from 29.9 dB (the same sizes as a schematic) to 28.0 dB
(``signoff sim signoff/ebewellbias.toml supply --corner ss_cold``). Removing
parts of the extracted capacitance from a copy of the netlist placed the loss.
With only the wells' junctions left it read 29.5 dB, and without the
capacitance of PBIAS, NBIAS and DEGEN alone it read 28.9 dB. Without that of
PBIAS5, PCAS5 and their neighbours it read 28.5 dB, and NCAS or START made no
difference.

PBIAS should follow VDD, since the tail's VSG is taken from it. The
extraction gave it 20.8 fF to NBIAS, 15.6 fF to VSS, 9.0 fF to NCAS_FOOT and
7.6 fF to DEGEN, all of which hold still while VDD moves, against 11.6 fF to
VDD. The fraction of a percent of VDD's ripple that this leaves across the
tail's gates is enough, because the output is sensitive to the tail current.
At tt it moved by 8 mV when the tail units went from W=16 L=16 to W=8 L=8 on
the same PBIAS (quiescent bench, schematic).

The channel's trunks were first ordered by where their pins stand, which put
PBIAS between NBIAS and NCAS_FOOT. They are now sorted so that the nets which
follow VSS lie below the VDD trunk and those which follow VDD above it, with
PBIAS next to VDD. That gave PBIAS 16.9 fF to VDD and 14.3 fF to NBIAS, and
28.2 dB, still 2.2 dB above the row. The rest of PBIAS's capacitance to the
VSS side lies in the NMOS row, where the eight wide units' drains are PBIAS.

Tail units at W=8 L=8
=====================

The error amplifier's tail went from four W=16 L=16 units to four W=8 L=8
units, with the bias block's PBIAS unit, to take its VDD n-wells from 1342 to
444 um2. Changing the two constants in ``layout/error_amp.py`` broke the
drawing three times.

- The script stopped with "the resistor's n-tap is out of reach of the n-tap
  ring". The shorter rows put the PBIAS resistor's VSS n-tap above the top of
  the deep n-well's ring, where the straight met2 link from the ring's side
  used to land.
- A met1 link from the ring round to the tap crossed the deep n-well's p-tap
  ring and shorted VSS to VSUB in lvs. A met2 link with a via stack at the tap
  then shorted VSS to PBIAS, whose met2 leaves the resistor right beside the
  tap once the cascode column sits further left.
- Magic and KLayout found nwell.2a (and Magic hvi.5) under the upper tail
  well. At W=16 the cascode was shorter than the row, so the row's gates set
  the ring's lower side. At W=8 both are 8 um tall, and the cascode's gate and
  its PCAS landing hang 0.9 um below the row's gates, so the ring grew down
  into the 1.27 um gap to the channel's VSS n-well.

The link now runs on met2 from the ring's side at the height of its top and
climbs to the tap on met1 from a via under the tap's foot, clear of PBIAS's
met2. The upper ring is placed for the deeper of the row's gates and the
cascode's landing. The cell passed drc, lvs and pex in a scratch analog
configuration afterwards.

With the bias block's unit still W=16 L=16 and the tail at W=8 L=8 the
output moved from -503.3 to -510.2 mV at ss_cold, no load (ripple bench,
extracted core), because pfet_01v8 carries a little more per um at W=8. With
both at W=8 L=8 it read -503.4 mV again.

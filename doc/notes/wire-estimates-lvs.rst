Wire estimates refused by LVS
=============================

The first LVS run of the drawn error_amp failed because its schematic still
held the wire estimates cwire_tap (4 fF) and cwire_load (3 fF), ideal
capacitors that no layout can match. They were removed from
``spice/error_amp.spice``, since the drawn cell is simulated from its
extraction, which carries 10.7 fF on TAP. Without them the schematic's phase
margin at no load went from 58.002 to 58.007 deg
(``signoff sim signoff/ebewellbias.toml stability --corner tt``, schematic).

The pass device's three estimates, cwire_out (20 fF), cwire_drain (15 fF) and
cwire_cas (5 fF), were removed from ``spice/pass_device.spice`` the same way
before its first LVS. The schematic's ripple figures at tt moved by at most
0.015 dB, from 58.728 to 58.725 dB at 200 uA and VNEG -1.2 V and not at all
(54.863 dB) at VNEG -1.8 V (``signoff sim signoff/ebewellbias.toml ripple
--corner tt``, schematic).

Wire estimates refused by LVS
=============================

The first LVS run of the drawn error_amp failed because its schematic still
held the wire estimates cwire_tap (4 fF) and cwire_load (3 fF), ideal
capacitors that no layout can match. They were removed from
``spice/error_amp.spice``, since the drawn cell is simulated from its
extraction, which carries 10.7 fF on TAP. Without them the schematic's phase
margin at no load went from 58.002 to 58.007 deg
(``signoff sim signoff/ebewellbias.toml stability --corner tt``, schematic).

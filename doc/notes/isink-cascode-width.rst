Narrow ISINK cascode
====================

The node between the ISINK cascode and its switch follows VNEG, so the
cascode's drain junction to the VDD n-well injects ripple into SINK_REF.
With the cascode at W=2 instead of W=8 (L=1) the sink's share of the current
into GATE fell from about 17 to 10 nA per volt of VNEG, but the output moved
by 2.6 mV at ss_cold (.op, 200 uA, VNEG -1.2 V, schematic: -502.6 against
-500.0 mV).

PCAS5 comes from a replica of W=8 L=1 cascodes at ISINK's density. A
narrower cascode needs more VSG, which takes VDS from the ISINK cells below
it (0.12 V at ss_cold with 0.07 V of VDS(sat)) and shifts the class-A
balance at GATE. Dropped.
The cascode stays W=8 L=1 to match its replica.

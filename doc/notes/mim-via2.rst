via2 under a MIM's bottom plate
===============================

Cbias_ok's bottom plate was first joined to the VDD track below it by via2 1
um inside the plate's edge, and Magic reported capm.8 - via2.4 at three
places: via2 must keep 0.1 um from capm. The bottom plate reaches only 0.2 um
past capm on three sides, too little for a cut, but 1.66 um on the side of its
met4 strip. The VDD track, and the via2 that hold GATE's shields on the Cf and
Cc bottom plates, now land in that margin, 0.5 um beyond capm.

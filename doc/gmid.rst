gm/ID tables
============

We size the analog transistors of ebewellbias with gm/ID tables taken from the
SKY130 models. ``tools/gmid.py`` sweeps each device in ngspice with the combined
kit library, writes one CSV per device, length and corner to
``build/gmid/<corner>/<device>_L<L>.csv``, and reads the tables back for
lookups. The tables are per unit width (W = 10 um) and are not committed.

Building
--------

Run ``make gmid``, or call the tool directly::

    python3 tools/gmid.py build
    python3 tools/gmid.py build --corners tt,ss_cold,ff_hot

The default is tt only. Every device and corner is one ngspice run in its own
folder (``build/gmid/run_<corner>_<device>``), and at most four runs go at
once. The tt build takes about 5 s, all three corners about 20 s.

============  =======  ===========
Corner        Models   Temperature
============  =======  ===========
tt            tt       27 C
ss_cold       ss       -20 C
ff_hot        ff       105 C
============  =======  ===========

================  =====================  ==========  ==========
Device            L (um)                 vgs sweep   vsb
================  =====================  ==========  ==========
nfet_01v8         0.5, 1, 2, 4, 8        0 to 1.8 V  0
pfet_01v8         0.5, 1, 2, 4, 8        0 to 1.8 V  0
nfet_g5v0d10v5    0.5, 1, 2, 4           0 to 3.3 V  0, 0.5 V
pfet_g5v0d10v5    0.5, 1, 2, 4, 8, 16    0 to 3.3 V  0
================  =====================  ==========  ==========

Every device is swept at a drain voltage of 0.3 V and 0.9 V. The vsb = 0.5 V
sweep covers the isolated nfets that sit in p-wells at the negative rail. For
the pfets all voltages and currents are stored as magnitudes. The gate
capacitance ``cgg`` includes the overlap capacitances, and ``ft_hz`` is
gm / (2 pi cgg).

The build fails when a run crashes, a sweep comes back short, or a table is not
plausible (the weak inversion gm/ID peak must correspond to a slope factor
between 1 and 2.5, and strong inversion must go below 10 /V).

Lookups
-------

A lookup interpolates one table at a given gm/ID or current density::

    $ python3 tools/gmid.py lookup nfet_01v8 --l 4 --gmid 20
    gm_id = 20
    id_w = 1.307e-07
    vgs = 0.5828
    gm_gds = 198.1
    ft_hz = 2.046e+07

    $ python3 tools/gmid.py lookup nfet_g5v0d10v5 --l 1 --id_w 1e-6 --vsb 0.5

``--corner``, ``--vds`` and ``--vsb`` pick the sweep (tt, 0.3 V and 0 by
default), and they must match a swept value. ``id_w`` is in A/um. A point
outside the table or a missing table is an error with a non-zero exit.
``python3 tools/gmid.py table DEVICE --l L`` prints gm/ID from 5 to 28 /V
against id_w, vgs, gm/gds and ft for a quick look.

Other scripts can use the tables directly::

    sys.path.insert(0, "tools")
    import gmid

    point = gmid.lookup("pfet_g5v0d10v5", 2, gmid=15, corner="ss_cold")
    width = bias_current / point["id_w"]
    rows = gmid.load("nfet_01v8", 4, "tt")

Both raise ``gmid.GmidError`` with a readable message.

Model quirks
------------

gm/ID does not fall steadily with vgs in every model. pfet_01v8 at L >= 2 um
has a shoulder near 17.4 /V, and nfet_g5v0d10v5 stays near 18 /V through weak
inversion with a small bump just below threshold. Where a gm/ID value occurs
more than once, the lookup returns the point with the highest vgs, which has the
densest current. Note that nfet_g5v0d10v5 at L = 0.5 and 1 um never reaches
gm/ID = 20 /V at vsb = 0 in tt, so such a point must be moved to a longer
device or a lower gm/ID.

# ebewellbias

ebewellbias is a negative linear regulator in SKY130 that holds the -0.50 V
reverse body-bias rail of deep-n-well logic. It regulates from VNEG, a raw
rail between -1.2 and -1.8 V below the substrate, and its main figure is the
rejection of VNEG ripple at 1 MHz. Every device that goes below ground sits
in an isolated p-well inside a deep n-well tied to VSS, so no junction to the
substrate can forward-bias whichever supply comes first. Everything that
spans VDD to VNEG is a 5 V g5v0d10v5 device.

```
 VREF --1k--+-- R1 --+-- R2 --+------------------------------+---- VOUT
            divider  |TAP     |                              |     1 nF + load
                     v        |                        cascode, gate on VCAS
            VSS -> error_amp  |                              |     (follows VNEG)
                     | IOUT   |                        pass device, isolated 5 V NMOS
                     v        |                        gate  |  source on VNEG
   VDD -> gate_driver: 5 V PMOS diode, x2 mirror ------------+
                       isolated 5 V NMOS sink x4, degenerated, Cf
                       Rz + Cc from GATE to VNEG            +---- VNEG (10 ohm, ripple)
                       VNEG sense, sink-ready and bias-present logic park GATE
   bias: beta multiplier -> PBIAS, PCAS, NCAS; nfet copy -> PBIAS5, PCAS5
   wells: deep n-well on VSS, p-wells on VNEG, n-wells on VDD, substrate VSUB
```

The divider runs from VREF to VOUT and the loop holds its tap at VSS, so
VOUT = -0.6 V x R2 / (R1 + 1 kohm) = -0.500 V with R1 = 35 kohm, R2 = 30 kohm
and the reference's 1 kohm source. The PMOS-input pair compares TAP with VSS
and its output current IOUT feeds the gate driver, a 5 V PMOS mirror from VDD
working against a fixed sink referenced to VNEG. The pass device can only
sink, and the cascode above it keeps its drain on VNEG's ripple. Rz and Cc tie
GATE to VNEG at 1 MHz. The design and its review are in
[doc/design_review.rst](doc/design_review.rst); each design failure met on the
way has a short note in [doc/notes](doc/notes).

## Results

Every analog block (bias, error_amp, gate_driver, pass_device, divider) is
drawn, and the core (error_amp, gate_driver, pass_device and divider with
the routes between them) is wired and matched as one cell. Each is clean in
Magic and KLayout DRC and in netgen LVS, and every row below runs on the
core's own extraction and the bias block's. The figures are from one `signoff
run signoff/ebewellbias.toml` and one `signoff run
signoff/ebewellbias_core.toml`, as `make check` runs them, worst case over the
corners tt, ss_cold and ff_hot and every load, line and temperature point the
row names. signoff marks these rows "configured": every block is taken from
its extraction, and only the wells cell (the vertical PNPs and the p-well's DC
junction, which no extraction gives) from its own netlist.

The datasheet, doc/datasheet.md, is written by `make datasheet` from what
the last `make check` left in build/signoff, and runs no simulation. It holds
the pins, the operating conditions, every row with its worst case and its
source (model or extracted), the area of each drawn block and of the core,
the model's figures per corner and the plots. The [datasheet](doc/datasheet.md)
and the table below come from the clean-clone `.ci/run` of 8425dbc
(signoff/ebewellbias.toml and signoff/ebewellbias_core.toml, every block
extracted). Its figures are those of the earlier clean-clone runs of 5c5dcb2
and of ac2ad08, whose pass device first drew its hvi marker as it does now.

| Row | Limit | Result (extracted) | Worst at |
|---|---|---|---|
| Output in regulation with ripple, tt | -530 to -470 mV | -496.8 mV | tt, 200 uA |
| Output in regulation with ripple, every corner | -530 to -470 mV | -493.6 mV | ff_hot, 200 uA |
| VNEG rejection at 1 MHz | at least 45 dB | 55.2 dB | ff_hot, 200 uA, VNEG -1.8 V |
| VNEG rejection at 1 MHz, drawn core | at least 45 dB | 55.2 dB | ff_hot, 200 uA, VNEG -1.8 V |
| VNEG rejection at 1 MHz, stretch | at least 60 dB | 55.2 dB (missed) | ff_hot, 200 uA |
| VDD rejection at 100 kHz | at least 26 dB | 27.9 dB | ss_cold, no load |
| Output, mean + 3 sigma, 30 samples | -530 to -470 mV | -473.2 mV | ff_hot, -20 C, VNEG -1.2 V |
| Output, mean - 3 sigma, 30 samples | -530 to -470 mV | -522.2 mV, the lowest of its 24 values (signoff judges -473.5 mV at ff_hot, -20 C, VNEG -1.2 V, the value nearest a limit) | ss_cold, -20 C, VNEG -1.8 V |
| Phase margin, 0 to 200 uA | at least 45 deg | 53.6 deg | ss_cold, 200 uA |
| Load step 10 to 200 uA and back, deviation | at most 100 mV | 42.3 mV | ff_hot |
| Load step settling to 10 mV | at most 5 us | 3.43 us | ss_cold |
| Substrate current, start-up and power-down, both orders | at most 100 nA | 88.2 nA with the ripple from 0 deg and 20 ns steps; 99.4 nA over the ripple's phase (the project rows below) | ff_hot, 20 us ramps, VNEG first |
| Start-up to 10 mV, both orders | at most 50 us | 33.7 us | ss_cold, 20 us ramps, VNEG first |
| Quiescent current, VDD + VNEG, no load, tt | at most 60 uA | 55.6 uA | tt |
| Substrate current, VNEG source open (project row) | at most 100 nA | 58.6 nA | ff_hot |
| Substrate current, 20 us ramps, ripple from 240 and 300 deg, 2.5 ns steps (project row) | at most 100 nA | 99.4 nA | ff, -20 C, 300 deg, VNEG first |
| Substrate current, 1000 us ramps, ripple from 0 and 180 deg, 5 ns steps (project row) | at most 100 nA | 74.9 nA | ff, -20 C, 180 deg, VDD first |
| Substrate current, 1000 us ramps at tt, ripple from 180 deg, 5 ns steps (project row) | at most 100 nA | 54.0 nA | tt, VDD first |
| VNEG with its source open (project row) | -100 to 50 mV | 2.9 mV | ff_hot |
| VOUT with VNEG's source open (project row) | -100 to 300 mV | 48.8 to 84.5 mV | ff_hot, ss_cold |
| VOUT peak in start-up and power-down (project row) | -100 to 300 mV | 388.9 mV (missed) | ss_cold, 1000 us, VDD first |
| Restart to 10 mV after VDD drops for 10 us to 1 ms, VNEG held (project row) | at most 50 us | 31.7 us | ss_cold, VDD off 100 us, VNEG -1.8 V |
| VOUT peak, VNEG and VDD swept slowly (project row) | -100 to 300 mV | 35.0 to 82.6 mV | ff_hot, ss_cold |
| VDD at which the park lets go, 1 V/ms, mean + 3 sigma, 30 samples (project row) | at most 1620 mV | 1528.2 mV | ss_cold, VNEG -1.2 V |
| Output after start-up, 20 us ramps, both orders, 90 samples, 50 ns steps (project row) | -530 to -470 mV | -516.9 to -483.5 mV | ss_cold |
| Output after start-up, 1000 us ramps, both orders, 30 samples, 50 ns steps (project row) | -530 to -470 mV | -512.2 to -483.5 mV | ss_cold |
| Model rejection at 1 MHz against the transistors | at most 3 dB | 2.24 dB (model against extracted) | ss_cold |
| Output noise 10 Hz to 1 MHz, model, stretch | at most 200 uV | 248.1 uV (model; missed) | ff_hot, 200 uA |

Besides the two stretch goals, one row is missed and stands in
[signoff/pending](signoff/pending) with its analysis: the start-up VOUT peak
(a project row), out of reach for a clamp gated from VDD by that analysis. The
dc bench, which gives output_high and output_low, reads the no-load output 114
us after both supplies are up and the loaded output 40 us after the load step,
and takes a reading only if VOUT at its end lies within 1 mV of VOUT 10 us
earlier.

`make corners` ran every bench at 14 corners, the locked three and eleven
crossings (sf and fs among them), with 300 mismatch samples at ff_hot
([doc/corners.rst](doc/corners.rst), every block extracted), before the
headroom comparator was resized, and has not been run since; the benches
re-run at the crossings after that are listed in the pending list. In that
run every row was met except three, which stand in the pending list: the
substrate row at fs_cold_low (104.5 nA, 1000 us ramps, VDD first, the VNEG
sense's release; 60.1 nA there on the wired core), VDD rejection at
sf_cold_low (24.3 dB on the wired core with the bias block's NCAS reset, no
load) and the start-up VOUT peak (up to 397.0 mV on the wired core).
Since the resizing the slow sweeps keep VOUT at or below 83.4 mV at every one
of the 14 corners, and the park lets go at or below 1583.1 mV (mean + 3 sigma
of 30 samples) at every one of them and at both ends of VNEG (`signoff sim
corners/crossings.toml` of the sweep, start-up, supply and release benches,
every block extracted; doc/notes/park-release-mismatch.rst). The restart
after a VDD drop settles within 21.3 us at ss_cold_vneg_deep, ss_cold_rc_low,
sf_cold_low and fs_cold_low (`signoff sim corners/crossings.toml restart`).

### Substrate current

The substrate rows judge the current into VSUB averaged over 1 ns windows,
that is the charge that crosses in each nanosecond, taken from the
trapezoidal integral of the record (measure/substrate.py). That bandwidth
keeps the supply ramps, VNEG's ripple and every edge the circuit makes. A
single simulator step of some tens of picoseconds carries a few electrons and
is no current, but its raw peak is printed beside the figure as
`substrate_sample_na`, which no row judges.

On a 20 us ramp of 1.98 V every 100 fF from VDD to VSUB carries about 10 nA,
so the VDD side is drawn for the least n-well its devices allow: 405 fF over
every block in the extraction (bias 78, error_amp 106, gate_driver 214 fF and
7 fF on the core's routes) against about 900 fF before. Cnwell lifts the
pair's n-well with the ramp, and the PBIAS filter's 8.2 pF slows the tail's
start, so that the n-well does not step when the bias starts near the top of
a ramp (doc/layout.rst, spice/error_amp.spice). The substrate rows hold for
supply ramps of 20 us or slower, an operating condition of the datasheet,
since a faster ramp charges the VDD n-wells with proportionally more current.

A charge pump's ripple has no fixed phase against the supply ramps, so the
start-up bench takes the ripple's starting phase and its largest time step as
parameters, and `make substrate-phase` sweeps the phase in both supply orders
([doc/substrate-phase.rst](doc/substrate-phase.rst), every block extracted):
0 to 330 degrees on 20 us ramps at ff_hot and at ff, -20 C, with 2.5 ns
steps, and 0 and 180 degrees on 1000 us ramps at tt, ff_hot and ff, -20 C,
with 5 ns steps. The other ten phases on 1000 us ramps were not run, and the
two that ran differ by up to 21 nA there, so they stand in the pending list.
The highest figure over phase and corner is 99.4 nA at ff, -20 C, 20 us
ramps, VNEG first, ripple from 300 degrees, 2.5 ns steps: the park's edge as
VDD falls through 1.32 V in power-down, with the VDD n-wells discharging. On
1000 us ramps it is 74.9 nA (ff, -20 C, VDD first, 180 degrees), the VNEG
sense's release, and 54.0 nA at tt. The rows substrate_phase,
substrate_phase_slow and substrate_phase_typical hold those phases in CI, and
the datasheet's substrate_current row gives the highest of them. The VNEG
sense's release is slowed by a weak hysteresis switch, and the mirror's drain
is held at VDD until the sink is ready
([doc/notes/ripple-phase-substrate.rst](doc/notes/ripple-phase-substrate.rst)).

The start-up at tt with 20 us ramps in both orders (VOUT and the substrate
current), and the ripple at tt, 200 uA and VNEG -1.2 V, are plotted from the
same run by `python3 tools/plots.py` (and by `make datasheet`, with the load
step and the model's plots):

![start-up at tt](doc/plots/startup_tt.png)
![ripple at tt](doc/plots/ripple_tt.png)

The core as drawn by `make layout` (584.13 x 138.38 um):

![core layout](doc/plots/core_layout.png)

Everything that is unmet stands in
[signoff/pending](signoff/pending) with its reason, and `make check` prints
that list. The planted layout fault (tests/faults/pass_pwell_tap.patch, the
pass device's p-well taps left out) is caught by LVS in `signoff run
signoff/ebewellbias_core.toml`. Two planted circuit faults in
signoff/ebewellbias.toml, Cf's bottom plate on VSS and the bias block's
source resistor one unit short (each in its schematic and layout alike), are
caught by the rows vneg_rejection and quiescent ([doc/faults.rst](doc/faults.rst)).

## Set-up

Two commands cover the work:

    make typical    # whole regulator at tt: ripple, start-up in both orders, stability
    make check      # gm/ID tables, layout, pytest, then signoff run on every configuration

`make check` needs ngspice 45, Magic, netgen, KLayout, the SKY130 kit under
`$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (gdstk among
them), and `signoff`, the sign-off tool that
judges every row against the locked limits in `signoff/*.limits.toml`.
Only a run whose last line reads `SIGNOFF PASS` is signed off. Today the last
line reads `SIGNOFF OPEN`, because rows on the pending list are still open.
`.ci/run` installs what is missing and runs `make check`. The clean-clone
run of 8425dbc took 69 minutes on 8 cores, 66 of them in `signoff run
signoff/ebewellbias.toml`. The longest runs there are the ten start-ups on
1000 us ramps at 5 ns steps, about 22 minutes each, which signoff queues
first.

`make gmid` builds the gm/ID tables that the sizes come from
([doc/gmid.rst](doc/gmid.rst)), `make layout` draws every block and the core into
build/layout ([doc/layout.rst](doc/layout.rst)), and `make test` runs the
pytest cases of the measurement scripts in `measure/`, of the corners report,
of the model and of the datasheet generator. `make model` runs the model bench at the three
corners into build/model and prints the model's figures beside the
transistors' ([doc/model.rst](doc/model.rst)). `make datasheet` writes
doc/datasheet.md and its plots after a `make check`. `make corners` runs every bench at the
crossings of the ranges and 300 mismatch samples at ff_hot, outside CI, and
writes [doc/corners.rst](doc/corners.rst); it took about an hour on 8 cores
before the rows on the park's release were added, and has not been run since.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, error_amp, gate_driver, pass_device, divider, wells, and the levels core and ebewellbias |
| benches/ | plain ngspice decks: dc, ripple, supply, stability, loadstep, startup, restart, quiescent, sweep, undriven, release; benches/blocks for block benches (bias, the VNEG feedthrough decomposition) |
| measure/ | rejection, load-step, start-up, restart and substrate measurements run after the decks |
| signoff/ | the sign-off configurations (ebewellbias of kind models, ebewellbias_core of kind analog), the locked limits and the pending list |
| corners/ | the crossing corners that `make corners` runs outside CI |
| layout/ | gdstk scripts: one file a leaf cell, core.py, which places and wires the core's four cells, and devices.py with the kit's generators and the ring and via helpers |
| tools/ | the gm/ID table builder, the datasheet generator and its plots, and the corners report |
| model/ | the Python model of the regulator, its parameter extraction and the model bench ([doc/model.rst](doc/model.rst)) |
| tests/ | pytest cases; tests/cases holds the generated inputs and their generator, and tests/cases/datasheet a small hand-written sign-off run; tests/faults the planted layout and circuit faults |
| doc/ | design review, block pages (bias, layout, rejection, mismatch, model), the planted faults, design-failure notes, and corners.rst from `make corners` |

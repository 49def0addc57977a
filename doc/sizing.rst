Sizing of the RLD integrator
============================

The integrator senses VCM through Rin, integrates on Cint with a lead
resistor Rz in series, and drives the body through the safety resistor Ro and
the right-leg electrode. The body capacitance closes the loop back to VCM.
Before anything is drawn we size Rin, Rz, Cint and Ro in code, at every
corner of the sign-off configuration, and check the model against the
reference. Everything below is rerun by one command::

    make sizing

It writes the sizing table ``blocks/rld_integrator/sizing.toml``, which the
block's layout will read, and the tables in ``doc/sizing_tables.rst``, which
this page includes. Both are generated and committed. A test regenerates them
and fails if the committed copies differ, so the figures below are what the
generator gives at every later commit. The tables included here were
generated and committed with the generator in commit 818435e.

Loop model
----------

The loop model (``bhiko/sizing/loop.py``) breaks the loop at the body. It
contains the elements of the plan's loop bench:

================= ========================================================
element           model
================= ========================================================
VCM source        ideal averager, a 200 kHz pole and 6 kOhm in series
integrator        Rin, then Rz in series with Cint around the OTA
OTA               two poles, A0 and GBW, second pole at 1.73 GBW,
                  70 kOhm of output resistance
Ro                rppd string, 150.0 kOhm at the typical corner
electrode         51 kOhm parallel 47 nF
body              200 pF to ground, 50 and 500 pF for the stretch row
================= ========================================================

The OTA sits at its floors (70 dB and 150 kHz) at slow_hot, fast_cold and
slow_cold, and at the plan's typical figures (80 dB and 200 kHz) at tt. The
second pole is placed where the OTA alone would keep 60 degrees as a
follower. It hardly matters, because the loop crosses over near 5 kHz. A
fast corner is modelled at the floors too, because nothing yet shows that the
OTA is faster there.

The OTA's output resistance sits inside the integrator's own feedback, so
Cint both holds the output down and feeds the summing node forward to it.
Above the dominant pole a class-AB output looks like 1/gm2, which at 0.3 uA
of quiescent current and 85 C is 67 kOhm in weak inversion. The model uses
70 kOhm at every corner. This makes 0.3 uA, half the plan's ceiling of
0.6 uA, the least quiescent current of the output stage. It costs
0.6 degrees at fast_cold against 0.6 uA, while 0.05 uA would break the
phase margin:

======== ==================== =====================
Iq (uA)  PM at slow_hot (deg) PM at fast_cold (deg)
======== ==================== =====================
0.05     48.52                42.40
0.10     51.42                45.67
0.30     53.38                47.92
0.60     53.87                48.50
======== ==================== =====================

These figures come from ``.venv/bin/python doc/runs/ota_output.py`` at
commit 818435e, with 1/gm2 taken at each corner's own temperature.

The phase margin is 180 degrees plus the loop phase at crossover, unwrapped
from low frequency. Where the gain crosses one more than once, the least
margin is reported.

With an ideal integrator at 5 kHz and no VCM source, the model reproduces the
figures of Common-Mode Control and Electrode Monitoring, section 12.1
(Worked Examples 12.1 and 12.2) within 0.5 degrees. The electrode is left in,
as the reference's second pole includes Ze. The table is under "Reference
loop" below.

Corners
-------

The corners are read from the sign-off configuration, so the sizing uses the
locked tt, slow_hot and fast_cold and the project's own slow_cold. The
passive values at each corner come from the kit's ngspice model files
through ``bhiko/models.py``: the rppd sheet resistance of res_typ, res_bcs
and res_wcs, the rppd width offset, head resistance and temperature
coefficients, and the MIM area capacitance of cap_typ, cap_bcs and cap_wcs
with its fringe and temperature coefficients. A missing or garbled model file
stops the sizing with an error.

Rin and Rz track Ro, since all three are rppd. Cint moves on its own.

Choices
-------

Ro
   Ro is sized through the kit's rppd model, not from the sheet resistance
   alone, because the model widens the drawn resistor by 12 nm and adds the
   head resistance of every segment. The string is 29 segments of
   1 um by 19.86 um over an NWell. The generator's own netlist gives
   150.00 kOhm in ngspice at res_typ and 27 C. At fast_cold (res_bcs, -40 C,
   1.32 V) it is 134.05 kOhm, and the saturated body current is 9.85 uA
   against the 10 uA limit. The sizing repeats this ngspice run at every
   corner.

Cint
   Sixteen square MIM units of 45.59 um make 50.00 pF at cap_typ. Each unit
   is well inside MIM.g. The plan's 50 pF comes from the noise budget,
   because at a fixed fc a larger Cint allows a smaller Rin, and from the
   area that the array may take over the OTA.

Rin
   Rin sets fc with Cint, and the two binding rows pull fc in opposite
   directions. The loop gain at 50 Hz falls as Rin grows, and is least at
   slow_hot. The phase margin rises as Rin grows, and is least at fast_cold.
   With Rz at Rin / 5 the window runs from 416.0 to 497.2 kOhm, and Rin is
   placed at its geometric centre, 455 kOhm (fc = 7.0 kHz). Rin Cint can then
   move by 9% either way beyond the modelled corners before a row fails.
   This is the plan's value. Without the OTA's output resistance the centre
   was 435 kOhm (``make sizing`` at commit 3005876).

Rz
   Rz puts a zero at five times fc, as in the plan, and is 91 kOhm. Without
   it there is no window at all, because the phase margin then needs
   560 kOhm and the loop gain allows at most 497 kOhm. A lower zero widens
   the window, but Rz grows and the integrator's gain flattens to Rz / Rin
   above the zero, so more high-frequency common mode reaches the body.

=========== ======================= ============= ==========================
zero at     Rin window (kOhm)       width         PM with Cint halved, most
=========== ======================= ============= ==========================
none        none                    none          not computed
10 fc       477.5 to 497.2          1.041         35.8 deg
5 fc        416.0 to 497.2          1.195         37.1 deg
3 fc        355.4 to 497.2          1.399         38.8 deg
2 fc        301.6 to 497.2          1.648         40.8 deg
=========== ======================= ============= ==========================

This table comes from ``.venv/bin/python doc/runs/zero_ratio.py`` at commit
818435e. It shows that the halved-Cint fault stays below 45 degrees for any
of these zeros, so the choice of the zero does not decide whether that fault
is caught.

Results
-------

At every corner the loop gain at 50 Hz is at least 108.8 (slow_hot), above
the limit of 100 and the sizing's own floor of 103 for an OTA at its floors.
The phase margin at 200 pF is at least 47.2 degrees (fast_cold). With Cint
halved the phase margin is 31.2 to 37.1 degrees, so the halved-Cint fault
fails the phase-margin row at every corner. The stretch row misses at 500 pF
at every corner (31.4 to 36.0 degrees), as the plan expects.

The four corners are not every combination of the passive spreads. Across
all 27 combinations of res_bcs, res_typ and res_wcs, cap_bcs, cap_typ and
cap_wcs, and -40, 27 and 85 C, the least phase margin is 47.23 degrees (both
passives at bcs, -40 C, which is fast_cold) and the least loop gain is 108.8
(both at wcs, 85 C, which is slow_hot). This comes from
``.venv/bin/python doc/runs/passive_crossings.py`` at commit 818435e, with
the OTA at its floors in every case.

Noise
-----

The noise budget is run at slow_hot, where the plan puts its worst case,
from 0.5 to 100 Hz with ngspice ``.noise`` on one thread per run. The first
stage is the plan's: two 400/10 um NMOS pair devices (the generator's cell
with its dummies) at 250 nA each from an ideal 500 nA tail, and two PMOS
loads, each a stack of eight 80/10 um devices (the generator's
pmos_w80_l10_f8_s8). The inputs sit at VDD / 2. ngspice reports each
device's input-referred share of the cell's noise.

Each device is also run alone at the operating point of the cell, its drain
noise current read across a noiseless 1 kOhm sense resistor. A pair device's
term is its own gate-referred noise. A load's term is its drain noise current
divided by the pair device's transconductance, because in a mirror-loaded
pair every drain noise current reaches the output with unit weight. The two
ways agree within 0.1% for the pair and 2.5% for the loads.

Rin is run as the sized string at res_wcs and 85 C with no DC current
through it, as in the loop, where VCM sits at VREF. Its noise then agrees
with 4kTR over 99.5 Hz within 0.2%. Note that the rppd model carries flicker
noise that grows with the current, so a DC offset across Rin would add to
this term.

The budget holds both noise rows of the specification. The first is the
block's own noise, 1.72 uVrms. The second adds a VREF source of 100 kOhm
(0.44 uVrms at 85 C) and 0.5 uVrms of VREF's own noise, the pin's limits,
and comes to 1.84 uVrms. Both limits are 2 uVrms. The second stage and the
mirrors are still the plan's estimate of 0.3 uVrms, not a run. The sizing
prints the most they may add before either row fails, 0.83 uVrms at the
input. The first stage's gain is only 34.7, so that is about 29 uVrms at
the second stage's own input. A single 1/1 um NMOS at 0.3 uA has 36.3 uVrms
there and a 2/1 um PMOS 43.3 uVrms (``scripts/ngrun doc/runs/second_stage.sp``
at commit 818435e), so the output devices of the class-AB stage must be
larger than that.

The first stage gives 1.37 uVrms, more than the plan's 1.26, and the noise
bench on the extracted block will show whether the budget holds.

lcapy model
-----------

``bhiko/sizing/lcapy_loop.py`` describes the same loop as an lcapy netlist
of its own, with voltage-controlled sources and RC sections for the
averager's pole and the OTA's two poles. lcapy solves the transfer function
symbolically. The crossovers are the positive real roots of
\|N(jw)\|\ :sup:`2` - \|D(jw)\|\ :sup:`2`, and the phase is added up pole by
pole from DC, so this model shares no solving code and no method with the
numpy one. It does take its element values from the same place, the
sizing's corner loop, so the comparison checks the two solutions and not the
values fed to both. At tt the two agree in loop gain, phase margin and
crossover to the digits shown. A test repeats the comparison at slow_hot with 500 pF of body.

The plan also compares this model with the loop bench's probe on the
extracted block. That waits for the loop bench.

Tables
------

.. include:: sizing_tables.rst

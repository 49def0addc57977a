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
                  output impedance at 5 kHz, all from the ota bench
Ro                rppd string, 150.0 kOhm at the typical corner
electrode         51 kOhm parallel 47 nF
body              200 pF to ground, 50 and 500 pF for the stretch row
================= ========================================================

The OTA is the transistor-level one of the OTA document. The sizing runs its
ota bench at every corner and takes A0, GBW and the output impedance at
5 kHz from it. The second pole is placed where the OTA alone would keep
60 degrees as a follower, the least its follower row allows. It hardly
matters, because the loop crosses over near 5 kHz. The OTA in the loop
model at each corner is in the generated tables below. Before the OTA
existed, the sizing held it at its floors (70 dB and 150 kHz at slow_hot,
fast_cold and slow_cold, 80 dB and 200 kHz at tt) with 70 kOhm of output
resistance.

The OTA's output resistance sits inside the integrator's own feedback, so
Cint both holds the output down and feeds the summing node forward to it.
Above the dominant pole a class-AB output looks like 1/gm2, which at 0.3 uA
of quiescent current and 85 C is 67 kOhm in weak inversion. The sizing used
70 kOhm at every corner before the OTA existed, and the ota bench now gives
65 to 98 kOhm at 5 kHz. This made 0.3 uA, half the plan's ceiling of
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
   With Rz at Rin / 5 and the measured OTA the window runs from 374.1 to
   502.2 kOhm, and Rin is placed at its geometric centre, 433 kOhm
   (fc = 7.35 kHz, 83 segments of 1/20.035 um). Rin Cint can then move by
   16% either way beyond the modelled corners before a row fails. With the
   OTA at its floors the window was 416.0 to 497.2 kOhm and Rin 455 kOhm, the
   plan's value (``make sizing`` at commit dccd8bf).

Rz
   Rz puts a zero at five times fc, as in the plan, and is 87 kOhm. Without
   it there is no window at all, because the phase margin then needs
   523 kOhm and the loop gain allows at most 502 kOhm. A lower zero widens
   the window, but Rz grows and the integrator's gain flattens to Rz / Rin
   above the zero, so more high-frequency common mode reaches the body.

=========== ======================= ============= ==========================
zero at     Rin window (kOhm)       width         PM with Cint halved, most
=========== ======================= ============= ==========================
none        none                    none          not computed
10 fc       437.5 to 502.2          1.148         36.5 deg
5 fc        374.1 to 502.2          1.342         37.9 deg
3 fc        311.8 to 502.2          1.611         39.8 deg
2 fc        256.6 to 502.2          1.957         41.9 deg
=========== ======================= ============= ==========================

This table comes from ``.venv/bin/python doc/runs/zero_ratio.py`` at commit
2ad5527, with the measured OTA. It shows that the halved-Cint fault stays below 45 degrees for any
of these zeros, so the choice of the zero does not decide whether that fault
is caught.

Results
-------

At every corner the loop gain at 50 Hz is at least 115.3 (slow_hot), above
the limit of 100 and the sizing's own floor of 103. The phase margin at
200 pF is at least 48.4 degrees (fast_cold). With Cint halved the phase
margin is 33.3 to 38.0 degrees, so the halved-Cint fault fails the
phase-margin row at every corner. The stretch row misses at 500 pF at every
corner (32.2 to 36.1 degrees), as the plan expects. These figures are from
``make sizing`` at commit 2ad5527.

The four corners are not every combination of the passive spreads. Across
all 27 combinations of res_bcs, res_typ and res_wcs, cap_bcs, cap_typ and
cap_wcs, and -40, 27 and 85 C, with the OTA as measured at slow_hot, the
least phase margin is 46.32 degrees (both passives at bcs, -40 C) and the
least loop gain is 115.3 (both at wcs, 85 C, which is slow_hot). This comes
from ``.venv/bin/python doc/runs/passive_crossings.py`` at commit 2ad5527.
Note that slow transistors with fast passives (46.32 degrees) are worse
than fast_cold (48.39), because the slow OTA has the higher output
impedance. No configured corner combines them, and the margin is 1.3
degrees.

Noise
-----

The noise budget is run at slow_hot, where the plan puts its worst case,
from 0.5 to 100 Hz with ngspice ``.noise`` on one thread per run. The OTA's
own noise comes from its ota bench at that corner, 1.446 uVrms. The first
stage is also run as a cell for its breakdown: two pair sides, each the
generator's 20 fingers of two 10/10 um gates in series with dummies, at
250 nA each from an ideal 500 nA tail, and two PMOS loads, each a stack of
eight 80/10 um devices (pmos_w80_l10_f8_s8). The inputs sit at VDD / 2.
ngspice reports each device's input-referred share of the cell's noise.

Each device is also run alone at the operating point of the cell, its drain
noise current read across a noiseless 1 kOhm sense resistor. A pair device's
term is its own gate-referred noise. A load's term is its drain noise current
divided by the pair device's transconductance, because in a mirror-loaded
pair every drain noise current reaches the output with unit weight. The two
ways agree within 0.1% for the pair and 1.2% for the loads.

Rin is run as the sized string at res_wcs and 85 C with no DC current
through it, as in the loop, where VCM sits at VREF. Its noise then agrees
with 4kTR over 99.5 Hz within 0.2%. Note that the rppd model carries flicker
noise that grows with the current, so a DC offset across Rin would add to
this term.

Ro follows the integrator, so where its noise appears depends on where the
block is read. The noise bench reads the body, which is what the electrodes
see, and refers it to a source in series with VCM. There Ro's 4kTR is
divided by the gain from VCM to the OTA's output, which the loop model gives
at the corner, and Ro's 167 kOhm at slow_hot adds only 0.0057 uVrms. An ideal
integrator gives 0.0055 uVrms by hand, from 4kTR (2 pi f Rin Cint)\ :sup:`2`
integrated over the band, and ``make sizing`` holds the two within 10%.
Read at the OTA's output instead, the loop returns Ro's noise one for one,
0.572 uVrms, and the block would read 1.834 uVrms. The budget prints both,
and only the first is in the rows.

The budget holds both noise rows of the specification. The first is the
block's own noise read at the body, the OTA, Rin and Ro, 1.742 uVrms. The second adds a VREF
source of 100 kOhm (0.44 uVrms at 85 C) and 0.5 uVrms of VREF's own noise,
the pin's limits, and comes to 1.866 uVrms. Both limits are 2 uVrms. The
first stage alone gives 1.399 uVrms, so the rest of the OTA (bias, second
stage and output) adds 0.366 uVrms by difference, where the plan estimated
0.3 and the sizing allows 0.808. These figures are from ``make sizing`` at
commit 2ad5527, and the Ro terms from the same at commit f1719db, which left
the others as they were. With the plan's single-gate pair and the estimate the budget
was 1.72 and 1.84 uVrms (commit dccd8bf).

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

The integrator's OTA
====================

The OTA is the only active part of the RLD integrator. It is a two-stage
amplifier with an NMOS input pair, a PMOS mirror load and a class-AB output,
drawn in ``xschem/rld_ota.sch`` with its benches beside it. Every device is an
lv MOS, a MIM capacitor or an rppd segment of a size that bhiko's generators
draw, and every stack is listed as its series devices. ``make netlists``
writes the OTA as the subcircuit ``rld_ota`` and each bench as a deck.

Pins
----

===== ========= ===========================================================
pin   direction function
===== ========= ===========================================================
INP   input     non-inverting input, at VREF in the integrator
INN   input     inverting input, the summing node in the integrator
OUT   output    class-AB output, to Cint, Rz and Ro
IBIAS input     100 nA sunk by the OTA, the only bias reference
VDD   supply    1.08 to 1.32 V
VSS   supply    0 V and substrate
===== ========= ===========================================================

First stage
-----------

Each side of the pair is 20 units of two 10/10 um NMOS gates in series
(``rld_ota_pair_unit``), 4000 um2 of gate per side, and carries 250 nA. The
load is a PMOS mirror of 8 units per side, each eight 10/10 um gates in series
(``rld_ota_load_unit``), 6400 um2 per side. The plan had four gates in
series on every pair finger to raise gm/gds (the plan review's finding 12).
With the whole OTA in place we took two instead, because the noise row is
the tight one: at slow_hot the two-gate pair leaves 80.9 dB of gain against
70 and 1.446 uVrms against 1.6, and the four-gate pair 86.7 dB and
1.534 uVrms. The four-gate pair has less gm, so the loads' noise referred
to the input grows (the plan review's finding 13). The figures come from
``doc/runs/pair_gates.py`` at commit 2ad5527.

========== ===== ========== ========== ============
corner     gates dc_gain_db gbw_khz    vn_uvrms
========== ===== ========== ========== ============
tt         2     85.47      281.0      1.223
tt         4     91.23      243.1      1.299
slow_hot   2     80.90      203.4      1.446
slow_hot   4     86.69      177.1      1.534
fast_cold  2     90.61      438.7      0.979
fast_cold  4     95.85      367.0      1.041
slow_cold  2     87.44      388.6      1.053
slow_cold  4     93.25      315.2      1.117
========== ===== ========== ========== ============

The mirror's diode node carries the gates of all 16 load units, so its pole
sits well below the crossover, at 10.5 kHz at slow_hot and 12.6 kHz at
fast_cold in the design review's runs. Above it only the pair's
direct half reaches the output node A, which makes a pole-zero doublet and
puts the unity-gain crossing near gm1 / (4 pi Cc) rather than
gm1 / (2 pi Cc). The loop crosses over at about 5 kHz, below the doublet.

Output stage
------------

The output PMOS (MPOUT, 20/4 um in five fingers) takes its gate from A. The
output NMOS (five units of two 2/4 um gates in series, ``rld_ota_nout_unit``)
takes its gate from B. A floating class-AB control, MPC and MNC (1/10 um
each), sits between A and B and carries about 5 nA each, fed by a 10 nA
source into A and a 10 nA sink from B. When the first stage moves A, the
floating control moves B with it, so one output device turns on as the other
turns off.

Two translinear loops set the quiescent current. On the NMOS side
Vgs(out) + Vgs(MNC) equals Vgs(XNB1) + Vgs(MNB2), where XNB1 is one output
unit and MNB2 is twelve MNC devices in parallel, both on a 60 nA branch. On
the PMOS side MPB1 (4/4 um) and MPB2 (twelve MPC devices) play the same part.
In weak inversion this gives Iq (I_MNC + I_MPC) = K_n + K_p, with
K = 5 x 60 nA x 60 nA / 12 on each side, so Iq is about 0.3 uA for 10 nA in
the floating control. The bench gives 0.33 to 0.43 uA at the four corners
and 0.51 uA at ff, 85 C and 1.32 V, the most within the specification's
range (the tables and the crossings below, commit b937e22).

The source into A and the sink from B must be quiet, because their noise
current lands on A one for one. An early version ran the floating control at
100 nA from single 2/10 um units and gave 3.7 uVrms at slow_hot, in a
scratch run that is not in the repository. Each is now
two chains of four bias units in series at 10 nA in all, and the PMOS
reference that feeds the source is two chains of two units.

Compensation is Miller: Cc is one 44.67 um MIM capacitor (3.3 pF, bottom
plate on OUT) with Rz, 38 rppd segments of 1/20 um (about 198 kOhm), in
series towards A. Rz moves the zero of Cc into the left half-plane.

Bias
----

IBIAS sinks 100 nA into five NMOS bias units (two 2/10 um gates in series,
``rld_ota_nbias_unit``) at 20 nA each. All NMOS mirrors repeat that unit, and
every PMOS mirror repeats a PMOS unit of the same shape fed from the PMOS
reference ``pref``. There is no self-biased loop, so the OTA has no state
without current and needs no start-up circuit (see Start-up).

========================== ============================ ===========
branch                     devices                      current
========================== ============================ ===========
IBIAS diode                5 NMOS units                 100 nA
tail                       25 NMOS units                500 nA
PMOS reference             2 x 2 NMOS units, 2 x 2 PMOS 20 nA
source into A              2 chains of 4 PMOS units     10 nA
sink from B                2 chains of 4 NMOS units     10 nA
NMOS translinear branch    3 PMOS units, MNB2, XNB1     60 nA
PMOS translinear branch    3 NMOS units, MPB2, MPB1     60 nA
output stage               MPOUT, 5 output units        about 0.3 uA
========================== ============================ ===========

Benches
-------

The benches are drawn beside the OTA and signoff runs them at every corner.
Their sources, servo and loads are ideal bench elements.

``rld_ota_tb`` (bench ``ota``)
  Two OTAs with their own supplies. The first (xdut) runs open loop and
  unloaded. A 1e9 H inductor from OUT to INN and 1 F from INN to VREF hold
  its operating point and open the loop above a few mHz. An op gives
  ``supply_ua`` (VDD and IBIAS) and ``iq_ua``, the drain current of MPOUT
  read from a copy of it (see below).
  An ac run gives ``dc_gain_db`` at 0.1 Hz and ``gbw_khz`` at the 0 dB
  crossing, another ``rout_kohm``, the output impedance at 5 kHz, and a
  noise run ``vn_uvrms`` from 0.5 to 100 Hz. The second (xfol) is a
  unity-gain follower of VREF on the RLD load (150 kOhm, 51 kOhm parallel
  47 nF, 200 pF), with a Tian probe (a voltage and a current injection)
  between OUT and INN. Its loop gain gives ``pm_deg``, so the pair's gate
  load stays on OUT as in the real follower. With negative feedback the
  probe's loop gain starts at 0 degrees, and the margin is 180 degrees plus
  its phase at the crossing. A loop that starts at 180 degrees has the wrong
  sense, for example with the inputs swapped, and its margin is taken from
  0 as well, so it comes out negative and fails the row. The sense is read
  at the sweep's first point, 0.1 Hz, where the follower has lagged 0.26
  to 0.38 degrees over the four corners (a copy of the bench that also
  prints that phase, at commit ea08043). A loop whose phase there is 45 degrees or more from both
  0 and 180 gets no pm_deg, and the row fails as unmeasured. A nodeset
  puts OUT and INN of both at VREF, because the op finds no solution from
  zero at some corners without it.
``rld_ota_current_tb`` (bench ``current``)
  The inputs are overdriven by 100 mV and OUT is held at VREF + 0.2 V and
  at VREF - 0.2 V. It prints ``source_ua`` and ``sink_ua`` at both voltages.
``rld_ota_startup_tb`` (bench ``startup``)
  VDD ramps from 0 in 10 us and IBIAS with it. The OTA is a follower of VREF
  (VDD / 2) on the RLD load. It prints ``error_mv``, the distance of OUT
  from VREF at 2 ms, and ``settle_us``, the last time it was 20 mV away.
  The transient takes steps of at most 0.1 us. With 1 us the extracted OTA
  stopped at slow_cold on a timestep too small, 24 us after the ramp, at a
  different inner node in each of two extractions before commit 036afed.

The extracted netlist renumbers the devices, so no bench can read MPOUT's
current by name. The ota bench therefore holds a copy of MPOUT (XMREP, the
same 20/4 um in five fingers) on a supply of its own, with its gate driven
to v(xdut.a) by a behavioural source and its drain to v(out) by a VCVS, and
reads its drain current. Net a keeps its name in the extracted netlist,
because signoff names the nets after the schematic's. On the schematic the
copy agrees with the device within 0.2% at slow_cold
(tests/test_ota.py). At the four corners it gave 0.4059, 0.3865, 0.4255
and 0.3307 uA (``signoff sim signoff/rld_integrator.toml ota --schematic``
at commit 036afed), within 0.0001 uA of the device's own figures of ``make
ota`` at commit f1719db. Under mismatch the copy has its own sample, so its reading is then
not the device's. The row is judged at the corners only.

Layout
------

``blocks/rld_ota/layout.py`` draws the OTA from bhiko's primitives, and
``make cells`` writes it to ``build/gds/rld_ota.gds``. signoff compares it
with the xschem netlist of ``xschem/rld_ota.sch``. The NMOS parts stand in
a lower tier and the PMOS parts in an upper one, with one channel of Metal5
tracks between them. The input pair lies under its load pair.

.. image:: rld_ota_layout.png
   :width: 100%

=============== ================================================ ==========================================
part            drawn by                                         holds
=============== ================================================ ==========================================
input pair      ``pair("nmos", 200, 10, units=20, stack=2,       XPAIRA and XPAIRB, a dummy unit at each
                rows=4, guard_gate=True)``                       end of the four rows
NMOS bank       ``bank`` of six rows in a ptap ring              the IBIAS diode, tail, vbp and PMOS
                                                                 reference units, the sink from B, MNC,
                                                                 MNB2, the output units and XNB1
Rz              ``res_string(1, 20, 38)``                        38 segments over the substrate, a dummy
                                                                 segment at each end
Cc              ``cmim(44.67, 44.67)``                           the Miller capacitor
load pair       ``pair("pmos", 80, 10, units=8, stack=8,         XLOADA and XLOADB, sources on VDD
                rows=4, tie_source=True)``
PMOS bias       ``bank`` of five rows in an ntap ring            the PMOS reference, the source into A
                                                                 and two vbn units
PMOS output     ``bank`` of three rows in an ntap ring           MPC, MPB2, VBNS2, MPOUT and MPB1
=============== ================================================ ==========================================

A bank is a group of unit rows. A unit's drain rises straight to the source
of the unit above it where the two share a net, so each chain of the
schematic (the sink from B, the source into A, both references) stands in
one column and needs no track for its inner nodes. MNC lies under the middle
of the six MNB2 units and MPC under the middle of the six MPB2 units, the
same way round, because each is half of a translinear loop with them.
MNB2 and MPB2 are single devices of twelve fingers in the schematic, and six
units of two 1 um fingers in the layout, which LVS merges.

Every part brings its nets out on Metal4 trunks beside its ring, and every
trunk runs straight on to its net's track. Each ring reaches the VSS or VDD
track through a via stack. INP, OUT, IBIAS, VDD and VSS are labelled on
their Metal5 tracks at the cell's west edge, where the integrator's wiring
meets them.

INN is the integrator's summing node, so it stays out of the channel. Its
trunk rises through a via stack to a TopMetal1 pin under the channel, and
the input pair is drawn with ``guard_gate``. Every unit's gate bar is then
lifted 1 um off its diffusion, GA's trunk stands two empty places from DA's,
and an empty track lies between GA and GB in every row. That leaves room on
every metal for the integrator's driven guard, which GB (on VREF in the
integrator) drives. The OTA alone carries no guard.

The end dummies of the stacked units have inner diffusions that connect to
nothing, so they are not shorted devices, and LVS would count them. The
schematic therefore lists them as dummy units (XDPAIR, XDLOAD, XDNB, XDPB)
with every pin on the ring's rail. The single-gate dummies of the MNC and
MPC rows and of the PMOS output bank are shorted and dropped.

The cell is 825.23 by 150.37 um, 124,090 um2 by signoff's figure
rld_ota.area_um2 at commit 27a56fb. The guard around INN is drawn by the
integrator's layout and checked there (the datasheet's Layout section).

Parasitics
~~~~~~~~~~

The first extraction missed the GBW row, at 149.66 kHz at slow_hot, with
the follower's margin at 60.31 degrees. Coupling to the class-AB gates a
and b cost the most: leaving out the 89 fF between b and OUT alone gave
back 32 of the 54 kHz in a scratch copy of the bench. Three changes mended it:

1. Empty tracks beside a, b and OUT in the channel and in the banks' rows,
   with a and b at the channel's two edges. GBW came to 200.65 kHz, and the
   least margin to 60.99 degrees at fast_cold.
2. An empty track between a pair's gate and drain tracks and between its
   two drains, which cut the coupling from a to d1 (740 fF in the first
   extraction), and an empty track between a and VDD. The margin came to
   64.78 degrees at fast_cold and GBW to 204.6 kHz at slow_hot (commit
   036afed).
3. Row tracks of the banks that run only from their trunk to their last
   stub, an empty track beside tail, and MNC and MPC moved next to their
   partners (see above). The margin came to 65.57 degrees at fast_cold
   and GBW to 189.0 kHz at slow_hot (commit 040eea2). This is the layout
   that the rows below were judged on.

The first two runs were of the layout as it stood before commit 036afed,
which the history does not hold. ``doc/runs/ota_parasitics.py`` shows what
each group of wiring capacitance costs. At commit 040eea2 it gave the
following.

========== ======================== ======= ======
corner     capacitors left out      gbw_khz pm_deg
========== ======================== ======= ======
slow_hot   nothing                  189.0   67.54
slow_hot   every capacitor          203.3   75.16
slow_hot   on a                     190.6   70.51
slow_hot   on b                     209.0   69.43
slow_hot   on d1                    190.1   68.75
slow_hot   on OUT                   205.4   68.42
slow_hot   on tail                  185.7   68.48
slow_hot   on INN and INP           185.2   69.29
slow_hot   on the bias nets         185.9   68.46
fast_cold  nothing                  398.8   65.57
fast_cold  every capacitor          440.2   72.93
fast_cold  on a                     406.7   69.86
fast_cold  on b                     455.9   64.81
fast_cold  on d1                    403.9   67.55
fast_cold  on OUT                   444.5   65.28
fast_cold  on tail                  389.8   66.34
fast_cold  on INN and INP           390.7   68.44
fast_cold  on the bias nets         389.4   65.74
========== ======================== ======= ======

No single group dominates any more. Wiring capacitance as a whole costs 7
to 8 degrees of the follower's margin. Some of it, on tail, the inputs and
the bias nets, raises the measured GBW, which is why trimming the banks'
tracks lowered GBW at slow_hot from 204.6 to 189.0 kHz while it raised the
margin. The pair's row tracks keep the group's full width, because both
sides' routes must stay equal.

Rows
----

signoff judges every row on the extracted netlist at tt, slow_hot,
fast_cold and slow_cold, and ota_dc_gain also over 20 mismatch samples at
tt. The locked ota_dc_gain row is judged over its samples at tt only, so
the project's row ota_dc_gain_corners holds the same figure at every
corner. The extracted figures are the worst of the whole ``signoff run
signoff/rld_integrator.toml`` at commit 27a56fb, whose input pair is drawn
with ``guard_gate``, and the schematic's those of ``signoff sim signoff/rld_integrator.toml
BENCH --schematic`` for the benches ota, current and startup at commit
036afed, whose schematic differs from 040eea2's by one dummy unit of each
kind.

========================== ================= ========== ========== ====================
row                        limit             schematic  extracted  worst corner
========================== ================= ========== ========== ====================
ota_dc_gain                at least 70 dB    84.96 dB   85.16 dB   tt, mismatch samples
ota_dc_gain_corners        at least 70 dB    80.90 dB   80.91 dB   slow_hot
ota_gbw                    at least 150 kHz  203.4 kHz  189.2 kHz  slow_hot
ota_supply_current         at most 1.5 uA    1.225 uA   1.225 uA   fast_cold
ota_output_quiescent       at most 0.6 uA    0.425 uA   0.426 uA   fast_cold
ota_sink_current           at least 1.5 uA   74.2 uA    74.2 uA    slow_hot
ota_source_current         at least 1.5 uA   14.0 uA    14.0 uA    slow_hot
ota_follower_phase_margin  at least 60 deg   71.41 deg  66.32 deg  fast_cold
ota_input_noise            at most 1.6 uVrms 1.446      1.446      slow_hot
ota_startup                at most 20 mV     0.79 mV    0.75 mV    fast_cold
========================== ================= ========== ========== ====================

The 20 mismatch samples gave 84.96 to 86.06 dB on the schematic and 85.16 to
86.04 dB on the extracted netlist. The samples differ between the two,
because extraction orders the devices differently. Extraction costs
14 kHz of GBW at slow_hot and 5 degrees of the follower's margin at
fast_cold. The guarded input pair, whose lifted gate bars and extra empty
tracks came with the integrator's layout, moved the extracted figures from
those of commit 040eea2 by 0.2 kHz of GBW and 0.75 degrees of margin, both
for the better. It leaves the DC figures and the noise as they were.

Each figure of the ota bench at each corner, without mismatch, and the hand
calculation below are in the tables that ``make ota`` writes
(``python -m bhiko.ota``). They were made at commit f1719db. The first
version of the bench measured the follower's margin open loop with INN held
on 1 F, which left the pair's gate load off OUT and read 14 to 24 degrees
high (87.95 degrees at slow_hot against 74.04).

.. include:: ota_tables.rst

Hand calculation
----------------

``bhiko/ota.py`` runs the OTA as a follower at VREF, reads gm, gmb and gds of
one unit of every stack in the gain path, and reduces each stack to its
transconductance and output conductance by solving its inner nodes. Then:

- The first stage's gain is the pair's gm over the conductance at A: the
  pair, the mirror, the source into A, and the sink from B seen through the
  floating control, which makes B follow A.
- The second stage's gain is the gm of MPOUT plus that of the NMOS output
  scaled by how far B follows A, over the two output conductances.
- GBW starts from gm1 / 2 over 2 pi Cc, with Cc from the kit's MIM model at
  the corner. The factor of one half is the mirror doublet above. Rz and Cc
  add a zero at 1 / (2 pi Cc \|Rz - 1 / gm2\|), with Rz from the kit's rppd
  model and gm2 the output stage's transconductance, and the zero lifts the
  magnitude by the root of 1 + (f / fz)\ :sup:`2` in either half-plane. The
  crossing is therefore GBW / sqrt(1 - (GBW / fz)\ :sup:`2`). A zero below
  GBW is refused, because one pole and a zero then never cross unity.
- Iq comes from the two translinear loops and the measured branch currents.

At slow_hot it gives 80.99 dB against the bench's 80.90, 204.2 kHz against
203.4 (the zero at 327.5 kHz, where gm1 / 2 over 2 pi Cc alone gave 173.3)
and 0.337 uA against 0.386. tests/test_ota.py holds them within 2 dB, 5% and
20% at slow_hot only. At the other corners the hand GBW is 0.7% (tt), 5.3%
(fast_cold) and 13.6% (slow_cold) above the bench. At fast_cold and
slow_cold the zero lies near or below the crossing, where the second pole
and the doublet, which the formula leaves out, pull the bench's crossing
down. These figures are from ``make ota`` at commit f1719db.

Start-up
--------

Every bias current comes from IBIAS through mirrors, so with IBIAS flowing
every branch conducts, and no state with no current exists. The start-up
bench confirms it at slow_cold and fast_cold, where the supply is lowest
and highest.

Without IBIAS the OTA has no defined state. A run of the design review with
IBIAS arriving 1 ms after VDD left OUT at 0.82 V at slow_cold (VREF
0.54 V) and at 1.22 V in the closed loop at fast_cold until IBIAS came, and
it then recovered in 45 us as a follower and in about 200 us in the loop.
IBIAS must therefore come up with VDD, as the datasheet says.

Crossings
---------

Outside CI, ``doc/runs/ota_crossings.py`` ran the ota bench at the crossings
at commit b937e22: ff at 85 C with 1.08 V and with 1.32 V, each transistor
corner against the opposite passive corner, and the skewed corners sf and
fs at 27 C. Every figure met its row.

======================== ========= ====== ====== ========== ======= ========= ========
corner                   supply_ua iq_ua  pm_deg dc_gain_db gbw_khz rout_kohm vn_uvrms
======================== ========= ====== ====== ========== ======= ========= ========
ff, 85 C, 1.08 V         1.306     0.466  73.56  80.56      233.3   93.0      1.352
ff, 85 C, 1.32 V         1.362     0.506  75.37  82.56      242.5   85.6      1.335
ss, 85 C, 1.08 V, bcs    1.182     0.387  67.00  80.90      234.6   106.3     1.442
ss, -40 C, 1.08 V, bcs   1.089     0.331  67.43  87.44      388.1   81.6      1.051
ff, -40 C, 1.32 V, wcs   1.225     0.426  82.87  90.61      492.1   60.8      0.981
sf, 27 C, 1.2 V          1.200     0.405  74.10  85.79      279.5   79.4      1.230
fs, 27 C, 1.2 V          1.207     0.406  73.94  85.10      282.6   83.3      1.216
======================== ========= ====== ====== ========== ======= ========= ========

The least follower margin of all, 67.0 degrees, is at slow transistors with
fast passives, which no configured corner combines.

``doc/runs/ota_crossings.py extracted`` ran the same crossings on the
extracted OTA at commit 040eea2. Every figure met its row, but the margin
at slow transistors with fast passives comes within 2 degrees of the limit.

======================== ========= ====== ====== ========== ======= ========= ========
corner                   supply_ua iq_ua  pm_deg dc_gain_db gbw_khz rout_kohm vn_uvrms
======================== ========= ====== ====== ========== ======= ========= ========
ff, 85 C, 1.08 V         1.306     0.466  67.74  80.79      218.2   106.2     1.352
ff, 85 C, 1.32 V         1.362     0.506  69.45  82.95      226.8   98.7      1.336
ss, 85 C, 1.08 V, bcs    1.182     0.387  61.64  80.91      217.3   122.8     1.442
ss, -40 C, 1.08 V, bcs   1.089     0.331  61.44  87.45      350.6   94.8      1.051
ff, -40 C, 1.32 V, wcs   1.225     0.426  75.66  90.80      432.9   70.5      0.981
sf, 27 C, 1.2 V          1.200     0.406  67.62  85.88      257.2   92.5      1.230
fs, 27 C, 1.2 V          1.207     0.406  67.48  85.14      260.1   96.3      1.216
======================== ========= ====== ====== ========== ======= ========= ========

Both are to become corners that CI runs once the block's crossings are
studied (build order 7), because they lie within 2 degrees of the limit.

In the loop
-----------

The sizing study now runs the ota bench at each corner and gives the loop
model the measured A0, GBW and output impedance at 5 kHz, with the second
pole at GBW tan(60 deg), the least that the follower row allows. The noise
budget takes the OTA's own noise run in place of the plan's 0.3 uVrms
estimate for the second stage. With the measured OTA the Rin window widened
to 374 to 502 kOhm, so Rin moved to 433 kOhm and Rz to 87 kOhm (see the
sizing document).

The model's single output impedance, taken at 5 kHz, is not the OTA's
impedance at mains frequency. The design review measured 5.21 MOhm open
loop at 50 Hz at slow_hot against 97.8 kOhm at 5 kHz. The loop gain at 50 Hz
still agrees with the model (115.6 against 115.3), but the body voltage per
ampere injected at 50 Hz is up to 17.5% above the model's at slow_hot. The
loop bench on the block measures the real loop, and until it exists this
stays a known gap of the model.

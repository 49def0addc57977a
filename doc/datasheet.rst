RLD integrator datasheet
========================

The right-leg-drive integrator senses the averaged electrode common mode on
VCM, integrates its difference from VREF and drives the body through the
safety resistor Ro on RLD. The patient closes the loop. The block is drawn
in xschem (xschem/rld_integrator.sch) and laid out whole from bhiko's
primitives (blocks/rld_integrator/layout.py). Every figure below comes from
its extracted netlist unless the text says otherwise, and the table of rows
gives the schematic's figure beside each one.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - pin
     - direction
     - function and conditions
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - 0 V and substrate
   * - VCM
     - input
     - averaged electrode common mode, source impedance at most 6 kOhm and
       bandwidth at least 200 kHz
   * - VREF
     - input
     - mid-supply reference at VDD/2, which also drives the guard. Its source
       impedance must be at most 100 kOhm, and its own noise at most
       0.5 uVrms, from 0.5 to 100 Hz.
   * - IBIAS
     - input
     - 100 nA bias current sunk by the block
   * - RLD
     - output
     - to the right-leg electrode, after Ro

VREF drives the OTA's non-inverting input, so its noise appears at the input
one for one. A divider from VDD is the natural low-current choice, and its
Thevenin resistance is what counts. Two 10 MOhm resistors give 5 MOhm and
3.13 uVrms at 85 C, which alone breaks the 2 uVrms input-noise limit, while
100 kOhm gives 0.44 uVrms (the VREF source run of the design review). A high
divider must be buffered or filtered below 0.5 Hz.

Conditions
----------

The specification holds from 1.08 to 1.32 V and from -40 to 85 C, with rppd
and MIM at their bcs and wcs spread. The sign-off runs the specification's
corners tt, slow_hot and fast_cold, and three corners of our own:

========================== ======= ======= ====== ===== ===== ==================================
corner                     process VDD (V) T (C)  rppd  MIM   why
========================== ======= ======= ====== ===== ===== ==================================
tt                         tt      1.2     27     typ   typ   specification
slow_hot                   ss      1.08    85     wcs   wcs   specification, least loop gain
fast_cold                  ff      1.32    -40    bcs   bcs   specification, most sat current
slow_cold                  ss      1.08    -40    wcs   wcs   least headroom of the transistors
slow_hot_res_bcs_cap_bcs   ss      1.08    85     bcs   bcs   least phase margin of the crossings
fast_cold_res_bcs_cap_wcs  ff      1.32    -40    bcs   wcs   sat current within 5% of its limit
========================== ======= ======= ====== ===== ===== ==================================

The last two come from the crossings study below.

Using the block
---------------

VDD and IBIAS must come up together. IBIAS is a 100 nA current sunk by the
block. Without it the OTA's output has no defined state and drifts toward
VDD. With both ramped from 0 in 10 us the body is within 20 mV of VREF after at most 0.21 ms.

VREF sits at VDD/2 and also drives the guard around the summing node, so
its source sees the guard's capacitance as well as the OTA's input. Its
Thevenin resistance must be at most 100 kOhm and its own noise at most
0.5 uVrms from 0.5 to 100 Hz, because that noise reaches the input one for
one. VCM must come from a buffer with at most 6 kOhm of output resistance and
at least 200 kHz of bandwidth, because Rin (433 kOhm) sits in series with
it. A passive averager of 12.5 MOhm leaves a loop gain of about 5 (see
Loop). RLD goes to the right-leg electrode, and Ro inside the block keeps
the body current under 10 uA with the output at either rail.

Circuit
-------

The OTA's non-inverting input sits on VREF. Rin runs from VCM to the
summing node, which carries the OTA's inverting input and the top plates of
Cint. Cint's bottom plates go through Rz to the OTA's output, so their
larger capacitance to the substrate loads the output and not the summing
node. Ro runs from the output to RLD. The three rppd strings lie over an
NWell on VREF, and each has one dummy segment at either end with every pin
on VREF.

======== ================================== ============ ==========================
element  drawn as                           typical      note
======== ================================== ============ ==========================
Rin      83 rppd segments, 1 x 20.035 um    433.0 kOhm   fc = 7.35 kHz with Cint
Rz       17 rppd segments, 1 x 19.645 um    87.0 kOhm    lead zero at five times fc
Ro       29 rppd segments, 1 x 19.86 um     150.0 kOhm   134.05 kOhm at fast_cold
Cint     16 cap_cmim, 45.59 x 45.59 um      50.0 pF
======== ================================== ============ ==========================

The values come from the sizing study (``make sizing`` at commit 2ad5527),
which sized the block at the first four corners.

Layout
------

``make cells`` draws the block into ``build/gds/rld_integrator.gds`` with
``blocks/rld_integrator/layout.py``, and signoff compares it with the
netlist of ``xschem/rld_integrator.sch``. Every device comes from a
generator or primitive of bhiko, and only the routing between the parts is
drawn by the script.

.. image:: rld_integrator_layout.png
   :width: 100%

The OTA takes the right-hand 825 um. Cint stands west of it, mirrored so
that its top plate's tab faces the OTA's INN pin, and the three strings lie
in one row under Cint, Rin nearest the OTA.

=========== ================================================ ===========================================
part        drawn by                                         where
=========== ================================================ ===========================================
OTA         ``blocks/rld_ota/layout.py`` (the OTA document)  east, INN on a TopMetal1 pin under its
                                                             channel, its other pins at its west edge
Cint        ``cap_array(45.59, 45.59, 16)``, from the        west of the OTA, 191.7 by 189.0 um, the
            sizing table                                     top plate's tab at the height of INN
Rin         ``res_string(1, 20.035, 83, well_net="VREF")``   under Cint, its free head under the
                                                             summing node's column
Ro          ``res_string(1, 19.86, 29, well_net="VREF")``    west of Rin
Rz          ``res_string(1, 19.645, 17, well_net="VREF")``   west of Ro, under Cint's bottom-plate tab
guard       ``driven_guard`` on the summing node, VREF       Metal1 to TopMetal1 around every shape of
                                                             the summing node
=========== ================================================ ===========================================

The summing node leaves Rin's free head on Metal2, rises through a stack
to TopMetal1 in the 12 um gap between Cint and the OTA, and runs across to
the tab and to the OTA's INN pin. Inside the OTA it continues down the
input pair's GA trunk, tracks, stubs and gate straps. One driven guard at
VREF surrounds all of it on every metal it uses, with the input pair's GB
shapes (on VREF through the OTA's INP) and Rin's ntap ring as its drivers.
Cint's bottom plates go through a Metal5 wire west of Cint to Rz's first
head, so their capacitance to the substrate stays on the low-impedance
side. Rz's other head and Ro's first head join on a Metal4 bus above the
row, which rises to the OTA's OUT pin. Each string's ntap ring is tied to a
VREF bus under the row, and VREF rises in the gap to the OTA's INP pin and
on to the block's top edge. The OTA's NMOS groups sit in ptap rings to VSS
and its PMOS groups in ntap rings to VDD.

=========== ========= =============================================
pin         metal     where
=========== ========= =============================================
VDD         Metal4    top edge, x = -2.02 um
VSS         Metal4    top edge, x = -1.00 um
IBIAS       Metal4    top edge, x = -1.51 um
VREF        Metal4    top edge, x = -3.03 um
VCM         Metal3    bottom edge, x = -121.80 um
RLD         Metal3    bottom edge, x = -127.50 um
=========== ========= =============================================

The coordinates are the pins' centres in the cell's frame, whose origin is
the OTA's. The summing node is labelled SUM on TopMetal1 and the output
``out`` on Metal4, without pins, so that the guard check and the benches'
probes find them. The block is 1034.48 by 231.37 um, 239,342 um2 by
signoff's figure rld_integrator.area_um2, and it is clean in DRC, LVS and
pex in the whole ``signoff run`` at commit c5380a0.

The guard check (``make check-guard``) passes on the block in CI. With
``tests/faults/missing_guard.patch``, which leaves the guard out of the
layout script, it finds the summing node outside every VREF ring on every
metal and on its gate bars, and prints GUARD FAIL. With
``tests/faults/halved_cint.patch``, which sets the sizing table's Cint to 8
units and the schematic's to 8 capacitors, the layout draws 8 units and
signoff finds spec:phase_margin failing. The three faults of the
configuration are caught in the whole ``signoff run`` at commit c5380a0.
The check also fails another net's metal on the next metal up or down from
the summing node. In the block it spares Cint's bottom plates within the
MIM's enclosure (48.2 um2), and crossings that a placed part draws itself:
the array's own bottom-plate straps under its top-plate straps (23.6 um2)
and, inside the OTA, the input pair's tracks over its GA stubs and trunk
(7.2 um2). That second exemption spares any net a part draws, which the
design review lists as finding 119. Moving the output's column from Metal4
to Metal5 puts 0.49 um2 of the output under the summing node's TopMetal1,
and the check fails it (tests/test_rld_layout.py).

``make bench`` builds the block's GDS and netlist from source five times,
each into an empty folder, and then draws its 664 devices alone with bhiko
and with the kit's own PCells. At commit 92e9cc6 the median build took
1.66 s (the five took 1.58 to 2.41 s), and the kit's PCells took 0.94 times
as long as bhiko to draw the devices (1.74 against 1.84 s). That was one
run, so the ratio's spread from run to run is not known.

Specification
-------------

Every row is judged by ``signoff run`` on the extracted netlist at each of
the six corners, except supply_current and ota_dc_gain, which are judged
over 20 mismatch samples at tt, and ota_startup, which runs at slow_cold and
fast_cold. The own rows supply_current_corners and ota_dc_gain_corners hold
those two figures at every corner. The table below and the plots of the
next section are drawn by scripts/datasheet.py (``make datasheet``) from the
values of the whole ``signoff run`` at commit c5380a0, which ended on
SIGNOFF PASS. Its values file is committed as doc/signoff_values.csv. The
schematic column is each row's worst from ``signoff run --only spec`` at
commit 92e9cc6 with the block's layout left out of a scratch copy of the
configuration, so the integrator's benches ran on its xschem netlist there
and at the first four corners only. The OTA's rows stand on its extracted
netlist in both.

.. include:: datasheet_rows.rst

Extraction moves no binding row by more than 0.2% at the four corners that
both runs hold, and the body's settled error after power-up, which is the
OTA's offset, by 0.8%. The least loop gain is 115.25 at slow_hot against
115.43 on the schematic. The least phase margin is 47.08 degrees at
slow_hot_res_bcs_cap_bcs, a corner that the schematic run did not hold. At
fast_cold it is 48.34 against 48.42 on the schematic. The summing node's wiring, the
guard around it and Cint's bottom plate add capacitance at nodes where the
integrator's 50 pF and the body's 200 pF dominate, and the OTA's own
extraction was already in both columns. The supply current at the corners
is at most 1.225 uA, at fast_cold (supply_current_corners).

signoff extracts the wiring's capacitance and not its resistance. The
block's wires carry a few microamperes at most, 10 uA in the sat bench, and
VREF only its NWells' leakage. By hand, at the kit's 0.103 Ohm a square
for Metal3 and Metal4 at their highest (the kit's Magic extraction rules),
the 125 um VDD column drops about 0.05 mV at 1.23 uA and RLD's 35 um of
wire 0.12 mV at 10 uA.

Stretch rows are printed and gate nothing. The phase margin falls under 45
degrees from 300 pF of body at every corner but slow_cold, down to 31.68
degrees at slow_hot_res_bcs_cap_bcs with 500 pF. The sizing study expected
the miss at 500 pF, where it gave 32.2 to 36.1 degrees at the first four
corners. In the sizing's model a lead zero at fc in place of 5 fc would
meet 45 degrees at 500 pF with the loop gain unchanged, but Rz would grow
to 433 kOhm and a halved Cint would no longer fail phase margin (the
design review's finding 118), so the row stays in signoff/pending with its
figure. loop_gain_passive_vcm shows why VCM needs a stiff source (next
section). signoff prints its miss on every run. It has no row in
signoff/pending, because the locked pending list names no key for it, and
signoff refuses a pending row under which nothing fails, which a stretch
row never does.

Loop
----

The loop bench breaks the loop at RLD with a Tian probe. The body is
200 pF to ground, the right-leg electrode 51 kOhm parallel 47 nF, and the
front end an ideal averager of two signal electrodes on the body, with
200 MOhm of common-mode input impedance each, a 200 kHz pole and 6 kOhm of
output resistance. Negative feedback starts at 0 degrees, and the phase
margin is 180 degrees plus the loop's phase where its gain crosses one.

.. figure:: loop_bode.png
   :width: 70%

   Loop gain and phase of the extracted block at tt and at
   slow_hot_res_bcs_cap_bcs, the least-margin crossing, with 200 pF of body.

.. figure:: loop_pm_body.png
   :width: 70%

   Phase margin against body capacitance at every corner, with the 45 degree
   limit.

The lcapy model of the sizing study, with the OTA's measured A0, GBW and
output resistance at tt, agrees with the probe. On the schematic
(``python -m bhiko.loop_check tt`` at commit 9bf13f6, held by
tests/test_loop_check.py) and on the extracted block, where the model takes
the extracted OTA's figures and the probe's come from the same run
(blocks/rld_integrator/extracted_tt.toml, written by
``blocks/rld_integrator/lcapy_extracted.py`` from the whole ``signoff run``
at commit 27a56fb and held by tests/test_lcapy_extracted.py):

============================ ======= ======= ================ =========
figure at tt                 lcapy   probe   difference       tolerance
============================ ======= ======= ================ =========
gain at 50 Hz, schematic     141.1   141.3   -0.15%           5%
phase margin, schematic      50.47   50.73   -0.27 deg        2 deg
crossover, schematic (kHz)   5.126   5.154   -0.55%           5%
gain at 50 Hz, extracted     140.8   141.1   -0.21%           5%
phase margin, extracted      50.17   50.63   -0.46 deg        2 deg
crossover, extracted (kHz)   5.119   5.153   -0.66%           5%
============================ ======= ======= ================ =========

In the whole ``signoff run`` at commit 27a56fb the extracted OTA has
258.9 kHz of GBW at tt, against the 281.0 kHz that the sizing table holds
from its schematic, and the model, which knows nothing of the block's
wiring, still lands within half a degree of the probe.

Rin sits in series with whatever drives VCM. A passive averager that keeps
200 MOhm of common-mode input impedance has 12.5 MOhm or more of source
resistance, and the loop bench run with it gives a loop gain of only 4.44
(slow_hot) to 5.47 (fast_cold) at 50 Hz. VCM must therefore come from a
buffer with at most 6 kOhm of output resistance, such as the shield
driver's VCM output planned for the next release.

The CMRR test's residual follows the loop gain. ``make cmrr-sweep`` runs the
loop and cmrr benches on the extracted block at tt with the VCM source's
resistance stepped from 6 kOhm to 12.5 MOhm (the run at commit 5ecaf92),
which takes the loop gain at 50 Hz from 141.1 down to
4.89. The 50 Hz residual rises from 0.518 to 13.4 uVpp, 25.9 times for a
gain 28.8 times lower, close to the one-over-gain line, because the body's
swing is the injected mains divided by one plus the loop gain.

.. figure:: cmrr_residual_gain.png
   :width: 70%

   The CMRR test's residual at 50 Hz against the loop gain at 50 Hz, the
   VCM source's resistance stepped from 6 kOhm to 12.5 MOhm, at tt.

Noise
-----

The noise bench closes the loop and reads the body, which is what the
electrodes see, referred to a source in series with VCM. The electrode,
body and front-end models are noiseless, so the figure is the block's own.
The band is 0.5 to 100 Hz.

============================== =========== ==================
term at slow_hot               uVrms       sizing budget
============================== =========== ==================
block, VREF stiff              1.719       1.742
block, VREF through 100 kOhm   1.844       1.866
============================== =========== ==================

The second case drives VREF through 100 kOhm at the corner's temperature,
then adds 0.5 uVrms of flat noise from 0.5 to 100 Hz at any temperature.
Of the budget, Rin gives 0.971 uVrms and Ro, read at the body, 0.0057 uVrms
(the sizing study). Ro follows the integrator's gain, so at the body it is
divided by that gain and is negligible. The bench no longer prints the two
terms, because it found them by the schematic's instance names, which the
extracted netlist renumbers.

Saturated body current
----------------------

The sat bench drives VCM to one rail, which saturates the output at the
other, and holds RLD at the first rail. The body current is then VDD less
the output's distance from its rail, over Ro. It is largest at fast_cold,
9.74 uA against the 10 uA limit, with 1.32 V over 134.05 kOhm and the
output 15 mV above VSS. The margin is 2.6%, and we keep it rather than raise
Ro, because a larger Ro moves the body pole down and costs phase margin.

CMRR test
---------

The cmrr bench injects 10 Vrms of mains through 200 pF into the body, with
the first signal lead direct and the second through 51 kOhm parallel
47 nF, for 0.2 s at 50 Hz and again at 60 Hz. The residual is the
peak-to-peak voltage between the front end's two inputs over the last
0.1 s.

========== ========= ============ ============ ================
corner     mains     residual     body swing   peak sunk at RLD
========== ========= ============ ============ ================
tt         50 Hz     0.00052 mVpp 2.62 mVpp    0.889 uA
tt         60 Hz     0.00066 mVpp 3.62 mVpp    1.067 uA
slow_hot   50 Hz     0.00071 mVpp 3.58 mVpp    0.889 uA
slow_hot   60 Hz     0.00090 mVpp 4.92 mVpp    1.067 uA
fast_cold  50 Hz     0.00037 mVpp 1.88 mVpp    0.889 uA
fast_cold  60 Hz     0.00047 mVpp 2.57 mVpp    1.067 uA
slow_cold  50 Hz     0.00063 mVpp 3.14 mVpp    0.889 uA
slow_cold  60 Hz     0.00082 mVpp 4.39 mVpp    1.067 uA
========== ========= ============ ============ ================

The residual is at most 0.0009 mVpp against the 1 mVpp of the stretch row,
at slow_hot and 60 Hz. It is the body's swing times the lead's imbalance
over the front end's 200 MOhm, which tests/test_rld_benches.py checks by
hand. The output sinks the whole injected current, 0.889 uA peak at 50 Hz
and 1.067 uA at 60 Hz, against the OTA's 74 uA of sink current at its
weakest corner.

Power-up
--------

The powerup bench ramps VDD and IBIAS from 0 in 10 us, with VREF at VDD/2,
and closes the loop through the electrode, body and front-end models of
the loop bench. It runs for 5 ms. block_startup takes the body's largest
distance from VREF from 4 to 5 ms, and block_settle the time after which
the body stays within 20 mV of VREF, which is the later of the last
crossings of the band's two edges.

After the ramp the output rises to the top of its swing and charges the
body through Ro. By the time the body reaches VREF, Cint has been wound up
by VDD/2, and the output can come back only as fast as Rin feeds the body's
overshoot into Cint. The body therefore overshoots VREF and rings out with
the loop's damping. It then sits at the OTA's offset, which the loop copies
onto the body.

========================== ============= =========
corner                     body_error_mv settle_ms
========================== ============= =========
tt                         0.934         0.187
slow_hot                   1.065         0.208
fast_cold                  0.769         0.164
slow_cold                  0.569         0.207
slow_hot_res_bcs_cap_bcs   1.063         0.165
fast_cold_res_bcs_cap_wcs  0.770         0.175
========================== ============= =========

Both rows are met with wide margins, 1.065 mV against 20 mV and 0.208 ms
against 2 ms, at slow_hot. On the schematic (the whole ``signoff run`` at
commit 618f3f2) the body settled to 0.572 to 1.074 mV in the same times
within 0.001 ms. A second-order model of the loop, released
from the rail when the body reaches VREF, gives 0.210 ms at slow_cold
against the bench's 0.207 ms, and tests/test_powerup.py holds the two
within 15%. The overshoot and the first undershoot both leave the band,
so a change that brings one more lobe out of the band, or one fewer, moves
the settle time by half a ring period, about 0.1 ms.

Corner crossings
----------------

The specification's corners pair slow transistors with high passives and
fast ones with low passives, and its ranges allow every other pairing too.
``make crossings`` runs the loop, noise and sat benches on the extracted
block and the ota, current and startup benches on the extracted OTA at 25
points: tt, and six transistor points against four pairings of the
passives. The points are tt, slow_hot, slow_cold, fast_cold, fast_hot_low
(ff, 1.08 V, 85 C) and fast_hot_high (ff, 1.32 V, 85 C). The pairings are
rppd and MIM both at bcs, both at wcs, rppd at wcs with MIM at bcs, and rppd
at bcs with MIM at wcs. Each of the 150 runs takes one ngspice thread. At the
four points that signoff's own corners hold, the study's 58 figures agree
with the whole ``signoff run`` at commit 3314e48 within 0.2%, which the
script checks before it writes its table.

No crossing misses a row. A crossing within 2 degrees, 0.1 uVrms or 5% of a
limit becomes a corner that CI holds, and two do so:

- The sat current is 9.738 uA at fast_cold with rppd at bcs whatever the
  MIM corner, so fast_cold_res_bcs_cap_wcs joins fast_cold.
- The least phase margin is 47.08 degrees at slow_hot with both passives at
  bcs, 2.08 degrees from the limit. That is just outside the 2 degrees, and
  we hold it as a corner anyway, because no other crossing leaves less
  margin on the row that the design is balanced on. rppd at wcs with MIM at
  bcs gives 48.17 degrees at the same point, so the least margin is not
  where only Cint is low, as the plan expected (Loop and first sizing), but
  where both passives are low.

The other rows keep more room than the margins. The follower's phase
margin is 62.14 degrees at slow_cold with both passives at bcs (limit 60),
the OTA's noise 1.446 uVrms at slow_hot (limit 1.6), and the supply current
1.362 uA at fast_hot_high (limit 2), which is the design review's finding
82. The body's offset is the OTA's systematic offset, from 0.56 mV at
slow_cold to 1.89 mV at fast_hot_low. The powerup bench's rows
(block_startup and block_settle) are not run at the crossings.

.. include:: crossings_table.rst

Mismatch
--------

``make mismatch`` runs the loop bench on the extracted block over 200
mismatch samples, with seeds 1 to 200, at tt and at
slow_hot_res_bcs_cap_bcs, the least-margin crossing. The run at commit
c5380a0 gave the table below. It leaves out the bench's second half, the
passive averager, which no row of a sample needs. The same seeds give the
supply figures of signoff's own 20 samples at tt within 0.2%, which the
script checks, and their body offsets agree with the offsets that the whole
``signoff run`` at commit c5380a0 printed in its sample logs within 4 nV.

Every row holds at its worst sample. The phase margin spreads by 0.03 to
0.04 degrees (one sigma), so the least sample at the least-margin crossing keeps
46.92 degrees. The body's offset is the OTA's systematic offset of about
0.9 mV with a sigma of 0.1 mV, because the input pair and its loads are
large.

.. include:: mismatch_table.rst

Benches
-------

================ ============================================== ==========================================
bench            analysis                                       figures
================ ============================================== ==========================================
loop             op, then ac with a Tian probe at RLD           gain_50hz, pm_deg, crossover_khz,
                                                                supply_ua, and the same with 12.5 MOhm
noise            noise in the closed loop, read at the body     vn_uvrms, vn_vref_source_uvrms
sat              op twice, output at each rail                  body_current_ua
cmrr             transient, 0.2 s at 50 and at 60 Hz            residual_mvpp, body_mvpp, sink_peak_ua
powerup          transient, 5 ms from a ramp of VDD and IBIAS   body_error_mv, settle_ms
================ ============================================== ==========================================

The benches are drawn beside the schematic in xschem/ and netlisted by
``make``. The cmrr and sat benches use ngspice's KLU solver, which factors
this circuit about 20 times faster than the default one and gives the same
figures (the design review's runs of the integrator's benches). The powerup
bench uses it too.
The figures in this sheet come from the whole ``signoff run`` at commit
c5380a0 on the extracted block, unless they say otherwise. The block's GDS
and the OTA's are the same, shape for shape, at commit 92e9cc6 (KLayout's
LayoutDiff on both builds).

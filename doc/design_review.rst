Design review
=============

This document follows every finding of the plan's design review, and of the
project's own later reviews, into the design. The findings stand in one
table, which gives for each the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding keeps its row
after it is fixed, so the covering test or run can be found from here. Where
that test does not exist yet, the row says so and names the step of the
plan's build order that adds it.

The reviews
-----------

Each review below is named in the findings table by a short name, which
links back to its heading here.

.. _plan:

First review of the plan
~~~~~~~~~~~~~~~~~~~~~~~~

Findings 1 to 8 come from the plan's own review. Their failing cases are
given there in full, and the plan carries each fix.

.. _second reading:

Second review of the plan
~~~~~~~~~~~~~~~~~~~~~~~~~

A second reading of the plan and the specification raised two cases,
findings 9 and 10. Both were run at one corner, and both held.

.. _device steps:

Findings of the device steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings 11 and 12 came from the device steps.

.. _sizing step:

Findings of the sizing step
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fresh reader received the plan, its review, the specification and the
sizing of this step, and hunted for faults that it could show with a
failing case. It ran numpy loop models, a Miller OTA model and ngspice runs
with the kit's models in a scratch folder, which is not in the repository.
Findings 13 and 14 are its own. Each figure below comes from ``make sizing``
or from a run in the runs folder, repeated after the fix. Findings 15 to 17 came up while the
sizing was written.

The reader also checked the following and found that each held. Its runs
for these stayed in its scratch folder and are not in the repository, so no
figures are given here: the pair's input capacitance at the summing node, a
VCM source of 0 Ohm, the gain margin, the saturated body current with the
rppd body at other potentials, the noise budget at the other corners and at
ff, tt, sf and fs at 85 C and 1.08 V, and the gate leakage into Rin. It did
not check a transistor-level OTA, mismatch, the CMRR transient, the 500 pF
stretch row, the VREF node's capacitance, layout or the tests.

.. _plan, later:

Later findings of the plan's review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's review added two findings after the findings table was begun. It
numbers them 12 and 13, and they stand here as 18 and 19, because the
table's own 12 and 13 came first.

.. _primitives step:

Findings of the primitives step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings 20 and 21 came from a probe of garbled requests on the device
generators, which is not in the repository. Findings 22 and 23 came up
while the pair and the mirror were written and characterised. Findings 24 to
27 came from a probe of the pair and the mirror by a fresh reader, whose
scripts stayed in its scratch folder: 50 random in-range requests (seeds 1
to 3) through ``signoff run --only drc,lvs,pex``, corner requests and 287
garbled requests. All 50 random cells passed. After the fixes, the same
draw with up to four fingers a unit drew 50 cells, all of which passed DRC,
LVS and pex, and refused 28 requests, each as not common-centroid or as
units that do not fill their rows.

.. _array step:

Findings of the array, string and guard step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings 28 to 32 came up while the array, the string, the driven guard and
the guard check were built. Each failing case was seen in a build or a test.

Findings 33 to 41 came from a fresh probe of the new primitives at commit
6a2ed93. It drew 93 random and fixed requests of the array and the string
(seeds 1 to 3) and judged 92 of them with ``signoff run --only drc,lvs,pex``,
sent 39 edge requests, made 43 driven guards of fixed and random routes, and
edited copies of guarded_route for the guard check. DRC passed on all 92
drawn cells, and LVS and pex on all but the five arrays of four capacitors.
Its scripts stayed in its scratch folder.

The probe also saw that signoff's MIM.gR check adds up the MIM area of every
listed cell, so 92 probe cells of 333,811 um2 failed it together and passed
in batches under 170,000 um2. The cells that ``make`` builds hold 47,288 um2
of MIM (passive_arrays.py), under the 174,800 um2 of MIM.gR, but the block's
Cint and more test arrays will bring the sum nearer.

.. _OTA step:

Findings of the OTA step
~~~~~~~~~~~~~~~~~~~~~~~~

Findings 42 to 46 came up while the OTA was designed and its benches were
written. The early versions behind findings 42 and 43 were run in a scratch
folder and are not in the repository. Every other figure names its run.

A fresh reader then received the OTA's requirements, the plan and the OTA
document at commit 810f503, and hunted for faults it could show with a
failing case. It ran ngspice decks on the built netlists in its scratch
folder, which is not in the repository: the follower with a double-injection
probe, the integrator's loop with the transistor OTA at seven corners,
the loop's body impedance at 50 and 60 Hz, start-up with other ramps and a
late IBIAS, saturation and recovery, the 60 Hz CMRR drive, and mismatch at
five corners (20 or 30 samples). It found no row that fails. Findings 47 to
50 are its own.

The reader also found that these held: the integrator's loop with the
transistor OTA within 0.5 degrees of the sizing's model at the four corners
(48.4 to 53.5 degrees at 200 pF), the loop at INN crossing once with about
69 degrees, the mirror pole at 10.5 kHz (slow_hot) and 12.6 kHz (fast_cold),
the DC gain over mismatch (80.48 dB least, 30 samples at slow_hot), Iq over
mismatch (0.531 uA most, 30 samples at ff, 85 C and 1.32 V), the floating
control's current (3.9 to 6.3 nA), noise at ss, ff, sf and fs at 85 C
(1.333 to 1.425 uVrms), the input range at 1.08 V (0.25 to 0.70 V at
slow_hot), start-up with 1 us and 1 ms ramps, recovery from either rail and
the 60 Hz drive (1.067 uA). It did not run extracted netlists, signoff or
the tests, the closed-loop noise bench, the CMRR residual with the lead
imbalance, the body sweep or PSRR.

.. _next release:

Review of the block layout and the next release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's review added findings 14 to 20 after a reader worked cases for
the OTA as built, the block laid out whole, the lead-off sources and the
shield driver, by hand and with the kit's models. They stand here as 51 to
57. Findings 51, 52, 54, 55 and 57 belong to blocks that are not built yet,
so their tests are the rows of those blocks, open until the blocks exist
(plan:cell:leadoff, plan:cell:shield_driver).

.. _repair step:

Findings of the repair step
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A random draw of primitives, a probe of garbled requests and a reading of
the plan and the OTA found findings 58 to 62 after the OTA step. Each was
written first as a failing case and then fixed at its cause.

.. _repair probe:

Probe of the repair
~~~~~~~~~~~~~~~~~~~

A second probe of the repair, given only the faults found before it and the code,
tried garbled and extreme requests on every generator and read the hand GBW,
the Ro terms and the probe lines. It found findings 63 to 69, and a second
reading of the change found finding 70. It confirmed
that the hand GBW holds 5% at slow_hot only (13.6% at slow_cold, as the
integrator's OTA gives in its hand-calculation section), and found the Ro
terms and the zero's sign as claimed.

.. _OTA layout:

Review of the OTA's layout
~~~~~~~~~~~~~~~~~~~~~~~~~~

A fresh reader received the layout step's requirements and the plan at
commit 036afed and hunted for faults in the OTA's layout, the bank and
channel helpers, the dummy units and the copy of MPOUT. It ran signoff
extract and signoff sim at tt in its own copy, and the project's guard
check on the OTA. It did not run DRC, the benches at the other corners, the
start-up bench or the current bench. Findings 71 to 76 come from this
review.

.. _block schematic:

Review of the integrator's schematic and benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fresh reader received the requirements of the integrator's schematic and
benches and the plan at commit 0c2688e, and hunted for faults it could show
with a failing case. It ran the netlisted benches in its own folder at the
four corners and at crossings outside CI: the loop with the probe turned to
the wrong sense by an all-pass in the averager and with the OTA's inputs
swapped, the block with Rz or Ro shorted, the halved Cint, the VREF noise
generator alone, the sat bench over temperature, and the cmrr bench with
either solver, two time steps, a later window and a linear ac run. It did
not run signoff, the mismatch samples or the tests. Findings 77 and 78 are
its own, and findings 79 and 80 came up while its runs were checked.

The reader found that these held. The loop bench agrees with the sizing's
model at tt (141.33 against 141.1, 50.73 against 50.47 degrees), and with
the lcapy model within 0.15%, 0.27 degrees and 0.55%. A wrong-sense loop
reads -129 degrees, and an all-pass that leaves the loop 90 degrees off at
the first point gives no pm_deg. A block with Rz shorted misses phase
margin (41.0 degrees at fast_cold), and one with Ro shorted misses the sat
row (198 uA at tt). The noise bench's Rin term is 0.9715 uVrms against
4kTR's 0.9727, and Ro's term is its 0.572 uVrms divided by the loop gain.
The sat bench reads both directions with the right sign, gives the same
currents with KLU and the default solver, and is worst at -40 C (9.738 uA at
ff, 1.32 V and bcs, 9.458 uA at 85 C). The cmrr residual is the same with
both solvers (5.173 and 5.176e-4 mVpp at tt and 50 Hz), with a 20 us step,
and in a window from 0.5 to 0.6 s, and a linear ac run of the bench gives
5.356e-4 mVpp for the body's 2.63 mVpp. With the passives at bcs the phase
margin is 47.35 degrees at ss, 1.08 V and 85 C, 48.24 at ss and -40 C,
47.70 at ff, 1.32 V and 85 C and 47.89 at tt, which are crossings for build
order 7. The reader also saw that every operating point passes through
gmin stepping at the OTA's Rz string, and that swapped plates of Cint cannot
be seen on the schematic, because the kit's cap_cmim model is symmetric.
LVS must catch them once the block is laid out.

.. _laid-out OTA:

Review of the laid-out OTA, the block's benches and the library's first use
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's review added findings 21 to 24 after one reader ran the block's
benches with the extracted OTA at the corners and their crossings, and a
second tried the library from a clean clone as a new user. They stand here
as 81 to 84. Findings 81 and 82 need the block's layout and the crossing run
of build order 7, so they stay open.

.. _first use:

Review of the library's first use
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fresh reader received the requirements of the library's repair and the
plan, and worked cases against the checkout as a new user of a lab would,
from the README and the usage page to cells of its own. It ran the kit's
KLayout DRC deck eight times (density rules off) on the cells it drew, and
did not run signoff, the tests or a fresh-machine install. It worked on the
uncommitted changes on top of commit 5b9dbd4, before its findings were
fixed, and its case scripts stayed in its scratch folder, so the figures
below come from those runs. Findings 85 to 107 are its own. Those without a
fix are marked open.

.. _block layout:

Findings of the block's layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings 108 to 110 came up while the integrator was laid out and signed
off. The first layout's DRC run was of uncommitted changes on top of commit
2787d2b, so its figures are not in the history. Findings 111 to 116 come
from a fresh review of the block's layout. The reviewer received the step's
requirements and the plan, worked in its own clone of commit 27a56fb,
judged its probe cells with ``signoff run --only drc,lvs,pex`` and ran the
guard check, and ran no simulation. Its scripts stayed in its scratch
folder, so the figures below come from those runs. Its installation of the
clone into the project's virtual environment also pointed that environment
at its clone from about halfway through the run at commit 27a56fb, after
that run's layouts and netlists were built. The faults of that run are
therefore cited from the CI run at commit 48fade6, made after the
environment was set back.

The reviewer found that these held. The clean block passes the guard
check on every metal, and Rin's head on the summing node lies over the
VREF NWell. The missing-guard patch gives GUARD FAIL with 75 faults. The
halved block passes DRC, LVS and pex and the guard check. 84 of 96 guarded
pair requests closed their guard, and ten drawn probe cells over nmos and
pmos, rows 1 to 4, a pattern, tie_source, 1 to 3 fingers and stacks of 1
to 8 passed DRC and LVS. By its own extraction every ptap of the block is
on VSS and every ntap on VDD or VREF, the VDD NWells hold every PMOS gate,
the VREF NWells hold only the strings, and the summing node's only Metal5
shapes are two via pads. A second gate labelled with ``Canvas.label`` and
left unconnected was caught by LVS. It did not run the spec group, the
lcapy comparison, ``make bench``, the picture script's refusals or the
whole test suite. Its two notes on ``Canvas.label`` and on the refusal of a
guard that cannot close are findings 115 and 116.

.. _crossings step:

Findings of the crossings step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings 117 and 118 came up in the crossings study (``make crossings`` at
commit c1ca0fc) and in the sizing's loop model with the OTA as the ota
bench measures it (``doc/runs/body_sweep_attempts.py`` at commit 1ffd84e).
Findings 119 to 128 come from a fresh review of the step's changes. The
reviewer received the step's requirements, the plan and the code at commit
1ffd84e in its own clone, drew small cells around a guarded route and edits
of the built block for the guard check, fed garbled files to the scripts,
and ran no simulation, DRC or LVS. Its scripts stayed in its scratch
folder. The cells of findings 119 to 123 are now tests/cases/guard_probes.py,
held by tests/test_guard.py. It did not check the benches' runs, the plots,
the whole test suite or the documents' prose.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 10 24 7 26 29

   * - #
     - review
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - `plan`_
     - A single-pole 300 kHz OTA in the sizing hid a loop gain near 100 at
       slow_hot once the OTA sits at its floors.
     - high
     - Sizing with a two-pole OTA at its floors (70 dB and 150 kHz), and Rin
       at the centre of the window between the two binding rows, which puts
       fc at 7.0 kHz.
     - The sizing test at slow_hot gives 108.8 against the own floor of 103
       (``make sizing``, tests/test_sizing.py). The loop bench on the
       schematic, with the transistor-level OTA, gives 115.4 at slow_hot,
       its least corner (``signoff run`` at commit 9bf13f6), and tests/test_loop_check.py holds the lcapy
       model to it at tt. On the extracted block it gives 115.25 at
       slow_hot (the whole ``signoff run`` at commit 27a56fb), and
       tests/test_lcapy_extracted.py holds the lcapy model to the extracted
       block at tt.
   * - 2
     - `plan`_
     - The noise budget used 27 C figures and missed the pair's white noise,
       so it came to 2.10 to 2.26 uVrms at slow_hot.
     - high
     - Per-device budget from kit runs, a 400/10 um pair, 80/80 um loads
       drawn as stacks (finding 11) and a 50 pF Cint.
     - ``make sizing`` runs the first stage at slow_hot in ngspice and
       compares each device's share with the device run alone. They agree
       within 2.5%, and the budget is 1.72 uVrms with the second stage
       still an estimate (tests/test_sizing.py). The noise bench on the
       schematic gives 1.719 uVrms at slow_hot, against the budget's 1.742
       (``signoff run`` at commit 9bf13f6). The extracted block gives 1.719
       uVrms at slow_hot (the whole ``signoff run`` at commit 27a56fb).
   * - 3
     - `plan`_
     - A passive VCM source of 12.5 MOhm cuts the loop gain from 133 to about 5.
     - high
     - VCM pin limits (6 kOhm, 200 kHz), and the loop bench models the source.
     - The sizing's loop model contains the 6 kOhm source with its 200 kHz
       pole at every corner. The loop bench runs the block with the
       buffered source and again with 12.5 MOhm, which gives a loop gain
       of 4.44 to 5.47 at 50 Hz on the schematic, and 4.43 to 5.46 on the
       extracted block. The stretch row loop_gain_passive_vcm prints that
       miss (``signoff run`` at commit 9bf13f6 and the whole ``signoff run`` at commit 27a56fb).
   * - 4
     - `plan`_
     - A 0.6 uA class-A sink saturates in the CMRR test.
     - high
     - Class-AB output.
     - The cmrr bench on the schematic drives 10 Vrms through 200 pF at 50
       and 60 Hz. The output sinks 0.889 and 1.067 uA at its peak, within
       0.1% of the injected current, and the residual is at most
       0.0009 mVpp (``signoff run`` at commit 9bf13f6). The extracted block
       gives the same peaks and 0.00090 mVpp (the whole ``signoff run`` at commit 27a56fb).
       tests/test_rld_benches.py holds the peak to the
       injected current and the residual to the body voltage times the
       lead's imbalance over 200 MOhm.
   * - 5
     - `plan`_
     - Ro drawn from sheet resistance alone passes 10.10 uA at fast_cold.
     - high
     - Ro sized through the kit's rppd model, at least 1 um wide.
     - Ro is 150.00 kOhm at res_typ in ngspice on the generator's netlist,
       and 134.05 kOhm at res_bcs and -40 C, which passes 9.85 uA at 1.32 V.
       A test draws the same string 5 nm shorter per segment until the
       current passes 10 uA and requires that case to fail, and another
       draws the finding's 0.5 um resistor, which gives 10.10 uA and fails
       (tests/test_sizing.py). The sat bench on the schematic gives
       9.74 uA at fast_cold (``signoff run`` at commit 9bf13f6), and tests/test_rld_benches.py holds it to
       VDD less the output's distance from its rail, over Ro. The extracted
       block gives 9.74 uA at fast_cold (the whole ``signoff run`` at commit 27a56fb).
   * - 6
     - `plan`_
     - The planned guard check fails the clean block on MIM, poly and rppd
       shapes.
     - medium
     - One rule per routing layer, device footprints exempt through a
       printed list.
     - The guard check (bhiko/checks/guard.py, ``make check-guard``) prints
       its exempt footprints and passes the guarded test cell in CI.
       tests/test_guard.py makes it fail on a one-grid gap in the ring on
       Metal2, Metal3 and TopMetal1, a TopMetal1 ring taken away, a missing
       label and the other cases of doc/primitives.rst (Guard check).
       ``make check-guard`` passes the integrator in CI, and with
       tests/faults/missing_guard.patch it prints GUARD FAIL with 75 faults
       on every metal (the fault missing_guard of the whole ``signoff run`` of .ci/run at commit 48fade6,
       and the design review of the block's layout).
   * - 7
     - `plan`_
     - Generators that check only minimum rules accept cells the full deck
       rejects.
     - medium
     - Range tables with minima and maxima, each refusal naming its rule.
     - For every generator (nmos, pmos, cmim, rppd), a device cell for each
       limit just inside, built by ``make`` and judged by DRC, LVS and pex in
       signoff, and a test for each limit just past, which must be refused
       (75.00 x 75.00 um of MIM is drawn, 75.05 x 75.05 um is refused).
   * - 8
     - `plan`_
     - A 16-unit Cint with a dummy ring is more than twice the planned area.
     - medium
     - No dummy ring on an absolute capacitor.
     - Cint is ``cap_array(45.59, 45.59, 16)``, one mesh without dummies,
       191.7 by 189.0 um. tests/test_arrays.py requires it within 200 by
       200 um and each unit within MIM.g, and signoff prints its area
       (36222 um2 at commit 6a2ed93). The block draws it from the sizing
       table and refuses a Cint that differs from the table's by more than
       0.1% (tests/test_rld_layout.py), and it passes DRC, LVS and pex in
       the block (the whole ``signoff run`` at commit 27a56fb).
   * - 9
     - `second reading`_
     - Slow transistors at 1.08 V and -40 C are the least headroom the
       specification allows, but no corner combines them, and the plan ran
       only the sat bench there. A starved OTA passes sat, because its only
       limit is a maximum current. From 85 C to -40 C at ss the pair's VGS at
       250 nA rises from 0.023 to 0.142 V and the 80/80 um load's VSG from
       0.408 to 0.472 V, so the tail loses 0.12 V.
     - high
     - The project's configuration adds the corner slow_cold (ss, 1.08 V,
       -40 C, rppd and MIM at wcs), so every row, loop, ota and noise among
       them, must hold there on the extracted netlist.
     - The corner is in the configuration, and every bench runs there. On
       the schematic the block keeps a loop gain of 118.8, 53.5 degrees of
       phase margin and 1.29 uVrms of input noise at slow_cold (``signoff run`` at commit 9bf13f6), and
       the extracted block 118.6, 53.4 degrees and 1.29 uVrms (the whole
       ``signoff run`` at commit 27a56fb). The
       VGS figures come from the headroom run in the runs folder.
   * - 10
     - `second reading`_
     - VREF drives the OTA's non-inverting input, so its source noise adds
       to the input noise one for one, and the pin table set no limit on it.
       A divider of two 10 MOhm resistors has 5 MOhm of source resistance
       and 3.13 uVrms from 0.5 to 100 Hz at 85 C. With the block's planned
       1.63 uVrms the total is 3.53 uVrms against 2.
     - high
     - The datasheet limits the VREF source to 100 kOhm and 0.5 uVrms from
       0.5 to 100 Hz. An own row, input_noise_vref_source, holds the input
       noise to 2 uVrms with VREF driven through 100 kOhm with 0.5 uVrms of
       its own noise.
     - The VREF source run gives 0.443 uVrms for 100 kOhm, 1.16 uVrms for
       686 kOhm (the most the budget leaves room for) and 3.13 uVrms for
       5 MOhm. These agree with 4kTR over 99.5 Hz within 0.2%. On the
       schematic the noise bench gives 1.845 uVrms at slow_hot with VREF
       through 100 kOhm and 0.5 uVrms of its own (``signoff run`` at commit 9bf13f6), and the
       extracted block 1.844 uVrms (the whole ``signoff run`` at commit 27a56fb).
   * - 11
     - `device steps`_
     - The planned PMOS loads of 80/80 um exceed the kit's longest lv
       device, 10 um (the PCell parameter table, pmos_maxL). The MOS
       generator refuses any L past 10 um, so the load cannot be drawn as
       planned.
     - medium
     - The MOS generators take a ``stack`` of N gates in series on one
       diffusion, with the inner diffusions left uncontacted. Each load is
       80 um wide in eight fingers of 10 um, and each finger is a chain of
       eight 10 um gates. The netlist lists every gate with its inner
       nodes, 64 devices in all.
     - The cell pmos_w80_l10_f8_s8 passes DRC, LVS and pex in
       ``signoff run``, and netgen's summary there counts 64 devices on
       each side of the match. The noise comparison of
       the stack against one 80/80 um device is the plan's load-stack run.
       The sizing's noise budget uses the drawn stack's netlist, and its
       share of the first stage agrees with the stack run alone within
       2.5% (``make sizing``). No run compares the stack with one 80/80 um
       device, because the generator refuses that device.
   * - 12
     - `device steps`_
     - A random draw of 24 in-range MOS requests on the generators of the
       first device step, put through ``signoff run --only drc,lvs,pex``,
       failed DRC on four with ``cont_drw_Offgrid``. The draw itself is not
       in the repository. Each had dummies and an L of an odd number of
       5 nm steps, and the dummy's gate contact was centred on the gate,
       which put it between two grid points.
     - medium
     - The dummy gates of each chain join on a poly pad, and the contacts
       are spaced along the pad from its edges. Pin labels are snapped to
       the grid, and a kit whose contact or via size has no centre on the
       grid is refused.
     - The four requests and their partners 5 nm longer are device cells
       that pass DRC, LVS and pex in ``signoff run``. A MOS test refuses a
       rule table with a 165 nm contact or a 195 nm via.
   * - 13
     - `sizing step`_
     - The loop model drove Ro from an ideal OTA output, and the plan caps
       the class-AB stage's quiescent current at 0.6 uA with no floor.
       Above the dominant pole the output looks like 1/gm2. At 0.05 uA of
       quiescent current that is 261 kOhm at -40 C, and the phase margin
       at fast_cold falls to 42.4 degrees.
     - medium
     - The OTA in the loop model has an output resistance of 70 kOhm at
       every corner, 1/gm2 at 0.3 uA and 85 C, inside Cint's feedback. The
       output stage needs at least 0.3 uA of quiescent current. The window
       moved, and Rin is 455 kOhm.
     - ota_output.py gives the phase margin against the quiescent current.
       tests/test_sizing.py holds the OTA model at its floors with the
       output resistance, checks that a vanishing output resistance meets
       the ideal output, and compares the lcapy model, which carries the
       same resistance in its own netlist. The ota bench now prints the
       OTA's output impedance at 5 kHz (rout_kohm, 65 to 98 kOhm over the
       corners at commit 2ad5527), and the loop model takes it at each
       corner in place of 70 kOhm. The output stage's quiescent current is
       0.33 to 0.43 uA (ota_output_quiescent on the schematic).
   * - 14
     - `sizing step`_
     - The second stage's 0.3 uVrms was an estimate with no bound, and the
       row with VREF through 100 kOhm was not budgeted. The first stage's
       gain is only 34.7 at slow_hot, so a 1/1 um NMOS output device at
       0.3 uA (36.3 uVrms at its gate) adds about 1.05 uVrms at the input,
       and that row then exceeds 2 uVrms.
     - low
     - The sizing budgets both noise rows and prints the most the second
       stage may add before either fails, 0.83 uVrms at the input, about
       29 uVrms at the second stage's own gate.
     - ``make sizing`` prints both rows (1.72 and 1.84 uVrms) and the room
       left. second_stage.sp gives the output devices' noise. The budget
       now takes the OTA's own noise run (1.446 uVrms at slow_hot, commit
       2ad5527), which leaves 0.366 uVrms to the rest of the OTA against
       the 0.808 that the rows allow.
   * - 15
     - `sizing step`_
     - The plan expects less than one degree between the two binding rows
       for a plain integrator. With the OTA at its floors, its output
       resistance and the VCM source, there is no window at all. The phase
       margin needs Rin above 560 kOhm, and the loop gain allows at most
       497 kOhm.
     - low
     - None beyond the plan's own, the lead zero at five times fc.
     - zero_ratio.py gives the window for no zero and for zeros at 10, 5, 3
       and 2 times fc.
   * - 16
     - `sizing step`_
     - The plan puts the least phase margin where only Cint is low. Across
       all 27 combinations of the rppd and MIM corners at -40, 27 and 85 C,
       it lies where both are low at -40 C (47.23 degrees). Only Cint low at
       typical rppd and 27 C gives 47.91 degrees.
     - low
     - None. That case is fast_cold, which the sizing runs, and the least
       loop gain (108.8, both high at 85 C) is slow_hot.
     - passive_crossings.py.
   * - 17
     - `sizing step`_
     - The plan budgets 1.26 uVrms for the first stage. The same stage,
       with its loads drawn as stacks, gives 1.37 uVrms at slow_hot.
     - low
     - None. The budget uses the run, and both noise rows still hold with
       the second stage at its estimate.
     - ``make sizing``. The noise bench on the extracted block gives
       1.719 uVrms at slow_hot (the whole ``signoff run`` at commit
       27a56fb).
   * - 18
     - `plan, later`_
     - A single 10 um lv NMOS has a gm/gds of about 45 at ss, 85 C and
       250 nA (the plan's nmos_stack_gain run), so a two-stage OTA of such
       devices stays near 66 dB against the 70 dB row.
     - high
     - Every NMOS whose output resistance sets a gain is a series stack.
       Each side of the input pair is 100 um wide with four 10 um gates in
       series on every finger.
     - The input pair cell pair_nmos_w100_l10_f1_s4_u10_r4 is drawn that
       way and passes DRC, LVS and pex in ``signoff run``. The OTA as
       built stacks every NMOS whose output resistance sets a gain, but
       with two gates per pair finger, not four, because of finding 19.
       The ota bench's dc_gain_db is held on the schematic at every corner
       and over 20 mismatch samples at tt (80.90 dB least at slow_hot,
       84.96 to 86.06 dB over the samples, ``signoff run --only spec`` at
       commit f1719db), and tests/test_ota.py holds the hand calculation of
       A0 from gm and gds within 2 dB of the bench at slow_hot.
   * - 19
     - `plan, later`_
     - The four-gate pair has less gm than the single-gate one, so the
       loads' noise referred to the input grows, and the first stage comes
       to 1.48 uVrms at slow_hot (the plan's first_stage_noise run). The
       noise row keeps about 3.5% of margin with VREF at its limits.
     - medium
     - The budget carries the four-gate first stage, the OTA's own noise run
       replaces the second stage's estimate, and PMOS load area is the
       first lever.
     - ``doc/runs/pair_gates.py`` at commit 2ad5527 runs the OTA with two
       and with four gates per finger at 4000 um2 per side: 1.446 against
       1.534 uVrms at slow_hot, for 80.9 against 86.7 dB of gain, so the OTA
       uses two. The OTA's noise row (at most 1.6 uVrms) is held on the
       schematic at every corner, and ``make sizing`` carries the two-gate
       first stage (1.399 uVrms) and the OTA's own run (1.446 uVrms), 1.742
       and 1.866 uVrms for the two noise rows.
   * - 20
     - `primitives step`_
     - ``nmos(float("inf"), 0.13)`` raised a bare OverflowError instead of
       the library's RequestError.
     - low
     - A length must be finite as well as positive. Counts were already
       refused unless whole numbers.
     - tests/test_requests.py sends inf, -inf and nan to every length and
       count parameter of nmos, pmos, cmim and rppd, and
       tests/test_primitives.py does the same for the pair and the mirror.
   * - 21
     - `primitives step`_
     - ``rppd(1, 20, segments=1000000)`` said the maximum was 0.101 um, and
       a stack past maxNG printed its gate limit as 0.1 um, because a limit
       printed every value but a finger count as a length.
     - low
     - Each row of a range table carries its unit, a length, an area or a
       count. The cmim area limit now goes through the same row.
     - tests/test_requests.py checks the printed limit of a count, a
       length and an area, and refuses a limit of an unknown unit.
   * - 22
     - `primitives step`_
     - The cascode mirror's input cascode works at V(IN) less its own
       source voltage. In the 1:5 cell at tt, V(IN) is only 0.218 V, and
       at VC = 0.45 V the cascode is pressed toward triode, so the ratio
       rises to 5.052.
     - medium
     - None in the primitive. The block that uses the mirror must make VC
       track a gate-source voltage. That is left to the OTA (build order 4).
     - mirror_ratio.py gives the ratio at VC of 0.35, 0.40 and 0.45 V at
       four corners. At 0.40 V it lies within 0.9% of the unit ratio at
       each of them.
   * - 23
     - `primitives step`_
     - The stub positions of a mirrored unit were snapped to the grid after
       mirroring, so the cascode row lost 5 nm between its stubs, and a
       mirror of 0.635 um gates was refused where the pair of the same gate
       was drawn.
     - low
     - Stub positions are found in the unit's own frame and then placed.
     - The mirror cell mirror_nmos_w1_l0p47_s1_cas_w1_l0p47_s1_1to1_u2
       passes DRC, LVS and pex, and 0.465 um gates are refused for both the
       pair and the mirror (tests/test_primitives.py).
   * - 24
     - `primitives step`_
     - Every pair of units with an even number of fingers was refused,
       because the gate stub left from the middle of the strap, which lies
       right over the middle drain column.
     - medium
     - The gate stub leaves from the end of the strap that lies further
       from the drain. The shortest single gate whose stubs fit fell from
       0.635 to 0.47 um.
     - The cell pair_pmos_w8_l0p5_f2_s2_u2_r1, of two-finger units, passes
       DRC, LVS and pex, and a two-finger request of 0.465 um gates is
       refused (tests/test_primitives.py).
   * - 25
     - `primitives step`_
     - A cell name with a non-ASCII letter was accepted, and KLayout wrote
       it to the GDS as another name, so DRC, LVS and pex failed on it. A
       name of over about 250 characters, which a mirror of 200 outputs
       takes by default, could not be written to a file.
     - low
     - A cell name is an ASCII identifier of at most 100 characters.
     - tests/test_primitives.py refuses both.
   * - 26
     - `primitives step`_
     - A mirror of a million units, or of an output ratio of a million,
       was still drawing after a minute.
     - low
     - One pattern holds at most 1000 units.
     - tests/test_primitives.py builds patterns of 1000 and 1002 units and
       refuses 1002, and refuses such pair and mirror requests.
   * - 27
     - `primitives step`_
     - Refusals that blamed the wrong thing. Three units a side in two rows
       were refused for a pattern the request never gave, ``kind=["nmos"]``
       raised a bare TypeError, ``rows`` was ignored beside a ``pattern``, a
       cascode unit's limits were printed as the mirror's, a unit that did
       not split into its fingers was printed as ``w``, and a width of
       1e-300 um was rounded to 0 and refused further on as 0.0.
     - low
     - Each refusal names the request's own parameter and value, and a
       length under one grid step is refused as such. A length of 1e300 um
       was still refused as off the grid rather than as above the maximum,
       because the grid was checked first. Finding 59 closes that.
     - tests/test_primitives.py has a case for each that was fixed.
   * - 28
     - `array step`_
     - The guard lost its whole TopMetal1 ring. Slivers were removed by
       shrinking by half the least width and growing back, and a band of
       exactly TM1.a shrinks to nothing.
     - high
     - The opening shrinks by half the least width less one grid step.
     - The guard check's report of guarded_route names a closed VREF ring on
       TopMetal1, and a one-grid slot through that ring fails
       (tests/test_guard.py).
   * - 29
     - `array step`_
     - The TopMetal1 ring lies 1.64 to 3.28 um out from the route, but the
       Metal5 shield under the TopMetal1 wire reached only 0.6 um out, so
       no TopVia1 could join them and the ring floated.
     - high
     - A shield reaches out to the wider of the two neighbouring guards.
       The guard refuses any piece that reaches no driver shape.
     - tests/test_guard.py refuses a guard out of reach of its driver, and
       the cases that cut the guard loose from VREF fail the check on every
       metal.
   * - 30
     - `array step`_
     - ``ratio_pattern([2, 6])`` gave A one unit, because on a square of odd
       side with no odd count the middle cell, its own partner, counted as
       a pair.
     - medium
     - The middle cell goes only to the one capacitor of an odd count, and
       is otherwise a dummy.
     - tests/test_arrays.py checks the counts and the point symmetry of
       (2, 6), (6, 2), (2, 2), (10, 10, 1) and (7, 2), and that the odd
       count takes the middle in both orders.
   * - 31
     - `array step`_
     - A MOS gate bar sits 240 nm over the diffusion, so no Metal1 ring
       fits round a guarded gate strap. The plan exempts only the gate over
       Activ.
     - medium
     - ``guard_gate=True`` lifts the bar to 1 um. The gate's Metal1 strap
       is then ringed like any route.
     - nmos_w2_l1_f1_gg and pmos_w4_l0p5_f2_gg pass DRC, LVS and pex, and
       guarded_route rings the gate on Metal1.
   * - 32
     - `array step`_
     - The common-centroid pair cannot carry a guarded gate net. Its GA and
       GB stubs and tracks stand at the least pitch beside the drains, so
       no ring fits round the inverting input inside the OTA's input pair.
     - high
     - ``pair(..., guard_gate=True)`` draws every unit with its gate bar
       lifted 1 um, puts two empty places between GA's trunk and DA's and
       an empty track between GA and GB in every row, runs the tracks only
       as far as they must, and returns every net's routes. A driven guard
       with GB as its driver then closes around GA on every metal, and the
       pair refuses a length whose GA stub stands under 1.2 um from its
       drain's (finding 111).
     - tests/test_primitives.py (the guarded pair's trunks, tracks and
       routes, the least length and just under it). The cell guarded_pair
       passes DRC, LVS and pex and the guard check in CI (the whole
       ``signoff run`` at commit 27a56fb).
   * - 33
     - `array step`_
     - ``cap_array(5, 5, (2, 2, 2, 2))`` wired the fourth capacitor as
       dummies, because its label D was the dummy's, and LVS refused the
       cell for a port named twice.
     - high
     - Capacitor labels skip the dummy's letter, so one array holds at most
       25 capacitors.
     - tests/test_arrays.py draws four capacitors and checks their ports and
       dummy count.
   * - 34
     - `array step`_
     - The guard check passed the cell with its guard left out and one ring
       round the whole cell on every metal, which also held D, OUT and VSS.
     - high
     - A hole that holds the guarded net may hold no shape of a third net on
       that metal.
     - tests/test_guard.py replaces the Metal2 rings with one frame round the
       cell and requires the check to fail, and shows that the string's own
       VREF ring does not guard a head's Metal1.
   * - 35
     - `array step`_
     - The check looked for rppd bodies as GatPoly under PolyRes, but our
       rppd has no GatPoly there, so an NWell cut from under the guarded
       segment's body passed.
     - high
     - The bodies are the PolyRes shapes that touch the net's heads.
     - tests/test_guard.py cuts the NWell from under that body alone and
       requires an rppd fault.
   * - 36
     - `array step`_
     - The guard broke M2.f beside wide metal. The wide obstacles were
       looked for with the wrong form of KLayout's filter, which found none,
       and a wide pad of the route itself kept only 300 nm to its guard.
     - high
     - Wide parts are found as the deck finds them (shrunk and grown by
       5 um), and the guard keeps 600 nm from any wide part of the route,
       of another net or of itself.
     - tests/test_guard.py checks the spacing to a 12 by 12.7 um obstacle and
       to a 12 um pad of the route. In guarded_route the Metal5 guard stands
       600 nm from the capacitor's bottom plates (passive_arrays.py), and
       signoff's DRC passes it.
   * - 37
     - `array step`_
     - ``res_string(1, 2, 3, well_net="r1")`` was drawn, and LVS failed,
       because r1 is the node between the first two segments.
     - medium
     - A well net may not take the name of a node inside the string.
     - tests/test_arrays.py refuses r1 and R2.
   * - 38
     - `array step`_
     - A dummy net named plus or minus1 was drawn, and LVS refused the
       port names as equal without case.
     - medium
     - The dummy net is compared with the plates' names without case.
     - tests/test_arrays.py refuses both.
   * - 39
     - `array step`_
     - Different arrays took one name: ``columns=3`` and the default for 12
       units, ``units=4`` and ``units=[4]``, and any dummy net. One file
       overwrote the other.
     - medium
     - The name carries a list of counts, a column count other than the
       default and a dummy net other than VSS. The build refuses two
       different cells of one name.
     - tests/test_arrays.py checks that five such requests get five names,
       and that two different cells of one name are refused.
   * - 40
     - `array step`_
     - A driver shape that touched the route was refused as an open guard.
     - low
     - The guard refuses such a driver and says that it touches the route.
     - tests/test_guard.py.
   * - 41
     - `array step`_
     - The check does not look at GatPoly, Activ or substrate ties. A SUM
       route of 5 um of GatPoly, a ptap under the VREF shield and a string
       without its EXTBlock all passed it. LVS caught the last two. Labels
       only in a sub-cell gave an unclear message, and labels were matched
       with case.
     - low
     - Labels are matched without case. The guard check now fails the guarded
       net's GatPoly, with the poly beyond its gates, where it lies outside a
       Metal1 hole of the driving net that holds no other net and more than 1
       um from its own gate. The message gives the poly's place. A ptap under
       the VREF shield and a string without its EXTBlock are left to LVS, which
       catches both.
     - tests/test_guard.py:
       ``test_labels_are_matched_without_case_as_lvs_does``,
       ``test_poly_route_of_the_guarded_net_fails``,
       ``test_gate_end_of_the_guarded_net_passes_to_1_um_and_fails_a_grid_past``
       and ``test_gate_bar_with_its_metal1_ring_opened_fails``.
   * - 42
     - `OTA step`_
     - The first class-AB control ran at 100 nA, fed by a source into A
       and a sink from B of single 2/10 um units. Their noise currents land
       on A one for one, and the OTA gave 3.7 uVrms at slow_hot against
       1.6.
     - high
     - The floating control runs at 10 nA. The source and the sink are two
       chains of four bias units each, and the PMOS reference that feeds the
       source is two chains of two.
     - ota_input_noise on the schematic, 1.446 uVrms at slow_hot (commit
       2ad5527). make sizing gives the rest of the OTA beyond its first
       stage as 0.366 uVrms.
   * - 43
     - `OTA step`_
     - The OTA as a follower has no op from zero at some corners. ngspice's
       gmin and source stepping fail, and its transient op with the 1 F
       servo capacitor stops early in a state where OUT sits at a rail.
     - medium
     - The ota bench sets a nodeset of VREF on OUT and INN. The OTA itself
       is not changed, and the start-up bench shows that it powers up to
       VREF.
     - signoff runs the ota bench at four corners and 20 mismatch samples
       with no failed run (commit 2ad5527).
   * - 44
     - `OTA step`_
     - The load mirror's diode node carries the gates of 16 load units, so
       its pole lies near 10 to 20 kHz. Above it only half of the pair's
       signal current reaches A, and the unity-gain crossing falls to about
       gm1 / (4 pi Cc), 203 kHz at slow_hot where gm1 / (2 pi Cc) is
       347 kHz.
     - low
     - None. The GBW row holds, and the loop crosses over near 5 kHz. The
       loop model takes the bench's crossing, which underrates the gain at
       5 kHz.
     - tests/test_ota.py held the hand GBW, gm1 / 2 over 2 pi Cc, within
       15% of the bench (14.8% at commit 2ad5527). With Rz's zero it is now
       within 5% (finding 56).
   * - 45
     - `OTA step`_
     - The configured corners never pair slow transistors with fast
       passives. With the OTA as measured at slow_hot and both passives at
       bcs and -40 C, the loop model gives 46.32 degrees of phase margin,
       less than fast_cold's 48.39.
     - low
     - The crossings study runs the block at that pairing and every other one.
       Slow transistors with both passives at bcs leave the least margin of the
       25 crossings, 47.08 degrees at 85 C on the extracted block, and that
       crossing is now a corner of the configuration
       (slow_hot_res_bcs_cap_bcs).
     - passive_crossings.py at commit 2ad5527 for the model. ``make crossings``
       at commit c1ca0fc on the extracted block (the datasheet's Corner
       crossings). The whole ``signoff run`` in CI holds phase_margin at
       slow_hot_res_bcs_cap_bcs, and tests/test_crossings.py fails when a
       crossing of the committed study that comes near a limit is not a
       configured corner.
   * - 46
     - `OTA step`_
     - The ota bench reads the output stage's quiescent current as the
       drain current of MPOUT by name. The extracted netlist renumbers the
       devices, so the row cannot be measured this way after layout.
     - medium
     - The bench reads the current of a copy of MPOUT whose gate and drain
       follow net a and OUT (the OTA document, Benches).
     - tests/test_ota.py holds the copy within 0.2% of the device on the
       schematic at slow_cold, and signoff judges the row on the extracted
       netlist.
   * - 47
     - `OTA step`_
     - The ota bench measured the follower's margin open loop, with INN held
       on 1 F, so the pair's gate load (about 5.4 pF at fast_cold) never sat
       on OUT. The bench read 87.95 degrees at slow_hot and 95.8 at
       fast_cold, where the closed follower has 74.1 and 71.5.
     - medium
     - The bench now closes a second OTA as a follower on the RLD load and
       breaks the loop with a Tian probe between OUT and INN.
     - ota_follower_phase_margin on the schematic, 71.42 degrees at
       fast_cold (commit b937e22). tests/test_ota.py runs the bench's probe
       lines on a two-pole loop and holds the margin within 0.05 degrees
       of the analytic one. It once accepted both senses of that loop,
       which finding 62 mends.
   * - 48
     - `OTA step`_
     - The loop model gives the OTA one output impedance, its value at
       5 kHz. At 50 Hz the OTA's open-loop output impedance is 5.21 MOhm at
       slow_hot. The loop gain at 50 Hz agrees (115.6 against 115.3), but
       the body voltage per injected ampere at 50 Hz is 17.5% above the
       model at slow_hot, and the summing-node error in the 60 Hz CMRR drive
       is 0.685 mV against the model's 0.097 mV.
     - medium
     - None in the model yet. The row passes as it is written, and the loop
       and cmrr benches on the block will measure the real loop.
     - The loop and cmrr benches now measure the real loop on the
       schematic. The loop gain at 50 Hz is 141.3 at tt, 0.15% above the
       lcapy model with the OTA's 5 kHz output impedance
       (tests/test_loop_check.py), and the CMRR residual is at most
       0.0009 mVpp against 1 mVpp (``signoff run`` at commit 9bf13f6). The model's body impedance at 50 Hz
       is no longer used by any row.
   * - 49
     - `OTA step`_
     - Without IBIAS the OTA has no defined state. With IBIAS 1 ms after
       VDD, OUT sat at 0.82 V as a follower at slow_cold and at 1.22 V in
       the loop at fast_cold, and recovered in 45 us and about 200 us once
       IBIAS came.
     - low
     - The datasheet requires IBIAS to come up with VDD.
     - The start-up bench ramps both together (ota_startup). The late-IBIAS
       case is the reader's run only.
   * - 50
     - `OTA step`_
     - The OTA document gave 84.96 dB (tt, over the samples) as the worst DC
       gain, where slow_hot gives 80.90 dB, called Iq about 0.3 uA where it
       runs to 0.51 uA at ff, 85 C and 1.32 V, and left that crossing out.
       signoff judges the locked ota_dc_gain row over its samples at tt only.
     - low
     - The row ota_dc_gain_corners holds the gain at every corner, the
       document gives the worst figures, and ota_crossings.py runs ff at
       85 C and 1.32 V.
     - ota_dc_gain_corners on the schematic, 80.90 dB at slow_hot, and
       ota_crossings.py at commit b937e22.
   * - 51
     - `next release`_
     - One shield driver inside the RLD loop cannot drive 1 nF of cable on
       2 uA. 200 kHz into 1 nF needs about 1.26 mS, and 2 uA in weak
       inversion gives at most 50 uS at 85 C, so the loop keeps 26 to 29
       degrees at 200 pF.
     - high
     - Two outputs: VCM, a buffer inside the loop loaded only by Rin and a
       few picofarads, and SHIELD, a second buffer fed from VCM outside the
       loop.
     - Open. The shield driver's rows on both outputs and the system bench
       with 1 nF on SHIELD.
   * - 52
     - `next release`_
     - A 12.5 MOhm averager with 3 pF of buffer input capacitance puts a
       pole at 4.2 kHz, below the 5 kHz crossover, and the loop keeps 13
       degrees at tt.
     - high
     - The system bench models the averaging network as 200 MOhm parallel
       5 pF per electrode, and CMIN's capacitance is limited to 1 pF.
     - Open. The system bench's gain and phase margin rows and the
       buffer's input capacitance row.
   * - 53
     - `next release`_
     - Ro's 167 kOhm at slow_hot adds 0.57 uVrms from 0.5 to 100 Hz. A
       bench that reads the OTA's output sees it one for one.
     - medium
     - The noise bench reads the body and refers it to a source in series
       with VCM, where Ro is divided by the integrator's gain. The budget
       lists Ro both ways.
     - ``make sizing`` at commit f1719db: Ro gives 0.0057 uVrms at the
       body and 0.572 at the OTA's output, 1.742 and 1.834 uVrms for the
       block. tests/test_sizing.py holds the output term to 4kTR and the
       body term within 10% of an ideal integrator by hand, and an ideal
       loop's terms within 0.1%. The noise bench reads the body and
       prints Ro's term, the root sum of its segments' input-referred
       shares, 0.0057 uVrms at slow_hot on the schematic (``signoff run`` at commit 9bf13f6).
   * - 54
     - `next release`_
     - A 10/10 um lv NMOS with its gate at VSS and 0.66 V on its drain
       conducts 41 nA at ff and 85 C, against an off-current row of 0.1 nA.
     - high
     - Lead-off output stacks of about twenty 1/10 um gates, and the
       lead-off corner fast_hot (ff, 1.32 V, 85 C).
     - Open. The lead-off off-current row at every lead-off corner.
   * - 55
     - `next release`_
     - An NMOS-input follower at ss, 85 C and 1.08 V leaves 33 mV across
       the pair's stack with its input at 0.79 V, so the input range ends
       near 0.70 V.
     - high
     - A wide unstacked PMOS load in the shield driver's first stage, and
       the input range VDD/2 +/- 0.15 V.
     - Open. The buffer's gain row at both ends of the range at every
       corner.
   * - 56
     - `next release`_
     - The OTA's hand GBW left out the zero of Rz and Cc and came to 173.3
       kHz against the bench's 203.4 at slow_hot, 14.8% off against a 15%
       tolerance.
     - low
     - The hand calculation lifts gm1 / 2 over 2 pi Cc by the zero at
       1 / (2 pi Cc \|Rz - 1 / gm2\|), and the tolerance is 5%.
     - ``make ota`` at commit f1719db: 204.2 against 203.4 kHz (0.4%),
       the zero at 327.5 kHz. tests/test_ota.py holds it within 5% at
       slow_hot, with cases just inside and just past 5% on both sides, a
       zero below the GBW and an Rz of unequal segments.
   * - 57
     - `next release`_
     - The next release's first limits did not match the kit's devices. A
       lead-off source gave 1.53 to 1.65 pArms against 1 pArms at slow_cold,
       and its off current 87 pA at fast_hot against 0.1 nA.
     - medium
     - Before locking, the lead-off noise row became 2 pArms, the off row
       0.2 nA, compliance 5%, supply 70 nA, with an enable and start-up
       row; the shield driver 2.5 uA with offset and start-up rows.
     - Open. The lead-off and shield driver rows at every corner.
   * - 58
     - `repair step`_
     - ``cap_array(75, 75, 32)`` was drawn, and a random draw found it
       failing the kit's DRC on MIM.gR (180,000 um2 against 174,800 um2 per chip). A ratio array
       with its dummy ring held 204,036 um2.
     - medium
     - cap_array counts the MIM of every unit, dummies included, and
       refuses more than MIM.gR, read from the kit's rule table, with both
       areas in the message. It cannot know what else a chip holds, so
       signoff's MIM.gR over all cells still stands.
     - tests/test_arrays.py draws 31 units (174,375 um2) and refuses 32 and
       the ringed (6, 18) array, and a kit table with a lower MIM.gR
       refuses 31.
   * - 59
     - `repair step`_
     - Refusals that did not name the parameter given. 1e30 and 1e300 um
       were refused as off the grid, 1e306 um raised a bare OverflowError,
       ``stack=10**6`` was printed as gates, ``outputs=(10**6,)`` as units
       of a pattern, a long well_net or outputs as a cell name the user
       never gave, wrong pattern types as placement errors, inf as not positive, and ``pattern=['']`` with
       the internal dummy letter. A pair of three units a side was refused
       only after the pattern was tried.
     - low
     - A length above its maximum is refused before the grid check, with
       the parameter and the limit in um. stack and cascode_stack have
       their own rows, fingers times stack is printed as such, and a mirror
       names its outputs. A derived name past 100 characters names the
       parameter that added most. Pattern types are request errors, and an
       odd unit count a side is refused up front with its reason, which
       Matched primitives gives in its section Range.
     - tests/test_requests.py has a case for each, and cases just inside
       the new limits. Finding 27's last open point, 1e300 um refused as
       off the grid, is closed with it.
   * - 60
     - `repair step`_
     - bhiko/sizing/rld.py imported bhiko/ota.py, which imported the
       sizing's corner picker back inside a function.
     - low
     - The corners, limits and the picker are in bhiko/spec.py, and the ota
       bench runner in bhiko/bench.py, below both.
     - No module of bhiko/sizing is imported by bhiko/ota.py or by what it
       imports. The sizing's and the OTA's tests pass.
   * - 61
     - `repair step`_
     - The OTA document gave the worst ota_dc_gain over the mismatch
       samples as 84.96 dB in its table and the samples as 84.97 to
       86.06 dB in its text.
     - low
     - Both come from one named signoff run.
     - ``signoff run --only spec`` at commit f1719db gave 84.96 dB at tt,
       sample 18, and 84.96 to 86.06 dB over the 20 samples. The
       integrator's OTA, section Rows, gives both from that run.
   * - 62
     - `repair step`_
     - The ota bench's Tian probe took the loop's low-frequency phase to
       the nearest multiple of 180 degrees and measured from there, so a
       follower closed with the wrong sense read the same margin as the
       right one (81.13 degrees for the two-pole test loop either way).
     - high
     - Negative feedback starts at 0 degrees. The margin is always taken
       from 0, so a loop that starts at 180 degrees reads its lag less 180,
       a negative margin that fails the row. The block's loop bench (build
       order 5) must use the same lines.
     - tests/test_ota.py runs the bench's probe lines on two two-pole test
       loops in both senses. Negative feedback (+1 Ohm closed output
       impedance at 1 Hz) gives the hand-worked 81.13 and 48.27 degrees,
       and the wrong sense (-1 Ohm) gives 180 degrees less, which fails
       ota_follower_phase_margin. The follower's
       margins on the schematic did not change (71.42 degrees least, at
       fast_cold). Finding 66 narrows what the probe can tell.
       tests/test_rld_benches.py runs the block's loop bench's own lines
       on the same loops, with the same results.
   * - 63
     - `repair probe`_
     - A given name equal to a part's name was drawn. ``cap_array(5, 5, 4,
       name="cmim_w5_l5")`` wrote a netlist whose top cell called itself,
       and klayout renamed the unit in the GDS, so layout and netlist
       disagreed. A pair or a mirror named as its unit did the same.
     - high
     - The cell refuses a name that one of its parts has, when the part is
       placed and again when the netlist is written.
     - tests/test_requests.py: a cap_array, a pair and a mirror named as a
       unit or a dummy unit, and a netlist whose part has the top cell's
       name, are refused.
   * - 64
     - `repair probe`_
     - The end dummies of a MOS device had no limit. ``nmos(1, 1,
       dummies=200)`` was drawn with ng=200 on each end, above maxNG, and a
       stack of 100 with one dummy put 300 gates on one strip.
     - medium
     - Fingers plus the dummies at both ends, times stack, are held to
       maxNG like fingers times stack.
     - tests/test_requests.py refuses 401, 300, 102 and 2000001 gates on a
       strip and draws 99 (``stack=33, dummies=1``).
   * - 65
     - `repair probe`_
     - A whole number past a float's range, 10\ :sup:`400`, raised a bare
       OverflowError for every length, and for a pair's fingers, and counts
       were printed with all their digits.
     - medium
     - Whole numbers stay whole through the range check, fingers and fingers
       times stack of a pair are checked before its width, and a count of
       more than twelve digits is printed in powers of ten.
     - tests/test_requests.py gives 10\ :sup:`400` to every length of every
       device and to the pair, mirror, string and array, and expects the
       maximum named.
   * - 66
     - `repair probe`_
     - The probe lines took the loop's sense from the nearest multiple of
       180 degrees at the sweep's first point. A loop that has lagged more
       than 90 degrees there is read with the wrong sense, so a loop of the
       wrong sense with poles at 16 mHz and 1 Hz read +194.5 degrees.
     - medium
     - Past 45 degrees from 0 and from 180 at the first point, the sense is
       not decided and the bench prints no pm_deg, so signoff finds the
       figure missing and the row fails. The OTA's follower lags 0.26 to
       0.38 degrees at 0.1 Hz at the four corners (a copy of the ota bench
       at commit ea08043 that also prints the first point's phase).
     - tests/test_ota.py runs the probe lines on a loop with poles at
       16 mHz and 1 Hz in both senses and expects no pm_deg. The former
       lines read that loop's wrong sense as +194.5 degrees, in a copy of
       the bench without the new condition, at commit 611788b. The ota bench still
       prints pm_deg at every corner, with the same figures (``make ota``
       at commit ea08043).
   * - 67
     - `repair probe`_
     - Refusals in terms that the user never gave: ``cascode_l=0.1`` as
       ``l`` with the rule twice, ``cascode_w=0.1`` as finger_w, a mirror's
       two odd counts as labels I and O1, a pair's narrow unit as finger_w,
       ``outputs=(0,)`` as output ratio, and a string's dummies refused
       below 0 and below 1 in two wordings.
     - low
     - The mirror checks both rows' minima under the names given, and
       refuses two odd counts naming units, outputs and the ports. The pair
       names w / (units x fingers), outputs are named by their index, and
       every count below its least says so in one wording.
     - tests/test_requests.py has a case for each, and draws a mirror of
       one unit with an even output, the case just inside.
   * - 68
     - `repair probe`_
     - cap_array's limit of 1000 units left out the dummy ring, so
       ``cap_array(1.3, 1.3, (500, 500))`` drew 1156 units.
     - low
     - The limit counts every unit drawn.
     - tests/test_requests.py refuses ``(450, 450)``, 1024 units with its
       ring, and draws ``(420, 421)``, 961.
   * - 69
     - `repair probe`_
     - A net name given to res_string or cap_array could be of any length
       (100,000 characters were taken with a given cell name). numpy
       integers were refused as counts and numpy float32 as lengths.
     - low
     - Net names are held to 100 characters, and any real number is taken
       as a length and any integer as a count. A float32 of 0.13 misses
       0.13 um by 5e-6 nm, more than the tolerance of 1e-6 nm, and is
       still refused as off the grid.
     - tests/test_requests.py refuses 101 characters, keeps 100, and draws
       a device from numpy numbers.
   * - 70
     - `repair probe`_
     - The noise budget took the rest of the OTA, its run less its first
       stage, as zero whenever the OTA's run came out quieter than the first
       stage alone, which would hide a wrong run.
     - low
     - The budget refuses an OTA whose noise is below its own first
       stage's.
     - tests/test_sizing.py refuses 0.999 times the first stage at
       slow_hot and takes 1.001 times, with the rest by hand.
   * - 71
     - `OTA layout`_
     - The guard check on the OTA, ``python -m bhiko.checks.guard
       build/gds/rld_ota.gds rld_ota INN INP``, prints GUARD FAIL with 46
       faults: 20 gate straps on Metal1, 20 stubs on Metal2, 4 GA tracks on
       Metal3, the trunk and the pin's track. This is finding 32 on the
       built OTA.
     - high
     - The OTA draws its input pair with guard_gate, and INN rises from
       the GA trunk to a TopMetal1 pin under the channel. The integrator's
       driven guard at VREF takes the OTA's INN routes into the summing
       node's route and its INP routes (GB) as drivers. The OTA alone
       carries no guard, so the check is run on the block.
     - ``make check-guard`` prints GUARD PASS for the block in CI, on
       every metal from Metal1 to TopMetal1 (the whole ``signoff run`` at commit 27a56fb),
       and tests/test_rld_layout.py runs the check on the built block.
   * - 72
     - `OTA layout`_
     - The class-AB loop's translinear partners lay far apart: MPC 180 um
       from the centre of MPB2, in another ntap ring, and MNC 116 um and
       four rows from MNB2. A gradient would shift the quiescent current,
       and mismatch runs do not model gradients.
     - medium
     - MNC lies under the middle of MNB2 and MPC under the middle of MPB2,
       each in a row of its own drawn the same way round as its partner.
     - tests/test_ota_layout.py places each within 15 um of its partner's
       centre, with the same orientation.
   * - 73
     - `OTA layout`_
     - The OTA document and signoff/pending still described the OTA as not
       laid out, and no picture, area or table of rows was committed.
     - medium
     - The document has the layout, the picture and the table of rows, and
       the OTA's rows left the pending list.
     - signoff reports a pending row under which nothing fails.
   * - 74
     - `OTA layout`_
     - Under mismatch the copy of MPOUT has its own sample. At tt the
       reader's samples 2, 5 and 9 gave 0.4%, -1.1% and 0.4% between the
       copy and the five extracted fingers.
     - low
     - None needed: the row is judged at the corners only, where the copy
       is exact. The OTA document says so.
     - tests/test_ota.py at slow_cold, and the OTA document.
   * - 75
     - `OTA layout`_
     - A row of a group with sources on two nets and ``source="line"`` drew
       a Metal1 line that joined them and crossed a unit tied to the rail,
       which signoff extract then reported as a short to VSS.
     - low
     - A line row refuses sources on more than one net, on a net other
       than its trunk, and a line that would cross a source it does not
       join.
     - tests/test_ota_layout.py refuses the three cases, with the two nets
       in both orders, and draws a line on one net.
   * - 76
     - `OTA layout`_
     - The layout's comment said a and b sit beside the rails, where a has
       an empty track below VDD and the drops cross every track between a
       part and its own. The largest coupling onto a, 212 of 570 fF, was to
       d1 in the pairs' full-width row tracks.
     - low
     - The comment says what is drawn. The banks' row tracks run only from
       their trunk to their last stub. The pairs' keep the full width so
       that both sides' routes stay equal.
     - tests/test_ota_layout.py compares a trimmed and a full row, and the
       OTA document's parasitics table gives what each net's wiring costs.
   * - 77
     - `block schematic`_
     - The VREF source's own noise was a 151.58 kOhm resistor given
       ``temp=27``. ngspice 45 takes a resistor's instance temperature as
       300.15 K plus the given value, so the generator gave 0.521 uVrms at
       every corner, not 0.5, and vn_vref_source_uvrms read 1.849 at
       slow_hot (``signoff sim noise --schematic`` on the bench of commit
       0c2688e) against 1.845 once mended.
     - low
     - The resistor now sits at the corner's temperature, and a behavioural
       source scales its noise by the square root of 300.15 K over that
       temperature, which gives 0.5 uVrms at any temperature.
     - tests/test_rld_benches.py runs the bench's own generator lines at
       slow_hot and fast_cold and holds them to 4kTR at 27 C within 0.2%.
       1.845 uVrms at slow_hot (``signoff run`` at commit 9bf13f6).
   * - 78
     - `block schematic`_
     - The halved-Cint patch halves Cint in the schematic only, where the
       plan's fault table names the sizing table, the schematic and the
       layout.
     - low
     - The patch sets the sizing table's Cint to 8 units and 25 pF and the
       schematic's to 8 capacitors, and the layout script draws Cint from
       the table. Its header says that the table's corner figures are left
       as they were (finding 113).
     - signoff catches the patch at every corner on the schematic, with
       32.67 to 37.56 degrees (``signoff run`` at commit 9bf13f6), and on
       the extracted block in the fault halved_cint of the whole
       ``signoff run`` of .ci/run at commit 48fade6, from a fresh clone.
   * - 79
     - `block schematic`_
     - A noise sweep of 20 points a decade from 0.5 Hz ends on 99.76 Hz,
       and on the OTA's open-loop bench the integral also depends on the
       grid. The ota bench reads 1.446 uVrms at slow_hot, where 100 and
       200 points a decade and linear sweeps of 200 and 1000 points give
       1.416 to 1.421.
     - low
     - The integrator's noise bench sweeps 200 points linearly from 0.5 to
       100 Hz. The ota bench is left as it is, because it reads high, on
       the safe side of ota_input_noise, and the sizing's budget is built
       on its figure.
     - noise_grid.py (committed at 36c0822) on the benches of commit
       4892ca3, which are unchanged since: the integrator's bench gives
       1.7191 uVrms with 200 and with 1000 linear points, and 1.7178 with
       every log grid that stops at 99.76 Hz.
   * - 80
     - `block schematic`_
     - The loop bench reads its second pair of ac runs, with the 12.5 MOhm
       source, as the plots ac3 and ac4. An analysis added ahead of them
       would move those names.
     - low
     - None. The bench runs one op and four ac analyses in a fixed order.
     - The passive case prints 4.44 to 5.47 at 50 Hz, as the sizing
       expects for the source (``signoff run`` at commit 9bf13f6).
   * - 81
     - `laid-out OTA`_
     - At ss, 85 C and 1.08 V with rppd and MIM at bcs the loop keeps 47.35
       degrees on the schematic and 47.00 with the extracted OTA, less than
       the 48.42 of fast_cold, the least of the four corners.
     - medium
     - The crossings run on the extracted block at 25 points, and a crossing
       within 2 degrees, 0.1 uVrms or 5% of a limit becomes a corner of the
       project's configuration. The least phase margin is 47.08 degrees at
       slow_hot with both passives at bcs, which is held as a corner although
       it is 2.08 degrees from the limit, and the sat current of 9.738 uA at
       fast_cold with MIM at wcs is held as fast_cold_res_bcs_cap_wcs.
     - ``make crossings`` at commit c1ca0fc (doc/crossings.csv and the
       datasheet's Corner crossings), the whole ``signoff run`` at both new
       corners in CI, and
       ``test_every_near_or_missed_crossing_of_the_committed_study_is_a_corner_of_the_configuration``
       in tests/test_crossings.py.
   * - 82
     - `laid-out OTA`_
     - The supply current at ff, 85 C and 1.32 V is 1.362 uA, against the
       1.225 uA that the four corners report. It meets the 2 uA limit.
     - low
     - The same crossing run, with the supply at that corner. It gives 1.362 uA
       at fast_hot_high with rppd and MIM at bcs on the extracted block, 32%
       inside the 2 uA limit, so it needs no corner of its own.
     - ``make crossings`` at commit c1ca0fc (the datasheet's Corner crossings).
   * - 83
     - `laid-out OTA`_
     - Nothing held the integrator's power-up. Only the OTA's start-up as a
       follower was a row.
     - medium
     - The powerup bench closes the loop through the loop bench's
       electrode, body and averager models, with VDD and IBIAS ramped from 0
       in 10 us, and prints body_error_mv and settle_ms. The rows of our own
       block_startup (at most 20 mV) and block_settle (at most 2 ms) hold it
       at every corner.
     - block_startup and block_settle at every corner, worst at slow_hot
       with 1.074 mV and 0.208 ms (``signoff run`` at commit 618f3f2, on
       the schematic) and 1.065 mV and 0.208 ms on the extracted block
       (the whole ``signoff run`` at commit 27a56fb). tests/test_powerup.py holds the
       settle time at slow_cold within 15% to a hand estimate, and runs the
       bench's measures on drawn waveforms just inside and just past the
       band. An estimate of the output's slew into Cint followed by the
       body's own time constant falls well short of the bench's 0.207 ms,
       because the output leaves the rail only as fast as Rin
       feeds the wound-up Cint and the body then rings with the loop's
       damping. The test therefore uses a second-order model of the loop
       released from the rail when the body reaches VREF, which gives
       0.2097 ms.
   * - 84
     - `laid-out OTA`_
     - ``canvas.place(device, 10.5, 0.25)`` placed the part at (10, 0) nm,
       a layer name of ``metal2`` raised a bare KeyError, a netlist that
       called an undefined subcircuit was written silently, and nothing
       told a user how to call the library.
     - medium
     - "Using the library" documents every generator and the composition
       calls, with a worked example (mirror_tail) that ``make`` builds and
       signoff judges. Canvas and Router coordinates must be whole nm on
       the 5 nm grid, layer and metal names the kit's, and every subcircuit
       a cell's netlist calls a kit device or one of its parts, each refused
       with the library's own error naming the parameter. The tap ring is a
       primitive that returns a Device.
     - tests/test_refusals.py (0.5 nm against 1 nm and 5 nm, each
       coordinate off the grid in turn, unknown and garbled layer and metal
       names, a netlist with and without its part) and tests/test_usage.py
       (the tap ring's ports, least size and garbled kind, the page's
       snippets). mirror_tail, tap_ring_ptap_nmos and tap_ring_ntap_pmos
       pass DRC, LVS and pex (``signoff run`` at commit 618f3f2).
   * - 85
     - `first use`_
     - Parts named ``unit`` (2 um) and ``Unit`` (4 um) in one cell were
       written as two subcircuits. ngspice reads names without case, kept
       the first and simulated both parts as 2 um (565 uA where distinct
       names give 867 uA).
     - high
     - The Canvas and the netlist compare part names without case and
       refuse two different parts whose names differ only in case.
     - test_parts_whose_names_differ_only_in_case_are_refused
   * - 86
     - `first use`_
     - Two different parts of one name, one with a lifted gate bar, were
       both placed with the first part's layout, without a word, because
       their netlists are equal.
     - medium
     - The Canvas compares a part with the one of the same name it already
       holds (klayout's LayoutDiff) and refuses a different one. Equal
       requests still place.
     - test_two_different_parts_of_one_name_are_refused_and_equal_ones_are_placed
   * - 87
     - `first use`_
     - A cell could be named sg13_lv_nmos, rppd or cap_cmim, and its
       netlist then called itself and hid the kit's model.
     - medium
     - cell_name refuses the kit's device names, without case.
     - test_a_cell_named_after_a_kit_device_is_refused
   * - 88
     - `first use`_
     - The usage page ran the example as ``python3 examples/mirror_tail.py``,
       which has no bhiko outside the virtual environment.
     - medium
     - The page and the script give ``.venv/bin/python``.
     - ``make cells`` runs the script with the environment's Python in CI.
   * - 89
     - `first use`_
     - The page said a length in um given where nm belongs is refused, but
       ``canvas.place(unit, 10, 0)`` draws at 10 nm.
     - medium
     - No code can tell 10 um from 10 nm. The page now says that only a
       fraction of a nm or an off-grid value is refused, and that
       coordinates are best computed in nm from the parts.
     - None, as the code cannot see the case.
   * - 90
     - `first use`_
     - ``Canvas("x", 1)`` drew off the 5 nm grid (three Offgrid faults in
       the kit's DRC), ``Canvas("x", 0)`` raised ZeroDivisionError and
       ``Canvas("my cell", 5)`` was accepted.
     - medium
     - A Canvas takes only the kit's grid and a plain cell name.
     - test_a_canvas_off_the_kit_grid_is_refused,
       test_a_canvas_without_a_plain_name_is_refused
   * - 91
     - `first use`_
     - ``Device("my cell", ...)`` wrote ``.subckt my cell ...``, and a port
       list with a port given twice was accepted.
     - medium
     - A Device checks its name and ports, without case for repeats.
     - test_a_device_with_a_bad_name_or_port_is_refused
   * - 92
     - `first use`_
     - The netlist check read only X lines, so ``M1 D G VSS VSS
       sg13_lv_nmoss ...`` passed, although no kit device is a model card.
     - medium
     - Every line of a cell's netlist must be an X line or a dot line.
     - test_element_lines_and_m_on_a_part_are_refused
   * - 93
     - `first use`_
     - ``m=2`` on a call of one of our own parts was accepted, although
       ngspice can drop it.
     - medium
     - Refused, naming the instance and the part.
     - test_element_lines_and_m_on_a_part_are_refused
   * - 94
     - `first use`_
     - driven_guard took a route in um and drew no guard, drew a guard off
       the grid for a route off the grid (18 Offgrid faults), and gave no
       valid names for ``M2``.
     - medium
     - Every rectangle of the route, driver and keepout is held to whole nm
       on the grid, and an unknown metal is refused with the valid names.
     - test_guard_refuses_rectangles_off_the_grid_and_unknown_metals
   * - 95
     - `first use`_
     - An untied transistor 30 um inside a tap ring was accepted, and the
       kit's DRC found LU.a and LU.b faults.
     - medium
     - None in the library, because the reach is the kit's rule and signoff
       runs the kit's DRC on every cell that CI lists. doc/runs/tap_reach.py
       draws an untied transistor of each kind 30 um inside its ring as the
       cell tap_reach, for signoff to judge.
     - ``signoff run doc/runs/tap_reach.toml --only drc -j 1`` at commit
       11a6aee fails tap_reach on LU.a at (102.67, 30.55) and LU.b at (30.39,
       30.55). Drawn at 19 um (``doc/runs/tap_reach.py build 19``) the cell
       passes.
   * - 96
     - `first use`_
     - ``tap_ring("ptap", 1, 1, net="VDD")`` ties VDD to the substrate, and
       the usage page did not say so.
     - medium
     - The page says that a ptap ring always ties the substrate.
     - None, a documentation change.
   * - 97
     - `first use`_
     - The run script passive_arrays.py read the removed list
       ``capacitors`` of a cap_array.
     - medium
     - It reads ``values`` by port.
     - None in CI, as the tests do not run the runs folder's scripts. Run
       once after the fix, it printed Cint as 49.9995 pF from the generator
       and from ngspice.
   * - 98
     - `first use`_
     - The netlist check misread ``" + ..."`` continuations, ``w = 2u``
       and ``params:``, refused upper-case kit names and refused a
       subcircuit defined in the cell's own lines.
     - low
     - Continuations after spaces, spaced parameters and ``params:`` are
       read as SPICE reads them, names are compared without case, and a
       ``.subckt`` in the lines counts as defined.
     - test_lines_that_spice_reads_as_calls_of_the_kit_are_written
   * - 99
     - `first use`_
     - ``place(unit, 10**10, 0)`` and ``1e20`` raised klayout's TypeError
       or an OverflowError, and a list as a layer name an unhashable
       TypeError.
     - low
     - Coordinates beyond 2^30 nm are refused with a RangeError, and the
       layer's type is checked first.
     - test_coordinates_past_what_gds_holds_are_refused,
       test_the_last_coordinate_gds_holds_on_the_grid_is_placed,
       test_unknown_layer_is_refused_with_the_kit_layers
   * - 100
     - `first use`_
     - ``box("TopMetal2", ...)`` said TopMetal2 is not a layer of
       ihp-sg13g2, which it is.
     - low
     - The messages say the layer is not one that bhiko draws or labels.
     - test_unknown_layer_is_refused_with_the_kit_layers,
       test_pin_on_a_metal_without_pin_layer_is_refused
   * - 101
     - `first use`_
     - Refusals with wrong or no advice: a pattern of the wrong count was
       told to share one centre, the pattern's positions counted its
       dummies without saying so, several capacitors without a ring were
       not told to take one, a unit too short for the array's stubs named
       no length, and a narrow single finger was named finger_w.
     - low
     - Each message now names what to change, and the least length of the
       array's stubs is found by drawing the units.
     - test_pattern_of_the_wrong_count_names_units_without_advice_on_centres,
       test_several_capacitors_without_a_ring_are_told_to_take_one,
       test_array_stubs_name_the_least_length_that_fits,
       test_a_finger_too_narrow_names_w
   * - 102
     - `first use`_
     - ``nmos(2, numpy.float32(0.47))`` was refused as off the grid,
       because the value is 0.4699999988 um.
     - low
     - A length within 0.05 nm of a whole nanometre is taken as that nanometre,
       which covers a float32 up to 1000 um. 0.47006 um and 0.4725 um are still
       refused as off the grid.
     - tests/test_requests.py:
       ``test_float32_length_is_drawn_as_the_length_it_stands_for``,
       ``test_float32_lengths_up_to_1000_um_are_taken``,
       ``test_length_past_the_snap_is_off_the_grid``,
       ``test_length_within_the_snap_is_taken`` and
       ``test_garbled_length_is_refused_by_name``.
   * - 103
     - `first use`_
     - ``cmim(1000.005, 1.14)`` said ``w = 1000 um is above the maximum of
       1000 um``.
     - low
     - Lengths in messages are printed to the nm.
     - test_a_length_just_past_a_limit_is_printed_to_the_nm and the cmim
       case of test_garbled_request_names_its_parameter
   * - 104
     - `first use`_
     - A Device took ports that have no pin in its layout and parts that
       were never placed, and a second pin on one net replaced the first in
       ``terminals``.
     - low
     - A Device refuses a port with no pin and label in its top cell, a pin on
       a net that is no port, a garbled terminal and a part never placed, and
       Canvas.pin refuses a second pin on one net. The bulk that a cell leaves
       to the ring of the cell that places it stands in Device.untied and needs
       no pin. That bulk is B with tie=False, or the ring's net with
       ring=False.
     - tests/test_refusals.py: ``test_port_without_a_pin_is_refused``,
       ``test_terminal_with_no_pin_drawn_is_refused``,
       ``test_garbled_terminal_is_refused``,
       ``test_pin_on_a_net_that_is_no_port_is_refused``,
       ``test_second_pin_on_one_net_is_refused``,
       ``test_part_never_placed_is_refused``,
       ``test_placed_part_and_pinned_ports_make_a_device``,
       ``test_untied_transistor_leaves_its_bulk_without_a_pin``,
       ``test_pair_without_its_ring_leaves_its_bulk_without_a_pin``,
       ``test_untied_port_that_is_no_bare_port_is_refused`` and
       ``test_untied_bulk_of_a_composed_cell_is_taken``.
   * - 105
     - `first use`_
     - The pair's docstring allowed 1000 units with the dummies, where the
       code allows 500 a side without them, and the usage page gave
       ``nominal`` for every passive, where a cap_array given a list has
       none.
     - low
     - Both texts now say what the code does.
     - None, a documentation change.
   * - 106
     - `first use`_
     - The README named no kit release, and Debian's package named netgen
       is another program than Netgen (netgen-lvs).
     - low
     - The README says what the machine's copy of the kit is and names
       netgen-lvs.
     - None, a documentation change.
   * - 107
     - `first use`_
     - The README's pointer gives the usage page's title and folder, not
       its file.
     - low
     - None. The project cites its documents by title, and the README's
       Layout table lists doc/.
     - None.
   * - 108
     - `block layout`_
     - The block's first DRC run failed M3.b in 18 places and M3.e in 14,
       all in the input pair's channels. The guard's band stood 120 nm
       from the GB track that it was meant to join, and where it did join
       GB the pair made a line wider than 0.39 um at 0.21 um from GA.
     - high
     - driven_guard takes a driver's shape next to its band into the band
       before it closes gaps under the least space, and draws again only
       the part within that space. A guarded pair keeps an empty track
       between GA and GB.
     - The block, guarded_pair and guarded_route pass DRC (the whole
       ``signoff run`` at commit 27a56fb).
   * - 109
     - `block layout`_
     - The noise bench read Ro's and Rin's terms by the schematic's
       instance names. The extracted netlist renumbers its devices, so
       those lines would have voided every noise run on the block.
     - medium
     - The two terms are left out of the bench. The sizing study's noise
       run gives them.
     - The noise bench runs at every corner on the extracted block (the
       whole ``signoff run`` at commit 27a56fb).
   * - 110
     - `block layout`_
     - The build benchmark's tests drew on two small GDS files that
       .gitignore keeps out of the repository, so a fresh clone would have
       failed them.
     - low
     - The tests' stand-in Makefile draws both files at test time.
     - tests/test_bench.py in CI from a fresh clone.
   * - 111
     - `block layout`_
     - ``pair("nmos", 4, 1, units=2, guard_gate=True)`` drew a cell around
       whose GA no guard could close ("the guard on Metal2 is open"), and
       so did 12 of 96 requests of l from 0.47 to 1.0 um. The GA stub stood
       1.04 um from the drain's stub, and at l = 0.13 um the pair's refusal
       asked for 0.47 um, which is still too short.
     - medium
     - With guard_gate, the pair refuses a unit whose GA stub stands under
       1.2 um from its drain's (two wires, the guard's space and band and
       its room to the drain) and names the least length, 1.16 um for one
       finger.
     - tests/test_primitives.py refuses 1 and 1.155 um, draws 1.16 um and
       closes a guard around it.
   * - 112
     - `block layout`_
     - ``routes["S"]`` of a pair held only the Metal4 trunk. The source
       line, its stacks and its Metal3 wire were missing, and so were the
       links of stacked units, so a guard built from the routes was refused
       as open.
     - low
     - The group keeps the source line, its stack and wire to the trunk,
       and each link with its terminals.
     - tests/test_primitives.py finds every metal of the source's route
       and its wire to the trunk.
   * - 113
     - `block layout`_
     - A sizing table that said 25 pF with 16 units, or 30 um units, drew
       a Cint of 50 or 21.7 pF without complaint. The halved-Cint patch also
       halved the typical corner's cint_pf and left the other corners.
     - low
     - The layout refuses a Cint whose drawn capacitance differs from the
       table's by more than 0.1%. The patch changes only the table's design
       and says that the rest is left as it was.
     - tests/test_rld_layout.py (25 pF and 30 um units refused, garbled
       capacitances).
   * - 114
     - `block layout`_
     - Moving the output's column from Metal4 to Metal5 puts 0.49 um2 of
       the output under the summing node's TopMetal1, and the guard check
       still passes. The same edit with VDD or IBIAS would couple them onto
       the summing node unseen.
     - low
     - The guard check fails another net's metal on the next metal up or down
       from the guarded net. It spares two cases and prints their area: the
       Metal5 bottom plate of a MIM whose top plate is the guarded net, found
       by its Vmim (71.8 um2 in the clean block), and a crossing that a placed
       part draws on both sides itself (7.2 um2 inside the OTA's input pair,
       where its drain and source tracks cross GA's stubs and trunk).
       guarded_route's gate now leaves its ring on Metal3, because on Metal2 it
       crossed over the ring's VSS. The part's own crossings stay unchecked by
       design.
     - tests/test_rld_layout.py:
       ``test_output_crossing_under_the_summing_node_fails_the_guard_check``
       (no longer an expected failure) and
       ``test_guard_check_passes_with_vref_driving_the_summing_node``.
       tests/test_guard.py:
       ``test_another_net_crossing_the_guarded_net_fails_by_one_grid_and_passes_touching``
       and ``test_exempt_areas_agree_with_a_hand_count``.
   * - 115
     - `block layout`_
     - ``Canvas.label`` put a text at a point with no metal under it, and
       took the name of a port. The first names no net, and the second
       gives a port a second text. Only LVS or the guard check caught
       either, later and far from the call.
     - low
     - ``label`` refuses a point with no shape of its metal under it, in
       the cell or in a part placed in it, and a port's name; ``pin``
       refuses a net that already has a label. Names are compared without
       case, as LVS reads them.
     - tests/test_refusals.py (a point on the shape's edge taken, one grid
       step past it and on another metal refused, a placed part's metal
       found, the port and label clash in both orders and cases).
   * - 116
     - `block layout`_
     - A guard that could not close said only that other shapes or a
       keep-out cut it, with the place of the route, and named neither
       what cut it nor a remedy.
     - low
     - The refusal names the shape of another net or the keep-out nearest
       the opening by its box, and says how far to move the shape (0.9 um,
       more from wide metal) or that the keep-out must shrink. It cannot
       name the shape's net, because the canvas holds no nets.
     - tests/test_guard.py (a shape, a keep-out, both at unequal distances
       in both orders, and a wide shape's spacing).
   * - 117
     - `crossings step`_
     - The plan places the least phase margin where only Cint is low, but
       on the extracted block slow transistors at 85 C with rppd and MIM
       both at bcs leave 47.08 degrees, against 48.17 with rppd at wcs and
       MIM at bcs.
     - low
     - The crossing is a corner of the configuration
       (slow_hot_res_bcs_cap_bcs), so CI holds every row there, and the
       mismatch study runs its 200 samples there.
     - ``make crossings`` at commit c1ca0fc, the whole ``signoff run`` in
       CI, and ``make mismatch`` (the datasheet's Mismatch).
   * - 118
     - `crossings step`_
     - The 500 pF stretch row is not out of reach. In the sizing's model
       the lead zero at fc in place of 5 fc gives 48.79 degrees at 500 pF
       with the loop gain unchanged at 115.3, where the built zero gives
       31.00 and a zero at 2 fc 38.01.
     - low
     - None in this step. Rz would grow from 87 to 433 kOhm, the
       integrator's gain would flatten to one above fc, so more common mode
       above 7 kHz reaches the body, and the halved-Cint fault would keep
       55.80 degrees and no longer fail phase margin. The choice belongs to
       the next revision of the block, and the row stays in signoff/pending
       with its best figure.
     - ``doc/runs/body_sweep_attempts.py`` at commit 1ffd84e, and the
       stretch row printed by every ``signoff run``.
   * - 119
     - `crossings step`_
     - The guard check spares a crossing that one placed part draws on both
       sides, whatever the other net is. A part that draws SUM on Metal1 and
       its own VDD strap on Metal2 across it passes, and a d1 strap of the OTA
       widened over a SUM stub inside rld_ota passes where the same box in the
       top cell fails.
     - high
     - None yet. The spared crossings of the clean block are the input pair's
       own d1 and output nets over its GA stubs (3.42 um2 and less on each
       metal pair), which the check prints as an area without their nets. A
       part must declare the crossings it draws, with their nets, for the check
       to hold it to them.
     - ``test_a_part_that_draws_vdd_across_the_guarded_net_fails`` in
       tests/test_guard.py, an expected failure and a listed miss, beside
       ``test_a_strap_across_the_guarded_net_in_the_top_cell_fails``.
   * - 120
     - `crossings step`_
     - The exemption of SUM's bottom plates spared the whole Metal5 net joined
       to a plate, so an OUT strip 35 um long under SUM's TopMetal1 route
       passed when it touched the plate.
     - medium
     - Only the plate within 0.6 um of its MIM (MIM.c) is spared as a plate.
       The clean block now spares 48.216 um2 as plates and 23.616 um2 of the
       array's own bottom-plate straps as drawn by the array.
     - ``test_the_bottom_plates_net_beyond_its_plate_fails_joined_or_apart`` in
       tests/test_guard.py and
       ``test_guard_check_passes_with_vref_driving_the_summing_node`` in
       tests/test_rld_layout.py.
   * - 121
     - `crossings step`_
     - Every MIM of the cell was spared under SUM's TopMetal1, so another
       capacitor passed there. With the fix below, one whose bottom plate is
       the driving net VREF and whose top plate is IBIAS still passes.
     - medium
     - Only SUM's own capacitors are spared. A capacitor whose bottom plate is
       the driving net stays open, because the check does not treat the MIM top
       plate as a conductor of its own.
     - ``test_another_capacitor_under_the_guarded_net_fails`` in
       tests/test_guard.py, an expected failure and a listed miss.
   * - 122
     - `crossings step`_
     - An IBIAS GatPoly line with its own contact under SUM's Metal1 inside the
       VREF ring passes, because poly is not taken as the layer below Metal1.
     - medium
     - None yet. The clean block has no such overlap.
     - ``test_another_nets_poly_under_the_guarded_net_fails`` in
       tests/test_guard.py, an expected failure and a listed miss.
   * - 123
     - `crossings step`_
     - SUM on Activ far outside every ring passes, and IBIAS on Metal3 over
       SUM's Metal1 with nothing on Metal2 between passes, because the rule
       looks at the next metal only.
     - low
     - None yet. Both stand as known limits of the rule.
     - ``test_the_guarded_net_on_diffusion_outside_the_ring_fails`` (an
       expected failure) and
       ``test_another_net_two_metals_away_passes_as_the_rule_is_written`` in
       tests/test_guard.py.
   * - 124
     - `crossings step`_
     - The crossings table, written again from a crossings file, took nan as a
       figure and judged it held, so the least-margin crossing moved, and
       spec.worst picked a different corner past a nan in either order.
     - medium
     - read_csv refuses a figure that is not finite, and spec.worst refuses
       nan.
     - ``test_garbled_crossings_file_fails`` and
       ``test_no_worst_is_picked_past_a_nan_in_either_order`` in
       tests/test_crossings.py.
   * - 125
     - `crossings step`_
     - The crossings file took a crossing the study does not run (bogus_corner
       at process zz), and one whose name and point disagree.
     - low
     - read_csv refuses a crossing whose name and point are not one of the
       study's.
     - ``test_garbled_crossings_file_fails`` in tests/test_crossings.py.
   * - 126
     - `crossings step`_
     - The 5% margin was taken on a figure in dB, which lets 3.5 dB of the
       OTA's 70 dB through, about 50% of the gain.
     - low
     - A row in dB is near within 20 log10(1.05), 0.42 dB.
     - ``test_states_just_either_side_of_each_tolerance`` in
       tests/test_crossings.py (70.43 and 70.41 dB).
   * - 127
     - `crossings step`_
     - The crossings table credits a CI corner with holding a row that signoff
       runs only at named corners. ota_startup runs at slow_cold and fast_cold
       only, so a start-up error near 20 mV at slow_hot_res_bcs_cap_bcs would
       show as held by that corner.
     - low
     - None yet. No crossing comes near the start-up limit (1.87 mV at most).
       The rows' corner lists are not read by the crossings script.
     - ``make crossings`` at commit c1ca0fc gives the start-up figures. The
       miss is listed here.
   * - 128
     - `crossings step`_
     - Smaller gaps: Device.untied takes a port other than the bulk, pins drawn
       without Canvas.pin are not compared with the ports, cmrr-sweep takes any
       exit 1 of signoff with a values file, the residual sweep takes the 50 Hz
       residual as the first printed, and the crossings skip the powerup rows
       without saying so.
     - low
     - None yet. The sweep folder is emptied by signoff at each run, and the
       cmrr bench prints its 50 Hz residual first.
     - Listed here. The datasheet names the powerup rows as not run at the
       crossings.

Runs
----

The runs above are in the runs folder beside this document. The ngspice
decks run with ``scripts/ngrun DECK`` on ngspice 45 against the SG13G2
models under PDK_ROOT, and the Python runs with ``.venv/bin/python RUN``
from the project's root. The figures of findings 13 to 16 come from the runs
at commit 818435e, those of finding 22 from the run at commit b436a11, and
those of finding 36 and the MIM.gR note from passive_arrays.py on the library at commit
dbc795d. The OTA's runs below are at commit 2ad5527, body_sweep_attempts.py ran
at commit 1ffd84e and tap_reach.py at commit 11a6aee.

====================== ====================================================
run                    what it gives
====================== ====================================================
headroom.sp            VGS of the pair device and VSG of the load at 250 nA,
                       ss, 85 C and -40 C
vref_source.sp         noise of a VREF source resistance, 0.5 to 100 Hz at
                       85 C
ota_output.py          loop gain and phase margin against the OTA output's
                       quiescent current, at slow_hot and fast_cold
second_stage.sp        gate-referred noise of 1/1 and 2/1 um devices at
                       0.3 uA, ss, 85 C
zero_ratio.py          Rin window against the place of the lead zero
passive_crossings.py   loop gain and phase margin at every rppd and MIM
                       corner from -40 to 85 C
mirror_ratio.py        ratio, input voltage and output resistance of the 1:1
                       and 1:5 cascode mirror cells at four corners
passive_arrays.py      Cint, the 100:1 array and Rin against ngspice, the MIM
                       area of every built cell, and the Metal5 guard's
                       spacing to the bottom plates in guarded_route
pair_gates.py          the ota bench with two and with four gates per pair
                       finger at every corner
ota_crossings.py       the ota bench at the corner crossings, on the
                       schematic or with ``extracted`` on signoff's
                       extracted OTA
ota_parasitics.py      the ota bench on the extracted OTA with groups of its
                       wiring capacitors left out
noise_grid.py          the ota and noise benches' integrated noise at
                       slow_hot with five sweep grids
body_sweep_attempts.py phase margin at 500 and 200 pF and loop gain with
                       the lead zero moved and Rin raised, and the
                       halved-Cint margin with the zero moved
tap_reach.py           an untied transistor of each kind 30 um inside its
                       tap ring, as the cell tap_reach of tap_reach.toml,
                       for ``signoff run doc/runs/tap_reach.toml --only drc``
====================== ====================================================

The crossings and mismatch studies of the block are not in the runs folder.
They are ``make crossings`` and ``make mismatch``, whose scripts lie with the
block's own code, and their tables are in the datasheet.

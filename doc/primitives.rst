Matched primitives
==================

The common-centroid pair and the cascode mirror are built only from the MOS
generators. Each unit is an untied device (``tie=False``), and each row ends
in a dummy device (``dummy=True``) of the same size, whose gates and
diffusions are all on its source. The units are placed as instances of one
cell, so every unit of a primitive is drawn alike, and the netlist calls that
cell's subcircuit once for every unit. No subcircuit of ours carries ``m=``.
A guard ring around the group gives every unit its bulk tie. Every cell that
`make` builds goes through DRC, LVS and extraction in ``signoff run``.

Rows and routing
----------------

A primitive is a stack of rows. In a row the units stand side by side, each
diffusion right-aligned in a column of equal pitch, 1 um apart. The rows are
separated by rails of the guard ring, so each unit sees a rail above and
below it and a unit or dummy on each side.

Above each row lies a routing channel of Metal3 tracks, one for each net that
the row's gates and drains reach. Every drain rises from the middle of its
Metal2 drain bus, and every gate through a Via1 at the end of its gate strap
that lies further from the drain, on a Metal2 stub to the top of the channel.
Each stub drops a Via2 on its own track on the way, so every stub of a row is
as long as every other, whichever track it serves. The gate leaves from the
end of the strap because the middle of a strap of two fingers lies right over
the drain column. The tracks run the full width of the group to Metal4 trunks
outside the ring, which carry the pins. All routes are 300 nm wide, under the wide-metal widths of M1.e and
Mn.e, so the least spacing holds between any two of them.

The input pair shows the result: four rows of five units and two dummies,
each row with its four tracks GA, GB, DA and DB, and the trunks of side A to
the left of the ring and those of side B to the right.

Common-centroid pair
--------------------

``pair(kind, w, l, units, fingers=1, stack=1, rows=None, pattern=None,
ring=True, tie_source=False)`` draws two sides of width ``w`` each, split into ``units``
equal units. Each unit has ``fingers`` fingers of ``stack`` gates in series,
so the OTA's input pair, 100 um a side of four 10 um gates in series, is
``pair("nmos", 100, 10, units=10, stack=4, rows=4)``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - DA, DB
     - Metal4
     - drains of side A and side B
   * - GA, GB
     - Metal4
     - gates of side A and side B
   * - S
     - Metal4
     - the joined sources (left out with ``tie_source``)
   * - VSS or VDD
     - Metal1
     - the guard ring, ptap for nmos and ntap for pmos, and the bulk of
       every unit and dummy

One row reads the same from both ends, ABBA for two units a side. Several
rows alternate the sides along each row, and the upper half of the rows is
the lower half turned through 180 degrees. The pattern is then
point-symmetric about its middle, so each side's centroid is the middle. For
ten units a side in four rows this gives, bottom row first:

::

    D A B A B A D
    D B A B A B D
    D B A B A B D
    D A B A B A D

A plain checkerboard of four rows of five would leave side A 0.1 rows below
the middle. A pattern can also be given row by row in place of ``rows``, for
example ``pattern=["ABBA", "BAAB"]``. Every pattern is checked before it is
drawn. The centroids of both sides must coincide, and every unit must have a
unit or dummy on both sides in its row. AABB is refused as not
common-centroid.

The sources of a row join on a Metal1 line under its units and reach the S
trunk through a via stack beside the first unit. With ``tie_source`` they
join the ring's net instead, as for the OTA's load pair at VDD. The dummies
always sit on the ring's net, off and out of the signal path, so the input
pair's tail node does not carry them.

Cascode mirror
--------------

``cascode_mirror(kind, w, l, outputs=(1,), units=2, stack=1, cascode_w=None,
cascode_l=None, cascode_stack=1)`` draws a mirror row with a cascode row
above it. The input takes ``units`` mirror units and each output its ratio
times as many, so ``outputs=(5,)`` with two units gives 2 input and 10 output
units. The row reads the same from both ends, which puts every branch's
centroid in the middle. At most one branch may have an odd count, and it
takes the middle position.

Each mirror unit has a cascode unit in its own column above it, mirrored so
that the cascode's source column lies over the mirror unit's drain column.
A Metal2 link joins the two, so each column's middle node stays its own and
no track is needed for it. The mirror gates are tied to IN, the drain of the
input's cascodes, and the cascode gates come from VC. This keeps the mirror
units at a drain voltage of VC less one cascode gate-source voltage, and
leaves the input at one gate-source voltage.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - IN
     - Metal4
     - reference current, and the mirror gates
   * - OUT, or OUT1 and on
     - Metal4
     - the outputs, in the order of ``outputs``
   * - VC
     - Metal4
     - cascode gate bias
   * - VSS or VDD
     - Metal1
     - the guard ring, the mirror units' sources and the dummies

VC must sit in a narrow window, because the input's cascode works at a
drain-source voltage of V(IN) less its own source voltage. The 1:5 test cell
at tt has V(IN) at only 0.218 V, and at VC = 0.45 V its input cascode is
pressed toward triode and the ratio rises to 5.052. The block that uses the mirror
must therefore make VC track a gate-source voltage, which is left to the
OTA. The table gives the ratio of output to input current with 100 nA into
IN and OUT at 0.6 V, the input voltage and the small-signal output resistance
at VC = 0.40 V. These are the figures of doc/runs/mirror_ratio.py at commit
b436a11, on each cell's own netlist with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 14 19

   * - cell
     - corner
     - ratio, VC 0.35 V
     - ratio, VC 0.40 V
     - ratio, VC 0.45 V
     - V(IN), V
     - output resistance, MOhm
   * - 1:1
     - tt
     - 1.0036
     - 1.0048
     - 1.0106
     - 0.218
     - 2083
   * - 1:1
     - ss, -40 C
     - 1.0120
     - 1.0021
     - 1.0016
     - 0.295
     - 1853
   * - 1:1
     - ss, 85 C
     - 1.0090
     - 1.0090
     - 1.0152
     - 0.211
     - 1795
   * - 1:1
     - ff, -40 C
     - 1.0017
     - 1.0022
     - 1.0056
     - 0.228
     - 2427
   * - 1:5
     - tt
     - 5.0172
     - 5.0230
     - 5.0519
     - 0.218
     - 417
   * - 1:5
     - ss, -40 C
     - 5.0596
     - 5.0100
     - 5.0078
     - 0.295
     - 371
   * - 1:5
     - ss, 85 C
     - 5.0447
     - 5.0444
     - 5.0758
     - 0.211
     - 359
   * - 1:5
     - ff, -40 C
     - 5.0065
     - 5.0090
     - 5.0261
     - 0.228
     - 486

The tests hold the ratio at tt within 2% of the ratio of unit counts, V(IN)
within 2 mV of one mirror unit run alone as a diode at 50 nA, and the output
resistance within 10% of the slope of the output current between 0.55 and
0.65 V (tests/test_primitives.py). Mismatch is not simulated here.

Guard rings
-----------

``tap_ring`` draws a closed ring of Activ and Metal1 with contacts along its
whole length, ptap in pSD or ntap in its own NWell, and a rail across it
between every two rows. Untied units inside take their tie from the ring and
its rails. After drawing, the primitive checks that every row lies in a hole
of the merged ring, so a gap of one grid step is reported as open, and that
every point of every unit's diffusion lies within LU.b (ptap) or LU.a (ntap)
of the ring. With ``ring=False`` a primitive is a part for a larger cell that
brings the ring, and like an untied device it cannot be judged alone.

Range
-----

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - limit
     - value
     - source
   * - units, rows, output ratio
     - at least 1, and rows divide the units
     - the request
   * - units in one pattern
     - at most 1000
     - our own, so that a mistyped count is refused at once
   * - cell name
     - an ASCII identifier of at most 100 characters
     - our own, so that GDS, SPICE and the file keep the same name
   * - pattern
     - common-centroid, with every unit beside a unit or dummy
     - the placement check
   * - unit width
     - w / units on the 5 nm grid
     - SG13G2 Layout Rules, section 3.1 Off-grid
   * - Metal2 stubs of one unit
     - at least 0.51 um apart, centre to centre
     - our own, one route width and Mn.b. A single gate of one finger needs
       an L of at least 0.47 um.
   * - diffusion to the ring
     - at most 20 um
     - LU.a and LU.b
   * - each unit
     - the MOS generator's range
     - its range table

Matching measures
-----------------

``bhiko.checks.matching`` reads a built GDS back. ``placed_pattern`` rebuilds
the rows from the instances, whose properties (key 1) carry their side, and
``placed_centroids`` checks that pattern and requires the sides' centres to
agree within one grid step. ``routed`` traces a net from its label through
Metal1 to Metal4 and the vias between them, and stops at Cont, so no device's
poly or diffusion is part of it. Its length on each metal is the net's
merged area over the route width, so one grid step more of any route adds one
grid step. ``check_equal`` requires two nets to agree within one grid step on
every metal and in the count of every via. Both sides of a pair use the same
unit cell, so the metal inside the units adds equally to both.

Cells
-----

These cells are built by `make` and pass DRC, LVS and pex in ``signoff run``.
The areas are signoff's figures at commit b436a11.

.. list-table::
   :header-rows: 1
   :widths: 42 12 46

   * - cell
     - area, um2
     - purpose
   * - pair_nmos_w100_l10_f1_s4_u10_r4
     - 17977
     - the OTA's input pair
   * - pair_pmos_w80_l10_f1_s8_u8_r4_ts
     - 31040
     - the OTA's load pair, sources on VDD
   * - pair_pmos_w4_l1_f1_s1_u2_r1
     - 181
     - small PMOS pair, ABBA
   * - pair_nmos_w4_l1_f1_s1_u4_ABBA_BAAB
     - 258
     - a pattern given row by row
   * - pair_pmos_w8_l0p5_f2_s2_u2_r1
     - 272
     - units of two fingers, each a stack of two
   * - pair_nmos_w1_l0p47_f1_s1_u2_r1
     - 112
     - the shortest single gate whose stubs fit
   * - mirror_nmos_w2_l10_s2_cas_w2_l10_s1_1to1_u2
     - 1696
     - 1:1 bias mirror, 100 nA
   * - mirror_nmos_w2_l10_s2_cas_w2_l10_s1_1to5_u2
     - 3901
     - 1:5 tail mirror, 100 nA in and 500 nA out
   * - mirror_nmos_w1_l2_s1_cas_w1_l2_s1_1to1_2_u2
     - 452
     - two outputs
   * - mirror_pmos_w2_l2_s1_cas_w2_l2_s1_1to2_u1
     - 303
     - PMOS mirror, an odd count in the middle of its row
   * - mirror_nmos_w1_l0p47_s1_cas_w1_l0p47_s1_1to1_u2
     - 172
     - the shortest single gate whose stubs fit
   * - nmos_w2_l0p5_f2_s3_dummy, pmos_w1_l0p5_f1_d1_dummy
     - 21, 24
     - dummy devices with their own tie

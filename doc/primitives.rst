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

The 100 um input pair cell shows the result: four rows of five units and
two dummies, each row with its tracks GA, GB, DA and DB, and the trunks of
side A to the left of the ring and those of side B to the right. An empty
track lies between the gates and the drains and another between the two
drains, because in the OTA's first extraction the 740 fF between the OTA's
nets a and d1, most of it between the two pairs' DA and DB tracks, took
several degrees of phase margin.

A track may stay empty in any group, and a group may run each track only
from its trunk to its last stub (the OTA's banks do) where no two nets need
equal routes. A unit's drain rises straight to the source of the unit above
it, on a Metal2 link, wherever the two share a net, as in the cascode
mirror's columns and the OTA's chains. A row's sources join on a Metal1 line
only when they are all on the line's own trunk net, and the line crosses no
other source.

Common-centroid pair
--------------------

``pair(kind, w, l, units, fingers=1, stack=1, rows=None, pattern=None,
ring=True, tie_source=False)`` draws two sides of width ``w`` each, split into ``units``
equal units. Each unit has ``fingers`` fingers of ``stack`` gates in series,
so the OTA's input pair, 200 um a side in 20 units of two 10 um gates in
series, is ``pair("nmos", 200, 10, units=20, stack=2, rows=4)``.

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

With ``guard_gate`` the pair leaves room for a driven guard around GA on
every metal that GA uses, with GB as the guard's driver, as in an OTA whose
inverting input is a summing node and whose other input sits at the same
potential. Every unit's gate bar is lifted 1 um off its diffusion, as by
the generators' own ``guard_gate``, GA's trunk stands two empty places from
DA's, an empty track lies between GA and GB in every row, and tracks run
only from their trunk to their last stub. The guard's band must also fit
between GA's stub and the drain's on Metal2, so the pair refuses a unit
whose two stubs stand under 1.2 um apart and names the least length, for
example 1.16 um for units of one finger and one gate. The cell
``guarded_pair`` holds such a pair with its guard.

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
   * - units of a pair
     - even
     - common-centroid. On a full grid of r rows and c columns with an odd
       count u a side, rc = 2u, so one of r and c is even and the other odd.
       Equal centroids would then need each side's column numbers (c even)
       or row numbers (r even) to add up to u (c - 1) / 2 or u (r - 1) / 2,
       which is not a whole number. No count of rows and no given pattern
       holds such a pair.
   * - stack, cascode_stack
     - at most 100 gates, and fingers times stack at most 100
     - the kit's PCell table (maxNG), named by the parameter given
   * - gates on one strip of a device
     - fingers plus the dummies at both ends, times stack, at most 100
     - the same table. ``nmos(0.3, 0.13, stack=33, dummies=1)`` has 99 and
       is drawn, ``stack=34`` has 102 and is refused (tests/test_requests.py).
   * - units in one pattern
     - at most 1000
     - our own, so that a mistyped count is refused at once
   * - cell name
     - an ASCII identifier of at most 100 characters, and none of the
       names of the parts that the cell holds. A name made from the
       request that grows past it is refused with the parameter that made
       it long (pattern, outputs, well_net, units or dummy_net). A net
       that the request names (well_net, dummy_net) is held to the same 100
       characters.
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
The areas are signoff's figures at commit b436a11, and the pairs' at commit
040eea2, after their empty tracks.

.. list-table::
   :header-rows: 1
   :widths: 42 12 46

   * - cell
     - area, um2
     - purpose
   * - pair_nmos_w100_l10_f1_s4_u10_r4
     - 19201
     - the plan's first input pair, four gates in series
   * - pair_pmos_w80_l10_f1_s8_u8_r4_ts
     - 33088
     - the OTA's load pair, sources on VDD
   * - pair_pmos_w4_l1_f1_s1_u2_r1
     - 202
     - small PMOS pair, ABBA
   * - pair_nmos_w4_l1_f1_s1_u4_ABBA_BAAB
     - 300
     - a pattern given row by row
   * - pair_pmos_w8_l0p5_f2_s2_u2_r1
     - 304
     - units of two fingers, each a stack of two
   * - pair_nmos_w1_l0p47_f1_s1_u2_r1
     - 130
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

Capacitor array
---------------

``cap_array(w, l, units, ring=None, columns=None, dummy_net="VSS")`` places
equal ``cmim(w, l)`` units on a grid, each within MIM.g, as instances of one
cell. Given a count, the units form one capacitor with the ports PLUS (top
plates) and MINUS (bottom plates). Given a list of counts, they form one
capacitor for each, with the ports PLUS1, MINUS1, PLUS2 and on, at most 25 of
them. Dummy units have both plates on ``dummy_net``, which is then a port too
and may not share a plate's name in any case. The cell's name tells a list
of counts (``c100_1``) from a single count (``u16``), and carries a column
count other than the default and a dummy net other than VSS.

One capacitor is an absolute value, so a dummy ring buys it no matching and
is left out unless ``ring=True``. Its units are joined as a mesh. TopMetal1
straps of TM1.a join neighbouring top plates, and 2 um Metal5 straps join
the bottom plates under them. PLUS is a TopMetal1 tab left of the middle row,
reaching out to where a TopVia1 clears the bottom plate by Mn.f, and MINUS a
Metal5 tab right of it. The top plates then stay on TopMetal1, which is what
the integrator's Cint needs. Its top plate is the summing node, and a driven
guard can close around the whole array on that one metal. Cint, 16 units of
45.59 um from the sizing table, is ``cap_array(45.59, 45.59, 16)``, 191.7 by
189.0 um, so it fits the plan's 200 by 200 um.

Several capacitors are placed point-symmetric about the middle of the
smallest square that holds them. At most one of them may have an odd count,
and it takes the middle cell. The other cells pair off through the middle,
nearest pairs first, and each pair goes to the capacitor furthest behind its
share. A ring of dummies is added round the outside by default. The 100:1
test cell, ``cap_array(5, 5, (100, 1))``, is placed like this (D is a
dummy):

::

    D D D D D D D D D D D D D
    D D D D A A A A A D D D D
    D D A A A A A A A A A D D
    D D A A A A A A A A A D D
    D A A A A A A A A A A A D
    D A A A A A A A A A A A D
    D A A A A A B A A A A A D
    D A A A A A A A A A A A D
    D A A A A A A A A A A A D
    D D A A A A A A A A A D D
    D D A A A A A A A A A D D
    D D D D A A A A A D D D D
    D D D D D D D D D D D D D

Such an array is routed through a channel left of each column. Every unit
sends its top plate on a TopMetal1 stub along its upper edge to a TopVia1,
and its bottom plate on a Metal5 stub along its lower edge, into the channel
and down to a Metal4 track of its net. Each channel carries a track of every
net, at the same place in every channel, so each unit of a capacitor has the
same stubs. Under the array every track drops a Via3 on a Metal3 bus of its
net, and the buses carry the pins. A unit must be at least 1.22 um long for
both stubs to fit beside each other.

.. list-table:: Limits of cap_array
   :header-rows: 1
   :widths: 25 30 45

   * - parameter
     - limit
     - source
   * - w, l
     - the range of cmim
     - MIM.a, MIM.f, MIM.g and the kit's PCell table
   * - l, with channels
     - at least 1.22 um
     - room for both stubs (``array stubs``)
   * - units
     - at most 1000 in all, dummies included (961 for ``(420, 421)`` with
       its ring is drawn, 1024 for ``(450, 450)`` is refused, in
       tests/test_requests.py)
     - our own limit, as for the pair and the mirror
   * - dummy_net
     - a net name of at most 100 characters
     - our own, as for a cell name
   * - MIM of all units, dummies included
     - at most 174,800 um2
     - MIM.gR, the deck's limit on the MIM of a whole chip, so one array
       can never hold more. ``cap_array(75, 75, 31)`` holds 174,375 um2 and
       is drawn, 32 units are refused.
   * - counts of a list
     - at most one odd
     - common-centroid
   * - columns
     - one capacitor without a ring, at most its count
     - our own

The generator's capacitance comes from the kit's area and perimeter terms.
On the array's own netlist in ngspice at 27 C and the typical corner,
doc/runs/passive_arrays.py gave 49.9995 pF for Cint against 49.9995 pF from
the generator, and 3.8300 pF and 38.300 fF against the same for the 100:1
cell, run on the library at commit dbc795d. tests/test_arrays.py holds each
to 0.5%.

Resistor string
---------------

``res_string(w, l, segments, dummies=1, well_net=None)`` draws ``segments``
rppd segments of w by l in series from PLUS to MINUS, joined alternately over
the top and under the bottom by Metal1 jumpers, with ``dummies`` more
segments at each end. Without ``well_net`` the body lies on the substrate in
a ptap ring to VSS. With it, the body lies over an NWell that an ntap ring
ties to ``well_net``, which becomes the third port. The dummies sit on the
ring's net, each head running straight out to the ring. Each segment is an
rppd of its own in the netlist, the dummies with all three terminals on the
ring's net. The nodes between segments are r1, r2 and on, so a well net may
not take one of those names.

The integrator's strings come from the sizing table, each over an NWell tied
to VREF: Rin of 83 segments of 1 by 20.035 um (433.0 kOhm), Rz of 17 by
19.645 um (87.0 kOhm) and Ro of 29 by 19.86 um (150.0 kOhm). For Rin
doc/runs/passive_arrays.py gave 433.039 kOhm in ngspice at res_typ and 27 C
against 433.039 kOhm from the generator, on the library at commit 2ad5527,
and tests/test_arrays.py holds it to 0.5%. The
limits are those of rppd, with 1 to 4 dummies at each end. A well net may
not be VSS, PLUS or MINUS.

Driven guard
------------

``driven_guard(canvas, t, route, driver, keepout=None)`` draws the guard of a
route into a cell being built. ``route`` gives the route's own wires and pads
by metal, and every shape of the cell that touches one of them on that metal
is guarded with it, such as a gate strap or a top plate. ``driver`` gives
shapes on the driven net that the guard may touch, and ``keepout`` places
where it must not be drawn.

On every metal the route uses, from Metal1 to TopMetal1, the guard is a band
300 nm wide at 300 nm from the guarded shapes (TM1.a at TM1.b on TopMetal1).
Over the route's wires on the metals next to it the band widens into a
shield, out to the wider of the two guards, so that neighbouring guards
overlap. Shapes of other nets are cut out 300 nm wide. Where the guard, a
guarded shape or another net is wider than 10 um, found as the deck finds
it, the spacing is 600 nm (M1.f, Mn.f). Slivers under the least width and
gaps under the least space are closed. A driver shape may not touch the
route, because the guard would then short the route to its own net. Vias join the guard metals wherever two of
them overlap, on a lattice of 0.82 um. The guard never taps the substrate,
because a ptap on another net than VSS shorts that net to VSS. Under a
guarded resistor the driven net has its own NWell, which ``res_string``
draws with ``well_net``.

After drawing, the guard checks itself. Every guarded shape outside the
keep-outs must lie in a hole of the guard on its metal, and every piece of
the guard must reach a driver shape through the guard's own metals and
cuts. Otherwise it refuses the route with the metal and place. An open
guard also names, by its box, the shape of another net or the keep-out
nearest the opening, and says how far to move the shape (the band's 600 nm
and the 300 nm cut, or 600 nm where the shape is wide) or that the keep-out
must shrink. The canvas holds no nets, so the refusal cannot name the
shape's net.

A transistor whose gate is guarded needs room for the Metal1 ring between
its diffusion and its gate bar. ``nmos`` and ``pmos`` take ``guard_gate=True``
for this, which lifts the bar to 1 um above the diffusion.

Guard check
-----------

The guard check is ``python -m bhiko.checks.guard GDS CELL NET DRIVER``, and
``make check-guard`` runs it on the test cell below. It extracts the cell's
connectivity with KLayout, finds the guarded net and the driving net by their
labels, and then requires on every metal from Metal1 to TopMetal1 that each
shape of the guarded net lies in a hole of the driving net's shapes on that
metal. A ring guards only what it holds alone, so a hole that holds the
guarded net may hold no shape of a third net on that metal. The guarded
net's rppd heads, and the PolyRes bodies that touch them, must lie over the
driving net's NWell. Labels are matched without case, as LVS matches them.
The check exits 0 with GUARD PASS, and 1 with GUARD FAIL and the faults or
GUARD ERROR when it cannot run.

Two more rules cover what a ring on one metal does not see. The guarded
net's GatPoly, with the poly beyond each of its gates, must lie in a hole of
the driving net's Metal1 that holds no other net's Metal1 or poly, or within
1 um of one of its own gates. The 1 um is the lift of a guarded gate's bar,
so a gate's own poly passes and a poly route of the guarded net fails with
its place. No other net's metal may lie over or under the guarded net on the
next metal up or down, because a crossing couples that net straight onto
the guarded net past every ring. The driving net is no other net here, so a
shield of the guard passes.

Device bodies are cut out of the connectivity, so that no device joins two
nets, and some device shapes need no ring. The report prints this list:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - footprint
     - what it exempts
   * - gate over Activ
     - GatPoly over Activ is cut out, so a gate joins nothing
   * - rppd body
     - PolyRes, and GatPoly under it, conducts nothing, so an rppd joins
       nothing
   * - rppd head
     - Metal1 over an rppd head (GatPoly inside EXTBlock and off PolyRes)
       needs no ring
   * - gate end
     - GatPoly within 1 um of its own gate needs no Metal1 ring
   * - MIM
     - TopMetal1 over MIM needs no ring, and MIM is left out of the
       connectivity, so the plates stay apart
   * - MIM plates
     - the bottom plate (Metal5) of a MIM whose top plate is the guarded net
       may lie under the guarded net's TopMetal1. The capacitor is found by
       the Vmim on its top plate over the MIM, and the plate by its Metal5
       over that MIM, so the straps between the plates are spared too
   * - placed part
     - a part placed in the cell may run another net over or under the
       guarded net where it draws both shapes itself, as the pair's tracks
       cross its GA stubs. The report gives the area spared

A missing label, a label with no shape under it, two unjoined nets of one
label, the same net for both labels, and a missing or unreadable GDS all
fail. The string's own ntap ring on VREF holds the heads of every segment,
so it is no guard on Metal1, and a guarded rppd head's Metal1 is spared only
by its footprint.

Guarded test cell
-----------------

``guarded_route`` is a summing node in small. An rppd string of five 1 by
5 um segments over an NWell on VREF has its MINUS end on the net SUM. SUM
rises on Metal2, runs to the gate of ``nmos(2, 1, guard_gate=True)`` in its
own ptap ring, and climbs a via stack to a TopMetal1 wire into the PLUS tab
of a 2 by 2 mesh of 10 um MIM units. The gate leaves its ring on Metal3,
because on Metal2 it would cross over the ring's VSS. The guard on VREF
rings SUM on Metal1 (at the gate), Metal2 to Metal5 (the route and the
stacks) and TopMetal1 (round the whole array), and it is tied to VREF where
its Metal1 shield meets the string's ntap ring. The string's inside is kept out of the Metal1
guard.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - IN
     - Metal1
     - the string's far end
   * - SUM
     - Metal2
     - the guarded node
   * - OUT
     - Metal5
     - the array's bottom plates
   * - D
     - Metal2
     - the transistor's drain
   * - VREF
     - Metal1
     - the string's NWell ring and the guard
   * - VSS
     - Metal1
     - the transistor's ptap ring, its source and bulk

The cell passes DRC, LVS and pex in signoff and the guard check in CI.
Signoff's fault dropped_guard applies tests/faults/dropped_guard.patch, which
leaves the guard out, and requires ``make check-guard`` to fail with GUARD
FAIL on the copy. The block's own missing-guard fault waits for the block's
layout.

The cases of tests/test_guard.py are edits of the built cell
(tests/cases/guard_edits.py). Each must fail: a slot of one grid step through
the ring on Metal2, Metal3 or TopMetal1, the TopMetal1 ring taken away, the
Metal2 rings replaced by one frame round the whole cell, the guard cut loose
from VREF, VSS asked for as the driving net, the string's NWell taken away or
cut from under the guarded segment's body, SUM shorted to the guard, a Metal1
shape one grid step past an rppd head, the SUM or VREF label taken away or
moved off every shape, and a missing or garbled GDS. The same Metal1 shape
that ends exactly at the head's edge passes. For the poly rule, a poly
route from the gate's end 5 um up beside the transistor fails, and the
gate's poly run on to 1 um past the diffusion passes while one grid step
more fails. The gate bar fails once the Metal1 ring round its strap is
opened. A small cell of a Metal2 wire in its guard holds the crossing
rule's cases, where a Metal1 or Metal3 box of another net that overlaps the
wire by one grid step fails and the same box that only touches it passes.

New cells
---------

The areas are signoff's figures at commit f063245, and those of the Rin and Rz strings at
commit 2ad5527, after the sizing took the measured OTA.

.. list-table::
   :header-rows: 1
   :widths: 42 12 46

   * - cell
     - area, um2
     - purpose
   * - cap_array_w45p59_l45p59_u16
     - 36222
     - Cint, 50 pF as one mesh
   * - res_string_w1_l20p035_s83_d1_nw_VREF
     - 2843
     - Rin, 433 kOhm over the VREF NWell
   * - res_string_w1_l19p645_s17_d1_nw_VREF
     - 664
     - Rz, 87 kOhm over the VREF NWell
   * - res_string_w1_l19p86_s29_d1_nw_VREF
     - 1062
     - Ro, 150 kOhm over the VREF NWell
   * - cap_array_w5_l5_c100_1_ring
     - 11776
     - a 100:1 ratio
   * - cap_array_w7_l7_u4_ring
     - 1650
     - one capacitor in a dummy ring
   * - cap_array_w4_l4_c2_2_ring
     - 910
     - two equal capacitors
   * - cap_array_w3_l3_c3_4_ring
     - 1044
     - an odd count in the middle
   * - cap_array_w1p14_l1p22_c2_2_ring
     - 380
     - the shortest unit whose stubs fit
   * - cap_array_w1p14_l1p145_u1000
     - 11121
     - the most units
   * - res_string_w0p5_l2_s3_d1
     - 29
     - over the substrate
   * - res_string_w1_l2_s2_d4_nw_VREF
     - 88
     - the most dummies
   * - res_string_w0p5_l0p5_s101_d1
     - 313
     - the most segments
   * - nmos_w2_l1_f1_gg, pmos_w4_l0p5_f2_gg
     - 18, 30
     - gate bars lifted for a guard
   * - guarded_route
     - 2411
     - the guarded summing node

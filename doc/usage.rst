Using the library
=================

Every generator of bhiko draws one cell with klayout.db and returns it as a
``Device``, which holds the cell's layout, its SPICE netlist on the kit's
models and the place where each port is labelled. Devices come from the
generators in ``bhiko.devices`` and primitives from ``bhiko.primitives``. A
cell of several parts places their cells in a ``Canvas``, joins them with a
``Router`` and lists the parts, so that its netlist calls their subcircuits.
The designs behind the generators are described in "Passive devices" and
"Matched primitives".

A first device
--------------

.. code-block:: python

    from bhiko.devices import RangeError, RequestError, cmim, nmos, pmos, rppd
    from bhiko.primitives import cap_array, cascode_mirror, driven_guard, pair, res_string, tap_ring

    device = nmos(4, 1, fingers=2)
    gds, spice = device.write("build/gds", "build/spice")
    print(device.name, device.ports)

This draws an sg13_lv_nmos of 4 um total width in two fingers of 2 um, 1 um
long, in its own ptap ring, and prints ``nmos_w4_l1_f2 ['D', 'G', 'S', 'B']``.
``Device.write(gds_dir, spice_dir)`` writes the layout to
``gds_dir/NAME.gds`` and the netlist to ``spice_dir/NAME.spice``, creating
the folders, and returns both paths. ``make`` writes every cell of the
library to build/gds and build/spice in this way, which is where signoff
reads them.

Lengths and refusals
--------------------

Every length that a generator takes is in um and must lie on the kit's 5 nm
grid. The generators check each request against their range table before
they draw. A request outside it is refused with ``RangeError``, whose message
starts with the rule it would break (a rule of the SG13G2 Layout Rules, a
limit of the kit's PCell table, or one of our own) and names the parameter.
A parameter of the wrong type, an unknown parameter or a bad name is refused
with ``RequestError``. Both are ValueErrors.

.. code-block:: python

    try:
        nmos(4.001, 1)
    except RangeError as err:
        print(err)

This prints ``grid: w = 4.001 um is off the 5 nm grid (SG13G2 Layout Rules,
section 3.1 Off-grid)``. A length within 0.05 nm of a whole nm is taken as that
nm, so a float32 such as ``numpy.float32(0.47)``, which holds 0.4699999988 um,
is drawn as 0.47 um. The 0.05 nm covers a float32 up to 1000 um, the longest
side of any single device, and 0.47006 um is still refused.

Every cell is named from its request unless a ``name`` is given, so equal
requests give equal cells. A name must be a plain ASCII identifier of at most
100 characters.

The Device
----------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - attribute
     - contents
   * - name
     - the cell name, also the subcircuit's name and the files' names
   * - layout, cell
     - the klayout.db Layout (database unit 1 nm) and its top cell
   * - ports
     - the subcircuit's ports, in order
   * - devices
     - the netlist lines inside the subcircuit
   * - spice
     - the whole netlist, the parts' subcircuits first and the cell's own last
   * - terminals
     - for each labelled port, ``(metal, (x1, y1, x2, y2))`` of its pin in nm
   * - parts
     - the Devices whose subcircuits the netlist calls
   * - nominal, unit
     - the value at the typical corner and 27 C, in ``"F"`` or ``"Ohm"``, for
       cmim, rppd, res_string and a cap_array of one capacitor given as a
       count (None for transistors and for a cap_array whose units are a
       list, which gives ``values``)
   * - values
     - for a cap_array, the capacitance of each capacitor under its PLUS port
   * - ring
     - for primitives drawn in a tap ring, the ring (``ring.outer``, the outer
       box of its Activ, and ``ring.taps``, every strip) in nm
   * - untied
     - the bulk ports that have no pin, because the cell that places this one
       brings the tie (B of ``tie=False``, the ring's net of ``ring=False``)

Pins are labelled on metal in the cell's own frame, with the layer's pin
shape and a text label. A port of an untied transistor (B) has no terminal,
because the cell that places it brings the tie. A Device checks this when it
is made. Every port but those in ``untied`` must have its pin shape and label
in the top cell where ``terminals`` puts it, every pin must name a port, and
every Device in ``parts`` must be placed in the layout. Each is refused with
``RequestError``.

Devices
-------

The range of each parameter is the one the generator checks, and the sizes
are in um.

.. list-table:: nmos and pmos
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - w
     - 0.3 to 10 um a finger
     - total gate width, split into equal fingers
   * - l
     - 0.13 to 10 um
     - gate length
   * - fingers
     - 1 to 100
     - fingers side by side, sharing diffusion
   * - dummies
     - 0 or more
     - dummy fingers at each end
   * - stack
     - 1 to 100
     - gates in series in every finger, with fingers x stack and
       (fingers + 2 dummies) x stack each at most 100
   * - tie
     - True
     - a tap ring as the bulk B (ptap for nmos, ntap in its own NWell for
       pmos). False draws a part for a cell that brings the ring.
   * - dummy
     - False
     - draw only dummy fingers (fingers + 2 dummies), for the end of a row
   * - guard_gate
     - False
     - lift the gate bar 1 um above the diffusion, for a driven guard

.. list-table:: Ports of nmos and pmos
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - D
     - Metal2
     - drain bus across the middle of the fingers
   * - G
     - Metal1
     - strap on the gate bar above the fingers
   * - S
     - Metal1
     - source bus under the fingers
   * - B
     - Metal1
     - bottom strip of the tap ring, labelled only with ``tie=True``

A dummy device has the ports S and B only. Its every finger has gate and
diffusion on S.

.. list-table:: cmim, ports PLUS (TopMetal1 top plate) and MINUS (Metal5 bottom plate)
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - w, l
     - 1.14 to 1000 um, 1.3 to 5625 um2
     - sides of the MIM, whose corner is at (0, 0)

.. list-table:: rppd, ports PLUS and MINUS (Metal1 heads) and BN (Metal1 ring)
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - w
     - 0.5 to 1000 um
     - width of every segment
   * - l
     - 0.5 to 1000 um
     - length of every segment
   * - segments
     - 1 to 101
     - segments in series, side by side
   * - well
     - False
     - lay the body over an NWell in an ntap ring, not on the substrate in a
       ptap ring

The top plate of a cmim comes first in its netlist, as the kit's model
expects. BN of an rppd is the bulk node of every segment.

Primitives
----------

The pair and the cascode mirror are rows of untied units in one guard ring,
a ptap ring on VSS for ``kind="nmos"`` and an ntap ring on VDD for
``kind="pmos"``. Their signal ports are the top 1 um of Metal4 trunks outside
the ring, and the ring's net is labelled on the ring's bottom strip in
Metal1.

.. list-table:: pair, ports DA, DB, GA, GB, S and VSS or VDD
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - kind
     - nmos, pmos
     - kind of the units
   * - w
     - 0.3 to 10 um a finger
     - total width of each side, split into units of fingers
   * - l
     - 0.13 to 10 um
     - gate length
   * - units
     - even, at most 500
     - units a side
   * - fingers, stack
     - as for nmos
     - fingers of every unit, and gates in series in every finger
   * - rows
     - 1 or more
     - rows of the common-centroid pattern
   * - pattern
     - rows of A and B
     - the pattern given bottom row first, such as ``["ABBA", "BAAB"]``,
       in place of rows
   * - ring
     - True
     - draw the guard ring
   * - tie_source
     - False
     - join the sources to the ring's net, which leaves out S
   * - guard_gate
     - False
     - leave room for a driven guard around GA that GB drives, with l of
       1.16 um or more for one finger

.. list-table:: cascode_mirror, ports IN, OUT (or OUT1 and on), VC and VSS or VDD
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - kind
     - nmos, pmos
     - an nmos mirror sinks its currents, a pmos mirror sources them
   * - w, l
     - as for nmos, one finger
     - width and length of a mirror unit
   * - outputs
     - whole ratios
     - one output for each ratio to the input
   * - units
     - units x (1 + the ratios) at most 1000
     - mirror units of the input, and ratio times as many for an output
   * - stack
     - as for nmos
     - gates in series in every mirror unit
   * - cascode_w, cascode_l, cascode_stack
     - as w, l and stack
     - the cascode units, w, l and 1 if not given
   * - ring
     - True
     - draw the guard ring

.. list-table:: cap_array, ports PLUS and MINUS, or PLUS1, MINUS1 and on, and dummy_net
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - w, l
     - as for cmim, l from 1.22 um with channels
     - sides of every unit
   * - units
     - a count or a list of counts, at most 1000 units with the dummies
     - one capacitor, or one for each count with at most one odd count
   * - ring
     - on for a list
     - a ring of dummy units around the array
   * - columns
     - 1 to the count
     - columns of the mesh of one capacitor without a ring
   * - dummy_net
     - a net name, VSS
     - the net of both plates of every dummy, then a port

One capacitor without a ring is a mesh with PLUS on a TopMetal1 tab at its
left and MINUS on a Metal5 tab at its right. Every other array brings its
ports out on Metal3 buses under it.

.. list-table:: res_string, ports PLUS and MINUS (Metal1 heads) and VSS or well_net (Metal1 ring)
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - w, l
     - as for rppd
     - width and length of every segment
   * - segments
     - 1 to 101
     - live segments in series
   * - dummies
     - 1 to 4
     - dummy segments at each end, on the ring's net
   * - well_net
     - a net name
     - lay the body over an NWell that an ntap ring ties to this net

.. list-table:: tap_ring, port net (Metal1 bottom strip)
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - range
     - meaning
   * - kind
     - ptap, ntap
     - Activ in pSD on the substrate, or in an NWell that covers the ring
       and everything inside it
   * - w, h
     - 0.005 to 1000 um
     - width and height of the clear inner area
   * - net
     - a net name, VSS for ptap and VDD for ntap
     - the ring's net

The inner area of a tap ring runs from (0, 0) to (w, h) in the ring's own
cell, and the ring's Activ stands 0.45 um outside it. Every shape of a part
placed inside, its implants and NWell included, must lie within the inner
area. The ring then keeps every rule against it, however small the area,
because the gap alone holds the ring's hole open past Act.b, Act.e, pSD.b
and pSD.l. A part with no tie of its own must lie within 20 um (LU.a, LU.b)
of the ring. The library does not check that reach in a composed cell, and
the kit's DRC does (rules LU.a and LU.b) when signoff judges the cell. For
example, doc/runs/tap_reach.py draws an untied transistor of each kind 30 um
inside its ring, and ``signoff run doc/runs/tap_reach.toml --only drc`` fails
it on LU.a (the PMOS) and LU.b (the NMOS). Drawn at 19 um
(``doc/runs/tap_reach.py build 19``), the same cell passes. A
ptap ring always ties the substrate, so one on another net than VSS joins
that net to the substrate. A ring holds no device, so its netlist is empty and the kit's
LVS reads it as a wire. Signoff's LVS refuses a cell whose schematic holds
no device, so a ring is judged in the cell of the parts it holds, as in
``tap_ring_ptap_nmos`` and ``tap_ring_ntap_pmos``, which hold an untied
transistor each, and in the worked example.

``driven_guard(canvas, t, route, driver, keepout=None)`` is the one
primitive that returns no Device. It draws a guard into a cell being built,
around the route's shapes given by metal as ``{metal: [rect]}`` in nm, tied
to the ``driver`` shapes, and returns the guard's shapes as
``{metal: klayout.db.Region}``. A pair's ``routes`` give every wire, pad
and terminal of each of its nets as ``{net: {metal: [rect]}}`` in its own
frame, ready to serve as a guard's route or driver once moved to where the
pair is placed.

Composing a cell
----------------

A cell of several parts is drawn in a ``Canvas`` in nm. ``place`` puts a
Device's cell in as an instance, ``box`` draws a rectangle on a layer named
as in ``bhiko.tech.LAYERS``, and ``pin`` draws a port's pin shape and label
on a metal. The parts' own labels stay behind when they are placed, because
a label in a sub-cell would name a net of the top cell, so the top cell
labels each of its ports itself. ``label`` names a net that is no port
with a text alone, at a point where its metal is drawn in the cell or in a
part placed in it. It refuses a point with no such metal under it and the
name of a port, and ``pin`` refuses a net that already has a label or a
pin, in either case without regard to case, as LVS reads names. A port takes
one pin, so two shapes of one port are joined with metal and one is pinned.
The ``Router`` draws on the canvas.
``hwire`` and ``vwire`` draw a wire between two points on one metal, 300 nm
wide on Metal1 to Metal5 and TM1.a wide on TopMetal1, ``via`` draws one cut
from a metal to the one above with a pad on each, and ``stack`` draws cuts
from one metal up to another at one point. Each returns the rectangles it
drew.

Every coordinate given to the Canvas and the Router is a whole number of nm
on the 5 nm grid, and every layer and metal is one of the kit's by its name.
A fractional or off-grid coordinate is refused with ``RangeError`` and an
unknown layer or metal with ``RequestError``, each naming the parameter. A
length in um given where nm belongs is refused only where it has a fraction
of a nm or falls off the grid. A whole number of um on the grid, such as
``canvas.place(unit, 10, 0)`` meant as 10 um, is drawn at 10 nm, so
coordinates are best computed in nm from the parts' terminals and bounding
boxes, as below.

The cell's netlist is a ``Device`` made from the canvas, with one line for
every part that calls the part's subcircuit and puts its ports, in the order
of ``part.ports``, on the cell's nets. The parts are given in ``parts=[...]``
so that ``spice`` writes their subcircuits ahead of the cell's own. A line
that calls a subcircuit which is neither a device of the kit nor one of the
parts is refused with ``RequestError``. Every line is an X line, because
the kit's devices are subcircuits of its models. A unit used several times is
an instance repeated, and ``m=`` on a call of a part is refused, because
ngspice can drop it. SPICE reads names without case, so two different parts
whose names differ only in case, a cell named after a kit device
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) and a port given twice are
refused too.

Here an untied transistor stands in a tap ring, its source is tied to the
ring on Metal1, and its gate is brought up to Metal2.

.. code-block:: python

    from bhiko import tech
    from bhiko.devices import Device
    from bhiko.devices.base import Canvas
    from bhiko.route import Router

    t = tech.tech()
    unit = nmos(2, 1, tie=False)
    box = unit.cell.bbox()
    ring = tap_ring("ptap", box.width() / 1000, box.height() / 1000)

    canvas = Canvas("ringed_nmos", t.grid)
    router = Router(canvas, t)
    canvas.place(ring, 0, 0)
    canvas.place(unit, -box.left, -box.bottom)

    def at(rect):
        return (rect[0] - box.left, rect[1] - box.bottom, rect[2] - box.left, rect[3] - box.bottom)

    source = at(unit.terminals["S"][1])
    strip = ring.terminals["VSS"][1]
    router.vwire("Metal1", (source[0] + source[2]) // 2, (strip[1] + strip[3]) // 2, source[1])

    gate = at(unit.terminals["G"][1])
    x, y = (gate[0] + gate[2]) // 2, (gate[1] + gate[3]) // 2
    router.via("Metal1", x, y)
    gate_wire = router.hwire("Metal2", y, x, x + 1000)

    canvas.pin("Metal2", "D", at(unit.terminals["D"][1]))
    canvas.pin("Metal2", "G", gate_wire)
    canvas.pin("Metal1", "VSS", strip)
    cell = Device("ringed_nmos", canvas.layout, canvas.cell, ["D", "G", "VSS"],
                  [f"XM D G VSS VSS {unit.name}"], terminals=dict(canvas.pins), parts=[unit])
    cell.write("build/gds", "build/spice")

The gate's wire on Metal2 is 1.3 um long rather than a lone via pad,
because a pad of 300 by 300 nm is under the Metal2 area of Mn.d. The
untied transistor's bulk is the substrate, which the ring ties to VSS.

Worked example
--------------

``examples/mirror_tail.py`` draws ``mirror_tail``, an NMOS cascode mirror
that feeds the tail of an NMOS common-centroid pair, with both parts in one
ptap ring. ``make`` runs it after the library's cells, and signoff judges the
cell in DRC, LVS and pex. It is run alone as
``.venv/bin/python examples/mirror_tail.py build``, with the project's
virtual environment that ``make`` creates.

.. list-table:: Ports of mirror_tail
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - IBIAS
     - Metal4
     - reference current into the mirror's input
   * - VC
     - Metal4
     - the mirror's cascode gate bias
   * - GA, GB
     - Metal4
     - gates of the pair's two sides
   * - DA, DB
     - Metal4
     - drains of the pair's two sides
   * - VSS
     - Metal1
     - the outer ring, the parts' rings and the mirror's sources

The mirror takes two units on its input and four on its output, so the tail
carries twice the current into IBIAS. The pair is 4 um a side in two units
of one 2 um finger, placed ABBA in one row.

::

    mirror = cascode_mirror("nmos", 1, 2, outputs=(2,), units=2)
    inputs = pair("nmos", 4, 1, units=2)

The ring's inner area is sized to hold both parts side by side with 5 um
between them. Each part is placed so that its cell's bounding box starts at
the inner area's corner, or 5 um right of the mirror. The parts keep their
own rings, because their dummies and the mirror's sources are tied to their
ring strips.

::

    mirror_box, pair_box = mirror.cell.bbox(), inputs.cell.bbox()
    width = mirror_box.width() + GAP + pair_box.width()
    height = max(mirror_box.height(), pair_box.height())
    ring = tap_ring("ptap", width / 1000, height / 1000)
    mirror_at = (-mirror_box.left, -mirror_box.bottom)
    pair_at = (mirror_box.width() + GAP - pair_box.left, -pair_box.bottom)
    canvas.place(ring, 0, 0)
    canvas.place(mirror, *mirror_at)
    canvas.place(inputs, *pair_at)

The mirror's OUT trunk is the last on its right and the pair's S trunk the
last on its left, so they face each other with no other trunk between them.
A Via4 goes onto each trunk just under the lower trunk's top, and a Metal5
wire joins the two. The terminals are in each part's own frame, so they are
moved by the part's place first.

::

    out = moved(mirror.terminals["OUT"][1], mirror_at)
    source = moved(inputs.terminals["S"][1], pair_at)
    y = min(out[3], source[3]) - router.width("Metal4")
    out_x, source_x = centre(out, grid)[0], centre(source, grid)[0]
    router.via("Metal4", out_x, y)
    router.via("Metal4", source_x, y)
    router.hwire("Metal5", y, out_x, source_x)

Each part's ring is strapped down to the outer ring's bottom strip on
Metal1, from the middle of its own bottom strip.

::

    strip_y = centre(ring.terminals["VSS"][1], grid)[1]
    for part, at in ((mirror, mirror_at), (inputs, pair_at)):
        x, part_y = centre(moved(part.terminals["VSS"][1], at), grid)
        router.vwire("Metal1", x, strip_y, part_y)

The ports are labelled on the parts' trunks and on the outer ring. The tail
is left unlabelled, as a net inside the cell. The netlist calls each part's
subcircuit once, with its ports on the cell's nets, and the Device is given
both parts so that their subcircuits, and those of their units, come first
in the written netlist.

::

    calls = [("MIRROR", mirror, {"IN": "IBIAS", "OUT": "tail", "VC": "VC", "VSS": "VSS"}),
             ("PAIR", inputs, {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "tail", "VSS": "VSS"})]
    lines = [f"X{label} {' '.join(nets[port] for port in part.ports)} {part.name}" for label, part, nets in calls]
    return Device(NAME, canvas.layout, canvas.cell, list(PORTS), lines, terminals=dict(canvas.pins),
                  parts=[mirror, inputs])

The script writes build/gds/mirror_tail.gds and build/spice/mirror_tail.spice.
The cell is 59.76 by 12.21 um. In the whole ``signoff run`` at commit 618f3f2
it passed DRC with no violation, its 22 transistors, dummies included, and 7
ports matched in LVS, and pex found 62.46 fF of wiring.

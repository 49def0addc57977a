Passive devices
===============

The library draws its own cap_cmim and rppd with klayout.db, beside the MOS
transistors. Each generator takes its size in um on the 5 nm grid, refuses a
request outside its range table with the rule it would break, and returns the
layout, a SPICE netlist on the kit's models and the device's nominal value at
the typical corner and 27 C. Every cell that `make` builds goes through DRC,
LVS and extraction in `signoff run`.

MIM capacitor
-------------

``cmim(w, l)`` draws a MIM of w by l on a Metal5 bottom plate that encloses it
by MIM.c. Vmim cuts at twice the least TopVia1 space join the MIM to a
TopMetal1 top plate, which covers them by TV1.d and is at least TM1.a wide.
On the smallest MIM the top plate therefore reaches past the MIM's edge.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - PLUS
     - TopMetal1
     - top plate, first in the netlist as the kit's model expects
   * - MINUS
     - Metal5
     - bottom plate, labelled on its margin outside the MIM

.. list-table:: Range of cmim
   :header-rows: 1
   :widths: 25 25 50

   * - parameter
     - range
     - source
   * - w, l
     - 1.14 um to 1 mm
     - MIM.a, and the kit's PCell table (cmim_minLW, cmim_maxLW)
   * - w times l
     - 1.3 to 5625 um2
     - MIM.f and MIM.g
   * - plate metal beside the MIM
     - at most 30 um wide
     - Slt.c

Slits are not required on MIM (SG13G2 Layout Rules, section 7.3 Metal Slits,
Slt.e1), so Slt.c binds only the plate metal beside the MIM. That is the
bottom plate's margin of MIM.c and any overhang of the top plate, and the
generator checks it against the rule table it reads. The kit's PCell table also
gives a largest capacitance of 8 pF (cmim_maxC), which we do not apply. A MIM
at the MIM.g limit of 75 x 75 um is 8.45 pF, and the deck allows it.

The nominal value is C = Ca w l + Cp 2 (w + l), with the area capacitance Ca
of the corner file's cap_typ section (1.5 fF/um2) and the edge capacitance Cp
of the model card cmim_core (40 aF/um). A 7 x 7 um MIM gives 74.62 fF, and an
ngspice transient on the generator's netlist with the kit's model, charging it
with 1 nA, agrees within 0.5% (tests/test_passives.py).

Poly resistor
-------------

``rppd(w, l, segments=1, well=False)`` draws straight segments of unsalicided
p+ poly side by side. Each segment is a PolyRes body of w by l under SalBlock,
with a salicided GatPoly head at each end that holds a row of contacts
Rppd.c from the SalBlock. Metal1 jumpers join the heads in series, alternately
at the top and the bottom. pSD encloses the poly by Rppd.b and EXTBlock by
Rppd.d. Neighbouring segments stand Sal.c plus Sal.d apart, so that their
SalBlocks meet and every head keeps Sal.d from the next SalBlock.

The body lies over the substrate inside a ptap ring, or with ``well=True``
over an NWell tied through an ntap ring. The ring is the BN port, which the
netlist gives every segment as its bulk node. In a block, BN of an NWell
resistor goes to the net that should hold the well (a driven guard, for
example).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - use
   * - PLUS
     - Metal1
     - head of the first segment
   * - MINUS
     - Metal1
     - free head of the last segment
   * - BN
     - Metal1
     - tap ring, the bulk node of every segment

.. list-table:: Range of rppd
   :header-rows: 1
   :widths: 25 25 50

   * - parameter
     - range
     - source
   * - w
     - 0.5 um to 1 mm
     - Rppd.a, and the kit's PCell table (rppd_maxW)
   * - l, per segment
     - 0.5 um to 1 mm
     - Rppd.e, and the kit's PCell table (rppd_maxL)
   * - segments
     - 1 to 101
     - our reading of the PCell table's rppd_maxB of 100 bends

Each segment is an rppd of its own in the netlist, so the model's bend terms
never apply. The nominal value per segment is R = Rs l / (w + dw) + 2 Rz / w.
Rs is the corner file's rsh_rppd (260 Ohm per square at res_typ). The width
offset dw of 12 nm is the sum of the rppd subcircuit's weff offset and the
res_rppd card's xw, both read from the model file. Rz is the subcircuit's
rzspec of 35 Ohm um per head. The 20 segments of 1 x 20 um give 104.17 kOhm,
and the DC current of the generator's netlist under the kit's model at 1 V
agrees within 0.5% (tests/test_passives.py). `make` prints the nominal value
of every passive cell it builds.

Cells
-----

These cells are built by `make` and judged by `signoff run`. The values are
those printed by `make` at commit d223512, which added them.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - cell
     - nominal
     - purpose
   * - cmim_w7_l7
     - 74.62 fF
     - small unit
   * - cmim_w75_l75
     - 8.449 pF
     - MIM.g maximum
   * - cmim_w1p14_l1p145
     - 2.141 fF
     - least width, and least area just inside MIM.f
   * - cmim_w1p14_l1000
     - 1.790 pF
     - longest side
   * - rppd_w1_l20_s20
     - 104.2 kOhm
     - long thin resistor over the substrate
   * - rppd_w1_l20_s20_nw
     - 104.2 kOhm
     - the same over an NWell
   * - rppd_w0p5_l0p5_s1
     - 393.9 Ohm
     - least width and length
   * - rppd_w0p5_l1000_s1
     - 508.0 kOhm
     - longest segment
   * - rppd_w1000_l0p5_s1
     - 0.2 Ohm
     - widest segment
   * - rppd_w0p5_l0p5_s101
     - 39.78 kOhm
     - most segments

Design review
=============

This table follows each finding of the plan's design review, and of later
reviews, into the design. A finding keeps its row after it is fixed, so the
covering test or run can be found from here. Where that test does not exist
yet, the row says so and names the step that adds it.

First review of the plan
------------------------

The eight findings below come from the plan's own review. Their failing cases
are given there in full, and the plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A single-pole 300 kHz OTA in the sizing hid a loop gain near 100 at
       slow_hot once the OTA sits at its floors.
     - high
     - Sizing with a two-pole OTA at its floors, fc raised to 7.0 kHz.
     - Not written yet. The sizing test at slow_hot comes with step 3, the
       loop bench with the OTA.
   * - 2
     - The noise budget used 27 C figures and missed the pair's white noise,
       so it came to 2.10 to 2.26 uVrms at slow_hot.
     - high
     - Per-device budget from kit runs, a 400/10 um pair, 80/80 um loads and
       a 50 pF Cint.
     - Not written yet. The per-device `.noise` comparison comes with step 3,
       the noise bench with the block. The 80/80 um loads need a change of
       their own (finding 11).
   * - 3
     - A passive VCM source of 12.5 MOhm cuts the loop gain from 133 to about 5.
     - high
     - VCM pin limits (6 kOhm, 200 kHz), and the loop bench models the source.
     - Not written yet. The loop bench with its source-impedance parameter
       comes with the block.
   * - 4
     - A 0.6 uA class-A sink saturates in the CMRR test.
     - high
     - Class-AB output.
     - Not written yet. The cmrr bench comes with the block.
   * - 5
     - Ro drawn from sheet resistance alone passes 10.10 uA at fast_cold.
     - high
     - Ro sized through the kit's rppd model, at least 1 um wide.
     - Not written yet. The sizing test comes with step 3, the sat bench with
       the block.
   * - 6
     - The planned guard check fails the clean block on MIM, poly and rppd
       shapes.
     - medium
     - One rule per routing layer, device footprints exempt through a
       printed list.
     - Not written yet. The guard check and its cases come with step 5.
   * - 7
     - Generators that check only minimum rules accept cells the full deck
       rejects.
     - medium
     - Range tables with minima and maxima, each refusal naming its rule.
     - For the MOS generators, a device cell for each limit just inside,
       built by ``make`` and judged by DRC, LVS and pex in signoff, and a
       MOS test for each limit just past, which must be refused. The cmim
       and rppd tables come with step 2.
   * - 8
     - A 16-unit Cint with a dummy ring is more than twice the planned area.
     - medium
     - No dummy ring on an absolute capacitor.
     - Not written yet. The array test comes with step 5.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised two cases. Both
were run at one corner, and both held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 9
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
     - The corner is in the configuration now. Its rows are pending until
       the benches exist. The VGS figures come from the headroom run in
       the runs folder.
   * - 10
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
       5 MOhm. These agree with 4kTR over 99.5 Hz within 0.2%. The row is
       pending until the noise bench exists.

Findings of the device steps
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 11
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
       The per-device ``.noise`` comparison on the drawn stack comes with
       step 3.
   * - 12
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

Runs
----

The runs above are plain ngspice decks in the runs folder beside this
document, each run with ``scripts/ngrun DECK`` on ngspice 45 against the
SG13G2 models under PDK_ROOT.

============== ============================================================
run            what it gives
============== ============================================================
headroom.sp    VGS of the pair device and VSG of the load at 250 nA, ss,
               85 C and -40 C
vref_source.sp noise of a VREF source resistance, 0.5 to 100 Hz at 85 C
============== ============================================================

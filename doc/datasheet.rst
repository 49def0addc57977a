RLD integrator datasheet
========================

The right-leg-drive integrator senses the averaged electrode common mode on
VCM, integrates its difference from VREF and drives the body through the
safety resistor Ro on RLD. The patient closes the loop. The block is drawn
in xschem (xschem/rld_integrator.sch) and is not laid out yet, so every
figure below comes from its schematic with the transistor-level OTA. The
OTA inside it is laid out, and its own rows are judged on its extracted
netlist (the OTA document).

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
and MIM at their bcs and wcs spread. The sign-off runs the corners tt,
slow_hot and fast_cold of the specification and slow_cold (ss, 1.08 V, -40 C,
wcs), where the transistors have the least headroom.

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

The values come from the sizing study (``make sizing`` at commit 2ad5527).
IBIAS must come up with VDD. Without it the OTA's output has no defined
state and drifts toward VDD.

Specification
-------------

Every row is judged by ``signoff run`` at each of the four corners, except
supply_current and ota_dc_gain, which are judged over 20 mismatch samples at
tt. The own rows supply_current_corners and ota_dc_gain_corners hold those
two figures at every corner. The table below and the two plots of the next
section are drawn by scripts/datasheet.py (``make datasheet``) from the
values of that run, the plots with a fresh run of the loop bench. The integrator's rows stand on its schematic, and signoff lists
them as open until the block's layout exists. The OTA's rows stand on its
extracted netlist.

.. include:: datasheet_rows.rst

The supply current at the corners is at most 1.225 uA, at fast_cold
(supply_current_corners). Stretch rows are printed and gate nothing. The
phase margin falls under 45 degrees from 300 pF of body at every corner but
slow_cold. The sizing study expected the miss at 500 pF, where it gave 32.2
to 36.1 degrees against the bench's 32.4 to 36.2. loop_gain_passive_vcm
shows why VCM needs a stiff source (next section).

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

   Loop gain and phase at tt and slow_hot, 200 pF of body.

.. figure:: loop_pm_body.png
   :width: 70%

   Phase margin against body capacitance at the four corners, with the
   45 degree limit.

The lcapy model of the sizing study, with the OTA's measured A0, GBW and
output resistance at tt, agrees with the probe (``python -m
bhiko.loop_check tt`` at commit 9bf13f6, held by tests/test_loop_check.py).

================== ======= ======= ================ =========
figure at tt       lcapy   probe   difference       tolerance
================== ======= ======= ================ =========
gain at 50 Hz      141.1   141.3   -0.15%           5%
phase margin (deg) 50.47   50.73   -0.27 deg        2 deg
crossover (kHz)    5.126   5.154   -0.55%           5%
================== ======= ======= ================ =========

Rin sits in series with whatever drives VCM. A passive averager that keeps
200 MOhm of common-mode input impedance has 12.5 MOhm or more of source
resistance, and the loop bench run with it gives a loop gain of only 4.44
(slow_hot) to 5.47 (fast_cold) at 50 Hz. VCM must therefore come from a
buffer with at most 6 kOhm of output resistance, such as the shield
driver's VCM output planned for the next release.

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
block, VREF through 100 kOhm   1.845       1.866
Rin                            0.971       0.971
Ro, read at the body           0.0057      0.0057
============================== =========== ==================

The second case drives VREF through 100 kOhm at the corner's temperature,
then adds 0.5 uVrms of flat noise from 0.5 to 100 Hz at any temperature.
The bench prints the Rin and Ro terms as the root sum of their segments'
shares. Ro follows the integrator's gain, so at the body it is divided by
that gain and is negligible.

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
tt         50 Hz     0.00052 mVpp 2.58 mVpp    0.889 uA
tt         60 Hz     0.00066 mVpp 3.55 mVpp    1.067 uA
slow_hot   50 Hz     0.00071 mVpp 3.57 mVpp    0.889 uA
slow_hot   60 Hz     0.00090 mVpp 4.89 mVpp    1.067 uA
fast_cold  50 Hz     0.00037 mVpp 1.84 mVpp    0.889 uA
fast_cold  60 Hz     0.00047 mVpp 2.53 mVpp    1.067 uA
slow_cold  50 Hz     0.00063 mVpp 3.13 mVpp    0.889 uA
slow_cold  60 Hz     0.00081 mVpp 4.36 mVpp    1.067 uA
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

========== ============= =========
corner     body_error_mv settle_ms
========== ============= =========
tt         0.952         0.187
slow_hot   1.074         0.208
fast_cold  0.801         0.164
slow_cold  0.572         0.207
========== ============= =========

The figures come from the whole ``signoff run`` at commit 618f3f2, on the
schematic, and ``signoff sim ... powerup --schematic`` at each corner gave
the same figures on the same bench.
Both rows are met with wide margins, 1.074 mV against 20 mV and 0.208 ms
against 2 ms, at slow_hot. A second-order model of the loop, released
from the rail when the body reaches VREF, gives 0.210 ms at slow_cold
against the bench's 0.207 ms, and tests/test_powerup.py holds the two
within 15%. The overshoot and the first undershoot both leave the band,
so a change that brings one more lobe out of the band, or one fewer, moves
the settle time by half a ring period, about 0.1 ms.

Benches
-------

================ ============================================== ==========================================
bench            analysis                                       figures
================ ============================================== ==========================================
loop             op, then ac with a Tian probe at RLD           gain_50hz, pm_deg, crossover_khz,
                                                                supply_ua, and the same with 12.5 MOhm
noise            noise in the closed loop, read at the body     vn_uvrms, vn_vref_source_uvrms,
                                                                ro_uvrms, rin_uvrms
sat              op twice, output at each rail                  body_current_ua
cmrr             transient, 0.2 s at 50 and at 60 Hz            residual_mvpp, body_mvpp, sink_peak_ua
powerup          transient, 5 ms from a ramp of VDD and IBIAS   body_error_mv, settle_ms
================ ============================================== ==========================================

The benches are drawn beside the schematic in xschem/ and netlisted by
``make``. The cmrr and sat benches use ngspice's KLU solver, which factors
this circuit about 20 times faster than the default one and gives the same
figures (the design review's runs of the integrator's benches). The powerup
bench uses it too.
The figures in this sheet come from the whole ``signoff run`` of .ci/run at
commit 36c0822, which also caught the planted halved Cint at every corner
(32.67 to 37.56 degrees of phase margin). The benches gave the same figures
in ``signoff run --only drc,lvs,pex,spec,faults`` at commit 9bf13f6. The
table of rows was written from the whole ``signoff run`` at commit 618f3f2,
which added the power-up rows and gave the same worst figure for every
other row.

RLD integrator datasheet
========================

The right-leg-drive integrator senses the averaged electrode common mode on
VCM, integrates its difference from VREF and drives the body through the
safety resistor Ro on RLD. The block is not laid out yet, so this sheet gives
only its pins and their conditions of use. Its figures will come from the
sign-off's spec table once the benches exist.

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

Sized values
------------

The OTA's own figures, held on its schematic at every corner, are in the
OTA document. IBIAS must come up with VDD. Without it the OTA's output has
no defined state and drifts toward VDD.

These values come from the sizing study (``make sizing`` at commit 2ad5527),
with the transistor-level OTA measured at each corner, not yet from sign-off,
because the block is not drawn.

======================== ============ ========================================
element                  typical      note
======================== ============ ========================================
Ro                       150.0 kOhm   134.05 kOhm at fast_cold
Rin                      433.0 kOhm   sets fc = 7.35 kHz with Cint
Rz                       87.0 kOhm    lead zero at five times fc
Cint                     50.0 pF      16 MIM units
======================== ============ ========================================

With the output at one rail and the body at the other, the body current is
VDD / Ro. It is largest at fast_cold, 1.32 V over 134.05 kOhm, which is
9.85 uA against the 10 uA limit. The margin is 1.5%, and we keep it rather
than raise Ro, because a larger Ro moves the body pole down and costs phase
margin.

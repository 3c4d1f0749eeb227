kragap datasheet
================

kragap is a buffered bandgap voltage reference with a PTAT temperature output
for IHP SG13G2. VREF sits near 1.042 V and VTEMP rises by 1.66 mV/C through
0.503 V at 27 C. Both outputs drive 20 kOhm in parallel with 5 pF from a 2.7
to 3.6 V supply over -40 to 125 C. The reference serves an 8-bit converter
that reads VTEMP against VREF. The part is untrimmed.

Three equal PMOS sources feed npn13G2 diodes of 24, 192 and 24 units. An error
amplifier holds VA and VB equal, so the branch current is ΔVBE/R1, and
VREF = VBE + (R2/R1)·ΔVBE and VTEMP = (R3/R1)·ΔVBE follow from resistor
ratios. One rhigh unit in R3 straightens VTEMP. A start-up transistor pulls PG
down until the core's current appears on NB. Two PMOS-input unity-gain
followers buffer the outputs.

Block diagram
-------------

::

   VDD
    |
    +-- kragap_core ------------------------------------------------+
    |    MP1 -> VA ----------------------------> Q1, 24 npn units    |
    |    MP2 -> VB -----> R1 ------------------> Q2, 192 npn units   |
    |    MP3 -> VREFI --> R2 ------------------> Q3, 24 npn units    |
    |    MP4 -> VTEMPI -> R3 (rppd and rhigh) -> VSS                 |
    |    MPB -> IPTAT                                                |
    +----------------------------------------------------------------+
     VB, VA ---------------> kragap_ota --------> PG (gates of MP1 to MPB)
     IPTAT ----------------> kragap_bias -------> NB, PB
     NB -------------------> kragap_startup ----> PG
     VREFI ----------------> kragap_buf --------> VREF
     VTEMPI ---------------> kragap_buf_temp ---> VTEMP

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - ground
     - substrate and return
   * - VREF
     - output
     - buffered bandgap voltage, near 1.042 V
   * - VTEMP
     - output
     - buffered PTAT voltage, 0.503 V at 27 C, 1.66 mV/C

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
   * - supply VDD
     - 2.7
     - 3.6
     - V
   * - junction temperature
     - -40
     - 125
     - C
   * - load on each output
     - 20 kOhm in parallel with 5 pF
     -
     -

Runs
----

Every figure below names the run that made it. Only the core is drawn: its
extraction (capacitance only, selft=0 restored on every npn13G2) is simulated
with the other blocks as schematics, which signoff reports as a schematic
view. Corners: tt is typical at 3.3 V and 27 C, slow_cold is ss with
worst-case resistors, capacitors and bipolars at 2.7 V and -40 C, fast_hot is
ff with best-case ones at 3.6 V and 125 C. The crossings are the 17 corners
of crossings/crossings.toml.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - made
   * - CI
     - ``signoff run signoff/kragap.toml``
     - RUN_CI
   * - crossings
     - ``make crossings``
     - RUN_CROSSINGS
   * - mismatch-300
     - ``make mismatch-300``
     - at commit 497a095, 2026-12-25 12:45 UTC, 51 min
   * - noise
     - ``make noise``
     - at commit 75a502f, 2026-12-25 12:39 UTC, 5 min
   * - model
     - ``make model`` and ``make ratio``
     - RUN_MODEL

Electrical characteristics
--------------------------

Typical figures are at tt. Minimum and maximum are over tt, slow_cold and
fast_hot, then over the crossings where a crossing goes further.

ELECTRICAL_TABLE

Mismatch
--------

The untrimmed part is judged at slow, 2.7 V, with fixed seeds. CI runs 50
samples over the whole sweep. ``make mismatch-300`` runs 300 samples at
exactly -40, 27 and 125 C, so its box TC is taken over those three points; on
seeds 1 to 7 it read up to 1.1 ppm/C below the box of the whole sweep.

MISMATCH_TABLE

Noise
-----

Output noise from ``.noise`` with both outputs loaded as in the application
(run noise). The error amplifier's input pair sets most of the flicker noise;
the rppd strings make thermal noise in the kit's models and add 6% of the
power at 1 kHz.

NOISE_TABLE

Converter view
--------------

The converter's code is 256·VTEMP/VREF. From the real-number model at tt
(run model), the code runs from RATIO_LOW at -40 C to RATIO_HIGH at 125 C,
RATIO_SLOPE LSB/C. Its largest deviation from its straight line is RATIO_LINE
LSB, and no supply from 2.7 to 3.6 V moves it by more than RATIO_SHIFT LSB from
the code at 3.3 V.

Real-number model
-----------------

model/kragap.sv models VREF and VTEMP against temperature and supply with the
core's equations: the kit's diode law with NF(T) = NF·(1 + TNF·(T - 27 C)),
ΔVBE = NF(T)·VT·ln N, the resistor strings with their own temperature
coefficients (R3 with its rhigh share), the mirror's branch ratios, the error
amplifier's offset, the followers' offsets and the line regulation. Its
parameters are fitted by model/bench.tcl to block simulations at the same
corner, never to VREF(T) of the whole reference. Icarus runs it.

MODEL_TABLE

Typical curves
--------------

PLOTS

Layout
------

The drawn core measures 355.47 by 202.65 um.

.. image:: kragap_core_layout.png

Open items
----------

PSRR at 100 kHz, a stretch row of the specification, is unmet at every corner
(14.96 to 18.13 dB against 30 dB, run CI). PG, the output of a
Miller-compensated NMOS stage, does not follow VDD at 100 kHz; an error
amplifier with a VDD-referenced output stage would be needed.

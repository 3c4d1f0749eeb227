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
     - clean clone at commit 0eebe8f, 2026-12-25 15:09 UTC, 45 min for all three configurations; again at e5a594f, 2026-12-25 22:30 UTC, 66 min, at 489d624, 2026-12-26 02:08 UTC, 68 min, and at d196ce9, 2026-12-26 03:34 UTC, 61 min, with the same figures
   * - crossings
     - ``make crossings``
     - at commit 6be9b06, 2026-12-26 00:58 UTC, 66 min (README, Crossings)
   * - mismatch-300
     - ``make mismatch-300``
     - at commit 0eebe8f, 2026-12-25 15:11 UTC, 41 min
   * - noise
     - ``make noise``
     - at commit 0eebe8f (README edits uncommitted), 2026-12-25 15:46 UTC, 7 min
   * - model
     - ``make model`` and ``make ratio``
     - at commit 0eebe8f, 2026-12-25 15:11 UTC, 35 min beside CI

Electrical characteristics
--------------------------

Typical figures are at tt. Minimum and maximum are over tt, slow_cold and
fast_hot, then over the crossings where a crossing goes further.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - run, view
   * - VREF
     - 
     - 1.0335
     - 1.0420
     - 1.0526
     - V
     - CI, schematic with the core extracted; crossings (min at crossing hbt_best_res_worst_low, max at crossing hbt_worst_res_best_high)
   * - VREF box TC
     - -40 to 125 C
     - 
     - 9.6
     - 33.1
     - ppm/C
     - CI, schematic with the core extracted; crossings (max at crossing hbt_best_res_worst_low)
   * - line regulation
     - 2.7 to 3.6 V
     - 
     - 0.056
     - 0.122
     - mV/V
     - CI, schematic with the core extracted
   * - PSRR at 1 kHz
     - 
     - 55.0
     - 56.6
     - 
     - dB
     - CI, schematic with the core extracted; crossings (min at crossing ss_cold_high_supply)
   * - PSRR at 100 kHz (stretch, unmet)
     - limit 30 dB
     - 14.9
     - 16.6
     - 
     - dB
     - CI, schematic with the core extracted; crossings (min at crossing ss_cold_high_supply)
   * - VTEMP
     - 27 C
     - 0.4965
     - 0.5028
     - 0.5081
     - V
     - CI, schematic with the core extracted
   * - VTEMP slope
     - -40 to 125 C
     - 1.655
     - 1.665
     - 1.674
     - mV/C
     - CI, schematic with the core extracted
   * - VTEMP deviation from its line
     - -40 to 125 C, of span
     - 
     - 0.063
     - 0.140
     - %
     - CI, schematic with the core extracted; crossings (max at crossing ss_best_passives_cold)
   * - settling, 10 us supply ramp
     - to 1% of VREF
     - 
     - 2.48
     - 3.19
     - us
     - CI, schematic with the core extracted; crossings (max at crossing hbt_best_res_worst_high)
   * - settling, 1 ms supply ramp
     - to 1% of VREF
     - 
     - 0.00
     - 0.00
     - us
     - CI, schematic with the core extracted
   * - recovery after a brown-out to 0 V
     - to 1% of VREF
     - 
     - 2.69
     - 3.53
     - us
     - CI, schematic with the core extracted; crossings (max at crossing ss_best_passives_cold)
   * - core loop phase margin
     - 
     - 50.1
     - 56.9
     - 61.7
     - deg
     - CI, schematic with the core extracted; crossings (min at crossing ss_best_passives_cold, max at crossing ff_worst_passives_hot)
   * - VREF follower phase margin
     - 
     - 75.1
     - 82.7
     - 87.7
     - deg
     - CI, schematic with the core extracted; crossings (min at crossing ss_best_passives_cold, max at crossing ff_worst_passives_hot)
   * - VTEMP follower phase margin
     - 
     - 63.2
     - 67.2
     - 69.0
     - deg
     - CI, schematic with the core extracted; crossings (min at crossing ss_best_passives_cold, max at crossing ff_worst_passives_hot)
   * - supply current
     - tt, 3.3 V, 27 C, loads included
     - 
     - 238
     - 
     - uA
     - CI, schematic with the core extracted
   * - VREF noise density
     - 1 kHz
     - 406.8
     - 461.1
     - 535.0
     - nV/√Hz
     - noise, schematic with the core extracted
   * - VREF noise
     - 0.1 to 10 Hz
     - 31.8
     - 37.1
     - 44.6
     - uV rms
     - noise, schematic with the core extracted
   * - VREF noise
     - 10 Hz to 100 kHz
     - 90.9
     - 99.7
     - 111.6
     - uV rms
     - noise, schematic with the core extracted

Mismatch
--------

The untrimmed part is judged at slow, 2.7 V, with fixed seeds. CI runs 50
samples over the whole sweep. ``make mismatch-300`` runs 300 samples at
exactly -40, 27 and 125 C, so its box TC is taken over those three points; on
seeds 1 to 7 it read up to 1.1 ppm/C below the box of the whole sweep.

.. list-table::
   :header-rows: 1

   * - figure
     - 50 samples, whole sweep (run CI)
     - 300 samples, three temperatures (run mismatch-300)
   * - VREF sigma at -40, 27 and 125 C (mV)
     - 5.42, 6.44, 8.02
     - 4.88, 5.83, 7.31
   * - VREF mean at 27 C (mV)
     - 1047.4
     - 1048.2
   * - VTEMP sigma at -40, 27 and 125 C (mV)
     - 6.11, 7.09, 8.59
     - 5.73, 6.71, 8.19
   * - VTEMP range at 27 C (mV)
     - 494.3 to 530.1
     - 492.2 to 533.3
   * - box TC mean and sigma (ppm/C)
     - 18.88, 12.31
     - 19.42, 12.29
   * - box TC mean + 3 sigma (ppm/C)
     - 55.80
     - 56.27
   * - samples above 60 ppm/C
     - 1 (62.5)
     - 5 (largest 67.1)
   * - failed samples
     - 0
     - 0

The specification judges the mean + 3 sigma of the box TC against 60 ppm/C,
and both sets meet it. The single samples above 60 ppm/C wait for the
single-point trim of R2, which is not part of this IP.

Noise
-----

Output noise from ``.noise`` with both outputs loaded as in the application
(run noise). The error amplifier's input pair sets most of the flicker noise;
the rppd strings make thermal noise in the kit's models and add 6% of the
power at 1 kHz.

.. list-table::
   :header-rows: 1

   * - corner
     - output
     - density at 1 kHz (nV/√Hz)
     - 0.1 to 10 Hz (uV rms)
     - 10 Hz to 100 kHz (uV rms)
   * - tt
     - VREF
     - 461.1
     - 37.1
     - 99.7
   * - tt
     - VTEMP
     - 520.8
     - 41.8
     - 112.6
   * - slow_cold
     - VREF
     - 406.8
     - 31.8
     - 90.9
   * - slow_cold
     - VTEMP
     - 470.9
     - 36.7
     - 105.1
   * - fast_hot
     - VREF
     - 535.0
     - 44.6
     - 111.6
   * - fast_hot
     - VTEMP
     - 584.8
     - 48.7
     - 122.0

At 1 Hz at tt the error amplifier's input pair gives about 61% of VREF's noise
power and the core's PMOS sources 23%. The rms noise from 0.1 to 10 Hz is
below 0.05 mV at every corner, a hundredth of the converter's 4 mV LSB.

Converter view
--------------

The converter's code is 256·VTEMP/VREF. From the real-number model at tt
(run model), the code runs from 96.15 at -40 C to 163.84 at 125 C, 0.410
LSB/C, so one LSB is 2.44 C. Its largest deviation from its straight line is
0.096 LSB, and no supply from 2.7 to 3.6 V moves it by more than 0.003 LSB
from the code at 3.3 V. The model's supply dependence comes from the line
bench, which holds the ratio's two outputs within 0.12 mV/V at every corner.

Real-number model
-----------------

model/kragap.sv models VREF and VTEMP against temperature and supply with the
core's equations: the kit's diode law with NF(T) = NF·(1 + TNF·(T - 27 C)),
ΔVBE = NF(T)·VT·ln N, the resistor strings with their own temperature
coefficients (R3 with its rhigh share), the mirror's branch ratios, the error
amplifier's offset, the followers' offsets and the line regulation. Its
parameters are fitted by model/bench.tcl to block simulations at the same
corner, never to VREF(T) of the whole reference. Icarus runs it.

.. list-table::
   :header-rows: 1

   * - figure
     - value at tt (run model)
     - limit
   * - largest |model - transistors| of VREF, -40 to 125 C
     - 0.80 mV, at 125 C
     - 2 mV (specification)
   * - largest |model - transistors| of VTEMP, -40 to 125 C
     - 0.88 mV, at 125 C
     - 2 mV (project)
   * - model's VREF at 27 C
     - 1.04204 V
     - 1.00 to 1.10 V (project)
   * - model's box TC of VREF
     - 14.06 ppm/C
     - 60 ppm/C (project)

.. list-table::
   :header-rows: 1

   * - parameter
     - fitted value
     - from
   * - NF, TNF
     - 1.0236, 1.69e-4 /K
     - Q1 at 0.9, 1.0 and 1.1 times its PTAT current, 16 temperatures
   * - EA, XIS
     - 0.998 eV, 2.94
     - the same run
   * - N (Q2 over Q1)
     - 7.998
     - VB - VA against current
   * - R1, R2, R3 at 27 C
     - 11.036, 83.889, 100.822 kOhm
     - the port voltages against current
   * - branch ratios VB, VREFI, VTEMPI over VA
     - 1.0000, 0.9997, 1.0001
     - the mirror's pairs at the loop's drain voltages
   * - error amplifier offset at 27 C
     - 42.5 uV
     - the amplifier in an ideal loop at PG, gain 3.7e5
   * - follower offsets at 27 C
     - -0.36 mV (VREF), -0.49 mV (VTEMP)
     - the followers at their inputs' levels with 20 kOhm loads
   * - line regulation
     - 0.056 mV/V (VREF), 0.041 mV/V (VTEMP)
     - the line bench

The model's VREF falls below the transistors' at both ends of the range, by
0.24 mV at -40 C and 0.80 mV at 125 C, and within 0.1 mV between -10 and
80 C. The cause of the hot end's share was not isolated. ``tests/faults/r2_count_slip.patch`` gives R2
the unit count of R3 in the schematic and the layout alike; LVS still
matches, the core-port run fits R2 at 93.27 kOhm, and the model's box TC
reads 143.8 ppm/C, which fails its row (signoff's faults check).

Typical curves
--------------

The curves below were drawn by ``make plots`` (doc/plots.py) at commit
43e592b, which changes nothing of the design from 0eebe8f, from the tables
that the benches of the CI run wrote
(``make plots PLOTS_RUN=build/signoff/kragap/spec`` of that run), from
``build/mismatch_300/samples.csv`` of run mismatch-300 and from
``build/ratio/ratio.dat`` of run model. Each picture names its sources at
its foot.

VREF against temperature at the three corners, with the lowest and highest
VREF of the 300 mismatch samples at -40, 27 and 125 C (run CI, run
mismatch-300):

.. image:: plots/vref_temp.png

VTEMP against temperature, and its deviation from its best straight line in
percent of its span (run CI). The spike at 27 C at tt is the sweep's start
point, solved as a separate operating point: VTEMP there reads 0.17 mV below
its neighbours, and the tt figure of 0.063% includes it (0.056% without it).

.. image:: plots/vtemp_temp.png

The converter's code 256·VTEMP/VREF from the model, as its deviation from the
straight line fitted at 3.3 V, at each supply from 2.7 to 3.6 V (run model):

.. image:: plots/ratio_error.png

Supply rejection at VREF (run CI). The dip to about -5 dB near 1 MHz lies
near the core loop's unity-gain frequency; its cause was not isolated:

.. image:: plots/psrr.png

Loop gain and phase of the core loop and of both followers (run CI):

.. image:: plots/loop_core.png

.. image:: plots/loop_vref.png

.. image:: plots/loop_vtemp.png

VREF at start-up on a 10 us and a 1 ms supply ramp from 0 V (run CI). VREF
overshoots to 1.2 to 1.4 V while the supply ramps, a shape whose cause was
not isolated; settling is counted from the supply reaching 2.7 V:

.. image:: plots/startup.png

Histograms of VREF at 27 C and of the box TC over 300 samples at slow_cold
(run mismatch-300):

.. image:: plots/mismatch_hist.png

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

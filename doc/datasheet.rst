kragap datasheet
================

kragap is a buffered bandgap voltage reference with a PTAT temperature output
for IHP SG13G2. VREF sits near 1.042 V and VTEMP rises by 1.66 mV/C through
0.500 V at 27 C. Each output drives 20 kOhm or more with up to 50 pF, and
VREF also a reservoir of 10 to 100 nF (pin RESERVOIR high), from a 2.7 to
3.6 V supply over -40 to 125 C. The reference serves an 8-bit converter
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
     - operating range
     - absolute range
     - description
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - VSS to 3.6 V
     - supply of every block; the kit's process specification rates the
       sg13_hv MOS for a gate-source voltage of 3.3 V, and the part was
       simulated up to 3.6 V only
   * - VSS
     - ground
     - 0 V
     - 0 V
     - the substrate: the npn13G2 substrate terminals and every NMOS body
       return here, and the part has no other ground
   * - VREF
     - output
     - near 1.042 V
     - VSS - 0.3 to VDD + 0.3 V
     - buffered bandgap voltage; sources and sinks the currents of Output
       drive below; with RESERVOIR high it takes an off-chip reservoir
   * - VTEMP
     - output
     - 0.500 V at 27 C, 1.66 mV/C
     - VSS - 0.3 to VDD + 0.3 V
     - buffered PTAT voltage; class A, so it sinks far more than it sources
   * - RESERVOIR
     - input, static
     - VSS or VDD
     - VSS - 0.3 to VDD + 0.3 V
     - low (below 0.2·VDD) for 0 to 50 pF on VREF, high (above 0.8·VDD) for
       an off-chip reservoir of 10 to 100 nF on VREF; a CMOS inverter of
       1u/0.5u devices reads it, so it must be tied, never left open, and is
       not meant to change while the part runs

The absolute ranges are those of the pins' junctions: beyond them the
drain-to-well diodes of the output stages, or the inverter's, conduct. No
ESD structure is part of the IP; the pad ring supplies it.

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
   * - resistive load on each output
     - 20
     -
     - kOhm
   * - capacitance on VREF, RESERVOIR low
     - 0
     - 50
     - pF
   * - reservoir capacitance on VREF, RESERVOIR high
     - 10
     - 100
     - nF
   * - capacitance on VTEMP
     - 0
     - 50
     - pF

The load range is held by the follower bench (``benches/blocks/buf_follower.sp``,
rows ``vref_follower_margin``, ``vtemp_follower_margin`` and
``vref_reservoir_margin``): 45 degrees of phase margin or more at every
corner at both ends of each range. With RESERVOIR high and no reservoir the
VREF follower oscillates (-75 degrees at tt with no capacitor, -37 at 50 pF,
14 to 22 at 1 nF, in a deck by hand of that bench), so the pin may be tied
high only where 10 nF or more sits on VREF. With RESERVOIR low it keeps 48
degrees at 100 pF and 16 at 1 nF at tt, outside the stated range. The
specification's rows are judged with 5 pF and RESERVOIR low.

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
     - clean clone at commit 70f77be, 2026-12-26 11:58 UTC, 21.8 min; the spec run of f331ba9 (10:34 UTC) and the clean clone at 51bdd16 (12:32 UTC, 22.6 min) gave the same figures
   * - crossings
     - ``make crossings``
     - at commit bcc598f, 2026-12-26 12:20 UTC, 10 min (README, Crossings); the electrical table does not fold it in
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
fast_hot in the CI run; the crossings are in README, and none of them
misses a row. The noise figures come from the
noise run, also on the earlier followers.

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
     - 1.0363
     - 1.0423
     - 1.0455
     - V
     - CI, schematic with the core extracted
   * - VREF box TC
     - -40 to 125 C
     - 
     - 7.6
     - 17.2
     - ppm/C
     - CI, schematic with the core extracted
   * - line regulation
     - 2.7 to 3.6 V
     - 
     - 0.078
     - 0.111
     - mV/V
     - CI, schematic with the core extracted
   * - PSRR at 1 kHz
     - 
     - 55.6
     - 57.2
     - 
     - dB
     - CI, schematic with the core extracted
   * - PSRR at 100 kHz (unmet)
     - stretch limit 30 dB, project budget 40 dB
     - 16.3
     - 17.7
     - 
     - dB
     - CI, schematic with the core extracted
   * - VTEMP
     - 27 C
     - 0.4902
     - 0.4996
     - 0.5075
     - V
     - CI, schematic with the core extracted
   * - VTEMP deviation from its line
     - -40 to 125 C, of span
     - 
     - 0.118
     - 0.188
     - %
     - CI, schematic with the core extracted
   * - settling, 10 us supply ramp
     - to 1% of VREF
     - 
     - 2.93
     - 3.43
     - us
     - CI, schematic with the core extracted
   * - settling, 1 ms supply ramp
     - to 1% of VREF
     - 
     - 0.00
     - 0.00
     - us
     - CI, schematic with the core extracted
   * - VREF overshoot, 10 us supply ramp (unmet)
     - above the operating point, budget 5%
     - 
     - 6.18
     - 6.70
     - %
     - CI, schematic with the core extracted
   * - VREF overshoot, 1 ms supply ramp (unmet)
     - above the operating point, budget 5%
     - 
     - 25.94
     - 36.48
     - %
     - CI, schematic with the core extracted
   * - recovery after a brown-out to 0 V
     - to 1% of VREF
     - 
     - 3.56
     - 4.45
     - us
     - CI, schematic with the core extracted; max includes tt at -40 C
   * - VREF through a supply step (unmet)
     - 2.7 to 3.6 V and back, 1 us edges; budget 10 mV
     - 
     - 912
     - 941
     - mV
     - CI, schematic with the core extracted
   * - recovery from a supply step
     - to 1 mV of the operating point
     - 
     - 5.99
     - 8.43
     - us
     - CI, schematic with the core extracted
   * - core loop phase margin
     - 
     - 47.7
     - 54.1
     - 58.6
     - deg
     - CI, schematic with the core extracted
   * - VREF follower phase margin
     - 20 kOhm and 5 pF, whole reference
     - 80.2
     - 80.7
     - 80.7
     - deg
     - CI, schematic with the core extracted
   * - VTEMP follower phase margin
     - 20 kOhm and 5 pF, whole reference
     - 100.6
     - 105.0
     - 105.1
     - deg
     - CI, schematic with the core extracted
   * - VREF follower phase margin
     - 20 kOhm, 0 to 50 pF, RESERVOIR low
     - 59.2
     - 61.1
     - 
     - deg
     - CI, follower bench (typ at 50 pF)
   * - VREF follower phase margin
     - 20 kOhm, 10 to 100 nF, RESERVOIR high
     - 58.9
     - 68.3
     - 
     - deg
     - CI, follower bench (typ at 10 nF)
   * - VTEMP follower phase margin
     - 20 kOhm, 0 to 50 pF
     - 56.7
     - 62.8
     - 
     - deg
     - CI, follower bench (typ at 50 pF)
   * - supply current
     - tt, 3.3 V, 27 C, loads included
     - 
     - 224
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
     - 4.77, 5.53, 6.72
     - 4.88, 5.83, 7.31
   * - VREF mean at 27 C (mV)
     - 1048.1
     - 1048.2
   * - VTEMP sigma at -40, 27 and 125 C (mV)
     - 6.09, 6.80, 7.84
     - 5.73, 6.71, 8.19
   * - VTEMP range at 27 C (mV)
     - 490.5 to 523.9
     - 492.2 to 533.3
   * - box TC mean and sigma (ppm/C)
     - 19.63, 10.42
     - 19.42, 12.29
   * - box TC mean + 3 sigma (ppm/C)
     - 50.89
     - 56.27
   * - samples above 60 ppm/C, with the 95% upper bound of their fraction
     - 0 of 50 (0%, at most 5.82%); largest 42.15
     - 5 of 300 (1.67%, at most 3.47%); largest 67.1
   * - failed samples
     - 0
     - 0

The 50 samples are those of the clean-clone CI run of 70f77be; the 300 were
run at 0eebe8f, on the earlier followers and R3, and not again since. The
project's own row vref_tc_mismatch judges the mean + 3 sigma of the box TC
against the specification's 60 ppm/C, and both sets meet it. Because the
distribution is skewed, the fraction of dice above 60 ppm/C is given with
its one-sided 95% upper bound (Clopper and Pearson); the dice above it wait
for the single-point trim of R2, which is not part of this IP.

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
80 C. The cause of the hot end's share was not isolated. The fitted values
above are those of run model at 0eebe8f; the model bench of the CI run of
70f77be, on the present followers and R3, meets its rows at 0.85 mV (VREF)
and 1.03 mV (VTEMP), with the model's VREF at 1.04228 V and its box TC at
12.35 ppm/C. ``tests/faults/r2_count_slip.patch`` gives R2 the unit count of
R3 (161 units) in the schematic and the layout alike; LVS still matches, and
the model's box TC reads 76.4 ppm/C (``signoff sim signoff/kragap.toml model
--corner tt`` on a copy with the patch applied, at 70f77be), which fails its
row (signoff's faults check).

Typical curves
--------------

The curves below were drawn by doc/plots.py from the tables that the benches
of the clean-clone CI run of 70f77be wrote (``make plots
PLOTS_RUN=build/signoff/kragap/spec`` of that run), with the 50 mismatch
samples of the same run (``meas/mismatch_summary.tcl`` into
``build/mismatch_cold/samples.csv``), except the converter's code and the
mismatch histograms, which come from ``build/ratio/ratio.dat`` of run model
and ``build/mismatch_300/samples.csv`` of run mismatch-300, both at 0eebe8f
on the earlier followers and R3. Each picture names its sources at its foot.

VREF against temperature at the three corners, with the lowest and highest
VREF of the 50 mismatch samples at -40, 27 and 125 C (run CI):

.. image:: plots/vref_temp.png

VTEMP against temperature, and its deviation from its best straight line in
percent of its span (run CI):

.. image:: plots/vtemp_temp.png

The converter's code 256·VTEMP/VREF from the model, as its deviation from the
straight line fitted at 3.3 V, at each supply from 2.7 to 3.6 V (run model):

.. image:: plots/ratio_error.png

Supply rejection at VREF (run CI):

.. image:: plots/psrr.png

Loop gain and phase of the core loop and of both followers (run CI):

.. image:: plots/loop_core.png

.. image:: plots/loop_vref.png

.. image:: plots/loop_vtemp.png

VREF through a supply step from 2.7 to 3.6 V and back with 1 us edges, from
the operating point at 2.7 V (run CI). The falling edge switches the core's
sources off for a few microseconds, because PG holds its voltage against VSS;
the project's budget of 10 mV is unmet (Open items):

.. image:: plots/supply_step.png

VREF at start-up on a 10 us and a 1 ms supply ramp from 0 V (run CI). VREF
overshoots while the supply ramps, by up to 6.7% on the 10 us ramp and 36.5%
on the 1 ms ramp at slow_cold, where below 2 V of supply the sources run open
while the error amplifier has no headroom; the project's budget of 5% is
unmet. Settling is counted from the supply reaching 2.7 V:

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

Every row of the specification is met. The project's rows for a real rail
are unmet: VREF moves by 256 to 941 mV through a supply step from 2.7 to
3.6 V and back (budget 10 mV), PSRR at 100 kHz is 16.3 to 19.2 dB (the
specification's stretch row asks 30 dB, the project 40 dB), and VREF
overshoots by up to 6.7% on the 10 us ramp and 36.5% on the 1 ms ramp
(budget 5%), all in run CI. PG, the output of a Miller-compensated NMOS
stage, holds its voltage against VSS; an error amplifier referenced to VDD
was designed and reached 3.4 to 5.8 mV and 54 to 57 dB, but was not landed
(README, Open items).

kragap datasheet
================

kragap is a buffered bandgap voltage reference with a PTAT temperature output
for IHP SG13G2. VREF sits near 1.042 V and VTEMP rises by 1.66 mV/C through
0.500 V at 27 C. Each output drives 20 kOhm or more with up to 50 pF (VREF
5 pF or more), and VREF also a reservoir of 10 to 100 nF (pin RESERVOIR high),
from a 2.7 to 3.6 V supply over -40 to 125 C.
The reference serves an 8-bit converter that reads VTEMP against VREF. The
part is untrimmed.

Three equal PMOS sources feed npn13G2 diodes of 24, 192 and 24 units. An error
amplifier holds VA and VB equal, so the branch current is ΔVBE/R1, and
VREF = VBE + (R2/R1)·ΔVBE and VTEMP = (R3/R1)·ΔVBE follow from resistor
ratios. One rhigh unit in R3 straightens VTEMP. A start-up transistor pulls PG
down until the core's current appears on NB. The error amplifier is a folded
cascode into a PMOS output stage whose Miller capacitor runs to PG, so PG
follows VDD and a supply step leaves the core's sources their gate-source
voltage. Two PMOS-input unity-gain followers buffer the outputs, each output
stage biased from its own pair's summed current.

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
     - low (below 0.2·VDD) for up to 50 pF on VREF (Operating conditions),
       high (above 0.8·VDD) for an off-chip reservoir of 10 to 100 nF on
       VREF; a CMOS inverter of 1u/0.5u devices reads it, so it must be
       tied, never left open, and is not meant to change while the part runs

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
     - 5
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

The follower bench (``benches/blocks/buf_follower.sp``) reads each
follower's phase margin at its first 0 dB crossing. Its rows
``vref_follower_margin``, ``vtemp_follower_margin``, ``vref_reservoir_margin``
and their ``_open`` twins with no resistor ask 45 degrees or more at tt,
slow_cold and fast_hot with 0 and 50 pF (10 and 100 nF with RESERVOIR high),
with 20 kOhm and with no resistor, as a converter's reference pin draws no DC
current; ``reservoir_missing_margin`` asks 30 degrees (below). With no
capacitor on VREF and no resistor, or one far above 20 kOhm, the follower
oscillates at 3.6 V and -40 C (at ss and at ff), so VREF needs 5 pF or more.
No bench reads the gain margin behind that oscillation. The reservoir is
off-chip.
With RESERVOIR high the follower's output stage sits behind 520 ohm and its
loop closes at the pin, so with the reservoir missing (0 pF or 1 nF) it keeps
89 degrees rather than oscillating; a reservoir's series resistance from 0.1
to 3 ohm and series inductance of 10 and 30 nH moved no margin by more than
0.2 degrees (run ESR below). The specification's rows are judged with 5 pF
and RESERVOIR low.

Runs
----

Every figure below names the run that made it. Only the core is drawn: its
extraction (capacitance only, selft=0 restored on every npn13G2) is simulated
with the other blocks as schematics, which signoff reports as a schematic
view. Corners: tt is typical at 3.3 V and 27 C, slow_cold is ss with
worst-case resistors, capacitors and bipolars at 2.7 V and -40 C, fast_hot is
ff with best-case ones at 3.6 V and 125 C.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - made
   * - signoff
     - ``signoff run signoff/kragap.toml -j 6``
     - on a merge of the error amplifier's and the followers' branches (the
       circuits of d20a33f), 2026-12-26 18:15 UTC, 44 min on 6 cores; its
       loop deck at fast_hot was refused there and comes from run loop
   * - loop
     - ``signoff sim signoff/kragap.toml loop --corner fast_hot``
     - at f55e17f, 2026-12-26, after the AC benches stopped refusing their
       stepped operating point
   * - drive
     - ``make drive``
     - at f55e17f, 2026-12-26
   * - ESR
     - ``signoff sim signoff/kragap.toml buf --at cload=10n,100n --at esr=0.1`` (and 1, 3; ``--at esl=10n``, 30n)
     - on d20a33f's circuits, 2026-12-26, the three corners
   * - crossings
     - ``make crossings``
     - at commit bcc598f, 2026-12-26 12:20 UTC, on the earlier amplifier and followers (README, Crossings)
   * - mismatch-300
     - ``make mismatch-300``
     - at commit 0eebe8f, 2026-12-25 15:11 UTC, on the earlier amplifier and followers
   * - noise
     - ``make noise``
     - at commit 0eebe8f, 2026-12-25 15:46 UTC, on the earlier amplifier and followers
   * - model
     - ``make model`` and ``make ratio``
     - at commit 0eebe8f, 2026-12-25 15:11 UTC, beside the model rows of run signoff

Electrical characteristics
--------------------------

Typical figures are at tt. Minimum and maximum are over tt, slow_cold and
fast_hot, three corners without mismatch: they are not guaranteed limits.
The bipolar-resistor crossings widen the box TC to about 34 ppm/C (README,
Crossings, on the earlier design), and mismatch spreads VREF with a sigma of
6.3 mV at 27 C and VTEMP with 7.1 mV, 4.3 C at 1.66 mV/C (Mismatch below).

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - run
   * - VREF
     -
     - 1.0352
     - 1.0417
     - 1.0450
     - V
     - signoff
   * - VREF box TC
     - -40 to 125 C
     -
     - 9.5
     - 17.9
     - ppm/C
     - signoff
   * - line regulation
     - 2.7 to 3.6 V
     -
     - 0.022
     - 0.100
     - mV/V
     - signoff
   * - PSRR of VREF at 1 kHz
     -
     - 72.1
     - 97.3
     -
     - dB
     - signoff
   * - PSRR of VREF at 100 kHz
     - stretch limit 30 dB, project budget 40 dB
     - 48.3
     - 53.6
     -
     - dB
     - signoff
   * - PSRR of VTEMP at 1 kHz / 100 kHz
     -
     - 70.4 / 34.1
     - 75.5 / 35.8
     -
     - dB
     - signoff
   * - VTEMP
     - 27 C
     - 0.4894
     - 0.4989
     - 0.5068
     - V
     - signoff
   * - VTEMP deviation from its line
     - -40 to 125 C, of span
     -
     - 0.124
     - 0.204
     - %
     - signoff
   * - VREF valid, from the ramp's start
     - 10 us supply ramp, within 1%
     -
     - 11.3
     - 13.2
     - us
     - signoff
   * - lowest VDD with VREF valid
     - 1 ms supply ramp, within 1%
     - 1.60
     - 1.81
     - 1.95
     - V
     - signoff
   * - settling after VDD reaches 2.7 V
     - 10 us ramp, within 1%
     -
     - 3.09
     - 4.44
     - us
     - signoff
   * - settling after VDD reaches 2.7 V
     - 1 ms ramp, within 1%
     -
     - 0
     - 0
     - us
     - signoff
   * - VREF overshoot
     - ramps of 0.3 us to 1 ms, budget 5%
     -
     - 0.01 to 4.77
     - 4.77
     - %
     - signoff
   * - VTEMP above its final value (unmet)
     - ramps of 0.3 to 30 us, budget 52 mV
     -
     - 168 to 271
     - 385
     - mV
     - signoff
   * - VTEMP above its final value
     - ramps of 300 us and 1 ms
     -
     - 0.14 to 0.46
     - 0.46
     - mV
     - signoff
   * - recovery after a brown-out to 0 V
     - to 1% of VREF
     -
     - 2.34
     - 2.83
     - us
     - signoff; max includes tt at -40 C
   * - VREF overshoot after a brown-out (unmet)
     - budget 5%
     -
     - 7.99
     - 22.43
     - %
     - signoff; max at tt and -40 C
   * - VTEMP above its final value after a brown-out (unmet)
     - budget 52 mV
     -
     - 83.7
     - 189.4
     - mV
     - signoff; max at tt and -40 C
   * - VREF through a supply step
     - 2.7 to 3.6 V and back, 1 us edges; budget 10 mV
     -
     - 6.11
     - 8.24
     - mV
     - signoff
   * - recovery from a supply step
     - to 1 mV of the operating point
     -
     - 2.20
     - 2.20
     - us
     - signoff
   * - core loop phase margin
     -
     - 59.7
     - 63.8
     - 67.3
     - deg
     - signoff; fast_hot from run loop
   * - VREF follower phase margin
     - 20 kOhm and 5 pF, whole reference
     - 75.7
     - 77.4
     - 78.5
     - deg
     - signoff; fast_hot from run loop
   * - VTEMP follower phase margin
     - 20 kOhm and 5 pF, whole reference
     - 106.9
     - 110.9
     - 110.9
     - deg
     - signoff; fast_hot from run loop
   * - VREF follower phase margin
     - 0 to 50 pF, RESERVOIR low, 20 kOhm or none
     - 51.0
     - 56.5
     -
     - deg
     - signoff, follower bench (typ at 50 pF)
   * - VREF follower phase margin
     - 10 to 100 nF, RESERVOIR high, 20 kOhm or none
     - 50.9
     - 63.0
     -
     - deg
     - signoff, follower bench (typ at 100 nF)
   * - VTEMP follower phase margin
     - 0 to 50 pF, 20 kOhm or none
     - 59.7
     - 65.1
     -
     - deg
     - signoff, follower bench (typ at 50 pF)
   * - start-up with a reservoir, from 2.7 V
     - 10 nF / 100 nF, within 1%
     -
     - 141 / 833
     - 126 / 1312
     - us
     - signoff; limits 300 / 2500 us
   * - brown-out recovery with a reservoir
     - 10 nF / 100 nF, within 1%
     -
     - 28.6 / 101.4
     - 31.4 / 101.4
     - us
     - signoff; limits 300 / 2500 us
   * - current back into VDD in a brown-out
     - 100 nF reservoir
     -
     - 0.95
     - 1.12
     - mA
     - signoff; limit 5 mA
   * - VREF output current at 1 mV
     - drawn / pushed in
     - 111 / 66
     - 145 / 105
     -
     - uA
     - drive
   * - VTEMP output current at 1 mV
     - drawn / pushed in
     - 29 / 270
     - 38 / 344
     -
     - uA
     - drive
   * - supply current
     - tt, 3.3 V, 27 C, loads included
     -
     - 235.7
     -
     - uA
     - signoff

VREF holds within 1% on a slow ramp once VDD reaches 1.81 V at tt (1.95 V at
slow_cold, 1.60 V at fast_hot), so the settling row counts 0 us from 2.7 V; on
that ramp VREF overshoots by 2.5% at most. On ramps faster than 30 us the
core's current surges while PG lags VDD, and VTEMP passes 200 to 400 mV above
its final value for a few microseconds.

Mismatch
--------

The untrimmed part is judged at slow, 2.7 V, with fixed seeds. CI runs 50
samples over the whole sweep. ``make mismatch-300`` runs 300 samples at
exactly -40, 27 and 125 C, so its box TC is taken over those three points; on
seeds 1 to 7 it read up to 1.1 ppm/C below the box of the whole sweep.

.. list-table::
   :header-rows: 1

   * - figure
     - 50 samples, whole sweep (run signoff)
     - 300 samples, three temperatures (run mismatch-300, earlier design)
   * - VREF sigma at -40, 27 and 125 C (mV)
     - 5.58, 6.27, 7.30
     - 4.88, 5.83, 7.31
   * - VREF mean at 27 C (mV)
     - 1047.5
     - 1048.2
   * - VTEMP sigma at 27 C (mV)
     - 7.07 (4.3 C at 1.66 mV/C)
     - 6.71
   * - VTEMP range at 27 C (mV)
     - 488.3 to 523.1
     - 492.2 to 533.3
   * - box TC mean and sigma (ppm/C)
     - 18.10, 9.13
     - 19.42, 12.29
   * - box TC mean + 3 sigma (ppm/C)
     - 45.47
     - 56.27
   * - samples above 60 ppm/C, with the 95% upper bound of their fraction
     - 0 of 49 (0%, at most 5.93%); largest 39.98
     - 5 of 300 (1.67%, at most 3.47%); largest 67.1
   * - failed samples
     - 1 (seed 37, its sweep fell back with every solver setting then tried)
     - 0

The 300 samples were run at 0eebe8f, on the earlier amplifier, followers and
R3, and not again since. The project's own row vref_tc_mismatch judges the
mean + 3 sigma of the box TC against the specification's 60 ppm/C. Because
the distribution is skewed, the fraction of dice above 60 ppm/C is given with
its one-sided 95% upper bound (Clopper and Pearson); on the earlier design 5
of 300 exceeded it, which waits for the single-point trim of R2.

Noise
-----

Measured on the earlier error amplifier and followers (run noise). The
present design is noisier at every corner and in every band, and its own
figures are not given here.

The table is output noise from ``.noise`` with both outputs loaded as in the
application. On that design the error amplifier's input pair set most of the
flicker noise, and the rppd strings, which make thermal noise in the kit's
models, added 6% of the power at 1 kHz.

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

At 1 Hz at tt the error amplifier's input pair gave about 61% of VREF's noise
power and the core's PMOS sources 23%, on that design. The rms noise from 0.1
to 10 Hz is far below the converter's 4 mV LSB.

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
   * - largest difference of VREF between model and transistors, -40 to 125 C
     - 0.80 mV, at 125 C
     - 2 mV (specification)
   * - largest difference of VTEMP between model and transistors, -40 to 125 C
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
above are those of run model at 0eebe8f, on the earlier design; the model
bench of run signoff, on the present amplifier and followers, meets its rows
at 0.77 mV (VREF) and 0.94 mV (VTEMP), with the model's VREF at 1.04176 V and
its box TC at 14.54 ppm/C. ``tests/faults/r2_count_slip.patch`` gives R2 the unit count of
R3 (161 units) in the schematic and the layout alike; LVS still matches, and
the model's box TC reads 76.4 ppm/C (``signoff sim signoff/kragap.toml model
--corner tt`` on a copy with the patch applied, at 70f77be), which fails its
row (signoff's faults check).

Typical curves
--------------

The curves below were drawn by doc/plots.py (``make plots`` with PLOTS_RUN
set to the run's spec folder, and the 49 mismatch samples of the same run
from ``meas/mismatch_summary.tcl``) from the tables that the benches of run
signoff wrote, with the loop deck at fast_hot of run loop. The converter's
code and the mismatch histograms come from ``build/ratio/ratio.dat`` of run
model and ``build/mismatch_300/samples.csv`` of run mismatch-300, both at
0eebe8f on the earlier design, and were not drawn again. Each picture names
its sources at its foot.

VREF against temperature at the three corners, with the lowest and highest
VREF of the 49 mismatch samples at -40, 27 and 125 C (run signoff):

.. image:: plots/vref_temp.png

VTEMP against temperature, and its deviation from its best straight line in
percent of its span (run signoff):

.. image:: plots/vtemp_temp.png

The converter's code 256·VTEMP/VREF from the model, as its deviation from the
straight line fitted at 3.3 V, at each supply from 2.7 to 3.6 V (run model,
earlier design):

.. image:: plots/ratio_error.png

Supply rejection at VREF and at VTEMP (run signoff). Both fall from a few
hundred kilohertz, where the loops run out of gain, to a minimum between 2
and 5 MHz of about 20 dB at VREF and 14 dB at VTEMP, and rise again above
10 MHz. VTEMP's rejection starts to fall from a few hundred hertz: it is 70
to 76 dB at 1 kHz and 34 to 37 dB at 100 kHz. A converter that samples either
output should keep supply ripple above 300 kHz small, or, for VREF, use the
reservoir:

.. image:: plots/psrr.png

Loop gain and phase of the core loop and of both followers (run signoff,
fast_hot from run loop):

.. image:: plots/loop_core.png

.. image:: plots/loop_vref.png

.. image:: plots/loop_vtemp.png

VREF through a supply step from 2.7 to 3.6 V and back with 1 us edges, from
the operating point at 2.7 V (run signoff). PG follows VDD through the
error amplifier's output stage, so the step moves VREF by 5 to 8 mV:

.. image:: plots/supply_step.png

VREF and VTEMP at start-up on a 10 us and a 1 ms supply ramp from 0 V (run
signoff). Settling is counted from the supply reaching 2.7 V; on the 1 ms
ramp VREF is valid from 1.6 to 1.95 V of supply:

.. image:: plots/startup.png

VREF's overshoot and VTEMP's rise above their final values against the
supply's ramp time (run signoff). VREF stays within 5% on every ramp; VTEMP
misses its 52 mV on ramps of 30 us and faster:

.. image:: plots/overshoot.png

Histograms of VREF at 27 C and of the box TC over 300 samples at slow_cold
(run mismatch-300, earlier design):

.. image:: plots/mismatch_hist.png

Layout
------

The drawn core measures 355.47 by 202.65 um.

.. image:: kragap_core_layout.png

Open items
----------

Every row of the specification is met. The project's rows for a real rail
are met too: the supply step moves VREF by 5.1 to 8.2 mV, PSRR at 100 kHz is
48.3 to 55.2 dB, and VREF overshoots by 5% or less on every ramp from 0.3 us
to 1 ms. Unmet are VREF's overshoot after a brown-out (7.99% at tt, 10.63% at
slow_cold, 22.43% at tt and -40 C against 5%) and VTEMP's rise above its
final value on fast ramps and after a brown-out (62 to 385 mV against
52 mV), all in run signoff. The box TC at tt and fast_hot is higher than
with the earlier amplifier (9.5 and 17.9 against 7.4 and 15.2 ppm/C), well
inside 60 ppm/C.

In the reservoir mode a load step is slow: 10 uA dips VREF by 4.89 mV with
10 nF and returns within 1 mV in 164 us, and by 3.4 mV with 100 nF, still
1.3 mV low 200 us later (``signoff sim datasheet/datasheet.toml load_step
--corner tt`` at f55e17f; doc/failures.rst).
A converter that draws its charge in bursts sees VREF sag by its average
current times 520 ohm for that long, which the 8-bit converter's 4 mV LSB
tolerates only for currents of a few microamperes.

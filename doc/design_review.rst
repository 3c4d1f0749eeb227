Design review
=============

The plan was reviewed before design work for ordinary operation at typical,
limits and mode changes, and the budgets, and later for its verification.
Rows 13 to 19 come from a review of the first landed design, read as a
designer would and run at the crossings. Rows 20 to 28 come from a review of
the design as a chip team would use it (a real rail, a stated load, a
converter's reference pin, CI time) and from the review of the plan's next
steps (V1, V3 and V5). Rows 29 to 36 come from a review of the error
amplifier referenced to VDD, the followers' start-up and the reservoir mode,
with its runs of the trial amplifier and of a converter's reference pin (W2
to W4). Each row gives the failing case, its severity, the fix and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At the box-optimal R2/R1 of 6.87 the model's NF(T)/NF scaling of the
       whole VBE puts VREF near 1.04 V at tt and 27 C, under a 1.05 V floor
       that assumed 1.09 V.
     - misses a row
     - VREF is expected near 1.04 V; the typical row is 1.00 to 1.10 V and
       the corner row 0.95 to 1.15 V. The followers stay at unity gain.
     - ``op`` at every corner, ``temp`` at tt
   * - 2
     - With R1 of four units one R2 unit moves R2/R1 by 0.25, which moves the
       box TC by about 46 ppm/C.
     - costs margin
     - R1 is 20 unit segments, so one R2 unit moves R2/R1 by 0.05. The box
       TC at the chosen count and one unit either side is recorded in the
       README (15.4, 9.6 and 12.2 ppm/C at 138, 139 and 140 units).
     - ``temp`` at tt, three R2 counts
   * - 3
     - A model of VBE(T) without the NF(T) factor is off by about 7.7 mV at
       the ends of the range against the 2 mV model row.
     - misses a row
     - VBE(T) scaled by NF(T)/NF, with ΔVBE = NF(T)·VT·ln N, and NF, TNF,
       EA, XIS and N fitted to the core's ports fed at fixed currents
       (TNF 1.69e-4/K, N 7.998). The model then stays within 0.80 mV of the
       transistors' VREF and 0.88 mV of their VTEMP.
     - ``model`` at tt in ``signoff run signoff/kragap.toml``
   * - 4
     - The spread budget recomputes to 12.6 mV (ΔVBE gain 7.5, a 100 um²
       pair, MP1 to MP3 all contributing), 1.9 standard errors of a
       50-sample sigma from the 15 mV limit.
     - costs margin
     - 6, 48 and 6 separate npn13G2 instances, amplifier pair and load of
       400 um² or more each, core sources of 200 um² or more. The npn
       groups later went to 24, 192 and 24 units (doc/failures.rst).
     - ``vref_sigma``, 50 samples in CI (6.44 mV at 27 C);
       ``make mismatch-300`` (5.83 mV at 27 C, 300 samples);
       ``tests/netlist.test`` counts the npn units
   * - 5
     - At slow_cold the supply ends exactly at 2.7 V, so a search for the
       2.7 V crossing finds nothing behind the 1 ohm source.
     - misses two rows
     - t0 = t_ramp·2.7 V/vdd, taken from the bench's own source.
     - ``startup_fast`` and ``startup_slow`` at slow_cold; tcltest
       ``post-settle-at-2v7``
   * - 6
     - Both start-up benches and the temperature sweep start every npn13G2
       at -40 C, where the kit's self-heating network can stall the solver.
     - misses rows
     - selft=0 on every npn13G2 instance: with self-heating on, the closed
       loop's operating point did not converge even at tt. The temperature
       sweep starts from 27 C and steps out by 1 C. At slow_cold the
       start-up benches settle in 0.30 us (10 us ramp) and 0 us (1 ms
       ramp), and the temperature bench gives 18.1 ppm/C. signoff's
       extraction keeps only nx, so ``layout/selft.tcl`` puts selft=0 back
       on every npn13G2 of the extracted core, and ``meas/seeded.tcl``
       refuses any simulated netlist with an npn13G2 that lacks it.
     - ``startup_fast``, ``startup_slow`` and ``temp`` at slow_cold on the
       extracted core; tcltest ``selft-on``, ``selft-off``, ``selft-none``
   * - 7
     - The CI corners pair bipolar and resistor corners so that their slopes
       partly cancel; the opposed pairings reach 35 ppm/C for the core alone.
     - misses ``vref_tc`` at a crossing
     - Both opposed pairings are run as crossings of the temperature bench.
     - ``temp`` at hbt wcs with res bcs and the reverse, at 2.7 and 3.6 V
       (``make crossings``): 31.1 to 33.1 ppm/C
   * - 8
     - The core adds gm·R1 of about 0.27 to the loop, so an error amplifier
       with a 1 MHz gain-bandwidth leaves PSRR at 1 kHz near the 45 dB limit.
     - misses a row
     - Error amplifier gain-bandwidth of 3.7 MHz or more and DC gain of
       81 dB or more. ``benches/blocks/ota_open_loop.sp`` at tt gives
       4.3 MHz and 111 dB.
     - ``psrr`` and ``loop`` at every corner
   * - 9
     - At 100 kHz PG does not follow VDD, so PSRR is near 15 dB; a 1 nF
       capacitor from VDD to PG would break the core loop's margin.
     - stretch row
     - No capacitor. ``psrr_100k`` stays unmet; a VDD-referenced output
       stage is left for later work.
     - ``psrr`` at every corner, printed
   * - 10
     - The settling rows measured against the last value of the record pass
       a reference that never starts or sticks at a wrong plateau, because
       20 kOhm and 5 pF pull VREF flat within microseconds.
     - passes a dead part
     - Settling is measured against the operating-point VREF at the same
       corner and final supply, and a record that ends outside 1% of it is
       an error.
     - tcltest ``settle-flat-zero``, ``settle-wrong-plateau``,
       ``post-settle-flat-zero`` and ``post-settle-plateau``
   * - 11
     - Mismatch runs only at 27 C, so the PTAT drift of the Q1 to Q2 error
       (about 27 ppm/C per sigma) and headroom with mismatch at -40 C are
       never seen.
     - hides a TC miss
     - ``make mismatch-cold`` runs the same 50 seeds at slow and 2.7 V over
       -40 to 125 C and prints the VREF spread at -40, 27 and 125 C and
       the box TC of every sample.
     - ``make mismatch-cold``, figures in the README. Its first run found a
       follower short of pull-up current at -40 C (seed 31), since fixed.
       The same 50 seeds are now the row ``vref_tc_mismatch`` (row 17).
   * - 12
     - Leaving LU.b and the wide-metal spacing to the kit's deck alone means
       a tie row moved 22 um away or a 0.21 um gap beside a wide Metal1 line
       passes whenever the deck misses or skips that rule.
     - hides a layout fault
     - The core layout gets a script of the project's own that measures
       both rules on the generated GDS and fails on a violation or a missing
       layout, with one violating and one clean case per rule.
     - ``make layout-rules`` (``layout/layout_rules.py``) on the built core
       in CI; ``tests/layout_rules.test``, one failing and one passing case
       per rule
   * - 13
     - After a brown-out to 0 V (2 us, 20 ns edges) or a 100 ns power-up,
       the reference at tt or fs, 3.3 V and -40 C stays in a limit cycle,
       VREF 0.27 to 2.16 V at about 1.5 MHz. The 1u by 1u start-up kick
       sinks about 300 uA, the surge biases the error amplifier to slew PG
       past the operating point, its bias then collapses and the kick
       fires again.
     - misses the settling rows after any fast supply event
     - Kick device 1u by 20u (12 to 30 uA over the corners). The bias
       chain is unchanged: a resistor-biased amplifier with the old kick
       still cycled, a PTAT-biased one with the limited kick did not.
     - ``brownout`` rows ``brownout_recovery_cold`` (tt, -40 C) and
       ``brownout_recovery`` (every corner) in signoff/kragap.toml, the fs
       case in signoff/kragap_crossings.toml; planted fault
       ``strong_kick.patch``
   * - 14
     - Operating points fell back to ngspice's transient operating point at
       several corners and crossings and in mismatch samples; some landed in
       the limit cycle or the zero-current state, and no bench refused them.
       doc/failures.rst claimed convergence with no aids that the logs did
       not show.
     - passes wrong figures
     - Every post refuses a log with a transient operating point and a
       core with VA under 0.2 V. ``meas/seeded.tcl`` seeds each operating
       point from a power-up at the same corner and sample, with stricter
       pivoting, and retries other solver settings before giving up. The
       loop deck tries first without node sets, and its source steps may
       take 200 Newton iterations, enough to cross the jump of the DC
       solution where the reference starts, near 0.45 V of supply.
     - tcltest ``post-op-fallback``, ``post-op-zero-current``,
       ``post-temp-zero-current``, ``post-op-no-log``; every signoff run;
       ``make crossings`` at 6be9b06, in which no bench fell back or retried
       at any crossing; ``signoff sim crossings/crossings.toml loop`` after
       the limit went from 500 to 200, likewise
   * - 15
     - At sf, 3.3 V the hot half of the temperature sweep started from a
       fallback state: 13.95 ppm/C and 0.170% printed where separate
       operating points give 9.43 ppm/C and 0.054%.
     - passes wrong figures
     - As row 14; the sweep now starts from the seeded operating point at
       the corner's own temperature.
     - ``temp`` at sf in ``make crossings``
   * - 16
     - During a 10 us ramp VREF peaked at 1.13 to 1.51 V before VDD reached
       2 V, and at every -40 C corner it started twice.
     - shape only, no row missed
     - With the limited kick it starts once at ss, tt and ff, -40 to
       125 C. The peak before VDD reaches 2 V remains (1.20 to 1.51 V):
       below 2 V the sources run open while the error amplifier has no
       headroom. It ends 0.3 to 3.2 us after VDD passes 2.7 V.
     - ``startup_fast`` at every corner; power-up decks by hand at ss with
       best- and worst-case passives, tt and ff (doc/failures.rst)
   * - 17
     - The npn units gave 87% of the variance of VREF (Q1 77%); over 50
       seeds at slow and 2.7 V the box TC had mean + 3 sigma near 80 ppm/C
       and 3 to 5 samples over 60 ppm/C.
     - misses the main figure in some dies
     - 24, 192 and 24 npn units (four times as many), R2 re-centred at 152
       units, R3 at 169 units with a 1u by 5u rhigh unit (161 units and
       1u by 7.5u since the followers were redesigned, doc/failures.rst).
     - row ``vref_tc_mismatch`` (slow_cold, 50 seeds, mean + 3 sigma) and
       ``vref_sigma``
   * - 18
     - The VTEMP follower carried the VREF follower's 20-unit pull-up
       (100 uA at tt) for a load that draws under 33 uA.
     - costs supply current
     - ``kragap_buf_temp``, the same follower with a pull-up of 8 bias
       units: 31 uA at -40 C for 20 uA of load, 53 uA at 125 C for 33 uA.
     - ``idd`` at tt; ``loop`` (``vtemp_buf_pm_deg``) and ``temp`` at every
       corner
   * - 19
     - The leaf schematics were typed out unit by unit by two Python
       generators; 78% of the project's lines were one sheet.
     - hard to review or edit
     - Sheets drawn by hand with vectored instances (``Q2[191:0]``,
       ``R2[151:0]`` and the like), each size with its reason; the
       generators are gone.
     - ``tests/netlist.test`` (unit counts, ports, kit devices only)
   * - 20
     - A supply step inside the operating range (3.6 to 2.7 V in 2 us, ss,
       worst-case passives, -40 C) took VREF from 1.0454 V to 0.217 V and
       then to 1.342 V; 3.6 to 2.7 V in 0.5 us at tt took it to 64 mV. The
       project's own bench (2.7 to 3.6 V and back, 1 us edges) gives
       961.89 mV at slow_cold on ae2e638.
     - unusable on a chip's rail
     - An error amplifier whose output stage and Miller capacitor are
       referenced to VDD, so PG follows VDD; tried and not landed
       (doc/failures.rst). The rows stand in signoff/pending.
     - ``supply_step_peak`` and ``supply_step_recovery`` at every corner
   * - 21
     - PSRR at 100 kHz is 15 to 18 dB: 100 mV of ripple there leaves about
       17 mV on VREF, four LSBs of the 8-bit converter.
     - misses the stretch row and the project's 40 dB
     - As row 20.
     - ``psrr_100k_budget`` at every corner, the stretch row ``psrr_100k``
   * - 22
     - VREF overshot to 1.2 to 1.4 V during the start-up ramps.
     - a converter sampling during start-up reads 30% high
     - Rows of 5% at most on both ramps; unmet, in signoff/pending.
     - ``startup_overshoot_10us`` and ``startup_overshoot_1ms``
   * - 23
     - Follower margins near the bench's 5 pF only: the VREF follower had
       44.6 degrees at 50 pF and 31 to 33 at 100 pF, the VTEMP follower 21
       to 23 at 100 pF; with a reservoir the VREF follower rang (damping
       0.25 at 100 pF, 0.03 at 10 nF).
     - unusable with a decoupled reference pin
     - Class-AB VREF follower with the Miller capacitor on the NMOS side; a
       static RESERVOIR pin puts a lag resistor in series with it for 10
       to 100 nF; larger compensation on the VTEMP follower.
     - ``vref_follower_margin``, ``vtemp_follower_margin`` and
       ``vref_reservoir_margin`` at every corner (follower bench)
   * - 24
     - The capacitor DAC of a 12-bit SAR converter draws 13 to 15 pC a
       conversion from VREF in milliampere peaks; with 5 pF on VREF its
       codes were off by up to 31 LSB.
     - a converter cannot use VREF directly
     - A reservoir of 10 to 100 nF with RESERVOIR high, as row 23; stated
       in the datasheet.
     - ``vref_reservoir_margin``
   * - 25
     - At slow_cold the VREF follower sourced only 24 uA beyond its 52 uA
       load before its error reached 1 mV, the VTEMP follower 10 uA.
     - little drive margin
     - The class-AB output sources 75 uA beyond the load there (a deck by
       hand of the follower bench); 20 kOhm stays the smallest load (V3).
     - follower bench; ``loop`` and ``op`` at every corner
   * - 26
     - V1: the pairs' wells on VDD couple VDD into VA, VB and VREFI.
     - 14 to 20 mV at VREF on a 0.9 V/us edge
     - The VREF follower's pair well is on its tail (it keeps 0.42 V of VDS
       against 0.18 V at fast_hot); the VTEMP follower's stays on VDD,
       because at VTEMP's lowest input its pair would need a short, wide
       mirror with 1.9 mV of offset sigma. The error amplifier's pair moves
       to its tail with the amplifier of row 20.
     - ``supply_step``, ``psrr`` and the follower bench at every corner
   * - 27
     - V3: 10 kOhm at slow_cold needs more than a class-A pull-up can give
       inside the current budget.
     - costs 73 uA at tt
     - 20 kOhm stays the smallest load; the VREF follower gets its margin
       from its class-AB output.
     - ``supply_current_budget`` (250 uA at tt), follower bench
   * - 28
     - V5 and the CI time: a clean-clone CI run took 31 minutes and 181
       CPU-minutes; one operating point of the whole reference took a median
       of 1.2 minutes.
     - no room for new rows
     - The 66 dummy npn units' emitters are open and node sets cover only
       the blocks' own nets, so every operating point converges by Newton's
       method (doc/failures.rst); the loop deck takes the node sets from its
       first attempt.
     - README's table of bench times from the clean-clone CI run
   * - 29
     - Newton's method fails at 120 and 125 C on the kit's npn13G2 with
       either error amplifier; a temperature sweep started from a stepped
       point ended 0.21 mV from the point solved alone (1.00 mV from a
       transient start), and source stepping once reported a point 31 mV
       off in VA and VB. The trial amplifier's open-loop core had a single
       crossing at 125 and -40 C, so no second operating point.
     - figures that rest on no solution
     - The sweep starts at the corner's temperature or 100 C, whichever is
       lower, and its first point, solved alone, must need no stepping; 125
       C is solved alone. A stepped point is solved again as a three-point
       DC continuation, and the second point counts where the third stays
       within 1 uV (doc/failures.rst, "Stepped points at 125 C are open by
       microvolts").
     - ``temp`` at every corner and sample, tests post-temp-stepped-start,
       post-op-stepped-moved and post-temp-alone-moved
   * - 30
     - The fixture's junction gmin of 1e-11 S moved VTEMP by 0.13 to
       0.17 mV at -40 C against 1e-12 S; its comment said 36 pA.
     - a systematic error in every figure
     - Every deck runs at 1e-12 S with one stepping limit (itl2=200); the
       shift is given in the fixture and in doc/failures.rst.
     - ``temp`` at the three corners with either gmin
   * - 31
     - The landed brown-out sent VREF to 1.5 to 2.1 V for 60 to 90 ns after
       the supply returned, and the 0.3 and 30 us ramps to 1.53 and 1.51 V,
       above a converter pin's 1.2 V rating; no row read it.
     - a converter's reference pin overdriven
     - The followers' output stages take their bias from their own pairs'
       summed current, and the error amplifier follows VDD; overshoot rows
       on ramps of 0.3 us to 1 ms and after the brown-out, for VREF (5%)
       and VTEMP (52 mV).
     - ``startup_overshoot_ramps``, ``startup_overshoot_300us``,
       ``brownout_overshoot`` and the ``vtemp_overshoot`` rows
   * - 32
     - On the 1 ms ramp at slow_cold the VREF follower's pull-up, biased
       from PB, drove VREF to VDD less 0.2 V (1.428 V) while its tail had
       no headroom.
     - overshoot of 36.5%
     - As row 31; on the present followers the 1 ms ramp overshoots by
       1.6 to 2.5%.
     - ``startup_overshoot_1ms``
   * - 33
     - W2: with RESERVOIR high the reservoir was never started or browned
       out, the margins ran only with 20 kOhm, and with no reservoir the
       follower oscillated at 8 to 12 MHz.
     - a mode unsafe without its capacitor
     - The reservoir mode puts 520 ohm between the output stage and the
       pin and closes the loop at the pin through 4 MOhm and 20 pF; every
       load case is run with no resistor too, and the missing reservoir is
       a row (30 deg with 0 pF and 1 nF). Start-up, brown-out recovery and
       the backflow into VDD with 10 and 100 nF are rows with the
       datasheet's limits.
     - ``vref_reservoir_margin_open``, ``reservoir_missing_margin``, the
       ``reservoir_`` rows
   * - 34
     - W3: a fallback anywhere voids the fast_hot figures, and only the loop
       deck raised the stepping's iteration limit.
     - figures on no solution
     - Every post refuses a fallback; itl2=200 in every deck that may step.
     - every bench at fast_hot
   * - 35
     - W4: the trial amplifier's fold sinks loaded NB, the start-up's sense
       node, with 2.5 pF.
     - a core current surge at release
     - The fold sinks take their bias from a leg of their own (MB1 into
       MB2). The brown-out at tt and -40 C still overshoots; a run by hand
       traced it to the VREF follower while VREFI was still low.
     - ``brownout_overshoot_cold``
   * - 36
     - The trial amplifier's offset moved by 0.11 to 0.13 mV from -40 to
       125 C, raising the box TC at fast_hot from 15.4 to 22.2 ppm/C.
     - costs TC margin
     - M9 of 20u by 4u, so that the mirror's output node tracks its input
       node; the offset moves by 0.027 mV or less.
     - ``temp`` at every corner
   * - 37
     - VREF without a capacitor, with no resistor or one far above
       20 kOhm, oscillates at 3.6 V and -40 C.
     - an allowed load oscillates
     - VREF needs 5 pF or more, with or without a resistor.
     - follower deck by hand

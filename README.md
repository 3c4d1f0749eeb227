# kragap

kragap is a buffered bandgap voltage reference with a matched PTAT temperature
output for IHP SG13G2. It gives VREF near 1.042 V and VTEMP near 0.500 V at
27 C (1.66 mV/C) from a 2.7 to 3.6 V supply over -40 to 125 C. Each output
drives 20 kOhm or more with up to 50 pF (VREF 5 pF or more), and VREF also a
reservoir of 10 to 100 nF (pin RESERVOIR high).
It serves the 8-bit converter of a temperature-sensor chip. All devices are
sg13_hv MOS, npn13G2, rppd and rhigh, with cap_cmim for compensation.

The core runs three equal PMOS sources into npn13G2 diodes of 24, 192 and 24
separate units (1:8). An error amplifier holds VA and VB equal, so the current
is ΔVBE/R1, and VREF = VBE + (R2/R1)·ΔVBE and VTEMP = (R3/R1)·ΔVBE follow from
resistor ratios. R1 is 20 unit segments, so R2/R1 is set in steps of 0.05; it
sits at the box-optimal point of the typical temperature sweep. One rhigh unit
in R3 straightens VTEMP. A start-up transistor, limited to tens of
microamperes, pulls PG down until the core's current appears on NB. The
error amplifier is a PMOS-input folded cascode into a PMOS output stage, with
its Miller capacitor from PG to the mirror's output, so PG follows VDD above
the core loop's bandwidth and a supply step leaves the core's sources their
gate-source voltage. Two PMOS-input unity-gain followers buffer the outputs,
each output stage biased from its own pair's summed current, so that a
follower whose pair has no headroom drives no pull-up. The VREF follower has
a class-AB output and a static pin, RESERVOIR, that isolates its output stage
behind 520 ohm and closes its loop at the pin for a reservoir capacitor of
10 to 100 nF on VREF; the VTEMP follower is class A, sized for its lighter
load.

```
 VDD
  |
  +-- kragap_core (drawn) ------------------------------------------+
  |    five PMOS sources, gates on PG, each two halves              |
  |    MP1 -> VA ----------------------------> Q1, 24 npn units     |
  |    MP2 -> VB -----> R1 ------------------> Q2, 192 npn units    |
  |    MP3 -> VREFI --> R2 ------------------> Q3, 24 npn units     |
  |    MP4 -> VTEMPI -> R3 (rppd and rhigh) -> VSS                  |
  |    MPB -> IPTAT                                                 |
  +-----------------------------------------------------------------+
   VB (INP), VA (INM) --> kragap_ota --------> PG
   IPTAT ---------------> kragap_bias -------> NB, PB
   NB ------------------> kragap_startup ----> pulls PG down until NB rises
   VREFI, RESERVOIR ----> kragap_buf --------> VREF
   VTEMPI --------------> kragap_buf_temp ---> VTEMP
```

| cell | view | ports |
|---|---|---|
| kragap | SPICE, hand-written (spice/kragap.spice) | VDD VSS VREF VTEMP RESERVOIR |
| kragap_core | xschem, and layout/kragap_core.tcl (Magic) | VDD VSS PG VA VB VREFI VTEMPI IPTAT |
| kragap_ota | xschem | VDD VSS INP INM OUT NB PB |
| kragap_buf | xschem, class-AB output | VDD VSS INP INM OUT NB PB RESERVOIR |
| kragap_buf_temp | xschem, class-A output | VDD VSS INP INM OUT NB PB |
| kragap_bias | xschem | VDD VSS IPTAT NB PB |
| kragap_startup | xschem | VDD VSS PG NB |

The leaf schematics are drawn by hand, unit arrays as vectored instances
(`Q2[191:0]`, `R2[151:0]`), with the reason for each size beside the device.

| device | size | units |
|---|---|---|
| core sources MP1, MP2, MP3, MP4, MPB | 8u/14u, ng=2, two halves each, plus two dummy halves | 224 um² a source |
| Q1, Q2, Q3 | npn13G2, Nx=1 | 24, 192, 24, plus 66 dummies with their emitters open |
| R1, R2, R3 | rppd 2u/4u, about 552 ohm a unit | 20, 152, 161 |
| R3's rhigh share | rhigh 1u/7.5u | 1 |
| start-up kick MKICK | 1u/20u, 12 to 30 uA over the corners | 1 |
| error amplifier | PMOS pair 100u/4u on a tail of one bias unit, its well on the tail; NMOS fold sinks 20u/20u biased from their own leg; PMOS mirror 8u/8u; output M9 20u/4u limited by four bias units; Miller capacitor 30u by 30u through 62 kOhm | |
| VREF follower | pair 80u/2u on a tail of six bias units, a second pair of halves whose summed drain current biases the class-AB pull-up (40u/1u, mirrored 10:1); in the reservoir mode 520 ohm (RISO) before the pin and a 4 MOhm, 20 pF feedback from it | |
| VTEMP follower | pair 80u/2u on a tail of four bias units; a second pair of 27u halves whose sum biases the 32u/2u pull-up through a limiter | |

## Results

Every figure below comes from `signoff run signoff/kragap.toml -j 6`, started
2026-12-26 18:15 UTC on a merge of this change's branches (wt_int at ae072c6:
the circuits, benches and posts of d20a33f, with the solver attempts in their
earlier order), with the drawn core extracted (capacitance only) and the other
blocks as schematics; signoff names that view "schematic" because five of
the six cells are. The core loop's margins at fast_hot come from `signoff sim
signoff/kragap.toml loop --corner fast_hot` on d20a33f's successor that
prints the moves of AC benches instead of refusing them (the run above
refused that point, see Open items). The model rows are the model bench of
the same run: the real-number model against the transistors at tt. The
follower rows come from the follower bench, the others from the whole
reference. Corners: tt is typical at 3.3 V and 27 C; slow_cold is ss with
worst-case resistors, capacitors and bipolars at 2.7 V and -40 C; fast_hot is
ff with best-case ones at 3.6 V and 125 C.

| row | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| VREF at the corner (V) | 1.04165 | 1.04502 | 1.03522 | 0.95 to 1.15 |
| VREF box TC, -40 to 125 C (ppm/C) | 9.53 | 14.72 | 17.92 | 60 at most |
| line regulation, 2.7 to 3.6 V (mV/V) | 0.022 | 0.011 | 0.100 | 3 at most |
| PSRR at 1 kHz (dB) | 97.3 | 81.4 | 72.1 | 45 at least |
| PSRR at 100 kHz (dB) | 53.6 | 48.3 | 55.2 | 30 at least (stretch), 40 the project's |
| VTEMP at 27 C (V) | 0.49889 | 0.50677 | 0.48939 | 0.45 to 0.55 |
| VTEMP deviation from its line (% of span) | 0.124 | 0.204 | 0.167 | 0.3 at most |
| settling, 10 us supply ramp (us) | 3.09 | 3.18 | 4.44 | 50 at most |
| settling, 1 ms supply ramp (us) | 0 | 0 | 0 | 50 at most |
| VREF overshoot, 0.3 / 3 / 10 / 30 us ramp (%) | 0.21 / 0.29 / 0.01 / 0.81 | 0 / 0 / 0 / 0.05 | 2.41 / 3.05 / 2.56 / 3.94 | 5 at most, the project's |
| VREF overshoot, 300 us / 1 ms ramp (%) | 4.77 / 2.48 | 4.29 / 2.43 | 3.54 / 1.04 | 5 at most, the project's |
| VTEMP above its final value, 0.3 / 3 / 10 / 30 us ramp (mV) | 188 / 205 / 168 / 271 | 185 / 164 / 145 / 233 | 306 / 345 / 318 / 385 | 52 at most, the project's; unmet |
| VTEMP above its final value, 300 us / 1 ms ramp (mV) | 0.46 / 0.14 | 0.38 / 0.16 | 0.31 / 0.12 | 52 at most, the project's |
| recovery after a brown-out to 0 V (us) | 2.34 | 2.83 | 2.45 | 50 at most |
| same at tt and -40 C (us) | 2.15 | | | 50 at most |
| VREF overshoot after the brown-out (%) | 7.99 | 10.63 | 0.88 | 5 at most, the project's; unmet at tt and slow_cold |
| same at tt and -40 C (%) | 22.43 | | | 5 at most, the project's; unmet |
| VTEMP above its final value after the brown-out (mV) | 83.7 | 62.4 | 186.9 | 52 at most, the project's; unmet |
| same at tt and -40 C (mV) | 189.4 | | | 52 at most, the project's; unmet |
| VREF through a 2.7 to 3.6 V supply step and back, peak (mV) | 6.11 | 8.24 | 5.12 | 10 at most, the project's |
| same, recovery to 1 mV (us) | 2.20 | 1.80 | 2.04 | 20 at most, the project's |
| core loop phase margin (deg) | 63.8 | 67.3 | 59.7 | 45 at least |
| VREF follower phase margin, 5 pF (deg) | 77.4 | 78.5 | 75.7 | 45 at least |
| VTEMP follower phase margin, 5 pF (deg) | 110.9 | 106.9 | 110.5 | 45 at least |
| VREF follower, no capacitor / 50 pF, 20 kOhm (deg) | 80.0 / 56.5 | 80.9 / 57.1 | 78.4 / 54.1 | 45 at least, the project's |
| same, no resistor (deg) | 79.9 / 56.2 | 80.7 / 57.8 | 77.6 / 51.0 | 45 at least, the project's |
| VREF follower, RESERVOIR high, 10 nF / 100 nF, 20 kOhm (deg) | 86.6 / 63.0 | 87.7 / 70.0 | 84.2 / 52.0 | 45 at least, the project's |
| same, no resistor (deg) | 86.5 / 61.9 | 87.6 / 69.1 | 83.9 / 50.9 | 45 at least, the project's |
| VREF follower, RESERVOIR high with no reservoir (0 pF or 1 nF, 20 kOhm or none) (deg) | 89.6 to 89.9 | 89.7 to 89.9 | 89.2 to 89.8 | 30 at least, the project's |
| VTEMP follower, no capacitor / 50 pF, 20 kOhm (deg) | 121.7 / 65.1 | 124.9 / 68.8 | 116.3 / 59.7 | 45 at least, the project's |
| same, no resistor (deg) | 133.2 / 74.2 | 135.0 / 78.0 | 128.9 / 68.3 | 45 at least, the project's |
| start-up with a 10 nF / 100 nF reservoir, 10 us ramp, settling (us) | 141 / 833 | 111 / 1312 | 126 / 510 | 300 / 2500 at most, the project's |
| brown-out recovery with a 10 nF / 100 nF reservoir (us) | 28.6 / 101.4 | 15.4 / 85.8 | 31.4 / 95.6 | 300 / 2500 at most, the project's |
| current back into VDD in the brown-out, 100 nF (mA) | 0.95 | 0.85 | 1.12 | 5 at most, the project's |
| supply current at 3.3 V and 27 C (uA) | 235.65 | | | 350 at most; 250 the project's |
| model against transistors, VREF (mV) | 0.77 | | | 2 at most |
| model against transistors, VTEMP (mV) | 0.94 | | | 2, the project's |
| model's VREF at 27 C (V) | 1.04176 | | | 1.00 to 1.10, the project's |
| model's box TC (ppm/C) | 14.54 | | | 60, the project's |

doc/datasheet.rst gives these figures with the curves of the same run, the
noise of the earlier design, the converter's view from the model and the
mismatch.

A settling time of 0 us means that VREF was already within 1% of its
operating point when the supply reached 2.7 V. Settling is measured against
the operating point at the same corner and final supply. A record that
ends outside 1% of it reads as its own length past t0, at least 62 us, so it
fails every settle row. Every post refuses a run whose operating point
fell back to ngspice's transient one, or whose core sits in its zero-current
state (doc/failures.rst). At 120 and 125 C Newton's method fails on the kit's
npn13G2, and dynamic gmin or source stepping completes. The bench's circuit
is then solved again as a three-point DC sweep of a source that drives only a
resistor, each point by Newton's method from every node of the point before.
From the stepped point the first solve moves VTEMP by 3 to 7 uV at 125 C, and
the next stays: the kit's npn13G2 leaves the solution open by microvolts
there (doc/failures.rst). The second point counts where the third needs no
stepping and stays within 1 uV of it in VREF, VTEMP, VA and VB, and every post
refuses one that moves more; benches that read operating-point values take
them from it, while the PSRR and loop decks linearise at the stepped point. The
temperature sweep steps 1 C at a time at reltol=1e-5 from the corner's
temperature or 100 C, whichever is lower, because a sweep that starts from a
stepped point drifts from the circuit's own solutions; its post refuses a
sweep whose first point needed stepping. The ends that the sweep does not
start from (-40 and 125 C) are solved again alone from their own power-up,
and the post refuses a sweep that differs from them by more than 0.1 mV in
VREF or VTEMP. Every deck runs with ngspice's junction gmin of 1e-12 S and
the same stepping limit (itl2=200).

### Load range

| output | RESERVOIR | load | phase margin, worst corner |
|---|---|---|---|
| VREF | low | 20 kOhm or more, or no resistor; 5 to 50 pF | 51.0 deg (50 pF, no resistor, fast_hot) |
| VREF | high | 20 kOhm or more, or no resistor; a reservoir of 10 to 100 nF | 50.9 deg (100 nF, no resistor, fast_hot) |
| VREF | high, reservoir missing | 0 pF or 1 nF | 89.2 deg (1 nF, fast_hot) |
| VTEMP | | 20 kOhm or more, or no resistor; 0 to 50 pF | 59.7 deg (50 pF, 20 kOhm, fast_hot) |

The margins come from the follower bench (`benches/blocks/buf_follower.sp`),
which drives each follower as the top level does, biased by kragap_bias, in
the run named above. RESERVOIR high puts 520 ohm between the VREF follower's
output stage and the pin and closes the follower's loop at the pin through
4 MOhm and 20 pF, so a missing reservoir no longer makes it oscillate. The
reservoir's series resistance from 0.1 to 3 ohm and its series inductance of
10 and 30 nH moved no margin by more than 0.2 deg (`signoff sim
signoff/kragap.toml buf --at cload=10n,100n --at esr=...` or `--at esl=...`
at the three corners, on d20a33f's circuits). In that mode a load step is
slow: 10 uA dips VREF by 4.89 mV with 10 nF and 3.4 mV with 100 nF at tt,
and VREF takes 164 us or more to return (`signoff sim datasheet/datasheet.toml load_step --corner tt` at f55e17f).

### Mismatch at slow, 2.7 V, over temperature

| figure | 50 samples, whole sweep (the run named above) | 300 samples, -40, 27 and 125 C (`make mismatch-300`, 0eebe8f) |
|---|---|---|
| VREF sigma at -40 C (mV) | 5.58 | 4.88 |
| VREF sigma at 27 C (mV) | 6.27 | 5.83 |
| VREF sigma at 125 C (mV) | 7.30 | 7.31 |
| VTEMP sigma at 27 C (mV) | 7.07 | 6.71 |
| box TC mean (ppm/C) | 18.10 | 19.42 |
| box TC sigma (ppm/C) | 9.13 | 12.29 |
| box TC mean + 3 sigma (ppm/C) | 45.47 | 56.27 |
| largest box TC (ppm/C) | 39.98 | 67.1 |
| samples above 60 ppm/C | 0 of 49 (0%, at most 5.93% with 95% confidence) | 5 of 300 (1.67%, at most 3.47% with 95% confidence) |
| failed samples | 1 (seed 37) | 0 |

The 50 samples are those of the rows vref_sigma and vref_tc_mismatch in the
run named above, summarised by meas/mismatch_summary.tcl. In that run seed 37's
temperature sweep fell back to a transient operating point with every solver
setting then tried; run by hand with the junction gmin at 1e-11 S it needed
no stepping at all, so that setting is now the last attempt. The 300 are the
run of `make mismatch-300` at commit 0eebe8f (started 2026-12-25 15:11 UTC,
41 min), on the earlier amplifier, followers and R3; it was not run again on
the present design (about 300 CPU-minutes, which did not fit beside this
change's CI runs). Both are untrimmed. The row vref_tc_mismatch is the
project's own: it judges mean + 3 sigma against the specification's
60 ppm/C. A skewed distribution can hide its tail behind mean + 3 sigma, so
each summary also gives the fraction of samples above 60 ppm/C with its
one-sided 95% upper bound (Clopper and Pearson). Single dice above it wait
for the single-point trim of R2.

### Crossings

`make crossings` at commit bcc598f (started 2026-12-26 12:20 UTC, 10 min; its
circuits and benches equal those of 70f77be, before the error amplifier
referenced to VDD and the present followers; it was not run again on the
present design) ran the shortest bench of each block at the
17 crossings of crossings/crossings.toml, with the core extracted, and wrote
build/crossings/crossings.md, which is the table below. A figure outside its
row's limit would read "miss" and one within 10% of it "near". None misses.
The core loop's margin comes within 10% of its 45 degrees at three
crossings, 47.0 degrees at worst (ss_best_passives_cold): it fell by about
3 degrees when the VREF follower's 80u by 2u pull-up gate left PB, which
loaded PB's pole. No run log of the sweep shows a transient operating point.

| corner | vref | vref_tc | vtemp_linearity | psrr_1k | core_loop_margin | vref_buffer_margin | vtemp_buffer_margin | settle_ramp_10us | brownout_recovery |
|---|---|---|---|---|---|---|---|---|---|
| sf_typical | 1.042 | 7.74 | 0.1183 | 57.31 | 53.79 | 80.68 | 104.7 | 2.925 | 3.811 |
| fs_typical | 1.042 | 7.535 | 0.1176 | 57.1 | 54.43 | 80.79 | 105.4 | 2.943 | 3.32 |
| sf_slow_cold | 1.046 | 17.16 | 0.1866 | 55.91 | 56.8 | 79.93 | 101.7 | 1.276 | 4.45 |
| fs_slow_cold | 1.046 | 17.29 | 0.1874 | 55.69 | 57.37 | 79.87 | 102.3 | 1.3 | 4.431 |
| sf_fast_hot | 1.036 | 15.87 | 0.1879 | 58.69 | 48.81 near | 80.75 | 103.7 | 3.445 | 2.637 |
| fs_fast_hot | 1.036 | 15.4 | 0.1874 | 58.5 | 49.52 | 80.68 | 104.5 | 3.452 | 2.355 |
| fs_cold | 1.041 | 7.535 | 0.1176 | 57.09 | 52.02 | 78.96 | 103 | 2.924 | 4.147 |
| ss_best_passives_cold | 1.038 | 15.87 | 0.1822 | 58.58 | 47.01 near | 79.49 | 100.3 | 0.8274 | 4.173 |
| ff_worst_passives_hot | 1.049 | 17.59 | 0.1812 | 55.78 | 59.03 | 82.13 | 106.7 | 4.004 | 1.934 |
| ff_hot_low_supply | 1.036 | 15.67 | 0.1826 | 58.73 | 47.53 near | 83.49 | 104.9 | 0.8371 | 2.178 |
| ss_cold_high_supply | 1.046 | 17.45 | 0.1813 | 55.49 | 58.76 | 79.23 | 101.4 | 3.944 | 3.837 |
| tt_cold_low_supply | 1.041 | 7.783 | 0.1155 | 57.25 | 51.61 | 79.52 | 102.3 | 1.044 | 4.523 |
| tt_hot_low_supply | 1.041 | 7.783 | 0.1155 | 56.96 | 55.05 | 85.11 | 104.9 | 1.109 | 2.251 |
| hbt_worst_res_best_low | 1.053 | 33.63 | 0.1803 | 57.72 | 53.76 | 82.51 | 105.5 | 0.9545 | 2.556 |
| hbt_best_res_worst_low | 1.034 | 30.34 | 0.1857 | 56.73 | 54.25 | 81.92 | 103 | 1.155 | 3.518 |
| hbt_worst_res_best_high | 1.053 | 33.95 | 0.1857 | 57.7 | 53.91 | 80.45 | 105.9 | 3.536 | 3.241 |
| hbt_best_res_worst_high | 1.034 | 30.11 | 0.18 | 56.69 | 54.43 | 80.5 | 103.7 | 3.751 | 3.555 |

Of these, signoff/kragap_crossings.toml, which CI runs, holds the
brown-out at fs_cold, where the limit cycle was found, and the three
margins at hbt_worst_res_best_high and at hbt_best_res_worst_high, where
the loop deck once failed.

### Open items

signoff/pending lists every row not met and every part not built, and CI
prints it. Every row of the specification is met. The error amplifier
referenced to VDD meets the rows for a real rail: the supply step (5.1 to 8.2
mV against 10 mV) and PSRR at 100 kHz (48.3 to 55.2 dB against 40 dB and the
specification's stretch row of 30 dB). VREF's start-up overshoot meets 5% on
every ramp from 0.3 us to 1 ms, with 4.77% at tt on the 300 us ramp the
closest. Open are the brown-out's overshoot (7.99% at tt, 10.63% at slow_cold
and 22.43% at tt and -40 C against 5%) and VTEMP's rise above its final value
on fast ramps and after the brown-out (62 to 385 mV against 52 mV): when the
supply returns in under 30 us the core's current surges while PG lags VDD, so
VTEMPI itself overshoots, and the followers pass it on. In the reservoir mode
a 10 uA load step dips VREF by 4.89 mV with 10 nF and 3.4 mV with 100 nF and
takes 164 us or more to return, because the output stage drives the pin
through 520 ohm and the loop that removes that drop is slow
(doc/failures.rst). The PSRR and loop decks linearise at a stepped operating
point at 125 C that sits up to 9 uV from the point that Newton's method holds;
they print the move and are not refused for it. The box TC at tt and fast_hot
rose with the new amplifier (9.53 and 17.92 against 7.44 and 15.23 ppm/C, and
14.72 against 17.51 at slow_cold), because the landed amplifier's own offset
drift had tilted VREF the right way at those corners (doc/failures.rst). The
crossings and the 300-sample mismatch were not run again on the present
design. The last clean-clone CI run, of fe6221a, took 45.1 minutes and 280.3
CPU-minutes, over both budgets of 30 minutes and 200 CPU-minutes, as did two
runs of 96b16e9, where the same runs at 175244b had taken 22.2 and 138.7 (CI
time below). The single-point trim of R2 and its register are not part of this
IP yet.

## Layout of the core

`make layout` runs layout/kragap_core.tcl in Magic and writes
build/layout/kragap_core.gds; layout/fixup.py adds the resistor marks that
Magic leaves out. The core measures 355.47 by 202.65 um.

![kragap_core layout](doc/kragap_core_layout.png)

| array | placement |
|---|---|
| npn13G2 | 18 by 17 kit cells at a 5.80 by 6.21 um pitch; the 16 by 15 active block holds Q1 and Q3 each point-symmetric about its centre on a diagonal lattice through Q2, ringed by 66 dummies; emitter returns of Q1, Q2 and Q3 meet only at the VSS terminal |
| PMOS sources | one NWell row: dummy, MP1, MP2, MP3, MP4, MPB, MPB, MP4, MP3, MP2, MP1, dummy |
| resistors | columns of 10 rppd units in one direction, whole columns a string, mirrored about the centre column; R1's two columns at 1/√3 of the half width; dummy columns at both ends; the rhigh unit at the right edge |

Every port is labelled on top-cell metal at the core's edge. The picture is
made by `make layout-picture` (layout/picture.py).

signoff's extraction keeps only nx on each npn13G2, so the kit's selft=1 would
return in every simulation of the drawn core, and self-heating stalls the
solver at zero current and in the cold. `make extracted` takes signoff's
extraction and puts selft=0 back on all 306 npn13G2 instances
(layout/selft.tcl); both configurations simulate that file
(`extracted = ...`), and `meas/seeded.tcl` refuses any simulated netlist with
an npn13G2 that lacks selft=0. tests/extracted.test counts the units of each
string and npn group in the extraction against the schematic, because LVS
compares merged strings only to 1%.

`make layout-rules` measures LU.b and the wide-metal spacing on the built
core with the project's own script (layout/layout_rules.py, klayout.db), as
well as the kit's deck inside signoff. Its last run on the core found no
violation; the farthest N+ area lies 2.1 um from a substrate tie.

## Real-number model

model/kragap.sv is a real-number SystemVerilog model of VREF and VTEMP
against temperature and supply, written as the core's equations: the kit's
diode law with NF(T) = NF·(1 + TNF·(T - 27 C)), ΔVBE = NF(T)·VT·ln N at the
core's unit counts, the resistor strings with their own temperature
coefficients (R3 with its rhigh share), the mirror's branch ratios, the
error amplifier's and followers' offsets, and the line regulation. The
model bench (model/bench.tcl, bench model of signoff/kragap.toml, at tt)
runs the block decks of model/blocks/ through signoff's header and
netlist, fits the parameters with model/fit.tcl, runs the model in Icarus
(real ports and $ln only; Verilator would add a C++ build for a few lines
of arithmetic), runs the whole reference's temperature sweep on
transistors and prints the largest difference. No parameter is fitted to
the whole reference's VREF(T). `make ratio` turns the model's record into
the converter's 8-bit code 256·VTEMP/VREF over temperature and supply
(doc/datasheet.rst). The planted fault tests/faults/r2_count_slip.patch
gives R2 the unit count of R3; the model's box TC row fails with it.

## Commands

```
make sim        # the whole reference at typical: VREF, VTEMP, supply current, box TC
make test       # netlists, layout and extraction, then the tcltest cases
make signoff    # signoff run signoff/kragap.toml
```

`make sim` builds the netlists and the extracted core, then runs the op, idd
and temp benches at tt through `signoff sim` (about 3 minutes on one core
each), as the sign-off runs them, into build/sim/. It needs the kit under
$PDK_ROOT, ngspice, xschem, Magic and signoff, as CI installs them.

| target | what it does |
|---|---|
| `make netlist` | leaf netlists from xschem into build/netlist/ |
| `make layout` | build/layout/kragap_core.gds from layout/kragap_core.tcl |
| `make extracted` | signoff's extraction of the core with selft=0 restored |
| `make layout-rules` | LU.b and wide-metal spacing on the built core |
| `make layout-picture` | doc/kragap_core_layout.png |
| `make sim` | op, idd and temp at typical through `signoff sim`, extracted core, in build/sim/ |
| `make mismatch-cold` | the 50 seeds of vref_tc_mismatch over the whole sweep, with build/mismatch_cold/summary.txt and samples.csv |
| `make mismatch-300` | 300 seeds at slow_cold at -40, 27 and 125 C only, with build/mismatch_300/summary.txt and samples.csv |
| `make noise` | output noise of VREF and VTEMP at the three corners, in build/noise/summary.txt |
| `make load-step` | VREF with a 10 nF and a 100 nF reservoir through a 10 uA load step at the three corners, in build/load_step/ |
| `make drive` | each follower's output current, drawn and pushed in, at 1 mV from its unloaded value, at the three corners, in build/drive/ |
| `make model` | the model bench at tt alone: block runs, the fit, the model in Icarus and the transistors' sweep, in build/model/ |
| `make ratio` | the converter's code 256·VTEMP/VREF from the model's record over temperature and supply, in build/ratio/ |
| `make crossings` | every block's shortest bench at the crossings, with the table above |
| `make plots` | the datasheet plots in doc/plots/ from a signoff run's tables (PLOTS_RUN, by default that of `make signoff`), the mismatch samples and the ratio table, with /usr/bin/python3 and Debian's python3-matplotlib |

CI runs `.ci/run`: it installs its packages, builds the netlists, the layout
and the extraction, measures the layout rules, runs `make test` and `make
sim`, then `signoff run` on every configuration in signoff/, and prints
signoff/pending.

| configuration | what it signs off |
|---|---|
| signoff/kragap.toml | the whole reference against the specification's locked rows, with the project's rows for a real rail (supply step, PSRR at 100 kHz, overshoot on every ramp and after a brown-out), the load range and the reservoir mode, the model and the mismatch TC, and four planted faults (start-up kick, R2's unit count, the reservoir switch's gate, the error amplifier's Miller capacitor) |
| signoff/kragap_core.toml | the drawn core: DRC, LVS, its extraction and VREF at every corner, with the planted layout fault |
| signoff/kragap_crossings.toml | the project's rows at the crossings |

### CI time

The last clean-clone CI run, of fe6221a (started 2026-12-27 07:54 UTC, 8
cores, nothing else running), passed with exit 0 in 45.1 minutes (2705 s) and
280.3 CPU-minutes (278.6 user, 1.7 system): 186 of 186 tcltest cases, `make
sim`, signoff/kragap.toml OPEN with exactly the six rows of signoff/pending
failing (its spec rows 34.0 minutes, its four planted faults, all caught,
8.1), kragap_core and kragap_crossings PASS. Two runs of 96b16e9, whose
circuits, benches and CI are the same, started at 06:03 and 07:02 UTC, took
44.7 and 42.7 minutes and 289.1 and 261.9 CPU-minutes. All three are over CI's
budgets, 30 minutes on 8 cores and 200 CPU-minutes, and on a 2-core machine
their CPU time alone is 131 to 145 minutes, past two hours. The run of
175244b, with the same circuits and benches, had passed in 22.2 minutes (1332
s) and 138.7 CPU-minutes. The work did not change between them: the same runs,
and the same 11 fallen-back temperature sweeps; each bench took 1.3 to 2.3
times as long. The op bench's runs averaged 16.6 s in the run of 175244b and
35.6, 24.5 and 29.4 s in the three runs here, and its 52 runs at slow_cold,
run alone with `signoff sim` on the idle machine between the second and third,
21.2 s, which points to the machine's own speed moving between runs. No cause
inside the machine was found (its steal time stayed under 2 minutes over the
three runs), so one run inside the budgets does not assure the next. The table
gives each bench's time, summed over its run folders from their start to their
end with eight running at once.

| bench | runs | minutes, 175244b | 96b16e9 (06:03) | 96b16e9 (07:02) | fe6221a (07:54) |
|---|---|---|---|---|---|
| temp | 53 | 65.6 | 141.3 | 133.3 | 141.0 |
| startup_fast | 18 | 14.9 | 31.3 | 30.1 | 30.9 |
| op | 56 | 15.5 | 33.2 | 22.9 | 27.5 |
| brownout | 10 | 8.7 | 15.6 | 16.8 | 16.4 |
| startup_slow | 6 | 8.3 | 17.3 | 12.5 | 14.1 |
| supply_step | 3 | 3.7 | 7.1 | 6.2 | 7.3 |
| loop | 3 | 3.0 | 5.9 | 4.6 | 4.9 |
| model | 1 | 2.5 | 4.6 | 3.7 | 4.2 |
| line | 3 | 1.9 | 4.1 | 2.6 | 3.0 |
| psrr | 3 | 1.8 | 4.1 | 2.3 | 3.1 |
| idd | 1 | 0.8 | 1.6 | 1.0 | 1.2 |
| buf | 36 | 0.8 | 1.5 | 1.6 | 1.6 |

The temperature bench's 50 samples at slow_cold are most of it, about 74 s a
sample in the run of 175244b. In each of the four runs, 11 of their sweeps
fell back near 125 C with the first solver setting and cost a second sweep or
more (seed 4 three more, seed 37 four more). A sweep stopped at 110 C would
save the fallbacks but missed VREF's lowest point at tt (doc/failures.rst).

datasheet/datasheet.toml holds the benches of the datasheet's figures that no
row of the specification covers: the output noise, the 300-seed mismatch, the
followers' output drive and the load step with a reservoir.
CI does not run it. Each mismatch summary lists every failed seed with its
reason, and its box TC spans the temperatures that its bench simulated. The
300-seed bench solves only -40, 27 and 125 C, each at the end of an eight-step
walk from the seed's temperature, because a whole sweep took about 3.7 minutes
a sample on the shared 8-core machine, which puts 300 samples past two hours.
Where VREF peaks between those temperatures, the three-point box reads low.
Seeds 1 to 7 were also swept whole in a run that was then stopped, and there
the three-point box was 0.24 to 1.09 ppm/C lower in three seeds and equal in
the four whose VREF extremes lay at -40 and 125 C.

## Tools

| tool | use |
|---|---|
| IHP SG13G2 PDK under $PDK_ROOT (ihp-sg13g2) | models, xschem symbols, Magic technology, DRC deck |
| ngspice with the kit's OSDI models | every bench |
| xschem | leaf netlists |
| Magic | the core layout and its extraction (through signoff) |
| KLayout's Python module ($PYTHON_EXE) | resistor marks, the layout rule script, the layout picture |
| Icarus Verilog (iverilog, vvp) | the real-number model, model/kragap.sv, in the model bench |
| /usr/bin/python3 with Debian's python3-matplotlib | `make plots` only; CI does not run it |
| Tcl 8.6 with tcllib and tcltest | measurements, the bench runner and their tests |
| GNU make | the targets above |
| signoff | the project's sign-off |

signoff judges the benches against the locked limits in
signoff/kragap.limits.toml and signoff/kragap_core.limits.toml. Its last line
is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending.

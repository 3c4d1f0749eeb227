# kragap

kragap is a buffered bandgap voltage reference with a matched PTAT temperature
output for IHP SG13G2. It gives VREF near 1.042 V and VTEMP near 0.503 V at
27 C (1.66 mV/C) from a 2.7 to 3.6 V supply over -40 to 125 C, each output
driving 20 kOhm in parallel with 5 pF. It serves the 8-bit converter of a
temperature-sensor chip. All devices are sg13_hv MOS, npn13G2, rppd and rhigh,
with cap_cmim for compensation.

The core runs three equal PMOS sources into npn13G2 diodes of 24, 192 and 24
separate units (1:8). An error amplifier holds VA and VB equal, so the current
is ΔVBE/R1, and VREF = VBE + (R2/R1)·ΔVBE and VTEMP = (R3/R1)·ΔVBE follow from
resistor ratios. R1 is 20 unit segments, so R2/R1 is set in steps of 0.05; it
sits at the box-optimal point of the typical temperature sweep. One rhigh unit
in R3 straightens VTEMP. A start-up transistor, limited to tens of
microamperes, pulls PG down until the core's current appears on NB. Two
PMOS-input unity-gain followers buffer the outputs; the VTEMP follower's
pull-up is sized for its own lighter load.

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
   VREFI ---------------> kragap_buf --------> VREF
   VTEMPI --------------> kragap_buf_temp ---> VTEMP
```

| cell | view | ports |
|---|---|---|
| kragap | SPICE, hand-written (spice/kragap.spice) | VDD VSS VREF VTEMP |
| kragap_core | xschem, and layout/kragap_core.tcl (Magic) | VDD VSS PG VA VB VREFI VTEMPI IPTAT |
| kragap_ota | xschem | VDD VSS INP INM OUT NB PB |
| kragap_buf | xschem | VDD VSS INP INM OUT NB PB |
| kragap_buf_temp | xschem, kragap_buf with an 8-unit pull-up | VDD VSS INP INM OUT NB PB |
| kragap_bias | xschem | VDD VSS IPTAT NB PB |
| kragap_startup | xschem | VDD VSS PG NB |

The leaf schematics are drawn by hand, unit arrays as vectored instances
(`Q2[191:0]`, `R2[151:0]`), with the reason for each size beside the device.

| device | size | units |
|---|---|---|
| core sources MP1, MP2, MP3, MP4, MPB | 8u/14u, ng=2, two halves each, plus two dummy halves | 224 um² a source |
| Q1, Q2, Q3 | npn13G2, Nx=1 | 24, 192, 24, plus 66 dummies |
| R1, R2, R3 | rppd 2u/4u, about 552 ohm a unit | 20, 152, 169 |
| R3's rhigh share | rhigh 1u/5u | 1 |
| start-up kick MKICK | 1u/20u, 12 to 30 uA over the corners | 1 |
| VREF and VTEMP follower pull-ups | 20 and 8 bias units of 5 uA at 27 C | |

## Results

Every figure below comes from `signoff run signoff/kragap.toml` in the
clean-clone CI run of commit 0eebe8f (started 2026-12-25 15:09 UTC), and
those of e5a594f (started 2026-12-25 22:30 UTC, 66 min), 489d624
(started 2026-12-26 02:08 UTC, 68 min) and d196ce9 (started 2026-12-26
03:34 UTC, 61 min) gave the same, with the drawn core extracted (capacitance only) and the other blocks as
schematics; signoff names that view "schematic" because five of the six
cells are. The four model rows are the model bench of the same run: the
real-number model against the transistors at tt. Corners: tt is typical
at 3.3 V and 27 C; slow_cold is ss with worst-case resistors, capacitors and
bipolars at 2.7 V and -40 C; fast_hot is ff with best-case ones at 3.6 V and
125 C.

| row | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| VREF at the corner (V) | 1.04203 | 1.04533 | 1.03557 | 0.95 to 1.15 |
| VREF box TC, -40 to 125 C (ppm/C) | 9.61 | 15.38 | 18.21 | 60 at most |
| line regulation, 2.7 to 3.6 V (mV/V) | 0.056 | 0.033 | 0.122 | 3 at most |
| PSRR at 1 kHz (dB) | 56.6 | 55.0 | 58.2 | 45 at least |
| PSRR at 100 kHz (dB), stretch | 16.6 | 15.0 | 18.1 | 30 at least, unmet |
| VTEMP at 27 C (V) | 0.50281 | 0.50806 | 0.49649 | 0.45 to 0.55 |
| VTEMP deviation from its line (% of span) | 0.063 | 0.106 | 0.051 | 0.3 at most |
| settling, 10 us supply ramp (us) | 2.48 | 0.32 | 3.17 | 50 at most |
| settling, 1 ms supply ramp (us) | 0 | 0 | 0 | 50 at most |
| recovery after a brown-out to 0 V (us) | 2.69 | 2.21 | 2.33 | 50 at most |
| same at tt and -40 C (us) | 3.52 | | | 50 at most |
| core loop phase margin (deg) | 56.9 | 60.9 | 51.0 | 45 at least |
| VREF follower phase margin (deg) | 82.7 | 79.9 | 80.1 | 45 at least |
| VTEMP follower phase margin (deg) | 67.2 | 67.1 | 64.6 | 45 at least |
| supply current at 3.3 V and 27 C (uA) | 238.15 | | | 350 at most |
| model against transistors, VREF (mV) | 0.80 | | | 2 at most |
| model against transistors, VTEMP (mV) | 0.88 | | | 2, the project's |
| model's VREF at 27 C (V) | 1.04204 | | | 1.00 to 1.10, the project's |
| model's box TC (ppm/C) | 14.06 | | | 60, the project's |

doc/datasheet.rst gives these figures with their minimum and maximum over
the crossings, the noise, the converter's view from the model and the
typical curves.

A settling time of 0 us means that VREF was already within 1% of its
operating point when the supply reached 2.7 V. Settling is measured against
the operating point at the same corner and final supply. A record that
ends outside 1% of it reads as its own length past t0, at least 62 us, so it
fails every settle row. Every post refuses a run whose operating point
fell back to ngspice's transient one, or whose core sits in its zero-current
state (doc/failures.rst).

### Mismatch at slow, 2.7 V, over temperature

| figure | 50 samples, whole sweep (CI) | 300 samples, -40, 27 and 125 C (`make mismatch-300`) |
|---|---|---|
| VREF sigma at -40 C (mV) | 5.42 | 4.88 |
| VREF sigma at 27 C (mV) | 6.44 | 5.83 |
| VREF sigma at 125 C (mV) | 8.02 | 7.31 |
| VTEMP sigma at 27 C (mV) | 7.09 | 6.71 |
| box TC mean (ppm/C) | 18.88 | 19.42 |
| box TC sigma (ppm/C) | 12.31 | 12.29 |
| box TC mean + 3 sigma (ppm/C) | 55.80 | 56.27 |
| samples above 60 ppm/C | 1 of 50 (62.5) | 5 of 300 (largest 67.1) |
| failed samples | 0 | 0 |

The 50 samples are those of the rows vref_sigma and vref_tc_mismatch in the
CI run, summarised by meas/mismatch_summary.tcl; the 300 are the run of
`make mismatch-300` at commit 0eebe8f (started 2026-12-25 15:11 UTC, 41
min). Both are untrimmed. The specification's row judges mean + 3 sigma
against 60 ppm/C, which both sets meet; single samples above it wait for
the single-point trim of R2.

### Crossings

`make crossings` at commit 6be9b06 (started 2026-12-26 00:58 UTC, 66
min) ran the shortest bench of each block at the 17 crossings of
crossings/crossings.toml, with the core extracted, and wrote
build/crossings/crossings.md, which is the table below. A figure outside
its row's limit would read "miss" and one within 10% of it "near": none
does. Every bench reached its operating point on its first attempt at
every crossing: no run log of the sweep shows a transient operating point
or a retry. The loop deck at hbt_best_res_worst_high converged only after
its source steps were allowed 500 Newton iterations (doc/failures.rst,
"Loop deck's source stepping stalled at the start-up"); the run before it,
at fa7ca02, had no margin there. The deck now allows 200, which is faster;
`signoff sim crossings/crossings.toml loop` at all 17 crossings (2026-12-26
03:20 UTC) then gave every margin within 0.02 deg of the table's, each on
its first attempt.

| corner | vref | vref_tc | vtemp_linearity | psrr_1k | core_loop_margin | vref_buffer_margin | vtemp_buffer_margin | settle_ramp_10us | brownout_recovery |
|---|---|---|---|---|---|---|---|---|---|
| sf_typical | 1.042 | 9.116 | 0.09845 | 56.71 | 56.71 | 82.4 | 66.81 | 2.473 | 2.853 |
| fs_typical | 1.042 | 9.822 | 0.05452 | 56.52 | 57.2 | 83.04 | 67.59 | 2.479 | 2.54 |
| sf_slow_cold | 1.045 | 15.36 | 0.07697 | 55.33 | 59.46 | 79.85 | 67.03 | 0.6016 | 3.486 |
| fs_slow_cold | 1.045 | 15.29 | 0.06109 | 55.13 | 59.89 | 80.44 | 67.74 | 0.3098 | 2.504 |
| sf_fast_hot | 1.036 | 17.82 | 0.1069 | 58.06 | 52.03 | 79.84 | 64.01 | 3.166 | 2.308 |
| fs_fast_hot | 1.036 | 17.94 | 0.03759 | 57.88 | 52.56 | 80.49 | 64.98 | 3.187 | 2.212 |
| fs_cold | 1.041 | 9.49 | 0.03357 | 56.51 | 54.89 | 78.37 | 66.33 | 2.516 | 3.323 |
| ss_best_passives_cold | 1.038 | 17.77 | 0.1404 | 57.93 | 50.08 | 75.12 | 63.21 | 0.6577 | 3.531 |
| ff_worst_passives_hot | 1.048 | 15.48 | 0.09057 | 55.24 | 61.69 | 87.68 | 69.01 | 3.153 | 1.538 |
| ff_hot_low_supply | 1.035 | 18.57 | 0.05526 | 58.01 | 50.9 | 80.66 | 64.88 | 0.6385 | 2.022 |
| ss_cold_high_supply | 1.045 | 15.8 | 0.1127 | 54.99 | 61.15 | 79.98 | 67.57 | 3.176 | 2.595 |
| tt_cold_low_supply | 1.041 | 9.88 | 0.08129 | 56.63 | 54.54 | 78.08 | 65.77 | 0.6616 | 3.521 |
| tt_hot_low_supply | 1.04 | 9.545 | 0.05295 | 56.31 | 57.77 | 84.61 | 67.17 | 0.6369 | 1.518 |
| hbt_worst_res_best_low | 1.053 | 31.1 | 0.06638 | 57.12 | 56.41 | 82.21 | 67.76 | 0.5904 | 1.915 |
| hbt_best_res_worst_low | 1.033 | 33.06 | 0.0466 | 56.08 | 57.25 | 83.5 | 66.03 | 0.6375 | 2.416 |
| hbt_worst_res_best_high | 1.053 | 31.08 | 0.08269 | 57.14 | 56.58 | 81.86 | 67.76 | 3.151 | 2.567 |
| hbt_best_res_worst_high | 1.034 | 32.69 | 0.04968 | 56.09 | 57.46 | 83.2 | 66.23 | 3.188 | 2.614 |

Of these, signoff/kragap_crossings.toml, which CI runs, holds the
brown-out at fs_cold, where the limit cycle was found, and the three
margins at hbt_worst_res_best_high and at hbt_best_res_worst_high, where
the loop deck failed before. PSRR at 100 kHz, the stretch row, reads 14.9
dB (ss_cold_high_supply) to 18.1 dB (ff_hot_low_supply) in the psrr runs
of the same sweep, below its 30 dB at every crossing.

### Open items

signoff/pending lists every row not met and every part not built, and CI
prints it. It holds one row. The stretch row psrr_100k is unmet at every
corner, because PG, the output of a Miller-compensated NMOS stage, does not
follow VDD at 100 kHz; an error amplifier with a VDD-referenced output stage
is later work. The single-point trim of R2 and its register are not part
of this IP yet.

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
make test       # netlists, layout and extraction, then the tcltest cases
make signoff    # signoff run signoff/kragap.toml
```

| target | what it does |
|---|---|
| `make netlist` | leaf netlists from xschem into build/netlist/ |
| `make layout` | build/layout/kragap_core.gds from layout/kragap_core.tcl |
| `make extracted` | signoff's extraction of the core with selft=0 restored |
| `make layout-rules` | LU.b and wide-metal spacing on the built core |
| `make layout-picture` | doc/kragap_core_layout.png |
| `make sim` | op, idd and temp at typical by hand, schematic core |
| `make mismatch-cold` | the 50 seeds of vref_tc_mismatch over the whole sweep, with build/mismatch_cold/summary.txt and samples.csv |
| `make mismatch-300` | 300 seeds at slow_cold at -40, 27 and 125 C only, with build/mismatch_300/summary.txt and samples.csv |
| `make noise` | output noise of VREF and VTEMP at the three corners, in build/noise/summary.txt |
| `make model` | the model bench at tt alone: block runs, the fit, the model in Icarus and the transistors' sweep, in build/model/ |
| `make ratio` | the converter's code 256·VTEMP/VREF from the model's record over temperature and supply, in build/ratio/ |
| `make crossings` | every block's shortest bench at the crossings, with the table above |
| `make plots` | the datasheet plots in doc/plots/ from a signoff run's tables (PLOTS_RUN, by default that of `make signoff`), the mismatch samples and the ratio table, with /usr/bin/python3 and Debian's python3-matplotlib |

CI runs `.ci/run`: it installs its packages, builds the netlists, the layout
and the extraction, measures the layout rules, runs `make test` and then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

| configuration | what it signs off |
|---|---|
| signoff/kragap.toml | the whole reference against the specification's locked rows, with the project's rows for the brown-out, the mismatch TC and the planted start-up fault |
| signoff/kragap_core.toml | the drawn core: DRC, LVS, its extraction and VREF at every corner, with the planted layout fault |
| signoff/kragap_crossings.toml | the project's rows at the crossings |

datasheet/datasheet.toml holds the benches of the datasheet's figures that no
row of the specification covers, the output noise and the 300-seed mismatch.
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

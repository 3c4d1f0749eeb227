Design failures
===============

Each failure met while building kragap, with its cause and its fix. Figures
name the run that showed them.

Follower pair out of saturation at fast_hot
-------------------------------------------
*Seen:* the follower's block bench (``benches/blocks/buf_follower.sp``) at ff
and 125 C, with the input at the low end of VTEMP: the pair left saturation.

*Cause:* with the pair's bulk on its tail, the low threshold at ff and 125 C
let the pair's drains come within a threshold of its gates at low inputs.

*Fix:* pair bulk on VDD in both amplifiers. The body effect raises the
threshold and keeps the pair saturated down to the lowest input.

*Since then:* the redesigned VREF follower has its pair's well on its own
tail again, so that VDD does not couple into VREFI; at fast_hot with 1.04 V
in, the pair keeps 0.42 V of VDS against 0.18 V of saturation voltage. The
VTEMP follower keeps its wells on VDD, because at VTEMP's lowest input a pair
on its tail would need a short, wide mirror with about 1.9 mV of offset
sigma.

Tian probe the wrong way round
------------------------------
*Seen:* on a one-pole test loop, the first probe wiring gave the return
ratio with the wrong sign.

*Cause:* the probe's voltage source had its + terminal on the driving side.

*Fix:* + terminal on the measured node, checked on the one-pole loop in
``benches/blocks/buf_follower.sp``; ``tests/loop_wiring.test`` compares every
probe of ``benches/loop.sp`` with ``spice/kragap.spice``.

Phase margin from an integer division
-------------------------------------
*Seen:* a phase-margin case of ``tests/meas.test`` with gains written as
whole numbers gave a wrong margin.

*Cause:* ``phaseMargin`` interpolated the 0 dB crossing with the quotient of
two gains, which Tcl divides as integers when both are written without a
decimal point.

*Fix:* the quotient is taken in floating point (``double``); the cases stay.

Bias tied to the core's diode
-----------------------------
*Seen:* the first operating point of the whole reference at tt (``op``, by
hand): PG near 0 V, NB at 0 V, VREF far off.

*Cause:* the bias cell's IPTAT input and its NB output were one net, so the
NMOS diode that should mirror the core's current had no current of its own
and the bias chain had no defined state.

*Fix:* three legs in ``kragap_bias``: an NMOS diode on IPTAT, mirrored into
the PB diode, mirrored again into the NB diode, each at 5 uA.

Operating point did not converge with self-heating on
-----------------------------------------------------
*Seen:* ``signoff sim signoff/kragap.toml op --corner tt`` failed in all 51
runs: dynamic and true gmin stepping and source stepping failed, then
"Timestep too small; trouble with xq1_1" and "the temperature limiting
function received NaN".

*Cause:* the self-heating network of each npn13G2 (selft=1, one thermal node
an instance, 64 instances). Node sets with a 1 TOhm shunt converged in one
instance order and failed in the bench's, so they were dropped.

*Fix:* selft=0 on every npn13G2 instance, as design review finding 6
proposed. At 5 uA and 0.7 V a unit dissipates under 1 uW, about 10 mK with
the kit's thermal resistance. The operating point at tt then converged, but
only after gmin stepping had failed and source stepping had taken over, as
later logs show; see the notes below on fallback operating points.

Temperature sweep carried a wrong state
---------------------------------------
*Seen:* ``temp`` at tt gave a box TC of 4244 ppm/C and a VTEMP deviation of
755% of span; VREF read 0.983 V at 30 C against 1.037 V from ``op``.

*Cause:* the sweep began at -40 C, where the operating point from scratch
does not converge; ngspice fell back to a transient operating point that had
not settled (VREF 1.85 V), and each later point started from the one before,
so the whole sweep followed a state that was not the circuit's.

*Fix:* two sweeps, each starting from the operating point at 27 C and
stepping out by 1 C: down to -40 C and up to 125 C. The post script reads
both pieces and keeps one row for 27 C.

VTEMP bent by 0.44% of its span
-------------------------------
*Seen:* ``temp`` at tt with R3 all rppd: vtemp_nonlin_pct 0.442, against the
0.3% limit. VTEMP bends upward at both ends.

*Cause:* the core's PTAT current is not exactly PTAT (the bend the
specification expects, about 0.31% of span).

*Fix:* one rhigh unit of 1u by 6u in R3 (9 kOhm of about 100 kOhm). Its
falling temperature coefficient times the PTAT current bends VTEMP the other
way. Units of 1u by 4u, 6u and 7u gave 0.18%, 0.04% and 0.11% (``temp`` at
tt); 1u by 6u stands.

Operating point at slow_cold fell back to a transient
-----------------------------------------------------
*Seen:* the first whole ``signoff run``: at slow_cold the op, line, psrr and
loop benches converged only through ngspice's transient fallback, and in both
start-up benches that fallback found the zero-current state (VREF 3e-9 V), so
the settling post refused the record ("never settled").

*Cause:* the closed core loop carries the error amplifier's gain of about
1e5. With a behavioural amplifier of gain 1e4 in its place the operating
point converged by gmin stepping; with gain 1e6 it failed as the transistor
amplifier does. Extra gmin or source steps, more iterations and a shunt on
every node did not help.

*Fix, first attempt:* node sets on every high-impedance node of the core
loop and of both followers, taken from the slow_cold solution. The line
bench also fell back between points of a DC sweep of the supply at
slow_cold, so it ramps the supply in a transient from the operating point.
The node sets did not hold: the logs of later runs show gmin stepping
failing and source stepping finishing at tt, and fallbacks at tt and -40 C,
at ss, 3.6 V and -40 C and at sf. The note "Operating points that fell back
to a transient one" below gives the fix that replaced them.

VREF follower short of pull-up current at -40 C with mismatch
-------------------------------------------------------------
*Seen:* ``make mismatch-cold`` (50 seeds, slow, 2.7 V): in seed 31 VREF fell
by 4.7 mV/C below -37 C and read 1.0281 V at -40 C against 1.0423 V at the
follower's input, a box TC of 95 ppm/C. The follower's gain-stage gate sat
at 0.17 V, so its pull-up was carrying the whole load.

*Cause:* the pull-up of 16 bias units gave about 62 uA at -40 C for the
52 uA that 20 kOhm draws at 1.04 V. The slow corner and the mismatch of the
bias chain's 2u by 2u mirrors took up that margin.

*Fix:* the pull-up is 20 bias units (78 uA at -40 C), and the bias chain's
mirrors are 4u by 4u (NMOS) and 8u by 4u (PMOS), a quarter of the mismatch
variance. Seed 31 then reads 1.0428 V at -40 C. Supply current at tt rose
from 250 uA to 304 uA (``idd``), under the 350 uA limit.

Limit cycle after a fast restart
--------------------------------
*Seen:* ``benches/brownout.sp`` on the design as it was (start-up kick of
1u by 1u, 6, 48 and 6 npn units), ``signoff sim signoff/kragap.toml brownout
--corner tt --at temp=-40``: the operating point fell back to a transient one
and the post refused it; the record behind it swings VREF from 0.27 to
2.16 V throughout, before and after the brown-out, and would have failed as
"never settled" (0.478 V at 70 us). A deck by hand that powers up in 10 us,
settles, and then takes the same brown-out (0 V for 2 us, 20 ns edges) gave
VREF 1.0417 V before the drop and 0.27 to 2.16 V from 100 to 110 us. A
100 ns power-up did the same; dips to 1.5, 1.0 or 0.3 V with 1 us edges did
not.

*Cause:* the kick device, 1u by 1u with its gate pulled to VDD, sinks about
300 uA from PG (250 uA at ss, 2.7 V and -40 C). It drags PG from 2.67 V to
1.0 V in about 30 ns, and every branch current jumps many times over. The
error amplifier, biased from that same surge, slews PG back up past the
operating point, to where the core carries almost no current and its own bias
has collapsed, so it cannot pull PG down again. NB then drops below the sense
device's threshold and the kick fires again. The loop's small-signal margin
plays no part. Biasing the amplifiers from a resistor instead (a trial, not
kept) did not stop the cycle: with the same kick, VREF still swung from 0.76
to 1.46 V and IPTAT was coupled below ground by each PG edge. With the bias
left as it was and the kick limited, the cycle did not start from the
brown-out, the 100 ns power-up, or the state PG = 2.67 V, NB = 0.69 V.

*Fix:* the kick device is 1u by 20u, which limits it to 12 to 30 uA over the
corners, about the error amplifier's own output current, so the core loop
overrides it once current flows. ``signoff sim ... brownout --corner tt --at
temp=-40`` then settles in 3.75 us. The brown-out bench is kept as two rows
of signoff/kragap.toml (at tt and -40 C, and at every corner), and the fs
case as a row of signoff/kragap_crossings.toml. The planted fault
``tests/faults/strong_kick.patch`` puts the 1u by 1u device back; with the
current core it again cycles at tt and fs, -40 C (0.28 to 2.18 V).

Operating points that fell back to a transient one
--------------------------------------------------
*Seen:* with node sets taken from the slow_cold solution, the op bench at tt,
3.3 V and -40 C fell back to a transient operating point and landed inside
the limit cycle; at sf the hot half of the temp sweep began from a fallback
and printed 13.95 ppm/C where separate operating points give 9.43 ppm/C. No
bench refused those figures.

*Cause:* the kit's PSP and VBIC models do not converge by Newton's method
from zero (a single PMOS diode needs gmin stepping), and on the whole
reference gmin stepping fails at every corner. Source stepping then finishes
in most cases but not all: over 23 corners and crossings, 2 to 5 fell back
whatever node sets, shunts or tolerances were tried, and at slow_cold 5 to
11 of 50 mismatch samples did. Node sets equal to a converged solution still
failed, because the devices' internal nodes cannot be set. With the followers
replaced by ideal ones every case converged, so the followers' high-gain
nodes make the matrix ill-conditioned; stricter pivoting (pivrel 0.1) and a
junction gmin of 1e-11 S cut the failures most.

*Fix:* every post now refuses a log that shows a transient operating point,
and a core whose VA sits below 0.2 V (the zero-current state), including at
any point of the temperature sweep. Under signoff each bench runs through
``meas/seeded.tcl``: a power-up transient at the same corner and sample gives
node sets for every external node, the deck runs with pivrel 0.1, gmin 1e-11
and rshunt 1e12, and where its operating point still falls back it runs
again with pivrel 0.05, 0.2, then 0.1 with rshunt 1e13. At slow_cold all 50
mismatch samples then converged, six of them at the third setting. The
temperature sweep starts from the corner's own temperature, which the power-up
seeds. The junction gmin moves VREF by 0.14 mV at slow_cold.

Mismatch of the npn units set the spread of the box TC
------------------------------------------------------
*Seen:* ``make mismatch-cold`` (50 seeds, slow, 2.7 V) gave a box TC with a
mean of 29.2 and a sigma of 21.1 ppm/C; 5 samples exceeded 60 ppm/C. By
device group the npn units gave 87% of the variance of VREF.

*Cause:* each npn13G2 instance draws its saturation current with 10% sigma
whatever its size, and the Q1 to Q2 error is PTAT, so it tilts VREF.

*Fix:* four times the units in all three groups (24, 192 and 24), which cuts
the npn variance by four. The lower current density lowers VBE by about
36 mV, so R2 moved from 139 to 152 units (box TC at tt 15.4, 9.1 and
10.1 ppm/C at 151, 152 and 153 units).

VTEMP bent at 125 C, then bowed on the extracted core
-----------------------------------------------------
*Seen:* with the new units, ``temp`` at tt gave vtemp_nonlin_pct 0.192 on the
schematic (R3 165 units, rhigh 1u by 6u): VTEMP followed its line to within
0.1 mV up to 100 C and rose 0.5 mV above it at 125 C. A 1u by 8u rhigh unit
with R3 at 161 units gave 0.160% at tt and 0.242% at slow_cold, but the same
design with the drawn core gave 0.290% at slow_cold, 0.01% from the limit,
with VTEMP 2 mV lower at fast_hot than on the schematic.

*Cause:* the upturn at 125 C was junction leakage into VTEMPI from MP4's
drain. The schematic's PMOS sources take their drain areas from w and ng,
larger than the drawn ones (0.76 um² a finger), so the schematic leaked more
at 125 C and that leakage happened to straighten VTEMP. The drawn core leaks
less and shows the core's own bow, which the longer rhigh unit made worse
(0.54% at 11u, 0.78% at 14u at slow_cold, drawn core).

*Fix:* rhigh 1u by 5u and R3 169 units, chosen on the drawn core: 0.106% at
slow_cold, 0.063% at tt and 0.051% at fast_hot (``temp`` through
``meas/seeded.tcl`` on the extraction), VTEMP 0.503 V at tt and 27 C.

Model's mirror run held the branch loads too
--------------------------------------------
*Seen:* the first model bench at tt put voltage sources on VA, VB, VREFI and
VTEMPI of the whole kragap_core to read the mirror's branch currents. The
IPTAT branch read twice the VA branch, the error amplifier's bias was fitted
negative, and the model's VREF came out at -0.23 V.

*Cause:* the diodes and resistor strings sit inside kragap_core, so each held
node also drew its own load current, and the ammeters read the PMOS current
less the load's.

*Fix:* ``model/blocks/mirror.sp`` places the five PMOS pairs on their own, as
drawn, with MPB feeding kragap_bias as at the top level. The branch ratios
then sit within 0.05% of one, and the model meets model_vref at 0.80 mV
(``signoff sim signoff/kragap.toml model --corner tt``).

Followers at zero current in the model's block run
--------------------------------------------------
*Seen:* in ``model/blocks/amplifiers.sp`` both followers gave 0 V at every
temperature, an offset of -1.04 V for VREF.

*Cause:* a unity-gain follower with its input held also has a solution with
no current in its pair and its output at VSS, and the DC sweep found it.

*Fix:* node sets of 1.0 V on VREF and 0.5 V on VTEMP in the deck. The
offsets are then -0.36 mV and -0.49 mV at 27 C.

Loop bench fell back at tt
--------------------------
*Seen:* the clean-clone CI run of aec5ce1 gave no phase margin at tt or
fast_hot: the loop bench had not finished after 30 minutes. Its run log at tt
showed the operating point falling back to a transient one, and each of the
seven operating points of the deck took several minutes.

*Cause:* the deck splits PG, VREF and VTEMP at its Tian probes, and the
seed's node sets name only the nodes of the plain top level. The driven side
of each probe started at 0 V.

*Fix:* ``meas/seeded.tcl`` gives the far side of each probe the seed's value
of its node. The deck at tt then reaches every operating point by source
stepping without a fallback, in 11.5 minutes on a loaded machine, with
margins of 56.9, 82.7 and 67.2 degrees
(``signoff sim signoff/kragap.toml loop --corner tt``).

Planted start-up fault read as a crash
--------------------------------------
*Seen:* in the same CI run the strong-kick fault left the reference in its
limit cycle at -40 C, and the brownout post stopped with "never settled", so
signoff counted no caught fault.

*Cause:* a record that ends outside the 1% band gave an error, not a figure,
and a crash is no catch.

*Fix:* such a record reads as its own length past t0, a bound that fails
every settle row because each start-up record runs at least 62 us past t0. A
record shorter than 50 us past t0 is still refused.

Loop bench timed out at three crossings
---------------------------------------
*Seen:* ``make crossings`` at 9d00372 (started 2026-12-25 18:31 UTC) gave no
phase margin at hbt_best_res_worst_low, hbt_best_res_worst_high and
hbt_worst_res_best_high: the loop deck had not finished after signoff's
default 30 minutes. The target still exited 0, because its table went
through ``tee``, which hid the table script's own failure ("51 cells have no
value").

*Cause:* at 27 C each of the deck's seven operating points is reached only
by source stepping, after Newton's method, dynamic and true gmin stepping
have failed. One of them took 152 s, with two runs sharing the machine, at
hbt_best_res_worst_low (40 s by source stepping alone), and about 5 minutes
with eight runs sharing the machine. The cold crossings converge at once and
the hot ones by gmin stepping. The deck's solver settings were left as they
are, because source stepping alone is untried at the hot corners.

*Fix:* the sweep's loop bench has 60 minutes (crossings/crossings.toml), and
the target writes its table to a file and exits with the table script's
status, so a cell with no value fails ``make crossings``.

*Seen again:* ``make crossings`` at fa7ca02 (started 2026-12-25 20:17 UTC)
finished the loop deck at 15 of 17 crossings. At hbt_worst_res_best_high
(tt, bipolar wcs, resistor bcs, 3.6 V, 27 C) all four attempts fell back,
and at hbt_best_res_worst_high (bipolar bcs, resistor wcs) three fell back
before the 60 minutes ran out. signoff then gives none of a row's figures, so
the three margin columns read "no value" at every crossing; the 15 figures
are in each run's command.log.

*Cause:* node sets hold only in a deck's first operating point, and in the
loop deck it was that first ``op`` that fell back; the six ac analyses after
it, with no node sets, converged by source stepping. Run alone, that
operating point fell back with the seed's node sets (112 s) and converged by
source stepping without them (25 s). Without node sets the same ``op``
converged, to the VREF of the op bench, at seven other crossings from -40 to
125 C in 8 to 29 s.

*Fix:* the loop deck tries first without the seed's node sets
(``meas/seeded.tcl``). At hbt_worst_res_best_high the whole deck then took
2.6 minutes, with margins of 56.6, 81.9 and 67.8 deg (``signoff sim
crossings/crossings.toml loop --corner hbt_worst_res_best_high``), and that
crossing is now three rows of signoff/kragap_crossings.toml. In the
clean-clone CI run of e5a594f the deck converged on its first attempt at tt,
slow_cold and fast_hot, in 3.5, 3.7 and 1.3 minutes (11.5 at tt before), with
the margins of before.

*Left open then:* at hbt_best_res_worst_high every operating point of the
loop deck fell back without node sets too, and the first one with them
(``signoff sim`` as above, stopped after its second attempt). It stood in
signoff/pending with no figure; the next note gives its fix.

Loop deck's source stepping stalled at the start-up
---------------------------------------------------
*Seen:* at hbt_best_res_worst_high (tt, bipolar bcs, resistor wcs, 3.6 V,
27 C) the loop deck's first ``op``, run alone without node sets, failed
Newton's method, dynamic and true gmin stepping, then source stepping, and
fell back to a transient operating point (39 s). The op bench at the same
crossing converged by source stepping.

*Cause:* a DC sweep of the supply from 0 to 3.6 V in 5 mV steps, in the
same deck, converged at every point and showed the obstacle: between 0.445
and 0.450 V the reference starts, and its DC solution jumps (PG from 0.17 V
to 0.7 mV, VA from 6 mV to 0.34 V). Source stepping scales the supply the
same way, but each of its steps may take only itl2 Newton iterations, 50 by
default. The jump took more, so every step across it failed. Whether a deck
gets across then depends on where its steps fall: with the probes' 0 V
sources replaced by 1 mOhm resistors, the same ``op`` converged. With itl2
raised to 200 or 500 it converged by source stepping, in 39 and 97 s, to
the sweep's VREF of 1.033528 V; with 100 it still fell back. Tried on that ``op`` alone and not kept:
rshunt 1e9 (converged, but moved VREF by 3.7 mV), fixed source steps (20,
180 and 720 steps failed), no gmin stepping with the seed's node sets
(source stepping still failed), and node sets on the devices' internal
nodes (ngspice ignores them: those nodes do not exist when node sets are
read).

*Fix:* the loop deck sets itl2=500 (benches/loop.sp). At
hbt_best_res_worst_high it then converged on its first attempt, without
node sets and with no fallback, in about 6 minutes, with margins of 57.5,
83.2 and 66.2 deg (``signoff sim crossings/crossings.toml loop --corner
hbt_best_res_worst_high``, 2026-12-26 00:51 UTC). At tt its seven operating
points converged by dynamic gmin stepping, with the margins of before, 56.9,
82.7 and 67.2 deg (``signoff sim signoff/kragap.toml loop --corner tt``).
The crossing is now three rows of signoff/kragap_crossings.toml. The other
decks keep ngspice's 50: their operating points converged at every corner
and crossing in the runs named in README, and the raised limit is untried
in them.

*Seen again:* in the clean-clone CI run of 489d624 the loop deck at
slow_cold took 13.7 minutes, against 3.7 in that of e5a594f. Each of its
seven operating points there is reached by source stepping, and with
itl2=500 every step that fails runs up to 500 iterations before it is cut.
The first operating point of that deck, run alone with three runs sharing
the machine, took 27, 43 and 82 s with itl2 of 50, 200 and 500.

*Fix:* the loop deck sets itl2=200, the smallest tried that takes the jump.
``signoff sim crossings/crossings.toml loop`` at all 17 crossings
(2026-12-26 03:20 UTC, 13 minutes) then converged on the first attempt
everywhere, with no fallback and no retry; the longest deck took 6 minutes
(ss_best_passives_cold, 14 with 500 in ``make crossings`` at 6be9b06), and
every margin is within 0.02 deg of that sweep's. In the clean-clone CI run
of d196ce9 the loop deck took 5.6 minutes at slow_cold and 4.9 at tt.

Operating points reached only by stepping: the dummy npn units
--------------------------------------------------------------
*Seen:* every operating point of the whole reference failed Newton's method
and dynamic gmin stepping, even from node sets equal to a converged solution,
and was reached by true gmin or source stepping. One operating point took 57 s
at tt (817 Newton iterations of 30 ms each, the deck of ``signoff sim
signoff/kragap.toml op --corner tt`` at 301fadc run by hand), so CI spent most
of its time on them (the op bench's 56 runs took 85 CPU-minutes in a
clean-clone CI run of ae2e638).

*Cause:* two, found by cutting the deck down.

- The 66 dummy npn units of the array had all four terminals on VSS. A lone
  npn13G2 with Nx=1 and no bias across any junction, or with its junctions
  reversed, never converges by Newton's method in ngspice 45 (1100 iterations,
  then the transient fallback). With Nx=4, or with its base or its emitter
  open, it converges in 8 to 28 iterations, at -40, 27 and 125 C and every
  bipolar corner. The open-loop core converged in 17 iterations once the
  dummies were left out, and in none with them.
- The seed gave node sets on 1724 nodes, 1000 of them inside the kit's device
  subcircuits. Each node set costs time in every iteration (3.5 ms an
  iteration with 10 node sets, 30 ms with all), and a node set on an open
  dummy emitter stalled Newton's method again.

*Fix:* the dummy units' emitters are left open, in the schematic (DE[65:0])
and in layout/kragap_core.tcl, which then passes DRC and LVS again; and
meas/seeded.tcl sets nodes only on the top level and on the blocks' own nets,
none inside the core or the kit's devices. The operating point at tt then
converges by Newton's method in 27 iterations and 0.7 s, at the same VREF
(1.04203 V). The loop deck's seven operating points all converge the same
way, with the seed's node sets from its first attempt: node sets hold in
every operating point of a deck, not only its first, and the note "Loop bench
timed out at three crossings" was wrong on that point. ``signoff sim
signoff/kragap.toml loop --corner tt`` took 17 s against 159 s, with the same
margins, and the loop at hbt_worst_res_best_high and hbt_best_res_worst_high
(``signoff sim signoff/kragap_crossings.toml loop``) 19 and 21 s, with the
margins of the crossings table.

Temperature sweep lagged the circuit by 0.2 mV
----------------------------------------------
*Seen:* the sweep's ends, solved again alone at the end of the temperature
deck, disagreed with the sweep at fast_hot: at -40 C the sweep gave VTEMP
0.385844 V and VREF 1.038378 V, the point solved alone 0.385629 V and
1.038316 V (``signoff sim signoff/kragap.toml temp --corner fast_hot``).
The 0.17 mV step of VTEMP at the sweep's start point, listed as open since
an earlier run, was the same fault seen from the other end.

*Cause:* the sweep steps 1 C at a time, each point from the last, and
Newton's method stops once an iteration moves no node by more than reltol of
its value. At reltol=1e-4 a point can be accepted while it still trails the
circuit's own solution, and the lag builds up along the sweep.

*Fix:* both temperature decks run at reltol=1e-5, and solve -40 C and 125 C
again alone, from the node sets only; post.tcl refuses a sweep whose ends
differ from those points by more than 0.1 mV in VREF or VTEMP. At fast_hot
the sweep's -40 C point then equals the point solved alone to 0.1 uV. The box
TC at tt moved from 9.61 to 9.28 ppm/C (9.609 in ``signoff sim
signoff/kragap.toml temp --corner tt`` at 301fadc, 9.277 after); slow_cold
and fast_hot moved by less than 0.01 ppm/C.

VREF follower's margin at 10 nF lost to its source resistance
--------------------------------------------------------------
*Seen:* the follower bench (``benches/blocks/buf_follower.sp``) at slow_cold
with 10 nF on VREF and RESERVOIR high gave 46.3 degrees when the input came
through 84 kOhm, the resistance of R2 at VREFI, and 59.1 degrees through
1 kOhm.

*Cause:* near the loop's crossing the gain node N1 swings about 30 times the
input, because of the lag resistor that RESERVOIR puts in series with the
Miller capacitor, and it couples back to the input through the pair's
gate-drain overlap. Through 84 kOhm the input then carried 0.3 of the injected
signal with 53 degrees of lead at 500 kHz.

*Fix:* 5 pF of cap_cmim from INP to VSS inside kragap_buf. The margin at
slow_cold and 10 nF is then 61.4 degrees.

Follower gain margin of 6.5 dB with a 5 kOhm nulling resistor
-------------------------------------------------------------
*Seen:* a hand deck of the class-AB VREF follower at tt with no load
capacitor gave 105 degrees of phase margin but only 6.5 dB of gain margin.

*Cause:* above the zero of the nulling resistor the loop gain flattens at
gm1·RZ, about -5.6 dB, until the poles of the pull-up mirror near 60 MHz.

*Fix:* RZ of 1 kOhm (rppd 1u by 4u), for 11 to 12 dB of gain margin.

Followers' systematic offset
----------------------------
*Seen:* the follower bench gave offsets of -2.7 mV (VTEMP) and -0.86 mV
(VREF) at fast_hot on the earlier cells.

*Cause:* the mirror's diode D1 sat near 1.2 V while the gain node N1 sat at
0.6 to 0.7 V, so the mirror's two sides ran at unequal drain voltages.

*Fix:* a smaller second-stage NMOS (VREF 4u by 2u, VTEMP 20u by 2u) and a
shorter, wider VTEMP mirror (16u by 8u), which bring N1 to D1. The offsets are
now -0.10 to -0.22 mV at every corner.

VTEMP bowed again behind the new follower
-----------------------------------------
*Seen:* with the redesigned VTEMP follower, ``temp`` on the extracted core
(R3 of 169 units, rhigh 1u by 5u) gave vtemp_nonlin_pct of 0.294, 0.263 and
0.336 at tt, slow_cold and fast_hot against the limit of 0.3. VTEMP lay within
0.2 mV of its line up to 100 C and rose 0.81 mV above it at 125 C (tt), where
its slope reached 1.74 mV/C against 1.67 mV/C below 50 C.

*Cause:* the earlier follower's offset drifted with temperature and had hidden
the core's own bow. The bow comes from the collector-substrate junction of the
npn units (the model's ibcip): each unit leaks about 80 pA to the substrate at
125 C, so Q2's 192 units draw about 14 nA more from their branch than Q1's 24,
which raises ΔVBE and VTEMP. With the substrate terminals of Q1 and Q2 tied to
their collectors in a hand copy of the extracted deck at tt, the excess at
125 C fell from 0.81 to 0.29 mV. The drain leakage of MP4, named as the cause
in "VTEMP bent at 125 C, then bowed on the extracted core", is not it: with
its drain areas set to zero VTEMP moved by 0.09 uV at 125 C.

*Fix:* rhigh 1u by 7.5u and R3 of 161 units, in the schematic and the layout:
0.118% at tt, 0.187% at slow_cold and 0.188% at fast_hot, with VTEMP 0.4997 V
at tt and 27 C and the box TC of VREF unchanged (``signoff sim
signoff/kragap.toml temp --samples 0`` at each corner, commit 06516df). A
1u by 8u unit with 161 units gave 0.144, 0.228 and 0.161%. The rhigh share
moves with the corners' rhigh-to-rppd sheet ratio (0.83 at fast_hot, 1.14 at
slow_cold), so a longer unit helps fast_hot and hurts slow_cold, and 7.5u
balances the two; a parabola follows the leakage's upturn only so far.

Supply step switched the core off
---------------------------------
*Seen:* ``signoff sim signoff/kragap.toml supply_step --corner slow_cold`` on
the design of ae2e638 (the supply from 2.7 to 3.6 V and back with 1 us edges,
from the operating point at 2.7 V): VREF rose 195 mV on the rising edge and
collapsed to about 0.11 V for 5 us after the falling edge, a peak deviation of
961.89 mV and a recovery of 6.71 us. The same run on the design with the open
dummy emitters gave the same figures.

*Cause:* PG, the gate of every core source, is the output of an NMOS Miller
stage, and above the core loop's bandwidth it holds its voltage against VSS.
A falling VDD therefore takes the sources' gate-source voltage with it and
switches the core off; a rising one turns it hard on.

*Fix:* not landed. The error amplifier referenced to VDD in the next note
brings the step to 3.4 to 5.8 mV, but is not yet fit to land. The rows
supply_step_peak, psrr_100k_budget and both start-up overshoot rows stand in
signoff/pending.

*Since then:* the error amplifier referenced to VDD is in (the next note),
and the same bench gives 5.34, 7.31 and 4.41 mV at tt, slow_cold and
fast_hot.

Error amplifier referenced to VDD, not landed
---------------------------------------------
*Design tried* (commits 62aa551 and a75f5a2, taken back out by 70f77be): the
PMOS pair, its well on its own tail, folds into NMOS cascodes over a PMOS
mirror, whose output X drives a PMOS common-source stage onto PG. The Miller
capacitor runs from PG to X through the nulling resistor, so PG follows VDD
above the loop's bandwidth. The pull-down of PG follows the fold current
(M10 to M12), a PMOS on PB limits the output stage (MLIM), and a MIM
capacitor on the mirror node matches X's capacitance to VSS. Open-loop gain
121 dB, gain-bandwidth 4.0 MHz at tt.

*Figures* with the present followers (``signoff sim signoff/kragap.toml
BENCH --samples 0`` at tt, slow_cold and fast_hot on a merge of a75f5a2):
supply-step peak 4.2, 5.8 and 3.4 mV with 1.4 us of recovery; PSRR at
100 kHz 57.3, 54.0 and 54.4 dB and at 1 kHz 71.6, 82.0 and 58.5 dB; core
loop margin 79.1, 84.0 and 72.6 degrees; overshoot 0% on the 10 us ramp and
16.8%, 36.6% and 0.02% on the 1 ms ramp; line regulation 0.20, 0.17 and
0.12 mV/V; supply current 226.3 uA at tt; box TC 12.6 and 12.9 ppm/C at tt
and slow_cold.

*Why it was not landed:* at fast_hot its operating point is reached only by
source stepping or by ngspice's transient fallback, from any tolerance, and
the temperature sweep from 125 C ends at -40 C 0.21 mV away in VTEMP from
the same point solved alone from its own power-up (0.381965 against
0.381754 V); at reltol=1e-6 the sweep started from another state altogether
(VREF 1.15 V at -40 C). The sweep's post refuses such a run, so vref_tc and
vtemp_linearity would have no figure at fast_hot. The cause was not found in
the time: taking out MLIM, the dummy npn units or the dummy PMOS halves did
not let Newton's method converge at 125 C, and the present design also needs
dynamic gmin stepping there.

*Failures met on the way,* each fixed in a75f5a2:

- Core loop at 3.4 degrees at tt: a 400 um² PMOS mirror put a pole near
  0.65 MHz and a 15.6 kOhm nulling resistor its zero at 15 MHz. An 8u by 8u
  mirror and 62 kOhm give 78, 84 and 71 degrees.
- Relaxation at power-up, VREF swinging from 0.24 to 1.6 V every 25 us at
  tt: a pull-down of PG biased from NB formed a positive loop with the core
  current and starved at low current, while the PMOS output was not
  limited. The pull-down now follows the fold current.
- The zero-current state was a DC solution (VA 0.18 mV at tt): with no bias,
  X is undefined and the PMOS output holds PG up against the kick. MLIM on
  PB limits it.
- The pair left saturation at fast_hot with its well on its tail (pair VDS
  0.12 V against VDSS 0.16 V, offset -1.8 mV): the cascode-bias diode is
  1u by 15u instead of 1u by 30u, which leaves the pair at least 0.26 V.
- A supply edge drew an input error, because X's capacitance to VSS draws
  C·dV/dt: the MIM capacitor on the mirror node cancels it (12.8 to 4.6 mV
  with the followers' wells on their tails).

*Start-up overshoot,* three attempts in power-up decks, VREF overshoot at
tt, slow_cold and fast_hot: a KICK-gated device pulling the mirror node low,
0.7, 13.7 and 3.1% (dropped: the 2.7 V operating point from 3.3 V node sets
then failed); an inverted kick holding X at VDD, 30, 32 and 22%; a higher
sense threshold in the start-up (MSENSE 3u by 4u) with the limiter, 3.0,
24.4 and 6.9% (dropped: the operating point at fast_hot and 2.7 V fell
back). On the 1 ms ramp the peak falls where VDD is near 1.4 V and the
amplifier has no headroom; at slow_cold most of it is the VREF follower's
own start-up (VREFI peaked 3.6% over, VREF 26.7%).

*Since then:* the amplifier is in again, with four changes, each in a note
below: M9 of 20u by 4u for the offset's drift, the fold sinks biased from a
leg of their own (MB1 into MB2) instead of NB, cascodes of 1u and a limiter
of four bias units so that the stepped operating points at 125 C hold. The
solver's trouble at fast_hot was the kit's npn13G2 at 125 C (the note
"Newton's method fails at 125 C on every npn13G2"), not the amplifier.

Supply-step deck seeded at the wrong supply
-------------------------------------------
*Seen:* the supply-step bench at tt (3.3 V) failed to find its operating
point, at 2.7 V, and its run stopped; at fast_hot (3.6 V) it needed source
stepping.

*Cause:* meas/seeded.tcl powered the seed up to the corner's supply, and the
deck solves at 2.7 V, its own starting supply, so the node sets were 0.6 V
off on every node that follows VDD.

*Fix:* the seed ramps to the deck's own operating supply, the DC value of its
vsupply, with the deck's own parameters. ``signoff sim signoff/kragap.toml
supply_step --corner tt`` then gives 912.39 mV and 5.99 us on the present
design.

Newton's method fails at 125 C on every npn13G2
-----------------------------------------------
*Seen:* at fast_hot, and for the point at 125 C that the temperature bench
solves alone at slow_cold, the whole reference's operating point needs
dynamic gmin or source stepping even from node sets taken at that corner and
temperature; at 27 C and -40 C it converges by Newton's method. The
open-loop core with PG held fails the same way at 125 C.

*Cause, as far as found:* a single npn13G2 diode (selft=0, Nx=1, 0.2 uA,
hbt_bcs) fails Newton's method at 125 C and converges at 27, 60 and 90 C.
With the kit's VBIC model card typed into a deck, it converges at 125 C when
the substrate node is tied to ground and fails with the kit's 400 ohm
substrate resistor between them (Rsub in the npn13G2 subcircuit); it also
converges with that resistor when ibcip, the parasitic collector-substrate
current, is left out. Neither tolerances (reltol up to 1e-2, abstol 1e-9,
vntol 1e-4) nor more iterations help. Nothing in the design can change the
kit's subcircuit, so the steps stay: each such operating point costs 5 to
20 s instead of under one, most of the temperature bench's time at
slow_cold.

*Fix:* none in the design. The posts still refuse any transient fallback.

Temperature sweep started from a stepped point
----------------------------------------------
*Seen:* at fast_hot the temperature bench swept from 125 C, whose operating
point Newton's method cannot reach on the kit's npn13G2 (the note above), so
its first point came from dynamic gmin stepping. A sweep started that way
drifted from the circuit's own solutions: with the error amplifier referenced
to VDD (a75f5a2) VTEMP ended 0.211 mV from the point solved alone at -40 C,
and 1.00 mV from a transient-op start. Source stepping once reported VREF
1.280 V with VA and VB 0.23 mV apart where the open-loop core at that PG has
them 31 mV apart, which is no solution at all.

*Cause:* a DC sweep takes each point by Newton's method from the last, so an
error in its first point is carried along, and stepping can end on a point
that is not a solution.

*Fix:* the sweep starts at the corner's temperature or 100 C, whichever is
lower, where Newton's method converges, and steps to -40 and to 125 C. The
ends that the sweep does not start from are solved again alone, and a
stepped operating point counts only where Newton's method holds it (the note
"Stepped points at 125 C are open by microvolts" below). At fast_hot the sweep
now starts at 100 C with no stepping (``signoff sim signoff/kragap.toml temp
--corner fast_hot --samples 0`` on 69f15ec with these changes: box TC
15.43 ppm/C, as before).

Junction gmin of 1e-11 S shifted the outputs
--------------------------------------------
*Seen:* the fixture set a junction gmin of 1e-11 S and said that at most
36 pA flowed through it. The temperature bench with 1e-11 against 1e-12 S
(``signoff sim signoff/kragap.toml temp --samples 0`` at each corner, the
sweep's points at its ends):

=======================  ==============  ==============  ==============
shift, 1e-11 S against   tt              slow_cold       fast_hot
1e-12 S
=======================  ==============  ==============  ==============
VREF at -40 C            +0.127 mV       +0.140 mV       +0.115 mV
VTEMP at -40 C           +0.149 mV       +0.166 mV       +0.131 mV
VREF at 125 C            +0.075 mV       +0.084 mV       +0.068 mV
VTEMP at 125 C           +0.084 mV       +0.095 mV       +0.074 mV
box TC (ppm/C)           7.61 / 7.44     17.18 / 17.51   15.43 / 15.23
=======================  ==============  ==============  ==============

*Cause:* the junction gmin sits across every junction of each of the 306
npn13G2 units and of every MOS device, so with 1e-11 S it carries tens of
nanoamperes in all, not 36 pA, and the core's 5 uA branches feel it.

*Fix:* every deck runs at ngspice's 1e-12 S, with which every bench that was
run converged (op, temp, start-up, brown-out and loop at the three corners),
and the fixture's comment gives the shift. The stepping's iteration limit
(itl2=200, once set only in the loop deck) is now in the fixture as well.

Stepped points at 125 C are open by microvolts
-----------------------------------------------
*Seen:* the first check of a stepped operating point held it for 1 s of
transient at its supply and judged how far VREF, VTEMP, VA and VB moved. In
the temperature bench's 50 samples at slow_cold (``signoff sim
signoff/kragap.toml temp --corner slow_cold --samples 50`` on 130bc1b) the
125 C point of samples 15, 16, 20 and 45 moved by 7.2, 7.0, 5.2 and 5.1 uV
and was refused; in five other samples (1, 24, 33, 40 and 42) the post
refused the sweep because its log showed stepping, which it had taken for the
first point's. With the error amplifier and followers of this change merged,
the PSRR and loop decks at fast_hot moved by 5.3 and 2.8 uV.

*Cause, as far as found:* in sample 15 the first transient step moved VTEMP
by 7.2 uV and every later step stayed within 1 nV, at reltol 1e-4 and 1e-6
alike. A DC continuation from the stepped point (a sweep of a source that
drives only a resistor) takes the same 5.4 uV step at fast_hot, PG moving
10 uV, and then stays; a DC sweep in temperature from 100 to 125 C, each
point by Newton's method from the last, lands instead within 0.2 uV of the
stepped point (0.08 uV in sample 15). Both states pass ngspice's convergence
test at reltol 1e-6, so the solution at 125 C is open by a few microvolts
depending on the path, as Newton's method itself fails there on the kit's
npn13G2 (the note above). In sample 1 the sweep's first point converged by
Newton's method at -40 C, and a point near the sweep's hot end needed
stepping.

*Fix:* the check is a DC continuation of three points: the stepped point,
then the circuit solved twice more by Newton's method, each from every node
of the point before. The second point counts where the third needs no
stepping and stays within 1 uV of it in VREF, VTEMP, VA and VB; benches that
read values of the operating point (op, start-up, brown-out and supply-step
references, and the points solved alone) take them from it. The PSRR and
loop decks linearise at the stepped point itself, which ngspice gives no way
to replace, and the move from it to the point that counts is kept in the
run folder (run.stepped.dat). The sweep's first point is solved alone, with
the same node sets and solver setting, and judged there; a point near 125 C
that needs stepping in the sweep is left to the comparison with the point
solved alone (0.1 mV).

Followers' pull-ups biased from PB ran ahead of their pairs
-----------------------------------------------------------
*Seen:* on a 1 ms ramp at slow_cold VREF peaked at 1.428 V with VDD at
1.64 V while VREFI never passed its final 1.045 V, and on ramps of 0.3 and
30 us at tt VREF overshot by 46.8% and 45.1% (``signoff sim
signoff/kragap.toml startup_slow --corner slow_cold`` and ``startup_fast
--corner tt --at tramp=0.3u`` on 63f8ac3).

*Cause:* the VREF follower's class-AB bias leg MB and the VTEMP follower's
pull-up hung on PB. Below about 1.8 V of supply PB is up while the
follower's tail has no headroom, so the pull-up drove VREF to VDD less
0.2 V with nothing in the follower opposing it.

*Fix:* each output stage takes its bias from its own pair's summed current.
Each pair has a second pair of halves on the same tail, M1S on the inverting
input and M2S on INP, whose drains meet, so their signal currents cancel and
their sum is the current that the tail actually passes. In the VREF
follower they are as large as M1 and M2 on a tail of six bias units and feed
the class-AB split node in place of MB. In the VTEMP follower they are a
sixth as wide on a tail of four units and feed a diode, mirrored into the
pull-up's own diode MPD. With no tail current there is no pull-up. With
the limiter of the note after next, VREF on the 1 ms ramp at slow_cold
overshot by 2.5%, at most 25 mV above VREFI, whose own peak was 7.9%
(``signoff sim signoff/kragap.toml startup_slow --corner slow_cold``,
commit 5ec3dba).

Between 250 and 500 us of that ramp (VDD 0.7 to 1.35 V) VREF still rises
in steps, 19 of them with peaks up to 81 mV, every one below VREFI. They
follow the start-up kick, which fires about every 11 us at that supply and
pulls PB with PG, so the follower's tail conducts in bursts and VREF follows
VREFI part of the way each time. They are left as they are.

Summed current taken from a diode under the mirror
--------------------------------------------------
*Tried:* the sum taken by a diode MSUM under the sources of the mirror M3
and M4, which every current through the pair must cross, and mirrored into
the pull-up. The follower's operating point by hand at the three corners
gave offsets of -1.4 to -92 mV, with D1 at 1.61 to 1.86 V against a tail at
1.78 to 1.88 V, so the pair had no headroom left. With the mirror as drawn
(8u by 16u) VREF at 0 V was also a stable state, because M3 could not sink
the tail while the tail sat one threshold above VREF.

*Not kept:* the stack costs a gate-source voltage that the pair at 1.04 V
does not have, at the body effect of the mirror's raised sources.

Summed current fed the pull-up while the output was above the input
-------------------------------------------------------------------
*Seen:* with the summed current alone, ``signoff sim signoff/kragap.toml
startup_fast --corner tt`` (commit 3837ffd) gave 184% on the 0.3 us ramp,
79% on the 3 us ramp and 26.2% on the 30 us ramp (46.8%, and 45.1% on
30 us, with PB's leg). With the follower's output held at 1.5 V and INP at
0.6 V in a hand deck at tt it sank 50 to 80 uA at the nominal PB, against
240 to 330 uA with PB's leg, and it sourced up to 1.4 mA once PB was pulled
to 1.3 V.

*Cause:* when the output is above the input, M2 has no sink, so M2S carries
the whole tail into the split node, twice its share. The tail node is then
held one gate-source voltage above INP, N1 cannot rise above it and M8
cannot take the current away. On a fast ramp the core's PMOS sources run
with PG far below VDD, PB falls to 1.37 V at 3.3 V of supply, and every
bias current runs at many times its value.

*Tried,* in hand decks of the follower: a PMOS in the sum's path with its
gate on N1 (the halves were left with 0.05 V across them and the offset
grew to 0.4 to 1.7 mV), a degenerated M11 (the held output still took 0.13
to 0.66 mA at PB of 1.3 V), a PMOS that steals the split node's current
while D1 is low (198% on the 0.3 us ramp, because D1 falls too slowly), and
the smaller of the sum and a copy of the inverting side's current through a
sense device M1T (the limit acted in normal operation, with offsets of -0.2
to -0.9 V at slow_cold).

*Fix:* an NMOS MB in series with M11, its gate on the mirror's diode D1.
While M1 conducts, MB sits in triode and passes the summed current, which
the halves set. Once the output rises above the input, M1 stops, D1 falls
and MB cuts the pull-up. Note that D1 carries one side's signal, so MB is
a second path around CC wherever the pair follows OI faster than the pin,
and it is bypassed there (below). The VTEMP follower has a limiter MB of
its own (32u by 2u, since its D1 sits only about 0.7 V above the limiter's
source). With RESERVOIR high a switch MBX bypasses MB (the note "Cap
resistor on the pull-up's mirror oscillated with no load"). In a hand copy
of the run's deck at tt the 3 us ramp then gave 9.1%, with VREF below
VREFI's own peak (1.137 V against 1.166 V), and the 0.3 us ramp 74%.

Common-mode current through the summed halves
----------------------------------------------
*Seen:* the follower bench at slow_cold with 10 nF, no resistor and
RESERVOIR high (``signoff sim signoff/kragap.toml buf --corner slow_cold
--at cload=10n --at rload=1T --at reservoir=1``) gave 42.4 deg with the
summed current and the lag resistor of the reservoir mode, against 55.7 deg
with PB's leg.

*Cause:* the pair's wells sit on the tail, whose capacitance lets a
common-mode current through the pair at the loop's crossing, and half of it
now reaches the pull-up. With the summed halves on a tail of their own the
margin was 43.3 deg, with their drains on a diode of their own and PB's leg
back 55.3 deg.

*Fix:* the reservoir mode's compensation of the next note, with which the
same case gives 87.6 deg.

Reservoir mode oscillated without its reservoir
-----------------------------------------------
*Seen:* with RESERVOIR high and no reservoir VREF oscillated at 8 to 12 MHz
(a converter's capacitor DAC on VREF, and kragap alone). The follower bench
with RESERVOIR high gave no margin at 0 pF (the crossing read -75 to -79 or
+260 to +265 deg at every corner) and -9 to 35 deg at 1 nF.

*Cause:* the lag resistor RX (610 kOhm) in series with the Miller capacitor
leaves N1 facing RX alone above 14.5 kHz, so the loop gain flattens near
gm1 times RX, about 36 dB, until a large reservoir pulls it down.

*Fix:* RX is gone. With RESERVOIR high a resistor RISO of 520 Ohm separates
the output stage (node OI) from the pin, M1's gate G1 reaches the pin
through RF (4 MOhm) and OI through CF (20 pF). Below about 2 kHz the loop
regulates the pin, above it the output stage, which sees RISO and not the
reservoir. RF times CF (80 us) lies above RISO times 100 nF (52 us). In the
normal mode switches short RISO and RF and hold CF's free plate on OI.
Margins at the pin with RESERVOIR high, every corner, 20 kOhm and no
resistor: 89 to 90 deg with 0 pF and 1 nF, 83.9 to 87.7 deg with 10 nF,
50.9 to 70.0 deg with 100 nF. The inner loop's margins follow in the note
"Follower bench read margins on a follower that oscillated". RISO of 50 Ohm
left the inner loop about 19 deg at 1 nF and 200 Ohm
about 33 deg, and RF of 1.4 MOhm with 520 Ohm left 40.9 deg at 100 nF at
tt.

Reservoir network cost the normal mode 18 deg
---------------------------------------------
*Seen:* the first trial of the network above gave 55.8 deg with no
capacitor and 43.1 deg with 50 pF at tt, RESERVOIR low (``signoff sim
signoff/kragap.toml buf --corner tt --at cload=50p``).

*Cause:* RISO stayed in series with the output, and CF coupled OI onto G1
against the on-resistance of the switch across RF.

*Fix:* a switch MSI shorts RISO in the normal mode, CF's plate is switched
to G1 only with RESERVOIR high (MCFS) and held on OI otherwise (MCFN):
80.0 and 56.4 deg at tt.

Follower bench fell back to a transient operating point
-------------------------------------------------------
*Seen:* with the reservoir network the follower bench at slow_cold fell
back to a transient operating point in every case, and with RESERVOIR high
it landed VREF near 0.19 V. The follower alone by hand converged by dynamic
gmin stepping, and without the VTEMP follower so did the bench.

*Cause:* an ill-conditioned matrix, as in the whole reference, and not a
second solution: the same deck with a 1 TOhm shunt on every node converged
to VREF 1.039935 V against 1.039901 V by hand.

*Fix:* the bench sets the fixture's rshunt=1e12. Its operating points now
converge by dynamic gmin stepping at every corner and load, and the
follower's offset moves by less than 0.04 mV.

Cap resistor on the pull-up's mirror oscillated with no load
------------------------------------------------------------
*Tried:* a 100 kOhm rhigh resistor R9 between M9 and MB, which caps M9 near
20 uA at 3.3 V whatever the bias, so that a surge of PB cannot turn the
pull-up on by milliamperes. On the 0.3 us ramp at tt it brought VREF's
overshoot from 74% to 46.8% (``signoff sim signoff/kragap.toml
startup_fast --corner tt``, commit 6b03ba1).

*Seen:* a 10 mV step on VREFI in a hand deck of the follower alone, with no
capacitor and no resistor on VREF, left VREF oscillating by 0.23 V at tt and
slow_cold with RESERVOIR low, and by 0.26 V with RESERVOIR high. R9 without
MB oscillated at slow_cold with RESERVOIR high (0.18 V). A 40 kOhm R9,
with MB and R9 both bypassed with RESERVOIR high, still left 0.19 V at tt
and slow_cold with RESERVOIR low. A likely cause, not checked further: the
drop across R9 pulls MB's drain below its gate, so MB saturates and passes
what D1 sets, one side's signal around CC.

*Fix:* R9 is taken out again, at the cost of the fast events it helped.
After a brown-out at tt VREF now peaks at 2.58 V (147.8%, against 47.8%
with R9) while VREFI peaks at 1.27 V (``signoff sim signoff/kragap.toml
brownout --corner tt``, commit 5ec3dba). MB stays and is bypassed with
RESERVOIR high, where through CF the pair follows OI and MB would close a
loop around CC (5.5 mV of growing ringing at slow_cold with it). The same
step then settles at every corner with 0 and 50 pF, with 20 kOhm and with
none, in either mode.

Follower bench read margins on a follower that oscillated
---------------------------------------------------------
*Seen:* the follower bench gave 80 to 90 deg with no capacitor and no
resistor, in either mode and at every corner, for the design with R9 above,
while the same follower oscillated after a step.

*Cause:* each probe breaks one loop, at the pin. A loop that does not pass
through it, such as the reservoir mode's inner loop through CF, is left
closed and unread.

*Fix:* the bench also steps both inputs by 10 mV and prints the swing left
8 to 10 us after the step (vref_ring_mv, vtemp_ring_mv). A probe at CF, in a
hand copy of the cell, gave the inner loop 78 to 81 deg at 0 pF, 50 to
56 deg at 1 nF and 79 deg or more at 10 and 100 nF, every corner, with
20 kOhm and with none.

Error amplifier's offset drifted with its output device
-------------------------------------------------------
*Seen:* VB - VA of the closed loop over temperature, from a DC sweep of
temperature on a hand copy of the deck that ``signoff sim signoff/kragap.toml
op --corner fast_hot --at temp=27 --samples 0`` kept, with VB written as well:
with a75f5a2's amplifier it moved from -0.074 mV at -40 C to -0.200 mV at
125 C at fast_hot, and from -0.043 to -0.153 mV at tt. It enters VREF with a
gain of 8.1, and the box TC of the same sweeps was 22.2 ppm/C at fast_hot
and 12.6 ppm/C at tt.

*Cause:* M8 copies M7 at X's drain voltage, not at D1's. M9, 20u by 1u, ran
at a tenth of M7's current density and on a shorter gate, so its gate-source
voltage fell faster with temperature than M7's: X sat 0.26 V above D1 at
-40 C and 0.45 V at 125 C (fast_hot), and M8's output conductance turned the
rise into input offset. With M9 a copy of M7 at twice its current (16u by 8u)
the drift fell to 0.008 mV at every corner.

*Fix:* M9 of 20u by 4u. With the cascodes and the limiter of the notes below,
the offset moves by 0.027, 0.026 and 0.027 mV from -40 to 125 C at tt,
slow_cold and fast_hot (-0.013 to -0.040 mV at tt). A longer gate brings X
closer to D1 but slows the output stage (margins from ``signoff sim
signoff/kragap.toml loop --corner tt``, the last three with the cascodes at
2u and eight units in MLIM):

==========================  ==============  ====================
M9                          offset drift    core loop margin, tt
==========================  ==============  ====================
20u by 1u (a75f5a2)         0.11 to 0.13    79 deg
20u by 4u                   0.026 to 0.027  64.5 deg
20u by 6u                   0.016           57.7 deg
16u by 8u                   0.008           46.1 deg
8u by 8u                    0.041 to 0.044  34.9 deg
==========================  ==============  ====================

The 8u by 8u device also raised the supply step to 7.8 mV at tt. A
low-voltage cascode on the PMOS mirror was tried as well: X sits only
0.67 V below VDD at fast_hot and 125 C, so M8's cascode was left with
0.09 V across it, and the offset still moved by 0.08 mV there.

Box TC at tt and fast_hot owed a share to the amplifier's offset
----------------------------------------------------------------
*Seen:* with the offset drift cut to 0.008 mV (M9 16u by 8u), the sweeps of
the note above gave box TCs of 8.5, 15.8 and 16.7 ppm/C at tt, slow_cold and
fast_hot, against 7.6, 17.2 and 15.4 ppm/C with the landed NMOS-stage
amplifier in the same deck (both with the junction gmin of 1e-11 S that the
fixture then had).

*Cause:* the landed amplifier's offset rose by 0.038 mV from -40 to 125 C.
Through the core's gain of 8.1 that tilts VREF by 0.31 mV over the range,
about a fifth of one unit of R2 (0.05 of R2/R1, near 8.7 ppm/C). The tilt
helps tt and fast_hot and costs slow_cold, so no drift of one sign restores
all three corners at once: added to the drift-free sweeps, a linear drift
restores tt from +0.034 mV, fast_hot from +0.036 mV, and spoils slow_cold
above +0.037 mV.

*Fix:* none in the amplifier. A fold 0.1% out of balance (M3 20.02u wide) gave
a drift of +0.043 mV and box TCs of 7.8, 17.4 and 15.6 ppm/C; it was not kept,
because it trims R2/R1 through a systematic offset that the pair's own
mismatch (0.23 mV sigma) swamps in every die. A finer step of R2/R1 belongs to
the core or to the single-point trim. The present amplifier gives box TCs of 9.51,
14.72 and 17.90 ppm/C (``signoff sim signoff/kragap.toml temp --corner CORNER
--samples 0``), against 7.44, 17.51 and 15.23 ppm/C with the landed one at
the same junction gmin.

Stepped operating point at 125 C moved by 5 to 7 uV
---------------------------------------------------
*Seen:* with the folded cascode, every bench at fast_hot that solves at
125 C was refused, for example ``signoff sim signoff/kragap.toml psrr
--corner fast_hot --samples 0``: "the operating point was reached by
stepping, and Newton's method started from it moved v(vtemp) by 5.43e-06 V".
a75f5a2's amplifier moved VTEMP by 5.15 uV in the same hold deck, and the
landed NMOS-stage amplifier by 1.5 nV. With the cascodes at 1u instead of
2u the benches at fast_hot held, but the temperature bench's 125 C point at
slow_cold did not (6.88 uV, ``signoff sim signoff/kragap.toml temp --corner
slow_cold --samples 0``).

*Cause, as far as found:* at 125 C Newton's method does not converge on the
npn13G2 even from the solution (an operating point solved again from the
stepped one stepped again), so a stepped point lies wherever the stepping
stopped. With the landed amplifier dynamic gmin stepping completes and its
point holds. With the folded cascode and a limiter of eight bias units,
dynamic and true gmin stepping failed and source stepping completed, and its
point lay 6.6 to 6.9 uV from the held one in VTEMP in every variant tried at
slow_cold: cascodes of 0.5u to 3u, the fold sinks' diode halved, M9 of 3u,
MC1 doubled. Every node moved together (VREF -2.7 uV, PG -12 uV), while
VB - VA moved by 0.07 uV. Cascodes of 1u let true gmin stepping complete at
fast_hot only, and a 1 kOhm resistor in place of MLIM changed nothing there.

*Fix:* MLIM of four bias units (16u by 2u), with the cascodes at 1u. Dynamic
gmin stepping then completes at both corners, and the hold moves VTEMP by
1.3 nV at slow_cold (the temperature bench's 125 C point) and 2.2 nV at
fast_hot (the psrr deck). The hold deck was later replaced by a DC
continuation (the note "Stepped points at 125 C are open by microvolts"),
from which the point that counts is taken.

VREF overshoot after a cold brown-out
-------------------------------------
*Seen:* ``signoff sim signoff/kragap.toml brownout --corner tt --at
temp=-40`` gave an overshoot of 16.3% on the present amplifier, and the same
at fast_hot with ``--at temp=-40`` 18.5%, against 14.5% and 16.6% with the
fold sinks on NB (a75f5a2). Biasing the sinks from their own leg did not
lower either.

*Cause:* a hand copy of the tt deck with VREFI, PG, NB and the kick node
saved (amplifier with M9 of 20u by 4u, sinks on their own leg, cascodes of 2u
and eight units in MLIM, 15.5% in the bench): the supply returns at 7.02 us,
the kick pulls PG from 2.88 to 1.84 V between 7.1 and 7.4 us and is off at
7.40 us, when NB has risen to 0.92 V. VREF peaks at 1.19 V at 7.43 us while
VREFI is at 0.66 V and rising, and VREFI settles from below without passing
1.04 V. The peak is the VREF follower's output running ahead of its input;
VTEMP does the same (0.635 V against 0.390 V).

*Fix:* none in the error amplifier or the start-up's release. The rows
brownout_overshoot_cold and the VTEMP overshoot rows stay with the followers.

Temperature sweep stopped at 110 C missed VREF's lowest point
-------------------------------------------------------------
*Seen:* with the sweep stopped at 110 C and closed by the point solved alone
at 125 C (to keep it out of the region where Newton's method fails on the
kit's npn13G2), the box TC at tt read 9.44 ppm/C against 9.53 from the whole
sweep (``signoff sim signoff/kragap.toml temp --samples 0`` at the three
corners, on the circuits of d20a33f), and VTEMP's deviation at fast_hot 0.195%
against 0.167%.

*Cause:* VREF's lowest point at tt lies at 122 C, where it turns up again
with the junctions' leakage, so the gap from 111 to 124 C held an extreme of
the box.

*Fix:* the sweep runs on to 125 C. The solver attempts instead take the
larger shunt second, which took 9 of the 11 sweeps at slow_cold that fell
back near 125 C, and a junction gmin of 1e-11 S last, which took the one
that every other setting left (seed 37).

Reservoir mode's load step slowed by the isolation resistor
-----------------------------------------------------------
*Seen:* ``signoff sim datasheet/datasheet.toml load_step --corner tt --at
cref=10n,100n`` on f55e17f: a 10 uA load step on VREF with a 10 nF reservoir
dips VREF by 4.89 mV and takes 164 us to return within 1 mV; with 100 nF it
dips by 3.4 mV 90 us after the step and is still 1.3 mV low when the load is
released 200 us later, so the post refuses the record as never recovered.
With the earlier lag compensation, a converter's run at tt had seen dips of
0.21 to 0.30 mV that returned to 1/e in 11 to 13 us.

*Cause:* in the reservoir mode the output stage drives the pin through
520 ohm (RISO), and the loop that removes RISO's drop closes through 4 MOhm
and 20 pF, so the load current's drop across RISO decays with a time
constant of tens to hundreds of microseconds.

*Fix:* none yet. The mode is stable with and without its reservoir; a faster
correction of RISO's drop (a smaller RF·CF with the margins kept, or a
smaller RISO with the missing-reservoir margin kept) is open, and the
datasheet states the load step as it is.

VREF with no capacitor oscillates at 3.6 V and -40 C, with or without a resistor
--------------------------------------------------------------------------------
*Seen:* the follower deck of ``signoff sim signoff/kragap.toml buf --corner
slow_cold --at rload=1T --at cload=0`` at 02c7906, its run.sp copied and run
with VDD at 3.6 V and the loop gain read where the phase crosses -180
degrees: +1.39 dB at 29.8 MHz, while the phase margin at the first crossing
read 80.9 degrees. A second copy integrating with trap at 0.5 ns printed a
swing of 138.8 mV from 10 to 12 us after the deck's 10 mV step; the deck's
own gear at 5 ns printed 0.0000003 mV. With 5 pF and no resistor the same
copies gave -17.3 dB at 11.4 MHz, 78.4 degrees and no swing. The same two
readings at tt, at ss with worst-case passives (2.7 V and -40 C, 3.6 V and
125 C) and at ff with best-case passives (2.7 V and 125 C, 3.6 V and 125 C,
3.6 V and -40 C), each with no resistor and 0, 2, 5 and 50 pF and with
20 kOhm alone, found one more oscillating case: ff at 3.6 V and -40 C with
nothing on the pin, +1.28 dB at 31.0 MHz and a 139.4 mV swing. With nothing
on the pin the other corners kept only 1.2 to 6.1 dB of gain margin (1.2 dB
at tt and at ss, 2.7 V and -40 C). Every case with a load kept 9.0 dB or
more with 20 kOhm alone, 11.6 dB or more with 2 pF, 16.6 dB or more with
5 pF and 13.7 dB or more with 50 pF, and printed no swing. With 50 pF and no
resistor the phase margin was 50.3 degrees at ff, 2.7 V and 125 C, the
lowest of the set.

That grid tried no resistor and 20 kOhm alone, nothing between, so the words
it led to ("20 kOhm or more with 0 to 50 pF") went unchecked at their high
end. The follower deck of ``signoff sim signoff/kragap.toml buf --corner
slow_cold --at rload=1Meg --at cload=0`` at d73d817, copied in the same way
at 3.6 V and -40 C (ss with worst-case passives, then ff with best-case
passives), gave with 1 MOhm alone +0.65 and +0.97 dB at 30.1 and 31.4 MHz
and swings of 122.9 and 128.4 mV; with 300 kOhm alone -0.52 and -0.24 dB,
the step's ringing still 0.0013 and 0.059 mV from 10 to 12 us; with
100 kOhm alone -2.8 and -2.4 dB; with 1 MOhm and 1 pF -7.6 and -7.4 dB;
with 1 MOhm and 5 pF -17.5 and -16.8 dB; with 20 kOhm alone -9.1 and
-9.0 dB. Only the two 1 MOhm cases with no capacitor swung.

*Cause:* with no capacitor on VREF, the follower's loop gain peaks near
30 MHz just where its phase passes -180 degrees. 20 kOhm loads that peak
down; a resistor of hundreds of kOhm hardly does, so it sits where no
resistor sits. The follower bench reads only the phase margin at the first
0 dB crossing, its gear integration at 5 ns damps a 30 MHz swing away, and it
runs tt, slow_cold and fast_hot only, so none of its rows saw it.

*Fix:* the circuit is unchanged; the datasheet and README now require 5 pF or
more on VREF, with or without a resistor, the specification's own load
capacitance. No bench reads the gain margin or a later crossing.

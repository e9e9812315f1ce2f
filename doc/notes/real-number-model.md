# Real-number model

`dootick_model` (model/dootick_model.sv) replaces the analog blocks with their edge equations and keeps the
logic as it is, so the same `dootick_logic` calibrates and recombines. It runs in Icarus. Times are taken from
the Start pin edge, and the model assumes 5 ns frames with clk 4.8 ns after Start.

## Equations

For a frame with Start at the pin and a Stop x later, the sampling edge is sd = x + offset after s0, and
every tap is a fixed time after s0.

- code[k] is 1 when tap k rose more than the code flops' setup before sd and had not fallen again
  (k = 1 to 8). A flop that holds 1 from the frame before needs only the shorter hold margin.
- over is 1 when tap 9 rose that long before sd, or when the Stop pin rises after the Start pin has fallen.
- hit toggles on every sd edge.
- The boundary n is the number of taps before sd. Tap n + 2 is selected, or tap 2 or tap 4 when the logic
  forces the selection, and the interval is that tap's time less sd. An overrange sample sets no pulse
  unless the selection is forced.
- In calibration (cal_en) sd comes from C_REP and MUX_CAL at its own offset, and the Stop pin is ignored.
- The selector turns the interval into a res width: the transfer table's width at that interval, plus the
  shift of the selected tap's path (or of the forced tap's path in calibration).
- At every clk edge the ring phase advances by the transfer table's value at that res width, or by
  30 fL Ts when no pulse was set, and at 30 fH per ns while rst_n is low (res held high).
- Transition j of a cycle moves stage j mod 15. The stage delays at IH place the 30 thresholds within the
  cycle, and ph_x is the stages whose transition count changed between the last two clk edges.
- The jitter term is held at zero until the .noise estimate exists.

## Parameters

The parameters come in a plain file, written by dootick/model.py from block benches at the corner and
mismatch sample of the bench that uses the model.

| entry | meaning | from |
|---|---|---|
| `tap k` | rise of tap k after s0, ns (k = 1 to 10) | front-end run of the trimmed top (`static`), trim run (`mismatch`) |
| `stop_offset` | sd - s0 for equal Start and Stop pin times, ns | front-end run (`static`), 0 (`mismatch`) |
| `cal_offset` | sd - s0 in calibration, ns | front-end run (`static`), tap 1 (`mismatch`) |
| `code_setup` | how long before sd a tap must rise for its code flop to read 1, ns | front-end run (`static`), 0 (`mismatch`) |
| `code_hold` | the same for a code flop that already holds 1, ns | front-end run (`static`), code_setup (`mismatch`) |
| `f_low` | ring at IL, GHz | ring core run |
| `stage s` | stage delay at IH, ns (s = 0 to 14) | ring core run |
| `transfer x w a` | res width w at the ring core and advance a (transitions per 5 ns frame, IL part included) at selector input interval x, ns | `transfer` bench, held intervals (`static`); w = x and a line through the seed's fH and fL (`mismatch`) |
| `path k` | res width of tap k's path in the top less the table's width at the same interval, ns (k = 2 to 10) | front-end run against the transfer table (`static`), 0 (`mismatch`) |
| `cal_path k` | the same for tap k forced in calibration, ns (k = 2, 4) | front-end run against the transfer table (`static`), 0 (`mismatch`) |

The model stops on a missing, repeated, unknown or garbled entry, on taps out of order, on a table whose
intervals or widths do not rise, and on an interval or width more than 20 ps outside the transfer table.
Within those 20 ps the end segment is extended.

The front-end run is one short transient of the whole top at the trimmed vtrim, with rst_n high so that the
ring idles. It has 43 frames: one with Stop at Start's pin time, 15 whose Stop follows tap 3's nominal time by
45 to -25 ps in 5 ps steps and 15 that step back up, one with sd near the middle of each of the nine cells,
and three in calibration (tap 2 forced, a frame dropped while force_sel rises, tap 4 forced). The code flops'
setup is the middle of the step at which code 3 turns to 1 as the margin rises, and the hold that of the
step at which it turns to 0 as the margin falls, so both are known to 2.5 ps. Each cell's frame gives the
res width of its tap's path (tap n + 2 for cell n) at an interval of about 1.5 Tc, and the calibration
frames give the widths of the forced taps at their own intervals. The ring core run ramps the supply with
res high, reads the 15 stage delays from the node crossings between 16 and 24 ns, drops res and reads the
IL transition rate between 30 and 66 ns. The phase sampler is its load.

The transfer bench runs twice. The first run covers 0.5 to 3.2 Tc in eleven steps, each interval held for
four frames and the first of them dropped. Its table and the front-end run give the res width that every
static interval and either forced tap produces, and the second run holds the bench's intervals that give
those same widths: four frames (one dropped) for the static intervals and twelve (six dropped) for the forced
taps. The model takes the rows of both runs. A held width locks the ring to the frame at whole and half
advances, in the converter as on the bench, so the table is exact only where it was measured, and the second
run puts rows exactly where `static` evaluates the model. A lock can take six frames to pull in, and the
forced-tap check allows only 0.13 count, hence the longer holds there.

## Agreement with the transistors

The `static` bench converts the nine intervals in the model with the G and N2 of its own forced-tap
transistor runs loaded, so model_err_lsb compares the analog blocks alone. The model's own calibration with
16 samples at each tap is checked against those transistor runs (design review R3). A sum of first-order
shaped counts telescopes to the phase after its last sample less the phase before its first, so it lies
within one count of its mean times the sample count. Two 16-sample sums then differ by less than two counts,
which allows 2/16 = 0.125 count in N2 and 0.125 count per cell in 1/G, plus one step of N2's format.

## Mismatch

The `mismatch` bench runs, for its seed, the trim by bisection and the ring core run on transistors, one
ngspice process at a time, and then the model's 256-sample calibration and the nine intervals. The transfer's
shape is nominal: a straight line through the seed's fH (from its stage delays) and fL with the selector's
nominal width offset. Its curvature is judged on transistors by the `transfer` bench. The Stop path offsets
move every code alike and do not enter the best-fit INL, and with a straight transfer the code flops' setup
only trades one cell of coarse code for one cell of residue, so all three are left at nominal values (0, tap
1 and 0).

## Agreement on the switched core

The last whole sign-off run gave model_err_lsb of 0.094 to 0.436 LSB and cal_check_ratio of 1.21 to 2.91, both
worst at ss, while the transistors met static_inl at every corner. We reran the static bench at ss outside
signoff (commit 1c2622a, nine interval runs of their own, schematic), and the model of that commit against its
captures reproduces the sign-off figures: 0.436 LSB and 2.91. The static bench at tt with the intervals run
three to a transient (commit e18245d, schematic) gives 0.125 LSB and 1.21 with the same model.

### Causes

The converter's res pulses are shorter than the transfer bench's, and by an amount that depends on the
selected tap. The bench drives the selector's sd and t2 pins from 60 ps source edges, and only tap 2's path
runs. In the converter each tap's delayed edge reaches the pulse former through its own nand3 input, and the
line and the Stop buffers give other edges. Widths at ss, static bench (converter, xdut.res, every kept
sample alike to 0.1 ps) against the first held transfer run (bench, at the same interval):

| sample | tap | interval (ns) | converter (ns) | bench (ns) | difference (ps) | nand3 input |
|---|---|---|---|---|---|---|
| interval 0 | 2 | 0.2645 | 0.4137 | 0.4541 | -40.4 | A |
| interval 3 | 5 | 0.3314 | 0.4816 | 0.5231 | -41.5 | A |
| interval 7 | 8 | 0.2211 | 0.3623 | 0.4087 | -46.4 | A |
| forced tap 2 | 2 | 0.1694 | 0.3087 | 0.3533 | -44.6 | A |
| interval 1 | 3 | 0.2868 | 0.4527 | 0.4773 | -24.6 | B |
| interval 5 | 6 | 0.1761 | 0.3328 | 0.3607 | -27.9 | B |
| interval 8 | 9 | 0.2435 | 0.4017 | 0.4321 | -30.4 | B |
| interval 2 | 4 | 0.3092 | 0.4887 | 0.5004 | -11.7 | C |
| interval 6 | 7 | 0.1985 | 0.3721 | 0.3847 | -12.6 | C |
| forced tap 4 | 4 | 0.5696 | 0.7511 | 0.7625 | -11.4 | C |

At ss the ring gains about 15 transitions per ns, so 40 ps is 0.6 transition, and the forced-tap 2 and 4
paths differ by 33 ps, which tilts 1/G by 0.25 count per cell. The shifts are smaller at the other corners:
-21 to +1 ps at tt (forced taps 2 and 4: -17 and +1 ps) and -11 to +8 ps at ff (-7 and +8 ps). The front-end run now measures every path's
width in the top, and the model adds each path's shift to the bench's width. Its widths lie within 2 ps of
the converter's at every sample above.

Held widths lock the ring to the frame. At ss the forced-tap transistor run counts 4 in all 18 tap-2 samples
and 10 in all 18 tap-4 samples, at tt 6 and 14, and intervals 1 and 5 at ss count 6 and 4 in every sample.
The same forced run at ss with reltol 1e-4 in place of the default gives the same counts, so the lock is not
the solver's. The old transfer bench took one or two samples at each interval in a shuffled order, each after
a different width, and they scattered by up to 0.6 transition (0.4 ns at ss: 7.82 and 8.48). With each
interval held, the bench's advances converge on the converter's: at ss 3.94, 3.99, 4.00, 4.00 at tap 2's width
and 9.97, 10.00, 10.00, 10.00 at tap 4's. Between two held rows 40 ps apart the table cannot follow the steps,
so the second transfer run measures the held advance at the widths that `static` uses.

The code flops' setup was known to 10 ps. At ss, interval 4 (0.8 ns) puts sd 46.47 ps after tap 4. The
front-end run now brackets the setup between 41.52 ps (code 3 missed) and 46.48 ps (caught), while the
converter missed tap 4 at 46.47 ps, so interval 4 at ss sits within 0.01 ps of the flops' decision. The
Stop path's offset itself moves by 0.36 ps from frame to frame in the front-end run (0.1 ps rms), so no
front-end figure can place a Stop that close to the decision on the right side of it. A miss
there selects tap 5 with a res of 0.289 ns (3.25 counts), a catch selects tap 6 with about 0.518 ns (6.86
counts on the bench), and one cell is worth 3.6 counts there against the calibrated 3.0. The transistors' own
code at interval 4 would move by 0.2 LSB with the decision.

### Attempts

The model was rerun alone (Icarus) against the kept captures and the transistor G and N2 of each static run
above. Its block benches (front-end run, ring core run, transfer runs) ran on the working tree at the same
corner, outside signoff, on the same circuits as the static runs. Figures are model against schematic.

| model and block benches | ss model_err_lsb | ss cal_check_ratio | tt model_err_lsb | tt cal_check_ratio |
|---|---|---|---|---|
| model and block benches of commit 1c2622a | 0.436 | 2.91 | 0.125 | 1.21 |
| path widths from the front end, the old single-sample table | 0.229 | 3.39 | | |
| the same with the held table over the span | 0.208 | 4.85 | 0.031 | 0.97 |
| the same with held rows at the static and forced-tap widths, four frames | 0.208 | 0.0001 | 0.031 | 1.45 |
| the same with the forced-tap widths held for twelve frames | 0.208 | 0.0001 | 0.031 | 0.00 |

At ss the forced-tap widths had already settled within four frames (4.00 and 10.00), and twelve give the same.
The last model against the transistors' codes:

| interval | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| ss, transistors | 0.437 | 1.332 | 2.166 | 3.249 | 4.249 | 5.000 | 5.708 | 6.729 | 7.500 |
| ss, model | 0.374 | 1.311 | 2.166 | 3.291 | 4.042 | 4.979 | 5.730 | 6.730 | 7.521 |
| tt, transistors | 0.500 | 1.406 | 2.219 | 3.219 | 4.063 | 4.953 | 5.766 | 6.766 | 7.578 |
| tt, model | 0.484 | 1.406 | 2.250 | 3.219 | 4.063 | 4.969 | 5.766 | 6.750 | 7.609 |

The static bench at ff (commit 69c796d with these model files, outside signoff, schematic) ran the whole
chain itself, block benches included, with four-frame holds at the forced-tap widths:

| figure | transistors | model |
|---|---|---|
| codes, intervals 0 to 8 | 0.468 1.361 2.213 3.173 4.053 4.867 5.761 6.734 7.574 | 0.481 1.388 2.227 3.159 4.052 4.867 5.773 6.733 7.600 |
| S2, S4 (16 samples) | 118, 268 | 117, 269 |
| G, N2 | 0.21333, 7.375 | 0.21053, 7.3125 |
| model_err_lsb, cal_check_ratio | | 0.027, 0.485 |

The model and block benches of commit 1c2622a, run at ff afterwards, give 0.080 LSB and 1.94 against the same
transistor figures. At tt and ff both rows now hold. At ss the forced-tap check holds (G 0.33333 and N2 4.000 on both sides), and eight of
the nine codes lie within 0.063 LSB, but interval 4 is 0.208 LSB off, because the model catches tap 4 and the
transistors missed it (see above). As a diagnosis only, a setup of 46.6 ps, just outside the front-end
bracket, makes the model miss it too, and interval 4 then lies 0.063 LSB off. We do not take that value,
because nothing but the transistor code says it. The row model_agreement cannot hold at ss with these nine
intervals until the model can tell a Stop 0.01 ps from the flops' decision, which no block bench resolves.

### On the gate-switched core

With the ring core's IH legs gate-switched (doc/notes/ring-power.md), the static bench ran end to end at each
corner with these model files and twelve-frame holds at the forced-tap widths (`python -m dootick.static
--corner CORNER`, schematic, outside signoff, scratch folders static_tt_e, static_ss_e and static_ff_e):

| corner | transistor INL | model_err_lsb | cal_check_ratio | G, N2 (transistors) | G, N2 (model, 16 samples) |
|---|---|---|---|---|---|
| tt | 0.056 LSB | 0.029 | 0.48 | 0.23529, 6.000 | 0.23880, 6.000 |
| ss | 0.107 LSB | 0.083 | 0.00 | 0.33333, 4.000 | 0.33333, 4.000 |
| ff | 0.057 LSB | 0.025 | 0.00 | 0.19753, 7.875 | 0.19753, 7.875 |

Both rows hold at every corner. At ss interval 4 no longer sits at the code flops' decision on this core: the
model gives 4.000 and the transistors 4.083.

### Run time

The block benches first ran in a row beside the converter runs. At ff on a loaded machine the front-end run took
795 s, the ring core run 72 s and the two transfer runs 714 s and 612 s, 36.5 minutes in all, while the four
converter runs on two workers took 30 minutes. The static bench took 37 minutes, so the model's benches set
its length. The static bench now gives them two workers, so the front-end run goes beside the ring core and
first transfer runs. At tt the bench then took 29 minutes with two other static benches sharing the machine
(static_tt_e).

## First runs at tt

These runs were made outside signoff, at tt, while the ring and selector were being redrawn, so two designs
appear. Neither figure below comes from a signoff run.

Model against the transistors, previous design (ring with separate res and resb, commit 903bf58, schematic).
The transistor side is that commit's `static` bench at tt (trim, the tap-2 and tap-4 runs and the nine
interval runs; three of the intervals ran as separate converter runs of the same deck). Its INL is
0.081 LSB, as in the last whole sign-off run. The model took its parameters from the front-end run, the ring
core run and the transfer bench on the same circuits, and converted with the transistors' G and N2 loaded.

| interval | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| transistors, code | 0.379 | 1.206 | 2.102 | 2.965 | 3.947 | 4.742 | 5.656 | 6.656 | 7.448 |
| model, code | 0.535 | 1.396 | 2.292 | 3.068 | 3.999 | 4.930 | 5.827 | 6.725 | 7.622 |

- model_err_lsb is 0.191, over the 0.1 LSB of the specification's row.
- The forced-tap check fails: the transistors give G 0.2759 and N2 4.75 (S2 76, S4 192), the model's
  16-sample calibration 0.3048 and 4.625 (S2 74, S4 179), so 1/G differs by 0.34 count per cell against a
  resolution of 0.129.
- The cause is the ring's phase pulling (design review R4). The transistor counts sit on integers: 7 in all
  17 samples at interval 0 and 12 in all 18 tap-4 samples, where the transfer bench reads a continuous
  6.48 and 11.2. A table of mean advances cannot reproduce a count that locks, so the agreement has to be
  measured again on the current ring, which is meant to carry its phase over.

Model alone, current design (ring with its own drivers and one res input), from the same three block benches:

| figure | value |
|---|---|
| fH from the 15 stage delays / fL | 629 / 11.1 MHz |
| Stop path offset / C_REP offset / code flops' setup | 29.2 / 215.2 / 40 ps |
| G, N2 (256 samples at each tap) | 0.2615, 6.340 |
| INL of the nine intervals | 0.124 LSB |

The code flops' setup of 40 ps makes the normal residues run from Tc - 40 ps, 0.16 ns, which is 20 ps below
the transfer bench's lowest interval (0.9 Tc). Interval 4 (0.8 ns, 12 ps after tap 4) reads tap 4 as low and
gets a residue of 0.170 ns there. The model extends the table's first segment, the steepest of the table
(6.17 to 7.03 transitions over 20 ps), and that one code gives the whole 0.124 LSB: the other eight lie
within 0.04 LSB of the line, and with the setup set to 0 or 20 ps the INL is 0.023 LSB. The transfer
bench's range should start near 0.75 Tc before this INL is taken as the converter's. fL of 11.1 MHz was over
the 10 MHz budget; the ring core run gave 8.2 MHz on the next version of the ring, 30 minutes later.

Mismatch bench, current design, tt, seeds 1 to 3 outside signoff (mismatch switched on in the kit's header):

| seed | tc (ps) | tap error (ps rms) | fH / fL (MHz) | inl_lsb | bench (s) |
|---|---|---|---|---|---|
| 1 | 199.88 | 1.86 | 640.0 / 11.28 | 0.009 | 79 |
| 2 | 199.95 | 3.12 | 624.7 / 10.38 | 0.022 | 78 |
| 3 | 199.92 | 2.87 | 633.5 / 9.00 | 0.024 | 91 |

Each seed takes one trim run (about 30 s) and one ring core run (about 50 s) on one core, plus about 12 s
for the kit's .lib call in each, which signoff's header avoids. The seed reaches the devices: the tap times
and ring frequencies differ from seed to seed. None of these runs is the 20-seed signoff row.

# Real-number model

`dootick_model` (model/dootick_model.sv) replaces the analog blocks with their edge equations and keeps the
logic as it is, so the same `dootick_logic` calibrates and recombines. It runs in Icarus. Times are taken from
the Start pin edge, and the model assumes 5 ns frames with clk 4.8 ns after Start.

## Equations

For a frame with Start at the pin and a Stop x later, the sampling edge is sd = x + offset after s0, and
every tap is a fixed time after s0.

- code[k] is 1 when tap k rose more than the code flops' setup before sd and had not fallen again
  (k = 1 to 8).
- over is 1 when tap 9 rose that long before sd, or when the Stop pin rises after the Start pin has fallen.
- hit toggles on every sd edge.
- The boundary n is the number of taps before sd. Tap n + 2 is selected, or tap 2 or tap 4 when the logic
  forces the selection, and the interval is that tap's time less sd. An overrange sample sets no pulse
  unless the selection is forced.
- In calibration (cal_en) sd comes from C_REP and MUX_CAL at its own offset, and the Stop pin is ignored.
- At every clk edge the ring phase advances by the transfer table's value at the interval, or by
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
| `f_low` | ring at IL, GHz | ring core run |
| `stage s` | stage delay at IH, ns (s = 0 to 14) | ring core run |
| `transfer x a` | advance a (transitions per 5 ns frame, IL part included) at selector input interval x, ns | `transfer` bench (`static`), a line through the seed's fH and fL (`mismatch`) |

The model stops on a missing, repeated, unknown or garbled entry, on taps out of order, and on an interval
more than 20 ps outside the transfer table. Within those 20 ps the end segment is extended, because the
tap-2 calibration interval can sit a few ps under the table's first point (0.177 ns against 0.18 ns at tt,
where C_REP's path is 23 ps longer than s0 to tap 1).

The front-end run is one short transient of the whole top at the trimmed vtrim, with rst_n high so that the
ring idles: one frame with Stop at Start's pin time, nine frames whose sd follows tap 3 by -20 to 140 ps in
20 ps steps, and one frame with cal_en high. The code flops' setup is the middle of the step at which code 3
turns to 1, so it is known to 10 ps. The ring core run ramps
the supply with res high, reads the 15 stage delays from the node crossings between 16 and 24 ns, drops res
and reads the IL transition rate between 30 and 66 ns. The phase sampler is its load.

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

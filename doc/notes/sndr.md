# SNDR in the model

The `sndr` bench converts a sine on the interval in the real-number model, with parameters from block
benches at its corner. The transfer bench's deck runs once with a per-sample schedule from the start, and
beside it the bench trims the line, runs the model's block benches (`model.model_parameters`, its held run
at the forced taps alone) and the .noise benches, never more than three ngspice processes at a time. The model then calibrates its own G and N2 (256 samples at each forced
tap, the logic's own FSM) and converts the sine with them loaded. Every figure below is from the model.

## Stimulus and measurement

| setting | value |
|---|---|
| sample rate | 200 MS/s (5 ns frames) |
| input | -1 dBFS sine on the Stop interval, 0.8 ns mean, 0.713 ns amplitude (0.087 to 1.513 ns) |
| record | 4,096 samples after 64 lead frames |
| input frequency | 0.92773 MHz, 19 cycles in the record |
| band | 5 MHz, bins 3 to 102 |

The input frequency puts an odd number of cycles in the record that shares no factor with its length, so the
record is coherent and every sample lands on its own phase. `measure.sine_spectrum` takes a Hann window,
gives the signal its bin and one each side, leaves out DC and its window lobe (bins 0 to 2), and counts every
other bin in band as noise and distortion, harmonics included wherever they fold. It refuses a record
whose fundamental carries less than half of its power, which a ramp, a garbled record or a misaligned
capture does not pass. SNR, THD (harmonics 2 to 20, folded) and SFDR are printed beside SNDR for diagnosis.

The stimulus runs a further LATENCY + 16 frames past the record, so that the record's last outputs leave
the logic's pipeline before the model bench stops.

## Which transfer table

The model's held table comes from intervals held for several frames. A held width locks the ring to the
frame at whole and half advances, so the table shows flat steps there (4.00, 5.00, 6.00 and 10.00
transitions at ss). A sine never holds its interval. At 0.93 MHz the interval moves by up to 21 ps a sample,
and the residue that the ring sees jumps by a cell at every tap crossing, so successive samples rarely
share a width, while a lock takes up to six frames to pull in. We therefore convert the sine with a table
from the transfer bench's per-sample record: the bench's own shuffled schedule, extended down to 0.5 Tc
because the shortest path's res is 40 ps under the bench's at ss, with the mean advance at each interval.
The res width of each row is taken from the held table at the same interval, since both runs measure the
same selector, so the model's path shifts still apply.

The calibration holds tap 2 and tap 4 for 256 samples each, which is what the held table was measured for,
so the model calibrates on the held table and converts on the per-sample one. Note that the per-sample
rows are means of one or two samples, so they carry the bench's per-sample scatter (0.2 to 0.5 transition,
part of it numerical, see the ring transfer note) as a fixed shape. Near the sine's peaks the interval moves
slowly and the converter may lock in part, which neither table models. The run below also converted the
sine on a held table over the span (sndr_held_table_db). The bench's held run now holds the forced taps
alone, which is all that the calibration reads, so it no longer prints that figure
(doc/notes/converter-run-time.md). `make linearity` still holds the span.

## Jitter from .noise

ngspice has no periodic noise analysis, so the jitter is an estimate from .noise at operating points. For
every switching node of a block we

- hold the node at mid-supply with a servo that sets the block's input through 1 Gohm and 1 F, so that
  the loop acts at DC only and the .noise and .ac runs see the block open;
- run .noise at that node and at the node before it (1 MHz to 1 THz, no KLU, which breaks .noise), and .ac
  for the gain between them, and take the node's own noise as the whole less the carried part;
- gather that noise over the node's transition, weighting the spectrum by |1 - exp(-j 2 pi f T)|^2 with T
  the time the node would take to cross the supply at its slew;
- divide by the slew at mid-supply, read from a transient of the same block behind a real driver.

For a node that integrates a noise current on its capacitance this gives S T / (2 C^2) over the slew
squared, the usual estimate, and it is insensitive to the slow corner that a held high-gain node has. The
blocks and their loads are those of the converter:

| block | nodes | load | edge |
|---|---|---|---|
| ring stage at IH | its output | next stage, 1 fF wire, 2 fF route, a sampler flop | rise and fall, rms |
| line cell at vtrim | mid, out | next cell, code flop, the D chain's first buffer, 5 fF | rising tap |
| D chain | the four nodes of each clkdlybuf4s50 | the tap's nand2 and nand3 | rising |
| Stop path | conditioner (2), MUX_CAL's nand2 (2), the buffer and sd | 12 flop clocks and the window's one-shot on sd | rising Stop |

Results at ss (1.62 V, -40 C), from the `signoff sim` run below:

| figure | value | budget |
|---|---|---|
| ring, one transition at IH | 24.5 fs | |
| line cell | 80.1 fs | |
| D chain | 351 fs, 242 fs of it at each clkdlybuf4s50's slow inner node (3.2 V/ns) | |
| Stop path | 223 fs, 214 fs of it at sd | |
| ring, input-referred per sample (middle advance) | 0.058 ps | 0.5 ps |
| line, D and paths per sample (Stop near tap 4) | 0.61 ps | 1 ps |

The model draws new Gaussian jitter every frame from its seed (`+jitter_seed`, 1 in the bench). The Stop
path and the Start path (taken as equal, since they share their conditioner, mux and buffer) move sd, each
line cell moves its own tap and every later one, and the two D chains move the selected interval only.
The ring's advance gets the per-transition figure times the square root of the sample's transitions. We
leave out:

- the noise of the IL bias lines, which the ring stage bench holds from ideal sources at the ring's own
  operating point (the IL legs carry about 1 % of the IH current);
- the IL part of a frame at its own figure, which the model counts at the IH figure per transition;
- noise slower than one transition (flicker, bias lines), which moves whole samples alike;
- the gates of the tap selection and pulse former after the D chains.

Taken together the jitter costs under 1 dB: the bench's run gives 38.29 dB with it and 38.28 dB without,
and the straight transfer below 60.97 and 62.03 dB.

## 300 MS/s

At 300 MS/s one sample does not fit in 3.33 ns at ss on transistors, because the latest residue ends near
3.4 ns (design review DR11). The model assumes the same order of events in a 3.33 ns frame, every residue
ended and the ring back at IL before clk. The frame length enters a frame with a residue only through the IL
part of the advance, so the bench runs 300 MS/s on the model bench's 5 ns frames with every table advance
cut by 30 fL x 1.67 ns (0.26 transition at ss), calibration included, and measures 7.5 MHz at 300 MS/s. The
sample sequence is then that of 200 MS/s at the same oversampling ratio, so sndr_300_db follows sndr_db.

## Results

`signoff sim signoff/dootick.toml sndr --corner ss` on the schematic block benches (run folder
build/signoff/dootick.sim.sndr), 25 minutes of wall time and 28 CPU-minutes with other benches sharing the
machine:

| figure | ss |
|---|---|
| vtrim, Tc | 1.1055 V, 200.11 ps |
| G, N2 (model's own calibration) | 0.33139 cells per count, 3.9648 |
| sndr_db | **38.29 dB** (row: 48 dB) |
| SNR, THD, SFDR | 55.57 dB, -38.38 dB, 41.94 dB |
| sndr_held_table_db | 38.51 dB |
| sndr_300_db | **38.26 dB** (stretch: 52 dB) |

The front-end run took 7.4 minutes, the held transfer run 11.4 minutes, the per-sample transfer run 5.2
minutes and the four .noise blocks 1.5 minutes beside it. The model's part takes about one minute.

## What limits the figure

The distortion sets SNDR. We reran the model alone on the parameters of that run, changing one thing at a
time (`python -m dootick.sndr --parameters` with edited parameter files):

| model | SNDR | SNR | THD |
|---|---|---|---|
| as the bench runs it | 38.29 dB | 55.57 dB | -38.38 dB |
| held table for both calibration and conversion | 38.51 dB | 57.98 dB | -38.56 dB |
| per-sample table for both | 39.03 dB | 57.61 dB | -39.09 dB |
| the tap paths' res shifts all set to their mean, per-sample table | 39.84 dB | 57.35 dB | -39.92 dB |
| the same on the held table | 56.39 dB | 60.48 dB | -58.54 dB |
| straight transfer through fH and fL, measured path shifts | 38.33 dB | 60.06 dB | -38.36 dB |
| straight transfer, path shifts at their mean | 60.97 dB | 62.17 dB | -67.14 dB |
| the same without jitter | 62.03 dB | 63.49 dB | -67.46 dB |

- The selector's res width depends on the nand3 input that the selected tap's nand2 drives: at ss the
  path shifts are -41, -25 and -12 ps for inputs A, B and C, repeating every three taps (-41.3 to -17.9 ps
  over taps 2 to 10). The error is unshaped and follows the coarse code, so on its own it holds the model
  at 38.3 dB, against the plan's 0.8 ps rms for the tap error.
- With equal paths, the per-sample table still limits the model to 39.8 dB. Its rows scatter by up to
  0.5 transition (0.3998 ns gives 7.81 after 7.87 at 0.3598 ns), and each row is one or two samples.
- The held table with equal paths reaches 56.4 dB, so most of what the per-sample table adds is its
  scatter rather than the held table's locks.
- Quantization and jitter alone give 61 to 62 dB at ss.

Both rows need the selector's paths matched (the pulse former's clear through one input position, or the
three groups' delays equalised) and a ring transfer whose per-sample scatter is well under 0.1 transition,
which is what the transfer rows hold on transistors.

## Path shifts with a tri-state merge

A selector whose taps reach the clear through one tri-state inverter each (doc/notes/selection-against-
delayed-stop.md, not in the product yet) gives tap paths within 3.6 ps at ss on the model's front-end run,
against 34.5 ps for the nand3 tree. The model on the parameters of the ss run above, with only the path
shifts replaced by that pattern (`python -m dootick.sndr --parameters`), gives 38.97 dB on the per-sample
table and 53.27 dB on the held table, against 38.29 and 38.5 dB. The per-sample table's scatter then holds
the figure.

## Linearity and long spectrum

`make linearity CORNER=ss` converts every 5 ps from 0 to 1.595 ns in the model, each interval held for 4
frames and averaged over the next 64, on the held table, after the model's own calibration. `make spectrum
CORNER=ss` converts one coherent record of 65,536 samples (0.99792 MHz, 327 cycles) as the bench does.
Both take the block benches at the corner, or the parameter files of an earlier run through PARAMETERS. We
ran their commands (`python -m dootick.sndr --linearity` and `--spectrum`) with held.par and sample.par of
the `signoff sim` run above, so they were not run through make:

| figure | ss |
|---|---|
| INL over 320 points, best fit | 0.178 LSB at 1.395 ns, 0.067 LSB rms |
| best-fit slope | 0.99997 codes per cell |
| DNL, worst 5 ps step against the best-fit step of 0.025 LSB | -7.12 |
| long record SNDR, SNR, THD, SFDR | 38.30 dB, 55.90 dB, -38.38 dB, 42.00 dB |

The averaged code falls by 0.09 to 0.15 LSB in one step at the tap crossings 0.2, 0.4, 0.8, 1.0 and
1.4 ns, where the selection moves to a tap on another nand3 input. These falls set the DNL figure and are
the same path shifts that limit the SNDR. Between the crossings the steps follow the held table, whose
locks show as steps of zero (at 0.185, 0.785 and 1.595 ns). The long record confirms the 4,096-sample
figure within 0.01 dB.

# Dootick datasheet

Dootick converts the interval between a Start and a Stop edge into a digital word with a coarse flash line and a
fine switched ring. The coarse line has ten current-starved cells of Tc = 200 ps, trimmed by vtrim. The code
sampled on Stop selects tap n + 2, so the residue from Stop to that tap lies between Tc and 2Tc whichever way a
code flop decides. While the residue is high the ring runs at IH, otherwise at IL. The ring's phase carries
over from sample to sample, so its quantization error is first-order shaped, and the logic recombines the
coarse code n and the ring count c as

    dout = (n + 2) - 1 - G (c - N2)   cells,

with G in cells per count and N2 the count of a residue of exactly Tc. Both come from the forced-tap
calibration: Stop is replaced by a replica of cell 1, and the selection is forced to tap 2 (residue Tc) and then
tap 4 (residue 3Tc), so G = 2 / (c4 - c2).

The ring count c is the ring's phase advance in transitions, 30 to a ring cycle. The logic reads it from where
the arc of stages that changed between two samples lies against the previous wavefront, so it is unambiguous
up to 29 transitions once the wavefront is known. An arc is read as more than 15 transitions only where such
an advance can occur: in normal operation when N2 + 1/G reaches 14 counts, and in the calibration's tap-4
samples. With the converter's coefficients (N2 + 1/G of about 7 at ss to 13 at ff) every arc in normal
operation is read as its number of changed stages, whatever the ring's wavefront when reset is released.

## Pins

| pin | direction | description |
|---|---|---|
| start | in | Start edge, 200 MHz, high 2.0 to 2.5 ns (2.5 ns nominal) |
| stop | in | Stop edge, 0 to 1.6 ns after Start; only its rising edge is used, and it stays low 0.5 ns or more between Stops |
| clk | in | 200 MHz sample clock, rising 5.5 ns after Start, which is 0.5 ns after the next Start |
| rst_n | in | low holds the ring at IH (start-up) |
| vtrim | in | delay-line trim voltage, about 1.0 V at tt |
| ibias | in | 40 uA into the pin, reference of the ring's IL and cascode bias |
| cal_en, force_en, force_sel | in | calibration controls from the logic |
| code[8:1], over | out | thermometer code and overrange flag, valid from Stop + 1.6 ns to the next Stop + 0.6 ns; over is also set by a Stop while Start is low |
| hit | out | toggles on every Stop while Start is high; a frame without a Stop leaves it as it was |
| ph_x[14:0] | out | xor of two successive ring samples; the changed stages form the arc of the ring's advance |
| vdd, vss | supply | 1.62 to 1.98 V |

The logic, `dootick_logic`, takes code, over, hit and ph_x and gives dout (4.8 fixed point, cells) and valid 15
clk cycles later. valid is low for an overrange sample and for a frame in which hit did not toggle. G (Q0.16) and N2 (4.8) can be loaded as pins or set by its calibration.

## Timing of one sample

All times are from the Start pin edge.

| event | time |
|---|---|
| Stop | 0 to 1.6 ns (1.8 ns and later is overrange) |
| code valid | Stop + 0.6 ns (ff) to 1.6 ns (ss) |
| residue | from Stop + D to tap n + 2 + D, D being two clkdlybuf4s50 |
| Start falling | 2.0 to 2.5 ns after its rise; the Stop window closes a copy of D later |
| latest residue end | 5.37 ns (ss, interval 1.511 ns) |
| clk rising | 5.5 ns |
| next code change | 5.6 ns or later (ff, next Stop at 0 ns) |

clk must rise after the latest residue has ended and the IH switches have turned off, and before the next
change of the code flops' outputs less the logic's clock insertion delay and hold time. The figures above
are on the kit cells' extracted layouts (static bench and the front-end deck), on which the window is 0.1 ns
wide at each end: clk comes 0.13 ns after the latest residue at ss, and a Stop at the start of the range
changes the code 0.1 ns after clk at ff.

A Start high for 3.0 ns fails at ss: the Stop window never clears, and no residue forms after the first
frame.

## Measured

The rows of the specification, at every corner, are in the README's results table. The notes below add what
the rows do not show. Each figure names its run, and all are schematic unless marked extracted or model.

- Calibration: the whole-converter transistor runs load G and N2 from the logic's own 256-sample
  calibration in the model at the same corner. At ss that gave G 0.3257 and N2 3.996, against 0.3333 and 4.00
  from the 16-sample forced-tap transistor run beside it (static bench, model and schematic, sign-off run of
  commit 3a0fab5). The calibration takes 627 cycles of the 1024 with the pipelined logic. Against the ideal G,
  the least-squares G over the range, it misses by 0.064 % at tt, 5.99 % at ss and 1.05 % at ff (calibration
  bench, model, same run), because the ring transfer over the converting residues is steeper than the chord
  through taps 2 and 4 (doc/notes/calibration.md).
- SNDR at ss is 38.4 dB in 5 MHz at 200 MS/s and 38.6 dB in 7.5 MHz at 300 MS/s, and at tt 43.6 and 43.8 dB
  (sndr bench, model from schematic block benches, same run; `doc/sndr_spectrum.png`). The jitter estimated
  from .noise is 0.06 ps per sample from the ring and 0.61 ps from the line, D chains and Stop path, and costs
  under 1 dB. The distortion comes from the selector's tap merge, whose nand3 input positions give the
  residues of neighbouring taps widths that differ by up to 29 ps at ss, and from the per-sample transfer
  table's scatter (doc/notes/sndr.md).
- The logic (`dootick_logic`) is pipelined to a latency of 15 clk cycles, and its arc decode is written as
  conditions on the arc's own runs (89,400 um2 after the flow's synthesis step, outside the sign-off run). Its
  bench around the model passes 64,302 checks with no failure (sign-off run of commit ce6796c). The stock
  OpenROAD flow on one thread reached a setup slack of -0.15 ns at the slow corner with the 5 % derate after
  the clock tree repair, and had 288 routing violations left when it was stopped in detailed routing after 56
  minutes. The last routed run, on eight threads and an earlier RTL, had a hold slack of 0.14 ns at the fast
  corner and one slew violation (doc/notes/logic-slow-corner-timing.md). It took code, over and hit with a
  minimum input delay of 0.5 ns, where the constraints now give 0.1 ns, and has not been repeated.
- The ring locks to the frame when an interval is held: at ss the forced tap-2 run counts exactly 4 in every
  sample and tap 4 exactly 10. The quantization error is then not carried over, so held intervals average
  to the locked count rather than to the true phase. The model follows this with transfer rows held at the
  widths it evaluates (doc/notes/real-number-model.md). The transfer rows, which read every sample's advance
  as a continuous phase, stay open: 3.6 % and 8.4 ps at tt, 9.0 % and 14.7 ps at ss, against 1 % and 1 ps
  (transfer bench, 10 ps step ceiling; doc/notes/ring-power.md).
- fH of the ring with the phase sampler is 456 to 836 MHz over the corners and both supply ends (ring bench).
  Extracted, the ring core alone gives 418.5 MHz at ss and 1.62 V (`signoff/ring.toml`), and with the phase
  sampler 380 MHz, under the 400 MHz row (doc/notes/ring-layout.md). The converter benches simulate the ring's
  schematic. With the drawn core in place of its schematic the whole converter fails the static INL row at
  every corner and its calibration fails at ff, because the core's switch drivers are much slower than the
  schematic's wire estimates allow and short residues barely move the ring.
- Power at tt is 1.955 mW, analog top from vdd, without dootick_logic and the ibias reference, with the kit
  cells from their extracted layouts and the ring core as its schematic (static bench, whole sign-off run of commit 2ade68a), over the
  1.5 mW of the specification. At ss and ff the same bench gives 1.461 and 2.608 mW. The kit's flops draw
  0.60 mW of it and the delay chains 0.31 mW, and the ring core with its drivers 0.41 mW
  (doc/notes/power-kit-layouts.md).
- Code jumps: a jump of three cells up or down converts at ss (`make dynamic CORNER=ss PIECES=jumps`, all 16
  samples valid, largest error 0.41 LSB). A jump of six cells or more from the bottom of the range loses its
  residue at ss. A selector with a tri-state tap merge and a blank converts every jump on the short front-end
  bench at three corners, but has not run in the whole converter (doc/notes/selection-against-delayed-stop.md).
- Late and missing Stops: a Stop at 4.4 ns sets over, and a frame without a Stop holds valid low; the
  in-range samples after each convert (dynamic bench, piece late, at tt in every sign-off run).
- Crossing corners: the trim, the front end and the ring deck work at ss -40 C 1.62 V, ff 85 C 1.62 V, ff -40
  C 1.98 V and the two passive crossings, and the ring exceeds 400 MHz at all five. At ff, -40 C and 1.98 V fL
  is 11.1 MHz against the 10 MHz budget, with the largest advance at 21.5 of 26 transitions. The transfer
  bench misses its two rows at every crossing, as at the locked corners (doc/notes/crossing-corners.md).
- Plots: `doc/static_inl.png` (nine static codes and their INL), `doc/ring_transfer.png` (the ring transfer at
  three corners), `doc/ring_supply.png` (fH against supply) and `doc/sndr_spectrum.png` (the sndr bench at ss)
  come from the sign-off run of commit ce6796c (`make plots`), and `doc/ring_layout.png` is the drawn ring
  core.

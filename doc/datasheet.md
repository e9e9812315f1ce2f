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
up to 29 transitions.

## Pins

| pin | direction | description |
|---|---|---|
| start | in | Start edge, 200 MHz, high 2.0 to 3.0 ns (2.5 ns nominal) |
| stop | in | Stop edge, 0 to 1.6 ns after Start; only its rising edge is used, and it stays low 0.5 ns or more between Stops |
| clk | in | 200 MHz sample clock, rising 4.8 ns after Start |
| rst_n | in | low holds the ring at IH (start-up) |
| vtrim | in | delay-line trim voltage, about 1.0 V at tt |
| ibias | in | 40 uA into the pin, reference of the ring's IL and cascode bias |
| cal_en, force_en, force_sel | in | calibration controls from the logic |
| code[8:1], over | out | thermometer code and overrange flag, valid from Stop + 0.7 ns to the next Stop; over is also set by a Stop while Start is low |
| hit | out | toggles on every Stop while Start is high; a frame without a Stop leaves it as it was |
| ph_x[14:0] | out | xor of two successive ring samples; the changed stages form the arc of the ring's advance |
| vdd, vss | supply | 1.62 to 1.98 V |

The logic, `dootick_logic`, takes code, over, hit and ph_x and gives dout (4.8 fixed point, cells) and valid 15
clk cycles later. valid is low for an overrange sample and for a frame in which hit did not toggle. G (Q0.16) and N2 (4.8) can be loaded as pins or set by its calibration.

## Timing of one sample

All times are from the Start pin edge.

| event | time |
|---|---|
| Stop | 0 to 1.6 ns (1.6 to 1.75 ns still converts, 1.8 ns and later is overrange) |
| code valid | Stop + 0.3 to 0.7 ns |
| residue | from Stop + D to tap n + 2 + D, D = 0.8 ns (tt) to 1.3 ns (ss) |
| Start falling | 2.0 to 3.0 ns after its rise; the Stop window closes a copy of D later |
| clk rising | 4.8 ns, inside the window below |
| next code change | 5.4 ns or later |

The clk window opens 0.1 ns after the latest residue ends, which gives the IH switches time to turn off, and
closes at the next change of the code flops' outputs less the logic's setup. For the latest Stop that
converts (1.75 ns, tap 10) the short front-end bench (`make start-width-short`, schematic) gives:

| corner | latest residue end | next output change | clk at 4.8 ns: after the residue | before the next change |
|---|---|---|---|---|
| tt | 3.515 ns | 5.569 ns | 1.185 ns | 0.769 ns |
| ss | 4.461 ns | 5.903 ns | 0.239 ns | 1.103 ns |
| ff | 3.178 ns | 5.454 ns | 1.522 ns | 0.654 ns |

The logic's own setup time is not in these margins. The residue does not depend on Start's width: over 2.0,
2.5 and 3.0 ns the top interval (1.511 ns) gives the same code at tt, ss and ff, and residues within 1.5 ps
(`make start-width CORNER=...`, whole converter, schematic; doc/notes/start-width-window-clear.md).

## Measured

The rows of the specification, at every corner, are in the README's results table. The notes below add what
the rows do not show. Each figure names its run, and all are schematic unless marked extracted or model.

- Calibration (static bench of the sign-off run, 16 samples at each forced tap): G is 0.2353, 0.3333 and
  0.1975 cells per count and N2 6.00, 4.00 and 7.875 counts at tt, ss and ff. The ring thus gains 4.25, 3.0
  and 5.06 counts per cell. The largest ring advance in any record is 15, 10 and 18 transitions, under the
  26 that the arc decode allows with margin.
- The ring locks to the frame when an interval is held: at ss the forced tap-2 run counts exactly 4 in every
  sample and tap 4 exactly 10. The quantization error is then not carried over, so held intervals average
  to the locked count rather than to the true phase. The model follows this with transfer rows held at the
  widths it evaluates (doc/notes/real-number-model.md). The transfer rows, which read every sample's advance
  as a continuous phase, stay open: 3.6 % and 8.4 ps at tt, 9.0 % and 14.7 ps at ss, against 1 % and 1 ps
  (transfer bench, 10 ps step ceiling; doc/notes/ring-power.md).
- fH of the ring with the phase sampler is 456 to 836 MHz over the corners and both supply ends (ring bench).
  Extracted, the ring core alone gives 418.5 MHz at ss and 1.62 V (`signoff/ring.toml`), and with the phase
  sampler 380 MHz, under the 400 MHz row (doc/notes/ring-layout.md). The converter benches simulate the
  ring's schematic.
- Power at tt is 1.443 mW (static bench). At ss and ff the same bench gives 1.036 and 1.977 mW. The ring core
  with its drivers draws 0.418 mW of it at tt (transfer bench, doc/notes/ring-power.md).
- Code jumps: a jump of three cells up or down converts at ss (`make dynamic CORNER=ss PIECES=jumps`, all 16
  samples valid, largest error 0.41 LSB). A jump of six cells or more from the bottom of the range loses its
  residue at ss (doc/notes/selection-against-delayed-stop.md).
- Late and missing Stops: a Stop at 4.4 ns sets over, and a frame without a Stop holds valid low; the
  in-range samples after each convert (dynamic bench, piece late, at tt in every sign-off run).
- Crossing corners: the trim and the front end pass at ss -40 C 1.62 V, ff 85 C 1.62 V, ff -40 C 1.98 V and
  the two passive crossings (doc/notes/crossing-corners.md). At ff, -40 C and 1.98 V fL is 11.1 MHz against
  the 10 MHz budget. The transfer bench has not run at the crossings.
- Not yet measured: SNDR and jitter (.noise), the 1024-cycle calibration, and the logic through the stock
  flow.

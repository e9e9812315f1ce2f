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

The logic, `dootick_logic`, takes code, over, hit and ph_x and gives dout (4.8 fixed point, cells) and valid two
clk cycles later. valid is low for an overrange sample and for a frame in which hit did not toggle. G (Q0.16) and N2 (4.8) can be loaded as pins or set by its calibration.

## Timing of one sample

All times are from the Start pin. The latest residue ends 4.49 ns after Start at ss (interval 8 of the static
bench, schematic, `signoff sim signoff/dootick.toml static --corner ss`), clk rises at 4.8 ns, and the next
code change comes at 5.4 ns or later.

| event | time |
|---|---|
| Stop | 0 to 1.6 ns (1.6 to 1.8 ns still converts, 1.8 ns and later is overrange) |
| code valid | Stop + 0.3 to 0.7 ns |
| residue | from Stop + D to tap n + 2 + D, D = 0.8 ns (tt) to 1.3 ns (ss) |
| clk rising | 4.8 ns |
| Start falling | 2.5 to 3.0 ns; clears the Stop window |

## Measured

The figures are in the README's results table, all from the schematic in one `signoff run` (`bash .ci/run` on a
fresh clone of commit 62ff450). Beyond them:

- In the same run (static bench, schematic) the forced-tap runs at tt give mean ring counts of 4.75 at tap 2
  and 12.0 at tap 4, so the ring gain is 3.6 counts per cell (G = 0.276) against 3.4 from 30 (fH - fL) Tc. At
  ff the counts are 5.375 and 13.875 (G = 0.239), and the largest sample count is 14, one below the fold of
  the popcount at 15. At ss they are 1.31 and 8.63 (G = 0.271).
- The residue pulse gets shorter than the plain edge difference when it is near Tc: 11 ps over a cell at tt
  and 61 ps at ss in the selector bench (doc/notes/residue-pulse-former.md). This bends the count against
  the residue between tap 2 and tap 4, which calibration takes as a straight line. At ss the larger effect
  is that resb does not switch at all for residues under about 0.19 ns, so those barely move the ring
  (doc/notes/ring-short-residue-ss.md).
- fH spans 416 to 664 MHz over corners and both supply ends with a fixed 40 uA ibias, a spread of 1.60
  against the 1.45 budgeted (doc/notes/ring-fh-spread.md).
- Start width (DR2), `make start-width CORNER=ss`, schematic: with Start high
  for 2.5 and 3.0 ns the top interval (1.511 ns) gives the same code and mean ring count (4.4375); at 2.0 ns
  its residue is lost and the count falls to 0.8125, about one LSB low. This is open
  (doc/notes/start-width-window-clear.md). tt and ff were not run.
- No mismatch, jitter (.noise) or crossing-corner runs have been made yet.

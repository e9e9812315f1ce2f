# Dootick

Dootick is a two-step, first-order noise-shaping time-to-digital converter on SKY130 (sky130A, 1.8 V devices
and sky130_fd_sc_hd cells) for time-of-flight ranging and PET timing. A trimmed line of 200 ps current-starved
cells, sampled on Stop, gives the coarse code. The code selects tap n + 2, and the residue pulse from Stop to
that tap switches a 15-stage ring oscillator from IL to IH. The ring's phase carries over from sample to
sample, so its quantization error is first-order shaped. The logic retimes and recombines the two parts and
calibrates the recombination gain G at power-up. The target is 48 dB SNDR in a 5 MHz band at 200 MS/s over a
1.6 ns range, from 1.62 to 1.98 V and -40 to 85 C.

```
start -[COND]-[MUX tied]-[BUF]- s0 -> C1 -> C2 ... C8 -> C9 -> C10 -> dummy
          |                           t1    t2     t8    t9    t10
          +-[C_REP]-+                 |     |      |     |
stop --[COND]-------[MUX_CAL]-[BUF]- sd -clk-> code[8:1], over
                                      |
sd -[window latch]-[D]-+   taps t2..t10 -[D]-+-> tap n+2 selected by the code boundary
                       +---------------------+-> res = window AND NOT selected tap (off while rst_n is low)
ibias -> cascoded IL mirrors, res -> IH switches -> RING (15 stages, IH while res) -> p[14:0]
clk -> PHASE SAMPLER (two flop ranks, xor2) -> ph_x[14:0]
code, over, ph_x -> dootick_logic (retime, align, count, recombine, calibrate) -> dout, valid
```

Every analog block is a hand-written SPICE subcircuit under `circuit/`, sized from the gm/ID and delay tables
in `dootick/tables/` (rebuilt by `make tables`). The logic is `rtl/dootick_logic.sv`.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads). Nothing is
drawn or extracted yet, and the real-number model is not built, so every model row is open. The figures come
from one whole `signoff run signoff/dootick.toml`, made by `bash .ci/run` on a fresh clone of commit 62ff450
with an empty HOME; it ended `SIGNOFF OPEN`, with every miss on `signoff/pending`. The bench that printed each
figure is named beside it.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| ring frequency at IH, 1.62 / 1.98 V | >= 400 MHz | 476 / 642 | 416 / 611 | 526 / 664 | `ring` |
| ring frequency at IL, corner supply | (budget <= 10 MHz) | 7.2 | 5.3 | 6.1 | `ring` |
| ring start-up from the supply ramp | <= 20 ns | 10.7 | 13.5 | 8.8 | `ring` |
| trimmed cell delay (vtrim) | 200 ps | 199.99 (1.004 V) | 200.11 (1.106 V) | 199.82 (0.956 V) | `static` |
| tap position error, nominal | (budget <= 0.8 ps rms) | 0.001 | 0.002 | 0.005 | `static` |
| calibrated G (N2), forced-tap runs | | 0.2759 (4.75) | 0.2712 (1.31) | 0.2388 (5.50) | `static` |
| static INL, nine intervals | <= 0.25 LSB | 0.081 | **0.300** (missed) | 0.053 | `static` |
| gain error, nine intervals | <= 2 % | 0.34 | 0.53 | 0.16 | `static` |
| clk after the latest residue | >= 0.1 ns (project row) | 1.33 | 0.31 | 1.70 | `static` |
| stepping error, every sample | <= 1.0 LSB | 0.29 (44 samples, slope 1.014) | | | `dynamic` |
| power | <= 1.5 mW | **1.70** (missed) | (1.16) | (2.32) | `static` |
| logic outputs unknown after reset | 0 | 0 (pytest; signoff refuses the bench) | | | `tests/test_logic.py` |

The two misses are on `signoff/pending` with their causes: at ss the res/resb drivers swallow residues under
about 0.19 ns, so the ring count bends against the residue (doc/notes/ring-short-residue-ss.md), and the ring
drivers and switch gates take too much power. Both planted faults were caught in the same run.
`doc/static_inl.png` (made by `make plots` from that run's static logs) shows the nine codes and their INL at
each corner. `doc/datasheet.md` has the pins, the timing of one sample and the design notes behind these
figures.

## Running it

Run the converter at the typical corner: this sets up the Python environment, rebuilds the tables and the
logic, then trims the line, calibrates G and N2 from the two forced-tap runs through the logic, and converts
the nine held intervals, printing their codes, INL, gain error and power (four ngspice runs at a time; with
three it took 26 minutes on this machine):

```
make converter
```

Run the tests:

```
make test
```

`make converter CORNER=ss` runs another corner. `make dynamic` runs the stepping bench. The whole check is
`bash .ci/run`, which builds everything, runs the tests and `signoff run signoff/dootick.toml`, and prints
the pending list.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45, Icarus Verilog
and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## Run time

One whole-converter transient (114 ns: a 3 ns supply ramp, 20 ns of reset, samples before 25 ns discarded, 16
kept) holds 1.3 GB and takes 6 to 10 minutes of one core. It starts from all nodes at zero with KLU, because
the converter's operating point does not converge and ngspice's fallback took minutes
(doc/notes/converter-run-time.md). The static bench makes 11 runs a corner with four workers, and the dynamic
bench 5 with three. In the run above, the spec group took 2,006 s, the static bench 32 minutes at each corner
and the dynamic bench 25, and the whole `.ci/run` (set-up, tables, tests, sign-off with faults) 39 minutes on
8 cores, over the 30 minutes that CI aims at. `make start-width CORNER=ss` (the Start width runs) takes about
6 minutes on 3 cores.

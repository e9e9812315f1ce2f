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
ibias -> cascoded IH/IL mirrors -> RING (15 stages, IH while res) -> p[14:0]
clk -> PHASE SAMPLER (two flop ranks, xor2) -> ph_x[14:0]
code, over, ph_x -> dootick_logic (retime, align, count, recombine, calibrate) -> dout, valid
```

Every analog block is a hand-written SPICE subcircuit under `circuit/`, sized from the gm/ID and delay tables
in `dootick/tables/` (rebuilt by `make tables`). The logic is `rtl/dootick_logic.sv`.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads). Nothing is
drawn or extracted yet, and the real-number model is not built, so every model row is open. All figures come
from one `signoff run signoff/dootick.toml` on this machine, made by `bash .ci/run` on a fresh clone, with the
bench named beside each. That run stopped the static and dynamic benches at their first 40-minute time-out,
before the slow corner's converter runs had finished. "Not finished" marks a row that it could not judge.
The figures of those two benches are taken from the converter runs that had completed: the forced-tap runs and
intervals 0 and 1 at tt and ff, and the up-and-down piece of the dynamic bench at tt (16 samples stepping
0.5 LSB, slope 1.0013 against 1 LSB per 200 ps).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| ring frequency at IH, 1.62 / 1.98 V | >= 400 MHz | 476 / 642 | 416 / 611 | 526 / 664 | `ring` |
| ring frequency at IL, corner supply | (budget <= 10 MHz) | 7.2 | 5.3 | 6.1 | `ring` |
| ring start-up from the supply ramp | <= 20 ns | 10.7 | 13.5 | 8.8 | `ring` |
| trimmed cell delay (vtrim) | 200 ps | 199.99 (1.004 V) | 200.11 (1.106 V) | 199.82 (0.956 V) | `static` |
| tap position error, nominal | (budget <= 0.8 ps rms) | 0.001 | 0.002 | 0.005 | `static` |
| calibrated G (N2) | | 0.2759 (4.75) | not finished | 0.2353 (5.375) | `static` |
| static INL, nine intervals | <= 0.25 LSB | not finished | not finished | not finished | `static` |
| gain error, nine intervals | <= 2 % | not finished | not finished | not finished | `static` |
| stepping error, every sample | <= 1.0 LSB | 0.03 (one piece of three) | | | `dynamic` |
| power | <= 1.5 mW | 1.73 | | | `static`, intervals 0 and 1 |
| logic outputs unknown after reset | 0 | 0 | | | `logic` |

The open rows and parts are listed, each with its reason, in `signoff/pending`. `doc/datasheet.md` has the
pins, the timing of one sample and the design notes behind these figures.

## Running it

Run the converter at the typical corner: this sets up the Python environment, rebuilds the tables and the
logic, then trims the line, calibrates G and N2 from the two forced-tap runs through the logic, and converts
the nine held intervals, printing their codes, INL, gain error and power (about 45 minutes on 3 cores):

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

One whole-converter transient (111 ns: 20 ns of reset, samples before 25 ns discarded, 16 kept) holds 1.3 GB and takes about 12 core-minutes at tt and ff
and about 30 at ss (doc/notes/converter-run-time.md). The static bench makes 11 of them a corner and the
dynamic bench 5, so `signoff run` needs about 650 core-minutes. That is an estimate of about 90 minutes on
8 cores, over the 30 minutes that CI aims at; no whole run has finished yet to measure it. The ring bench takes
about 2 core-minutes a run, and the tests 3 seconds.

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

The figures below come from one whole `signoff run signoff/dootick.toml` and `signoff run signoff/ring.toml`,
made by `bash .ci/run` on a fresh clone of commit 5d857cd with an empty HOME. The bench that printed each
figure is named beside it, and the last column says what was simulated: the schematic (transistors with
junction areas and estimated wire loads), the same with the kit cells from their extracted layouts, the
extracted ring core (Magic's capacitance of the drawn core), or the real-number model fed by block benches at
the same corner. Rows that are not met stand in `signoff/pending` with their causes.

| row | limit | tt | ss | ff | bench | view |
|---|---|---|---|---|---|---|
| ring frequency at IH, 1.62 / 1.98 V | >= 400 MHz | 545 / 769 | 456 / 709 | 628 / 836 | `ring` | schematic |
| ring core alone at IH, 1.62 / 1.98 V | >= 400 MHz | 501 / 708 | 419 / 653 | 578 / 769 | `ring_core` (ring.toml) | extracted |
| ring frequency at IL, 1.62 / 1.98 V | (budget <= 10 MHz) | 6.3 / 9.2 | 5.2 / 9.5 | 6.7 / 8.1 | `ring` | schematic |
| ring start-up from the supply ramp, 1.62 V | <= 20 ns | 3.1 | 7.1 | 0.9 | `ring` | schematic |
| trimmed cell delay (vtrim) | 200 ps | 199.94 (1.011 V) | 200.07 (1.127 V) | 199.85 (0.962 V) | `static` | schematic, extracted kit cells |
| tap position error, nominal | (budget <= 0.8 ps rms) | 0.003 | 0.004 | 0.005 | `static` | schematic, extracted kit cells |
| G (N2) loaded, the model's 256-sample calibration | | 0.2441 (6.543) | 0.3416 (5.152) | 0.1967 (8.027) | `static` | model from block benches, extracted kit cells |
| G (N2), forced-tap transistor run | | 0.2462 (6.56) | 0.3404 (5.13) | 0.1951 (8.00) | `static` | schematic, extracted kit cells |
| static INL, nine intervals | <= 0.25 LSB | 0.088 | 0.161 | 0.065 | `static` | schematic, extracted kit cells |
| gain error, nine intervals | <= 2 % | 0.10 | 0.33 | 0.36 | `static` | schematic, extracted kit cells |
| stepping error, every sample | <= 1.0 LSB | 0.873 (54 samples, slope 1.018) | | | `dynamic` | schematic |
| power (analog top from vdd, without dootick_logic and the ibias reference) | <= 1.5 mW | **1.955** | (1.461) | (2.608) | `static` | schematic, extracted kit cells |
| INL over 20 mismatch seeds | <= 0.5 LSB | 0.048 (worst seed) | | | `mismatch` | model from schematic block benches |
| model against transistors, nine codes | <= 0.1 LSB | 0.030 | 0.065 | 0.037 | `static` | model against schematic, extracted kit cells |
| SNDR in 5 MHz, -1 dBFS, 200 MS/s | >= 48 dB (ss) | (42.43) | **38.09** | (no value, see below) | `sndr` | model from schematic block benches |
| SNDR in 7.5 MHz, 300 MS/s (stretch) | 52 dB | 42.46 | 38.14 | no value | `sndr` | model |
| calibrated G against the ideal, 1024 cycles | <= 1 % | **1.72** | **5.21** | **no value**, see below | `calibration` | model from schematic block benches |
| forced-tap check, over the 16-sample resolution | <= 1 (project row) | 0.24 | 0.48 | 0.48 | `static` | model against schematic, extracted kit cells |
| clk after the latest residue | >= 0.1 ns (project row) | 1.56 | 0.13 | 2.07 | `static` | schematic, extracted kit cells |
| largest ring advance, forced taps included | <= 27 (project row) | 16 | 12 | 19 | `static` | schematic, extracted kit cells |
| ring transfer, slope against chord | <= 1 % (project row) | **2.93** | **8.76** | 0.62 | `transfer` | schematic |
| ring transfer, rms residual | <= 1 ps (project row) | **5.45** | **15.27** | **6.16** | `transfer` | schematic |
| logic bench around the model | 0 failures | 0 of 64,302 checks | | | `logic` | Icarus |
| logic outputs unknown after reset | 0 | 0 | | | `logic` | Icarus |
| flow: setup slack, slow corner, 5 % derate | >= 0 ns | **-0.15** after clock tree repair, not routed | | | `flow/run.sh` (run r5), one thread, outside sign-off | OpenROAD |
| flow: hold slack, fast corner | >= 0 ns | 0.14 (earlier RTL, 0.5 ns minimum input delay on code, over and hit) | | | `flow/run.sh`, eight threads, outside sign-off | OpenROAD |
| flow: violations | 0 | **288** routing violations left after eight passes, stopped at 56 minutes | | | `flow/run.sh` (run r5), one thread | OpenROAD |

Figures in bold miss their row, and figures in parentheses are printed but not judged at that corner. The
SNDR row is held by distortion (THD -38.2 dB, SNR 55.4 dB at ss). A tap's residue width depends on the nand3
input that its path takes in the selector's tap merge (-41, -25 and -12 ps at ss), a fixed pattern that
repeats every three cells, and the per-sample transfer table that the model converts on carries the transfer
bench's sample-to-sample scatter as a fixed shape (doc/notes/sndr.md). A selector that merges the taps
through identical tri-state drivers brings the tap paths within 3.6 ps at ss and converts every code jump on
the short front-end bench, but it is not in the product yet (doc/notes/selection-against-delayed-stop.md).
cal_g misses at ss because the ring transfer over the converting residues is steeper than the chord
that the calibration measures through taps 2 and 4 (doc/notes/calibration.md), the same bend as the
transfer rows, which are pending with their attempts (doc/notes/ring-transfer.md, doc/notes/ring-power.md).
At tt it met the row with clk at 4.8 ns (0.064 %) and gives 1.72 % with clk at 5.5 ns, which has not been
analysed. At ff the calibration and SNDR benches give no value: their model takes its front-end figures from
a transistor run on the kit's plain netlists, in which a Stop at the start of the range changes code1 as clk
rises, so the run reads it at 1.2 V and stops (doc/notes/clk-after-residue.md).

The static bench holds 0.137 ns and 1.012 ns from reset at every corner, advances of 8 and 6.5 transitions a
sample at tt, 5.8 and 4.3 at ss and 10.4 and 8.3 at ff, and the logic bench holds advances of 5 to 11 from
every stage of the ring's wavefront at reset release (static and logic benches, run of commit ce6796c;
doc/notes/arc-decode-after-reset.md).

The static bench takes every kit cell from its extracted layout, and so gives the power that a chip would
draw: 1.955 mW at tt, over the power row, which stands in signoff/pending. The kit's flops draw 0.60 mW of
it and the tap delay chains 0.31 mW. On the extracted cells the residue path is slower at ss, so clk rises
5.5 ns after Start, 0.5 ns after the next Start, and a shorter D, which would save power and time, loses
residues after code jumps. Three changes of structure, each worth about 0.2 mW, were measured and not
taken. Matched delays of our own spread three times as much as the kit chains at tt, a ring on shared rails
runs on for 17 to 19 transitions after IH ends, and a ring that starves only the fall (1.768 mW at tt in the
static bench's converter runs) locks its carried phase at tt and cannot be read by the model
(doc/notes/power-kit-layouts.md). The other converter benches and `make converter` take the kit's plain
netlists.

The flow bench is not in the sign-off configuration. The logic is 89,400 um2 after the flow's synthesis step
(83,100 before the arc decode's long-reading limit, 123,000 before the decode was written as conditions on the
arc's own runs), and every check of the logic passes, but on one thread, as sign-off runs a bench, the stock
flow had not finished detailed routing after 56 minutes (doc/notes/logic-slow-corner-timing.md). The ring with
the phase sampler gives 380 MHz at ss and 1.62 V on the extracted core (`signoff sim` of the ring deck with
the ring's layout key, outside the sign-off run), under the row, so the converter benches still simulate the
ring's schematic (doc/notes/ring-layout.md). With the drawn core in place of its schematic the whole converter
fails the static INL row at every corner and its calibration fails at ff, because the core's switch drivers
are much slower than the schematic's wire estimates allow and short residues barely move the ring.

Both planted faults of the converter (ring_switch_width, dout_reset_missing) and the layout fault of the ring
core (gate_contact_spacing) were caught in the same run. `make plots` made `doc/static_inl.png` (the nine
codes and their INL at each corner), `doc/ring_transfer.png`, `doc/ring_supply.png` and
`doc/sndr_spectrum.png` from that run's logs, and `make layout-plot` made `doc/ring_layout.png` (the drawn
ring core). `doc/datasheet.md` has the pins, the timing of one sample and the notes behind these figures.

## Running it

Run the converter at the typical corner: this sets up the Python environment, rebuilds the tables, the logic
and the drawn ring core, then trims the line, runs the model's block benches beside the forced-tap run and
the nine held intervals (three to a transient), calibrates G and N2 in the model through the logic's own
calibration, and prints the codes, INL, gain error, power and the model's agreement. It takes the kit cells
from their plain netlists, so its figures differ from the sign-off run's, which takes their extracted layouts:

```
make converter
```

On a fresh clone of commit 5aa2454 with an empty HOME it took 13 minutes and 32 CPU-minutes on 8 cores (the
test suite ran beside it for its first two minutes), and printed the same figures as the sign-off run at tt,
which then took the plain netlists too.

Run the tests:

```
make test
```

`make converter CORNER=ss` runs another corner, and `make dynamic` the stepping bench. The whole check is
`bash .ci/run`, which builds everything, runs the tests and both sign-off configurations, and prints the
pending list.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45, Icarus Verilog,
Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## Run time

One whole-converter transient of 22 samples (a 3 ns supply ramp, 20 ns of reset, samples before 25 ns
discarded, 16 kept) holds 1.2 GB and takes 5 to 10 minutes of one core. It starts from all nodes at zero with
KLU, because the converter's operating point does not converge and ngspice's fallback took minutes
(doc/notes/converter-run-time.md). The static bench holds three intervals in each transient and runs two of
them at a time beside the model's block benches.

The whole `.ci/run` of commit 5d857cd took 81 minutes of wall time (converter spec group 4,426 s, CPU time not
measured). That of commit 2ade68a took 50 minutes, the static bench 43 to 44 minutes a corner with the kit
cells' extracted layouts and the front-end run's 15 more frames. The whole `.ci/run` of commit ce6796c took 58
minutes on 8 cores and 422 CPU-minutes (`/usr/bin/time` around it), with the converter's spec group at 3,153 s
and `signoff/ring.toml` beside it. That is over the CI's budget of 45 minutes and 360 core-minutes. The run of
commit 11557f1, with the same figures, took 36 minutes and 263 CPU-minutes (spec group 1,956 s) on the same
machine, within the budget. Both runs did the same simulations, so these times depend much on what else the
machine carries. The run of commit 3a0fab5 took 62 minutes and that of commit 8865453 86 minutes. signoff runs
eight bench jobs at once, and with each job's own workers up to 21 ngspice processes shared the 8 cores (load
19.5, 18.7 GB in use at the peak of the run of 3a0fab5), so the wall times below are two to three times what
the same runs take alone.

| bench | runs | wall time in the sign-off run | alone |
|---|---|---|---|
| `static`, each corner | trim, forced run and three converter runs on two workers, the model's block benches on a third | 48 to 50 minutes | 30 to 35 minutes and 74 to 85 CPU-minutes at ss (`signoff sim`, with other work on the machine) |
| `dynamic`, tt | trim, four converter runs on two workers, the model's block benches on a third | 18 minutes | |
| `sndr`, each corner | trim, per-sample transfer run, front-end run, ring core, width map, held run at the forced taps, .noise, model | 19 to 23 minutes | 10.3 minutes and 15.5 CPU-minutes at ss |
| `calibration`, each corner | trim, front-end run, ring core, width map, held run over the span, model | 33 to 34 minutes | 19.6 minutes and 21 CPU-minutes at ff |
| `transfer`, each corner | one run | 7 to 8 minutes | |
| `mismatch`, 20 seeds at tt | trim and ring core run a seed | 2 to 3 minutes a seed | |
| `ring`, `logic`, faults, `signoff/ring.toml` | | under 2 minutes each | |

The model's parts of these benches take about a minute each. The rest is ngspice: each of the ten model
parameter sets (three corners of static, sndr and calibration, and dynamic) runs a front-end run, a ring core
run, a width map and a held transfer run, and the held runs (8 s of CPU a frame) cost more than the
front-end runs since those dropped the phase sampler (doc/notes/converter-run-time.md). The flow is not in
the run: on one thread it needs more than 56 minutes. `make start-width CORNER=ss` (the Start width runs)
takes about 6 minutes on 3 cores.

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
made by `bash .ci/run` on a fresh clone of commit 50682be with an empty HOME. The bench that printed each
figure is named beside it, and the last column says what was simulated: the schematic (transistors with
junction areas and estimated wire loads), the extracted ring core (Magic's capacitance of the drawn core), or
the real-number model fed by block benches at the same corner. Rows that are not met stand in
`signoff/pending` with their causes.

| row | limit | tt | ss | ff | bench | view |
|---|---|---|---|---|---|---|
| ring frequency at IH, 1.62 / 1.98 V | >= 400 MHz | 545 / 769 | 456 / 709 | 628 / 836 | `ring` | schematic |
| ring core alone at IH, 1.62 / 1.98 V | >= 400 MHz | 501 / 708 | 419 / 653 | 578 / 769 | `ring_core` (ring.toml) | extracted |
| ring frequency at IL, 1.62 / 1.98 V | (budget <= 10 MHz) | 6.3 / 9.2 | 5.2 / 9.5 | 6.7 / 8.1 | `ring` | schematic |
| ring start-up from the supply ramp, 1.62 V | <= 20 ns | 1.9 | 7.3 | 0.7 | `ring` | schematic |
| trimmed cell delay (vtrim) | 200 ps | 199.99 (1.004 V) | 200.11 (1.106 V) | 199.82 (0.956 V) | `static` | schematic |
| tap position error, nominal | (budget <= 0.8 ps rms) | 0.001 | 0.002 | 0.005 | `static` | schematic |
| calibrated G (N2), forced-tap run | | 0.2353 (6.00) | 0.3333 (4.00) | 0.1975 (7.875) | `static` | schematic |
| static INL, nine intervals | <= 0.25 LSB | 0.056 | 0.107 | 0.057 | `static` | schematic |
| gain error, nine intervals | <= 2 % | 0.80 | 0.13 | 0.12 | `static` | schematic |
| stepping error, every sample | <= 1.0 LSB | 0.856 (54 samples, slope 1.025) | | | `dynamic` | schematic |
| power | <= 1.5 mW | 1.443 | (1.036) | (1.977) | `static` | schematic |
| INL over 20 mismatch seeds | <= 0.5 LSB | 0.046 (worst seed) | | | `mismatch` | model from schematic block benches |
| model against transistors, nine codes | <= 0.1 LSB | 0.029 | 0.083 | 0.025 | `static` | model against schematic |
| forced-tap check, over the 16-sample resolution | <= 1 (project row) | 0.48 | 0.00 | 0.00 | `static` | model against schematic |
| clk after the latest residue | >= 0.1 ns (project row) | 1.35 | 0.32 | 1.71 | `static` | schematic |
| largest ring advance, forced taps included | <= 27 (project row) | 15 | 10 | 18 | `static` | schematic |
| ring transfer, slope against chord | <= 1 % (project row) | **3.57** | **9.02** | 0.97 | `transfer` | schematic |
| ring transfer, rms residual | <= 1 ps (project row) | **8.41** | **14.68** | **6.53** | `transfer` | schematic |
| logic outputs unknown after reset | 0 | 0 | | | `logic` | Icarus |

The benches of the model's dynamics, the calibration and the logic were built after that run. Their figures
come from the runs named here, each at one corner unless the table shows more.

| row | limit | tt | ss | ff | run | view |
|---|---|---|---|---|---|---|
| SNDR in 5 MHz, -1 dBFS, 200 MS/s | >= 48 dB (ss) | | **38.29** | | `signoff sim ... sndr --corner ss` | model from schematic block benches |
| SNDR in 7.5 MHz, 300 MS/s (stretch) | 52 dB | | 38.26 | | same run | model |
| calibrated G against the ideal, 1024 cycles | <= 1 % | **1.70** | | | `signoff sim ... calibration --corner tt` | model from schematic block benches |
| the same, on the block-bench parameters of the 50682be run | <= 1 % | 0.95 | **8.17** | 0.59 | `python -m dootick.calibration --parameters` | model |
| logic bench around the model | 0 failures | 0 of 22,400 checks | | | `python -m dootick.logic_bench` | Icarus |
| static INL, G and N2 from the model's calibration | <= 0.25 LSB | | 0.106 | | `python -m dootick.static --corner ss` | schematic |
| model against transistors, same run | <= 0.1 LSB | | 0.078 | | same run | model against schematic |
| forced-tap check, same run | <= 1 | | 0.48 | | same run | model against schematic |
| stepping error, G and N2 from the model's calibration | <= 1.0 LSB | 0.861 (54 samples, slope 1.024) | | | `python -m dootick.dynamic --corner tt` | schematic |
| flow: setup slack, slow corner, 5 % derate | >= 0 ns | **-0.90** | | | `flow/run.sh`, eight threads, outside sign-off | OpenROAD |
| flow: hold slack, fast corner | >= 0 ns | 0.14 | | | same run | OpenROAD |
| flow: violations | 0 | **1** (slew) | | | same run | OpenROAD |

SNDR is held by distortion (THD -38.4 dB, SNR 55.6 dB): a tap's residue width depends on the nand3 input that
its path takes in the selector's tap merge (-41, -25 and -12 ps at ss), a fixed pattern that repeats every
three cells (doc/notes/sndr.md). The jitter estimated from .noise costs under 1 dB. cal_g misses at ss because
the ring transfer over the converting residues is 8 % steeper than the chord that the calibration measures
through taps 2 and 4 (doc/notes/calibration.md), the same bend as the transfer rows. The flow bench is not in
the sign-off configuration yet: under sign-off's one thread the flow had not finished detailed routing after
46 minutes (doc/notes/logic-slow-corner-timing.md).

Figures in bold miss their row. The transfer rows are pending with their attempts
(doc/notes/ring-transfer.md, doc/notes/ring-power.md). The ring with the phase sampler gives 380 MHz at ss and
1.62 V on the extracted core (`signoff sim` of the ring deck with the ring's layout key, outside the sign-off
run), under the row, so the converter benches still simulate the ring's schematic
(doc/notes/ring-layout.md). Power at ss and ff is printed but not judged.

Both planted faults of the converter (ring_switch_width, dout_reset_missing) and the layout fault of the ring
core (gate_contact_spacing) were caught in the same run. `doc/static_inl.png` (`make plots`, from that run's
static logs) shows the nine codes and their INL at each corner, and `doc/ring_layout.png` (`make layout-plot`)
the drawn ring core. `doc/datasheet.md` has the pins, the timing of one sample and the notes behind these
figures.

## Running it

Run the converter at the typical corner: this sets up the Python environment, rebuilds the tables, the logic
and the drawn ring core, then trims the line, runs the model's block benches beside the forced-tap run and
the nine held intervals (three to a transient), calibrates G and N2 in the model through the logic's own
calibration, and prints the codes, INL, gain error, power and the model's agreement:

```
make converter
```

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

| bench | runs | wall time in the sign-off run | simulated |
|---|---|---|---|
| `static`, each corner | trim, forced run and three converter runs on two workers, model block benches on two more | 51.5 to 53 minutes | about 175 minutes of ngspice wall time a corner |
| `dynamic`, tt | trim, forced run and four converter runs on three workers | 27 minutes | 75 minutes |
| `transfer`, each corner | one run | 15 to 16 minutes | 15 to 16 minutes |
| `mismatch`, 20 seeds at tt | trim and ring core run a seed | 3 to 4 minutes a seed | 64 minutes in all |
| `ring`, `logic`, faults, `signoff/ring.toml` | | under 2 minutes each | |

In that run the spec group took 3,231 s and the whole `.ci/run` 57 minutes on 8 cores (414 CPU-minutes), over
the 45-minute budget of the CI. The ngspice wall times above overstate the CPU they used, because up to 20
processes shared the 8 cores. Memory bounds the workers: a converter run and the model's front-end run hold
1.2 GB each, and with four converter workers a corner the kernel killed a run (doc/notes/converter-run-time.md).
The model's block benches (front-end run at a 5 ps step, two held transfer runs) took as long as the
converter runs. They are now a front-end run at 10 ps, a short width map and one held transfer run, and the
static bench at ss took 31 minutes with them (doc/notes/converter-run-time.md).

The sndr and calibration benches, which run at all three corners, each repeat the trim and the model's block
benches with the span held, about 28 CPU-minutes a corner for sndr at ss (`signoff sim`, 25 minutes) and
20 minutes for calibration at tt. With them the whole `.ci/run` grows past an hour: in the run of commit
8865453 the static converter runs took 1,380 to 1,820 s each, and the dynamic, transfer and logic benches had
not started 37 minutes into the spec group. That run's total is not recorded here. The flow alone needs more
than 46 minutes on one thread. `make start-width CORNER=ss` (the Start width runs) takes
about 6 minutes on 3 cores.

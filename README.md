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

Figures come from the schematic (transistors with junction areas and estimated wire loads) unless marked
otherwise. Nothing is drawn or extracted yet, and the real-number model is not built, so every model row is
open. The run that made each figure is named beside it.

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| ring frequency at IH | >= 400 MHz | RESULTS_RING | | | schematic, `signoff run`, bench `ring` |
| static INL, nine intervals | <= 0.25 LSB | RESULTS_INL | | | schematic, `signoff run`, bench `static` |
| gain error | <= 2 % | RESULTS_GAIN | | | schematic, `signoff run`, bench `static` |
| every sample within 1 LSB, stepping | <= 1.0 LSB | RESULTS_DYN | | | schematic, `signoff run`, bench `dynamic` |
| power | <= 1.5 mW | RESULTS_POWER | | | schematic, `signoff run`, bench `static` |
| ring start-up | <= 20 ns | RESULTS_START | | | schematic, `signoff run`, bench `ring` |

The open rows and parts are listed, each with its reason, in `signoff/pending`.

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

RESULTS_TIME

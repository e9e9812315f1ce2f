# Calibration of G in 1024 cycles

The logic calibrates its own recombination gain at power-up. On cal_start it raises cal_en and force_en, so
that MUX_CAL takes sd from C_REP one cell after s0 and the selector is forced to tap 2, then to tap 4. It drops
SETTLE samples after each switch, sums 256 ring advances at each tap (S2 and S4), and sets

    G = 2 N / (S4 - S2) cells per count,    N2 = S2 / N counts,    N = 256

When S4 - S2 lies outside 1.5 to 6 counts per cell (DIFF_MIN and DIFF_MAX of the logic), cal_fail is set and G
and N2 keep their old values.

## Cycle budget

Cycles are clk edges counted from the edge that samples cal_start, which is also the first edge after the
release of rst_n in the `calibration` bench, to the first edge at which cal_done reads high.

| state | edges |
|---|---|
| settle at tap 2 (SETTLE + 2) | 10 |
| sum at tap 2 | 256 |
| settle at tap 4 | 10 |
| sum at tap 4 | 256 |
| band check | 1 |
| divide, 26 quotient bits and the load | 27 |
| finish, cal_done | 1 |
| total | 561 |

The bench fails when cal_done has not risen within 1024 cycles, and prints the count as `cycles`. The logic
with its pipelined recombination took 596 cycles in the logic bench, still within the budget.

## Ideal G

With the model's equations a Stop x after Start gives sd = x + stop_offset, a boundary n (taps that rose
code_setup or more before sd), the selected tap n + 2, the interval t(n+2) - sd, the res width from the
transfer table plus that tap's path shift, and the advance a(x) from the table. The output is

    dout(x) = n(x) + 1 - G (a(x) - N2)

and it is exact when it follows x / Tc, with Tc the line's cell (the best-fit slope of the tap times). The
coarse part jumps by one cell at every tap, so G must make the fine part fall by exactly one cell over each
cell of x. A straight transfer of slope s (counts per ns) gives G = 1 / (s Tc) everywhere. The measured
transfer is bent, and no single G is exact over the whole range, so we take as ideal the G that minimizes the
rms of dout(x) - x / Tc for Stops spread evenly over 0 to 1.6 ns, with the offset free:

    G_ideal = cov(n + 1 - x / Tc, a) / var(a)

We use this G because it is the one that sets the sawtooth error at every cell, which is what the SNDR and the
G budget of the plan (1 %, a 0.33 ps squared sawtooth) are about. The G that the calibration aims at is the
chord through the forced taps, 2 / (a(tap 4) - a(tap 2)) at the calibration's own intervals and widths. The
two differ by the transfer's bend between Tc to 2Tc, where samples convert, and Tc to 3Tc, where the chord is
taken, which is what the transfer_chord row measures on transistors. The bench prints both, so the error of
the 1024-cycle calibration itself (g_chord_err_pct) is seen apart from the bend (g_err_pct).

## Results

Model, with the parameters that the block benches of the last whole sign-off run gave at each corner (the
gate-switched core, schematic, jitter terms zero) and the logic as committed at 787794f. Run with
`python -m dootick.calibration --corner CORNER --parameters FILE`, which skips the trim and the block benches:

| corner | G | G ideal | G chord | g_err_pct | g_chord_err_pct | N2 | S2 / S4 | cycles |
|---|---|---|---|---|---|---|---|---|
| tt | 0.23892 | 0.24121 | 0.23884 | 0.95 | 0.03 | 6.016 | 1540 / 3683 | 561 |
| ss | 0.33312 | 0.30795 | 0.33326 | 8.17 | 0.04 | 4.000 | 1024 / 2561 | 561 |
| ff | 0.19821 | 0.19938 | 0.19817 | 0.59 | 0.02 | 7.918 | 2027 / 4610 | 561 |

The row cal_g (1 %) holds at tt and ff and misses at ss. At every corner the 256-sample sums land within
0.05 % of the chord, so the calibration's own estimate is not the limit. At ss the table's slope over the
converting residues is 8 % steeper than the chord from Tc to 3Tc, as on transistors (transfer_chord 9.02 % at
ss), and the remaining error of the ideal G there is 0.068 cell rms. The row waits on the ring transfer.

The bench itself ran once at tt, trim and block benches included (`signoff sim signoff/dootick.toml
calibration --corner tt`, schematic block benches, model, 1191 s on two ngspice processes, with the pipelined
logic): vtrim 1.0037 V, S2 1536 and S4 3712, G 0.23529 against an ideal of 0.23935 and a chord of 0.23542,
g_err_pct 1.70 and g_chord_err_pct 0.05, 596 cycles. Its transfer table has only the span's rows and the
forced-tap rows, because a bench that compares no transistor codes does not hold the static intervals'
widths. The rows that the whole run added between 0.18 and 0.34 ns show the held advance stepping at whole
and half counts (6.00 at 0.167 ns, 6.52 at 0.184 ns, 8.06 at 0.248 and 0.260 ns), and the ideal G moves by
0.8 % between the two tables. The tt figure is therefore good to about 1 % until the transfer is smooth.

## Logic bench around the model

The `logic` bench runs the same logic in the model (model/dootick_check_tb.sv) with parameters built in code:
ideal taps, a straight transfer and stage delays spread by 2 to 10 %. A reference in Python checks every clk
edge: dout against n + 1 - G (count - N2) with the model's own code and ring transitions, to one output step,
valid against the frame's Stop (in range, overrange, late, missing, or forced in calibration), G and N2 against
the sums of the model's transitions over the samples the logic must take, cal_fail against the band, and no
unknown output after reset. Outputs are paired with their samples by logic.LATENCY. After new coefficients the
logic may hold valid low for 24 edges, and a valid output may still carry the old coefficients, but never a mix.

| case | what it drives |
|---|---|
| power-up calibration | 600 frames of Stops ignored by MUX_CAL, conversions after cal_done |
| directed intervals, tap crossings | the nine static intervals, 0 and 1.599 ns, each tap crossed in 25 ps steps both ways |
| code jumps | jumps of five to seven cells both ways |
| overrange, late and missing Stops | 1.6 to 2.4 ns, Stops after Start has fallen (Start high 2.0, 2.5 and 3.0 ns), one and two frames without a Stop |
| random intervals | 300 frames, a fifth of them overrange, late or missing |
| large ring advances | a 2.2 GHz ring, advances 14 to 28, G and N2 loaded |
| load and calibration while converting | G and N2 loaded 5 % off, then cal_start with Stops running |
| reset in a calibration | rst_n low 200 frames into a calibration, then a new calibration |
| S4 - S2 outside the band | rings of 0.2 and 1.1 GHz, cal_fail set and the loaded G kept |

The logic as committed at 787794f passes 22,784 of 22,786 checks. Both misses are one output: when G and N2
change while samples convert (a load, or a calibration that moves G), the first output after the change is
valid and carries the new G with the old G N2 offset (4.488 where 4.558 or 4.573 is right, and 4.359 against
4.292 or 4.262). g takes its new value at once, while ready falls only one edge after coefficients_new. The
pipelined logic, run in the same bench with its latency of 11 edges, had no miss.

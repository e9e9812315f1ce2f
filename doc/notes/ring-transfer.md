# Ring transfer: measurement, switch drivers and bias lines

The ring core now takes one logic-level res from the selector and drives its own switches. A split at the
input feeds two buffer pairs of our own standard-threshold devices: resn drives the 15 nfet switches and resp
the 15 pfet switches. The resp leg passes an always-on transmission gate where the resn leg passes an inverter,
so both legs have the same depth. The IH bias lines get MiM capacitors to the rail that turns their mirrors on,
which also holds them against the switching kicks described below.

## How the transfer is measured

The `transfer` bench runs the selector (tap 2 forced), the ring core and the phase sampler in one transient,
with res, the p routes and the sampler loaded as in the converter. After reset the ring runs 25 ns at IL with
no Stop. Its crossings there give the IL rate, the offset of a rising crossing against a falling one (their
IL delays differ by about 25 %), and a phase map, the voltage of a node against the time to its own crossing
at IL. Then 19 samples at 11 intervals from 0.9 Tc to 3.1 Tc follow in a shuffled order, and 20 ns more at IL
close the run.

The ring is read 0.1 ns before each clk pin edge, ahead of the sampler's kick-back. The whole part of the
phase is the number of crossings so far. The fraction comes from the node next to cross or the node that
crossed last, whichever is nearer mid-supply, through the phase map. Each sample's advance is the difference of
two reads, so it includes the IL part of its frame.

Note that a read is not exact. At clk the ring has left IH only 2 to 3 ns before, and its inner source nodes
and bias lines have not settled, so the phase of a node's crossing is not yet the phase that the ring will have
once settled. Two checks are printed. `phase_read_err` compares the map with the crossing-based phase where a
crossing at IL precedes the read, and `phase_settled_err` compares the last read with the phase that the
settled tail gives. Over the runs below the first reads 0.04 to 0.10 transition and the second 0.01 to 0.19,
so a single read is good to about 0.1 transition (5 ps of interval at tt), not to the 0.01 that the residual
row would need.

## Numerical pulling

A sample's advance depends on the solver's tolerance far more than on the step ceiling. The same deck at
tt with the default reltol (1e-3) and with reltol 1e-4 gave advances that differ by 0.3 to 0.8 transition,
and the default tolerance hid a dead zone: 0.9 Tc gave 4.8 transitions at 1e-3 and 1.7 at 1e-4. Between reltol
1e-4 and 1e-5 the samples whose starting phases agree within 0.05 agree within 0.03 transition (core of
attempt 1, build/ring/d1r4_tt and d1r5_tt). The bench therefore runs at reltol 1e-4. The step ceiling of 20 ps
against 10 ps moved samples by up to 0.3 transition at the default reltol, which is the same order as the
tolerance effect, so the ceiling comparison is only meaningful at 1e-4.

## Failures and attempts

Every figure below is from the transfer bench on the schematic at tt (1.8 V, 27 C), reltol 1e-4 and a 10 ps
step ceiling unless it says otherwise. The run folders are under build/ring/.

| core | 0.9 Tc | Tc | chord error | residual | ring core power |
|---|---|---|---|---|---|
| selector's kit drivers, first core (reltol 1e-3) | 4.6 | 4.8 | 3.0 % | 8.8 ps | 0.28 mW without drivers |
| own drivers, keepers at every level, IL legs L = 1 um | 1.7 | 4.3 | 14 % | 14.7 ps | 0.53 mW |
| the same with IL legs L = 2 um | 0.9 | 3.7 | 5.7 % | 19.9 ps | 0.52 mW |
| the same with IL legs L = 1.3 um | 1.3 | 4.2 | 8.0 % | 15.9 ps | 0.52 mW |
| L = 1.3 um, bias lines held by ideal sources (diagnosis only) | 6.1 | 6.5 | 3.5 % | 10.7 ps | 0.56 mW |
| stronger drivers, a keeper at the split only | 2.5 | 5.0 | 8.6 % | 9.1 ps | 0.57 mW |
| the same, bias lines held by ideal sources (diagnosis only) | 2.6 | 5.0 | 5.6 % | 11.8 ps | 0.57 mW |
| stronger drivers, 1.8 pF on each bias line | 2.7 | 5.0 | 13.3 % | 9.6 ps | 0.57 mW |
| stronger drivers, 3.2 pF and 80 uA on the pfet bias line | 2.9 | 5.1 | 8.5 % | 7.7 ps | 0.63 mW |

The 0.9 Tc and Tc columns are mean advances in transitions.

- Attempt 1, own drivers. The selector's kit drivers went, and the core got its own split and buffer pairs with
  weak keepers at every level. With the default tolerance the chord error read 1.0 % and looked close. At
  reltol 1e-4 the short residues lose about two transitions, a dead zone that bends the chord by 14 %. fL was
  11.1 MHz at tt, over the 10 MHz budget.
- Attempt 2, weaker IL legs for fL. The dead zone grows as IL falls (L = 2 um loses three transitions at Tc).
  With the four bias lines held by ideal sources at their IL values the dead zone is gone. The switching kicks
  the IH bias lines through the mirrors' gate charge (ibias moves by about 30 mV between IH and IL), and the
  lines recover in a few ns, so the IH current of a short burst depends on its width.
- Attempt 3, stronger drivers and held bias lines. Faster switch edges, a keeper only at the split, and MiM
  capacitors of 0.8 to 3.2 pF on the bias lines, with 80 uA on the pfet line in the last try. The residual
  falls to 7.7 ps, but the short-residue loss stays at about two transitions even with ideal bias sources, so
  these drivers lose part of a short pulse themselves. The remaining scatter (0.2 to 0.3 transition between
  samples at one interval) has not yet been split between the starting phase and the previous sample's
  interval. Either way it is the pulling that the rows are meant to catch.
- Short residues at ss. Attempt 3 at ss gave 0.7 transitions (the IL part alone) for every interval up to
  1.2 Tc. The selector's buf_2 rose in about 0.35 ns at ss and -40 C, so a 0.3 ns res peaked at 1.43 V, and
  the first inverter of the core never switched. res now comes from a buf_4, and the keeper at the split went
  too.

The core kept is attempt 3 with 0.8 pF on each bias line, no keepers, IL legs of L = 1.45 um for fL, and res
from a buf_4. Its figures are in the next section.

## The core kept

Transfer bench on the schematic, reltol 1e-4, 10 ps step ceiling, 19 samples (build/ring/fin_tt, fin_ss,
fin_ff, and fincold_ff at ff with 1.98 V and -40 C). The power is that of the ring core's own supply over the
kept frames at 200 MS/s, drivers included.

| corner | slope | chord error | residual | advance at 0.9 Tc | largest advance | fL | ring core power |
|---|---|---|---|---|---|---|---|
| tt | 19.96 /ns | 7.2 % | 9.3 ps | 5.8 | 14.4 | 8.2 MHz | 0.57 mW |
| ss | 14.06 /ns | 7.0 % | 17.7 ps | 4.9 | 10.8 | 5.2 MHz | 0.40 mW |
| ff | 23.48 /ns | 0.3 % | 6.3 ps | 7.3 | 17.4 | 8.3 MHz | 0.78 mW |
| ff, 1.98 V, -40 C | 26.32 /ns | 0.1 % | 3.6 ps | 8.3 | 19.8 | 11.4 MHz | 0.75 mW |

The ring bench (`signoff sim ... ring`, schematic) gives:

| corner | fH at 1.62 V | fH at 1.98 V | fL at 1.62 V | fL at 1.98 V | start-up |
|---|---|---|---|---|---|
| tt | 515 MHz | 727 MHz | 6.5 MHz | 9.5 MHz | 2.4 ns |
| ss | 435 MHz | 680 MHz | 5.3 MHz | 9.8 MHz | 8.4 ns |
| ff | 583 MHz | 773 MHz | 6.8 MHz | 8.2 MHz | 2.3 ns |

fH at ss and 1.62 V is 435 MHz, 1 % short of the 440 MHz that leaves room for the drawn core. At ff, 1.98 V
and -40 C fL is 11.4 MHz, over the 10 MHz budget, while the largest advance (19.8 transitions at 3.1 Tc) stays
under 26.

The dead zone is gone at every corner, but neither row is met: the residual is 3.6 to 17.7 ps against the
1 ps limit, and the chord error is seven times the 1 % limit at tt and ss. At one interval two samples still differ by up
to 0.5 transition. Part of that is numerical (see the step ceiling below) and part is the bias-line kick,
which ideal bias sources remove from the dead zone but not from the scatter.

The switches carry 15 x (6 + 13) um of gate, about 0.55 pF, and the drivers' last stages about 0.15 pF more,
against the budget of about 0.3 pF. With less gate the ring misses 440 MHz at ss and 1.62 V: 5 and 10 um
switches gave 403 MHz, 6 and 12 um gave 436 MHz (ring-only runs with the sampler as load). The ring core
draws 0.57 mW at tt against its 0.2 mW share, of which about 0.09 mW is the static bias. The selector no
longer carries the old drivers (about 0.5 mW by the note on the res drivers), but the static bench, which
holds the power row, has not been run on this core.

## Step ceiling

At tt with reltol 1e-4 the same deck at 10 ps and 5 ps ceilings gave the same means at 0.9 Tc and Tc (within
0.05 transition) but single samples that differ by up to 0.6 transition, the chord error moving from +7.7 %
to -2.7 % and the residual from 10.5 to 7.1 ps (the attempt 3 core with IL legs of 1.45 um, build/ring/final10_tt
and final5_tt). A 20 ps ceiling was worse: 0.9 Tc gave 5.3 transitions against 2.5 at 10 ps (attempt 3 core,
build/ring/f20_tt and d7r4_tt). So the 10 ps ceiling that the bench uses is not converged sample by sample,
and part of the residual is numerical. A 2.5 ps run, which would show whether 5 ps is, was not made.

The fine sweep (`make transfer-fine`, 41 intervals from Tc to 2Tc in 5 ps steps plus the chord ends, in one
shuffled order) ran at tt on the gate-switched core, once at each ceiling (schematic, build/transfer_fine/tt_10
and tt_5, the two ceilings run side by side with `--ceilings 10` and `--ceilings 5`):

| step ceiling | slope | chord error | residual | phase read error | run time |
|---|---|---|---|---|---|
| 10 ps | 20.01 transitions/ns | -0.56 % | 8.50 ps | 0.059 transition | 573 s |
| 5 ps | 19.79 transitions/ns | -1.89 % | 10.13 ps | 0.066 transition | 1,103 s |

The same intervals at the two ceilings give advances that differ by 0.16 transition rms (0.18 between Tc and
2Tc, 0.52 at most), about 9 ps of interval at this slope, as large as the residual itself. Halving the ceiling
neither shrinks the residual nor leaves the samples in place, so the scatter is not converged at 5 ps, and at
least the part of it that moves with the ceiling is numerical. The slope over Tc to 2Tc moves by 1.1 % between
the ceilings, as much as the chord row allows.

## Still to try

- Current steering of the IH mirrors, so that their drains and hence the bias lines do not move at a switch.
- A stiffer IH bias generator, within the power share.
- Final driver stages matched on the switch currents rather than on mid-supply crossings: resp turns off about
  60 ps after resn at ss and -40 C.

# Time step of the converter runs

One whole-converter run (about 2,000 MOSFETs, 131 ns, 17 kept clk edges) took 13 minutes of one core with a
10 ps step ceiling (`tran 10p`). A 50 ps print step, which leaves the step to ngspice's truncation control,
took 5.7 minutes, but the ring counts came out the same in every sample (6, 6, 6 at x = 0.7 ns), where the
10 ps run dithered between 5 and 6 with a mean of 5.63 as a carried-over phase must. Between residues the ring
runs at IL with edges of several nanoseconds, and the coarse steps moved its phase by whole transitions. A
20 ps ceiling (8.4 minutes) and a 50 ps step with trtol = 1 (11.5 minutes) also gave constant counts, on a
later ring.

We keep the 10 ps ceiling. A sign-off run then needs about 500 core-minutes for the static bench at three
corners and the dynamic bench at tt, which sets the CI time.

Measured in the first sign-off runs, before the two fixes below: a converter run took about 12 core-minutes
at tt and ff and about 30 at ss (1.62 V, -40 C), each ngspice process holding 1.3 GB, and the whole sign-off
run took about two hours.

After both fixes (the `.ci/run` on a fresh clone of commit 62ff450): a run takes 6 to 10 core-minutes, the
static bench 32 minutes a corner with four workers while the three corners and the dynamic bench share the 8
cores, and the whole `.ci/run` 39 minutes.

## The operating point took minutes

The whole converter has no operating point that ngspice can find: gmin stepping, true gmin stepping and source
stepping all failed, and ngspice fell back to its pseudo-transient operating point, which alone took several
minutes before the transient began (seen in a 4 ns run that had not started its transient after 4 minutes). A
ring oscillator has no stable operating point, so this is not a fault to fix in the circuit.

Fix: the converter deck now powers up as a chip does. The supply, ibias, vtrim and the control pins ramp from
0 V over 3 ns, the transient starts from all nodes at zero (`tran ... uic`), and the first Start comes at 4 ns,
after the ramp; reset still holds the ring at IH until 20 ns and the samples before 25 ns are still discarded.
The same 4 ns then took 26 s. The KLU solver (`.options klu`) runs this deck once it starts with uic, and cut a
30 ns run from 166 s to 114 s on one core, with the same 3,224 time points; the sampled ring phases part after
about 10 ns of IH oscillation under reset, as two correct solutions of a free-running ring do, before any kept
sample. Both were measured on this machine (/tmp runs of the tt deck, not kept).

## The static bench's worker bound was never applied

The static bench defined its worker counts (ss 6, tt 3, ff 3) but passed none to its pool, and Python's thread
pool then ran all eleven converter runs of a corner at once. Under `signoff run` the three corners and the
dynamic bench started 36 ngspice processes of 1.3 GB each on 24 GB, and the machine swapped. Fix: the bench
takes its count from the table, and `converter.run_many` refuses a pool with no positive count
(tests/test_converter.py).

## Three intervals to a run

Each converter run pays for the supply ramp, the reset and five discarded samples (25 ns of its 114 ns) before
its first kept sample. The static bench now holds three neighbouring intervals in one run, 16 kept samples each,
so a corner takes the forced run and three runs of 54 samples in place of the forced run and nine of 22. The
simulated time of a corner falls from 1,240 ns to 1,040 ns. Neighbouring intervals are 0.18 ns apart, so the code changes by one cell at most where the held
interval changes, and the first sample at the new interval is a sample like any other, because the ring's phase
carries over.

At tt (`python -m dootick.static --corner tt`, schematic, with two other benches sharing the 8 cores) the three
runs took 1,448 to 1,473 s each and the forced run 1,216 s, and the bench 1,498 s. The codes gave an INL of
0.061 LSB and a power of 1.590 mW, the same as the nine-run bench gave at tt in the whole sign-off run before
(1.590 mW).

## Memory

A converter run holds 1.2 GB, and so does the model's front-end run, which simulates the whole top; a
transfer run holds 0.9 GB and a ring core run 0.65 GB. With four converter workers and two block-bench workers
a corner, the three static corners and five mismatch samples filled the 24 GB, and the kernel killed a
converter run (`.ci/run` on a fresh clone of commit 785f683, stopped after 12 minutes). signoff runs up to
eight bench jobs at once. The static bench now keeps two converter workers and two block-bench workers a
corner, about 4.6 GB, so the three corners, the dynamic bench, the three transfer runs and a ring run stay
under 20 GB together. The model's block benches then take about as long as the converter runs.

## The model's block benches

In the `.ci/run` of commit 50682be the model's block benches of the static bench took as long as its
converter runs at every corner: the front-end run 1,770 to 1,865 s (5 ps step ceiling), a held transfer run
over the span 1,520 to 1,610 s and a second held run at the target widths 1,130 to 1,160 s. Three changes cut
them.

- The front-end run now uses the converter runs' 10 ps ceiling. At tt with the same vtrim every tap time moved
  by 0.54 ps or less against the 5 ps run, the Stop offsets by 0.07 ps and the code flops' setup by 0.14 ps,
  and the run took 399 s on a quiet core (a run of `model.front_end` alone, schematic, not kept).
- The span run only served to find the intervals that give the target res widths. A width map now does that:
  the transfer deck without the phase sampler, one frame an interval straight after reset, 41 s. Its widths
  agree with the held span run's within 0.4 ps (0.76 ps at 0.5 Tc).
- The benches that need the span (sndr, calibration) get its holds in the same held run as the targets, so
  every bench runs one held transfer run.

The static bench at ss then took 1,865 s with two converter workers and two block-bench workers, while
other runs shared the 8 cores: front end 508 s, width map 39 s, held run 809 s, forced
run 756 s and the three converter runs 894 to 942 s (`python -m dootick.static --corner ss`, schematic). Its
figures stayed where they were: INL 0.106 LSB, gain error 0.03 %, model_err_lsb 0.078 and cal_check_ratio
0.48, with G and N2 now from the model's own 256-sample calibration.

## Fitting the sign-off run into the CI

The whole `.ci/run` of commit 8865453 took 86 minutes, against the 45 of the CI. signoff runs eight bench
jobs at once in the order of the rows, so the static corners, the sndr and calibration corners fill the first
slots, and the dynamic bench and the sndr run at ff only start when one of them ends. The run was long because
of that tail as much as its CPU. The following changes cut both.

- The front-end run now simulates the top with the phase sampler replaced by its input loads (a clkbuf_2 on
  clk, 2 fF on each ring node). The sampler's 30 flops do not touch the line, the selector or res, and they
  took more than half of the run. At tt with the same vtrim the stub run took 174 s of CPU and 0.73 GB against
  393 s and 1.23 GB for the whole top, and every tap time, offset and res width agreed within 0.007 ps
  (`model.front_end` on both tops side by side, schematic, not kept).
- The sndr bench's held run holds the forced taps alone, which is all that the model's calibration reads. The
  per-sample table takes its res widths from the width map, and its path shifts are taken against that
  table. The sndr bench no longer prints sndr_held_table_db, the held table's own SNDR, which needs the span.
  The held run thus falls from 81 frames to 37, and the per-sample run starts with the trim, since it needs
  no vtrim.
- The tests run on four processes (pytest-xdist), 60 s against 206 s, and `signoff/ring.toml` runs beside the
  converter's configuration.

A reduced sampler in the held runs (rank 1 alone, so the ring nodes see the same flops) was tried on the
transfer bench's schedule at tt. It cut the run from 269 s to 189 s, but single advances moved by up to 0.43
transition, in the per-sample scatter that is partly numerical, so the held runs keep the whole sampler.

The calibration bench's held run (81 frames) was also cut in two transients side by side. At ff the first
hold of the second transient, which followed the IL frames rather than its neighbouring hold, came out
0.25 transition low (12.02 to 11.77 at 0.44 ns), and that one row moved the ideal G by 3.5 % and g_err_pct
from 1.05 % to 2.53 % (`signoff sim ... calibration --corner ff`, model from schematic block benches). The
held run stays one transient.

The path shifts must be taken against the table that the model reads, never against the width map. Taken
against the map, every shift moved by +0.57 ps at ff and g_err_pct fell to 0.89 %, but at ss the model's own
calibration G moved by 2.4 % and model_err_lsb rose from 0.078 to 0.108 (`signoff sim ... static --corner
ss`), because the model adds the shift to the table's width at the interval, and the held table's widths lie
0.1 to 1.5 ps above the map's. A sparse held table still gives the calibration paths exactly, since it holds
their rows.

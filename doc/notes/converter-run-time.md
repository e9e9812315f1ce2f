# Time step of the converter runs

One whole-converter run (about 2,000 MOSFETs, 131 ns, 17 kept clk edges) took 13 minutes of one core with a
10 ps step ceiling (`tran 10p`). A 50 ps print step, which leaves the step to ngspice's truncation control,
took 5.7 minutes, but the ring counts came out the same in every sample (6, 6, 6 at x = 0.7 ns), where the
10 ps run dithered between 5 and 6 with a mean of 5.63 as a carried-over phase must. Between residues the ring
runs at IL with edges of several nanoseconds, and the coarse steps moved its phase by whole transitions. A
20 ps ceiling (8.4 minutes) and a 50 ps step with trtol = 1 (11.5 minutes) also gave constant counts, on a
later ring. The KLU solver did not run this deck.

We keep the 10 ps ceiling. A sign-off run then needs about 500 core-minutes for the static bench at three
corners and the dynamic bench at tt, which sets the CI time.

Measured in the sign-off runs: a converter run takes about 12 core-minutes at tt and ff and about 30 at ss
(1.62 V, -40 C), and each ngspice process holds 1.3 GB. A first sign-off run with all eleven runs of a corner
started at once ran out of memory (39 processes); with four a corner the ss runs alone set a sign-off time of
over two hours. The static bench now gives ss six workers and tt and ff three each, and the dynamic bench three,
so 15 runs share the 8 cores and 24 GB. The whole sign-off run needs about 640 core-minutes, about 90 minutes
on this machine.

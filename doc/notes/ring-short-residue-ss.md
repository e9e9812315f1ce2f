# Short residues at ss: resb never switches

At ss (1.62 V, -40 C) the static bench's INL is 0.30 LSB against 0.25. The mean ring count stays at 1.31 for
res pulses from 0.19 to 0.23 ns at the ring, then rises at 13 counts/ns above 0.32 ns, as 30 fH predicts.
Calibration draws a straight line between the tap-2 and tap-4 runs, so the bend is INL.

Cause, from a ring bench with the selector's drivers and the phase sampler (pulse trains of fixed width into
the pulse former's output gate, build/ring_pulse, not kept): the kit inverters' hvt pull-ups are about 3.5
times weaker than their pull-downs at ss and -40 C. In the resb chain one inv_16 pulls up five inv_16; its
rising edge takes 175 ps. For res_pre pulses up to 0.185 ns, resb_2 peaks at 0.79 V and resb never falls,
while res still switches. With the pfet IH legs off, the ring completes at most one falling edge and stalls on
the next rising one, about half a count a pulse. The count follows the resb width: count = 0.8 + 12.6 x
(resb width - 0.033 ns) fits every width. The bias lines move by less than 60 mV, and the sampler reading slow
IL nodes accounts for at most 0.13 count.

Attempt 1 (drivers one size up: nand2_4 former, res inv_4/inv_16/inv_16/2 x inv_16, resb inv_8/2 x inv_16/
5 x inv_16): the dead zone is gone, and res and resb match in width within 15 ps down to 0.19 ns of res_pre,
but resb now switches 15 to 31 ps before res on both edges at every corner, and the counts lock at 6 and 8 in
every sample, a staircase in place of the dead zone. It also adds about 0.12 mW at 200 MS/s against a power
row already missed. Not taken.

Smaller pfet switches (10 um in place of 16 um) cut the resb load but gave fH of 366 MHz at ss, 378 MHz with a
1.5 um pfet diode, and 405 MHz only with a smaller ibias diode too, which raises fH at ff to 684 MHz.

Open: res and resb must match within about 10 ps on both edges for pulses down to about 0.15 ns at every
corner. The next attempt is driver stages of our own devices with standard-threshold pfets sized for ss, with
the skew set from the IH leg currents rather than mid-supply crossings, together with smaller pfet switches to
win back the power. The same drivers at tt lock the count at even values for some fixed widths in the ring
bench (off-skew -21 to -25 ps), though the whole converter at tt gives an INL of 0.08 LSB.

# Start width and the Stop window clear

The Stop window latch in the residue selector was cleared by s0 falling, so a Start high for 2.0 ns (the short
end of the pin's 2.0 to 3.0 ns) closed the window 2.0 ns after s0 rose. The top of the range selects tap 9,
1.8 ns after s0, and its reset still has to pass the delay D and three decode gates (nand2, nand3, nor4)
before it ends the pulse. At ss the window closed first and the residue was lost.

Run: `make start-width CORNER=ss` (`python -m dootick.start_width`, schematic, interval 1.511 ns, Start high for
2.0, 2.5 and 3.0 ns). With Start high for 2.5 and 3.0 ns the top interval gave code 7 and a mean ring count of
4.4375 with a 0.370 ns residue; at 2.0 ns no residue pulse formed at all, and the mean count fell to 0.8125,
the ring's IL drift alone: about one LSB low on every sample.

Attempt 1: hold the clear off by a copy of D (two clkdlybuf4s50) through an or2 with s0, leaving the set on
s0 itself. The top interval then gave the same code and count at all three widths, but the lower taps now fell
before the window closed, and each fall of the selected tap started a second pulse: the static bench at ss
counted 160 residue pulses in its kept samples where 144 belong, and stopped.

Attempt 2: add a latch that keeps the pulse off, once the selected tap has ended it, until the window closes,
with the pulse formed in a nand3 (window, clear, latch). The start-width runs then matched at all three widths,
but at ss the forced tap-2 run (a residue of exactly Tc) gave no pulse at all: the nand3's slower pull-down
swallowed the shortest pulse before the drivers.

## Fix

Attempt 3 keeps attempt 1's held-off clear and puts the end latch beside the clear path, so the pulse is still
formed in one nand2:

- The window's clear is s0 or s0 delayed by two clkdlybuf4s50, so the window closes a copy of D after Start
  falls.
- The end latch is set when the clear rises while the delayed window is high, and reset when the delayed
  window falls. A nor2 in the clear path holds the clear while the latch is set, so a selected tap that falls
  while the window is still open starts no second pulse.
- The pulse still ends through the nor2 alone, so its width stays a difference of two edges.

## Check

A short bench of the front end (conditioners, line, selector and the top's flops, with the ring and the phase
sampler replaced by their input loads) runs every Start width three times over in one transient and measures
the pulse at the pulse former's output (res_pre), ahead of the ring drive. The first round follows power-up and
is left out. Run: `python -m dootick.start_width --short --corner CORNER`, schematic, build/logic_part.

| corner | top interval 1.511 ns, at 2.0 / 2.5 / 3.0 ns | forced tap 2, at 2.0 / 2.5 / 3.0 ns | pulses |
|---|---|---|---|
| tt | 0.3473 / 0.3464 / 0.3474 ns | 0.2653 / 0.2652 / 0.2654 ns | one a frame |
| ss | 0.3696 / 0.3697 / 0.3700 ns | 0.2887 / 0.2887 / 0.2889 ns | one a frame |
| ff | 0.3456 / 0.3440 / 0.3456 ns | 0.2591 / 0.2589 / 0.2592 ns | one a frame |

The widest spread is 1.6 ps (ff, top interval), 0.008 LSB, and the 2.5 ns frames, which follow a 2.0 ns
frame, are the ones that differ (build/logic_part/sw7_tt, sw7_ss and sw7_ff, the selector as it now stands). The window's
set gained a one-shot and a nand3 for late Stops (doc/notes/late-and-missing-stop.md), which made every pulse 60
to 85 ps shorter (forced tap 2 at 0.156 ns at ss). The clear now passes two inverters more than the window to
make up for it, and the end latch's set input on pulse_b widens the pulse by another 40 ps at ss, so the
shortest pulse at the former's output is now 0.289 ns at ss.

The whole converter gives the same result. `make start-width CORNER=...` (schematic, build/start_width/CORNER,
the top interval 1.511 ns held for 16 kept samples, Start high for 2.0, 2.5 and 3.0 ns in three runs):

| corner | code | mean ring count, 2.0 / 2.5 / 3.0 ns | residue, 2.0 / 2.5 / 3.0 ns |
|---|---|---|---|
| tt | 7 | 7.625 / 7.625 / 7.625 | 0.3692 / 0.3702 / 0.3701 ns |
| ss | 7 | 5.4375 / 5.5 / 5.5 | 0.4008 / 0.4017 / 0.4014 ns |
| ff | 7 | 9.375 / 9.375 / 9.375 | 0.3627 / 0.3638 / 0.3642 ns |

The code never differs, the residue moves by 1.5 ps at most (ff), and the count by one sample in 16 at ss. These runs take the kit
cells from their plain netlists. On the kit cells' extracted layouts a Start high for 3.0 ns fails at ss: the
Stop window never clears, and no residue forms after the first frame.

# Start width and the Stop window clear (open)

The Stop window latch in the residue selector is cleared by s0 falling, so a Start high for 2.0 ns (the short
end of the pin's 2.0 to 3.0 ns) closes the window 2.0 ns after s0 rose. The top of the range selects tap 9,
1.8 ns after s0, and its reset still has to pass the delay D and three decode gates (nand2, nand3, nor4)
before it ends the pulse. At ss the window closes first and the residue is lost.

Run: `make start-width CORNER=ss` (`python -m dootick.start_width`, schematic, interval 1.511 ns, Start high for
2.0, 2.5 and 3.0 ns). With Start high for 2.5 and 3.0 ns the
top interval gives code 7 and a mean ring count of 4.4375 with a 0.370 ns residue; at 2.0 ns no residue pulse
forms at all, and the mean count falls to 0.8125, the ring's IL drift alone: about one LSB low on every sample.

Attempt 1: hold the clear off by a copy of D (two clkdlybuf4s50) through an or2 with s0, leaving the set on
s0 itself. The top interval then gave the same code and count at all three widths, but the lower taps now fell
before the window closed, and each fall of the selected tap started a second pulse: the static bench at ss
counted 160 residue pulses in its kept samples where 144 belong, and stopped.

Attempt 2: add a latch that keeps the pulse off, once the selected tap has ended it, until the window closes,
with the pulse formed in a nand3 (window, clear, latch). The start-width runs then matched at all three widths,
but at ss the forced tap-2 run (a residue of exactly Tc) gave no pulse at all: the nand3's slower pull-down
swallowed the shortest pulse before the drivers.

Both were taken out; the selector keeps the plain clear, and the Start pin needs 2.5 ns or more at ss until a
clear that is held off without a second pulse and without a slower pulse gate is found. The next attempt is to
put the end latch on the clear path (an and of clear and the latch) so that the pulse stays formed in a nand2.
tt and ff were not run at 2.0 ns.

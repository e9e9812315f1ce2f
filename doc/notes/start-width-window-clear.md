# Start width and the Stop window clear

The Stop window latch in the residue selector was cleared by s0 falling, so a Start high for 2.0 ns (the short
end of the pin's 2.0 to 3.0 ns) closed the window 2.0 ns after s0 rose. The top of the range selects tap 9,
1.8 ns after s0, and its reset still has to pass the delay D and three decode gates (nand2, nand3, nor4)
before it ends the pulse. At ss the window closed first.

Run: `make start-width CORNER=ss` (`python -m dootick.start_width`, schematic, interval 1.511 ns, Start high for
2.0, 2.5 and 3.0 ns). With the plain clear, Start at 2.0 ns gave ring counts of 0 and 1 where 2.5 and 3.0 ns
gave 4 and 5: the residue was all but gone, an error of about one LSB on every sample at the top of the range.

Fix: the clear is held off by a copy of D (two clkdlybuf4s50) and an or2, so the window now closes D after s0
falls, while setting still needs s0 itself high. The same run then gave the same code (7 ones) and the same
mean count (4.5625) at all three widths, with residues of 0.376 ns within 0.5 ps. A 3.0 ns Start with the
longest D (ss) still clears the window about 0.7 ns before the next Stop can set it. The widths were run at ss
only; tt and ff were not run.

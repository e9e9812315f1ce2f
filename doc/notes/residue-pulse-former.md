# Residue pulse former

The residue pulse must start on the delayed Stop and end on the selected delayed tap, with a width that is
the plain difference of the two edges. The shortest internal pulse is Tc (200 ps).

The first pulse former was a dfrbp flop clocked by the delayed Stop and reset by the selected tap. Its
clock-to-Q (0.3 ns at tt) is longer than Tc, so a reset that arrived while the flop was still switching
shortened the pulse. Over a cell of x at tt the width lost 18 ps at the short end, an integral nonlinearity of
0.09 LSB before the ring.

A NAND latch set by a one-shot was tried next. Its clear arrived before the latch had regenerated, and pulses
near Tc lost up to 60 ps.

The pulse now forms in one nand2, between the delayed Stop window and the selected delayed tap. The window is a
latch ahead of the matched delay, set by Stop's rising edge and cleared when Start falls, so the residue depends
on Stop's rising edge alone and its latch delay is a constant offset. Two inverters on the clear path keep the
shortest pulse near Tc. Selector bench at tt with 0.5 pF on resb and 0.15 pF on res (build/sel, x from 0.60 to
0.795 ns): the width minus the ideal residue moved by 11 ps at tt and by 61 ps at ss, where the slow edges of
res and resb still compress the shortest pulses. The ss figure is open, with the ring's switch load.

# Ring frequency spread with a fixed ibias

The plan holds fH within 440 to 640 MHz over corners and both supply ends, a spread of 1.45, with ibias fixed.
The ring bench with 40 uA into ibias gives 416 MHz at ss and 1.62 V and 664 MHz at ff and 1.98 V, a spread of
1.60. Every size set that we ran landed between 1.51 and 1.79 (inverter, switch and mirror widths, and ibias
from 12 to 100 uA). The slower end always sits at ss and 1.62 V, and supply is the largest term: at ss the ring
runs 1.45 times faster at 1.98 V than at 1.62 V.

At IH the stage is not current-starved. At ss and 1.62 V the IH mirror drain stays below 0.15 V through the
whole edge, so the mirror works in triode and the stage current is set by the inverter, the switch and the
mirror in series. Raising ibias from 25 to 100 uA moves fH at ss and 1.62 V only from 367 to 457 MHz (inverter
3 and 6 um). A stage that is truly starved at IH waits for its input to pass a threshold near
vdd - |Vtp| or Vtn, so its delay then grows with vdd and shrinks with Vt, and the spread comes back with the
opposite sign.

We sized for the binding row first. fH at ss and 1.62 V clears 400 MHz by 4 %, and the phase advance at the
fastest point (ff, 1.98 V, r = 600 ps) is 30 x 6.1 MHz x 5 ns + 30 x 658 MHz x 0.6 ns = 12.8 transitions,
under 13. The 440 and 640 MHz ends of the budget are missed by about 6 % and 4 %.

The fix is still open. An IH that follows the delay-line trim can only narrow the spread where the stage is
current-limited, which at ss and 1.62 V needs an unstarved ceiling well above 640 MHz, so lighter p-node loads
or a shorter stack would come first.

# Selection against the delayed Stop at ss (R16, open)

The delay D on the Stop window and on the taps must cover the code flops' clock-to-Q, the decode and the tap
gating, so that the previous sample's selection is gone before the delayed Stop opens the window. We measured
it on the short front-end bench (`python -m dootick.start_width --short --corner CORNER --runs timing`,
schematic, build/logic_part/sw7_tt, sw7_ss and sw7_ff) with the Start-width and late-Stop fixes in place.

| case | tt | ss | ff |
|---|---|---|---|
| code up three cells (0.25 to 0.95 ns), width against the same interval held | +0.1 ps | +0.1 ps | -0.1 ps |
| code down three cells (0.95 to 0.25 ns) | 0.0 ps | -0.1 ps | 0.0 ps |
| code up seven cells (0.0 to 1.511 ns) | -83 ps | pulse lost | -24 ps |
| code up seven cells (0.25 to 1.75 ns), against the same Stop after 1.75 ns | | -106 ps | |
| code up six cells after a late Stop left the code at zero (1.3 ns) | | pulse lost | |

The whole converter at tt lost the residue of a Stop at 1.3 ns after one at 0.45 ns, a jump of four cells,
while jumps of four and six cells from lower taps converted (the dynamic bench's piece `late`, build/logic_part/
dyn2_tt, doc/notes/late-and-missing-stop.md).

A jump of three cells converts, so the plan's case holds, but a jump of six or more from the bottom of the
range loses its residue at ss, and a jump of seven cuts it by 83 ps at tt. The old selection's delayed tap
rises before the new code is decoded, because the tap is low in the line (tap 2 at s0 + 0.4 ns + D) while the
new Stop is late. The clear it starts then outlasts the old selection. At ss the code settles about 0.5 ns
after sd, sel2 falls 0.86 ns after sd, but the clear only recovers 0.67 ns later, mostly in the nor4_1's four
stacked pfets, so the delayed window opens 0.2 to 0.23 ns before the clear is over (a debug run of the same
deck with the selector's inner nodes saved, before the clear gained its two inverters,
build/logic_part/dbg_timing). The end latch held the clear in that run and the pulse was lost. It is now set
only by a clear that comes while the pulse is high, so a late clear delays the pulse's start instead, but once
the delay reaches the residue nothing is left.

A longer D is no fix, since at ss the latest residue already ends 4.46 ns after Start, 0.34 ns before clk
(doc/notes/clk-after-residue.md). Two fixes remain to be tried:

- blank the tap selection from the Stop until the new code is decoded, so that an old delayed tap cannot start
  a clear. The blank must not depend on Stop's high time, which can be as short as 0.5 ns, and must end before
  a new selection is needed, at the delayed window plus Tc;
- recover the clear faster, with a nor2 and nand2 tree in place of the nor4_1.

The whole converter at ss converts jumps of three cells. The dynamic bench's piece `jumps` steps the interval
by 0.6 ns up and down (codes 1, 4, 7, 2 and 5), and `make dynamic CORNER=ss PIECES=jumps` (schematic,
build/dynamic/ss) gave all 16 samples valid, the largest error 0.411 LSB from the best-fit line and a slope of
0.968. The piece runs only when named, outside sign-off.

The dynamic bench's sweep piece steps about one tap a sample and does not cover the larger jumps. The short bench now
has a jump run beside its timing run: the code walks up and down by one to eight cells, each code held for a
second frame, and two late Stops precede jumps up by five and eight cells. It prints each jump's width against
the held frame and fails on a lost pulse or a shift over 2 ps.

## Attempts

Every attempt blanks the decode from Stop until the new code is decoded. The runs are schematic, at ss, on the
front-end bench with the vtrim of the last trim (1.1055 V), with the selector in a scratch copy. The selector
itself is unchanged.

- A blank from the window latch (window_b and a copy delayed by one clkdlybuf4s50) and sd through a nor3_1 and
  a buf_4. The jump of seven cells converted, but the nor3's stacked hvt pfets rose 0.52 ns after the blank
  ended, so the selection came back after the selected tap. Held residues grew by up to 0.14 ns and the latest
  residue ended 4.706 ns after Start (clk early margin -0.006 ns).
- The same from a clkdlybuf4s25, with nor3_2 and nor2_1 enables and o21a gates on sel2 and sel4. The kill
  was fast (sel2 0.2 ns after sd), but the enables still rose 0.5 ns late, and the load on window_b slowed
  the window latch: the window's edge moved 31 ps and sd 17 ps. Latest residue end 4.638 ns.
- A latch of its own, set by a one-shot of sd, with sd_b in the enable and a clkdlybuf4s50 to clear it. sd_b
  kept the blank until sd fell, so its end followed Stop's 1 ns high time, against the requirement. Held
  residues grew by 25 to 270 ps.
- The same latch with a clkdlybuf4s25, and each enable a nand and an inverter driven by the one-shot and the
  latch. Held residues moved by -4.5 to +3.9 ps against the selector as it stands, the latest residue ends
  4.474 ns after Start (clk early margin 0.227 ns), the timing run's jump of seven cells and the late case
  convert (0.3594 and 0.3542 ns), and every pulse count holds. In the jump run eleven of nineteen jumps stay
  within 0.3 ps, but six fail: up by six from code 1 is cut by 86 ps, and up by seven and eight from code 0,
  down by eight, and both jumps after a late Stop lose 4 to 9 ps.

None of these is in the selector yet. The last one is the base for the next step, which is to find the
86 ps cut (the blank ends 1.03 ns after sd and the enables follow within 0.16 ns, so the clear it leaves is
the suspect) and the few-ps losses after jumps from the ends of the range. It was not run at tt or ff, nor on
the whole converter.

## A tri-state merge with a blank (not in the product yet)

A later selector, kept on the branch selector-tristate, takes both faults together. Each delayed tap enters
pin A of a nand3 with its selection and a blank, then an inverter and a tri-state inverter (einvp_1) onto one
node, clear_b, so every tap reaches the clear through the same cells. The blank holds the selection off from
s0_hold until a copy of the window, taken from window_b through an inverter and a clkdlybuf4s25, has passed.
A pfet restores clear_b during the blank, and overrange moves into a nor3 at clear_s. On the short bench
(schematic, vtrim of the last trims) it converts all nineteen jumps of the jump run within 1.0 ps at ss (0.4
and 0.3 ps at tt and ff), the two jumps after a late Stop within 1.2 ps, and the timing run, and the clk
early margin at ss is 0.197 ns. The tap paths' res widths agree within 3.6 ps at ss, 1.6 ps at tt and 1.0 ps
at ff, against 34.5 ps at ss before. It adds about 36 uW at tt.

It is not in the product because the whole converter has not run on it. The dynamic bench at tt stopped in
the model's block benches: with this selector the transfer deck gives res 20 ps longer than the top at the
same interval (0.195 ns against 0.175 ns above the interval at tt), so the forced tap-4 row of the sparse
held table lies 20.4 ps below the front end's tap-4 interval, past the 20 ps that `model.path_shifts`
allows.

A debug run of both benches at tt with the selector's inner nodes saved (the width map's deck at 0.16, 0.2
and 0.56 ns, and the front-end run, schematic, outside the tree) found the cause in the transfer deck's
stimulus. Inside the selector every stage takes the same time in both (window_d to res rising 280 ps, td2
to clear_b falling 249 ps, clear_b to res falling 378 ps). The deck drives sd and t2 from 60 ps ramps
through 100 ohm, 36 ps from 20 to 80 %, while the top's buffers give 87 ps on sd and the line gives 74 ps on
t2. With the slower edges sd to window_d takes 946 ps against 914 ps, and t2 to td2 774 ps against 761 ps,
so the top's pulse is 20 ps shorter. The tree had the same offset in part, since its path shifts at tt lay
between -20 and +2 ps (-9 ps on average) and its tap-4 calibration path at +1 ps, but the merge makes every
path take the full 20 ps, and the tap-4 row lands just outside the check. Two ways remain. The deck's sd
and t2 can come through cells that give the top's edges, so that the deck measures the same widths, or the
check can allow the 20 ps, since the path shifts carry the offset into the model exactly.

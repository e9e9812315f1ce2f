# Late and missing Stop

A Stop after Start has fallen used to sample every tap low and read as a valid code of zero, and a frame
without a Stop clocked no flop, so the previous code was reported again (R15). Two flops at the top level now
flag both, and the logic holds valid low for either:

| signal | flop | meaning at the clk edge |
|---|---|---|
| late | dfxtp on start_n, clocked by sd, ORed into over | the last Stop came while Start was low |
| hit | dfxtp toggling through an xor2 with start_c, clocked by sd | toggles once for every Stop while Start is high |

The logic compares hit with its value at the edge before, and a frame in which it did not toggle gives no valid
sample.

## What failed on the way

- A flop on inverted s0, as first planned, missed its setup for Stops right after Start. At ss it flagged
  x = 0, 0.05 and 0.089 ns as late, and so did ff at 0 and 0.05 ns, turning the bottom of the range into
  overrange. start_n and start_c lead s0 by three and four gates, which is enough at both corners, and they
  follow Start's fall closely enough that no Stop below 1.8 ns reads as late at Start high 2.0 ns.
- A plain toggle on sd counts a late Stop in the next frame. A Stop 4.4 ns after Start changes the flops after
  that frame's clk edge at every corner, so the next frame saw two toggles and lost a valid sample. hit now
  toggles only for a Stop while Start is high.
- The Stop window in the residue selector was set by the level of sd while s0 was high. A late Stop still high
  when the next Start rose set the next frame's window at once, a wrong residue on a valid sample. The set is
  now a one-shot of sd (five inverters into a nand3).
- A one-shot of sd gated by s0 as the toggle clock was too short at ss for the flop: hit never toggled. The
  toggle is an edge on sd with Start in its data path instead.
- The xor2 of the toggle took Start straight from start_c, and its input load follows hit, so s0 moved by
  3 ps every other frame at ss (0.3256 and 0.3190 ns residues in turn, top interval). It now sees Start
  through its own inverter, and stop_c carries a matching one (0.3309 to 0.3312 ns, build/logic_part/sw6_ss).
- After a Stop at 4.4 ns the bench's next Stop came 0.17 ns after the late one ended, and the flops missed that
  edge. The benches now keep Stop low for 0.5 ns or more between Stops, and the frame after a late Stop has its
  Stop 1.1 ns or later, because a Stop stays high for 1 ns.

## Check

The short front-end bench (`python -m dootick.start_width --short --corner CORNER --runs timing`, schematic)
runs one transient with Stops at 0, 0.05 and 0.089 ns, a Stop at 4.4 ns followed by one at 1.3 ns, a frame
without a Stop, code jumps of three and seven cells, and the latest Stop that converts (1.75 ns) at Start high
2.5 and 2.0 ns. At ss and ff (build/logic_part/sw7_ss and sw7_ff) no Stop from 0 to 0.089 ns read as late, the
late Stop's frame read as without Stop, the frame after it toggled hit once with over low, and the frame
without Stop held hit.

The whole converter runs the same cases in the dynamic bench's piece `late`: `python -m dootick.dynamic
--corner tt --pieces late --workers 2` (schematic, build/logic_part/dyn2_tt, with the selector and top as they
now stand and the ring core as it stood at 06:31, so only a first check). Every late and missing Stop gave
valid low, and every in-range frame after one gave valid high (valid_misses = 0). The forced run gave S2 = 67
and S4 = 212 over 16 samples, so G = 0.22069 and N2 = 4.1875, with no arc that had to relock. One in-range
sample failed: the Stop at 1.3 ns after one at 0.45 ns lost its residue (ring advance 1, dout 1.2 LSB high,
err_max_lsb = 0.911 after the best fit over the piece's ten samples). That is a code jump of four cells
(doc/notes/selection-against-delayed-stop.md). An earlier run of the same piece (build/logic_part/dyn_tt,
before the xor2's own inverter and the end latch's present set, and with an earlier ring core) gave the same
valid flags and lost the same residue.

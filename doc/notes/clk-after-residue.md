# clk against the latest residue

clk rose 4.5 ns after the Start pin. At ss the static bench's top interval (1.511 ns, tap 9) ends its residue
4.487 ns after the Start pin, through the conditioner, the line, the delay D of 1.3 ns and the decode, so clk
came 13 ps after the ring left IH, inside the 0.1 ns the IH legs need to switch off (`signoff sim
signoff/dootick.toml static --corner ss`, schematic). The plan had timed the residue from the conditioned
Start edge and clk from the pin.

Fix: clk moved to 4.8 ns after Start, still before the next code change (Stop + 0.3 ns, 5.4 ns at the
earliest). The static bench prints residue_end_max_ns and clk_margin_ns, and the project row
clk_after_residue holds the margin to 0.1 ns or more at every corner: 1.33, 0.31 and 1.70 ns at tt, ss and ff
in the `.ci/run` of commit 62ff450. clk has since moved to 5.5 ns (last paragraph).

## Both ends of the clk window (R18)

The window for the clk edge runs from the latest residue end plus 0.1 ns to the next change of the code
flops' outputs less the logic's clock insertion delay and hold time. The latest Stop that converts selects
tap 10. We ran it on the short front-end bench (`python -m dootick.start_width --short --runs timing`,
schematic, Stop at 1.75 ns after one at 1.75 ns with Start high 2.0 ns, next Stop at 0.0 ns,
build/logic_part/sw7_tt, sw7_ss and sw7_ff):

| corner | latest residue end | next output change | early margin | late margin |
|---|---|---|---|---|
| tt | 3.515 ns | 5.569 ns | 1.185 ns | 0.769 ns |
| ss | 4.461 ns | 5.903 ns | 0.239 ns | 1.103 ns |
| ff | 3.178 ns | 5.454 ns | 1.522 ns | 0.654 ns |

clk at 4.8 ns sat inside the window at every corner. A Stop at 1.79 ns is already 7 ps past tap 9 at the
line at ss (Stop's path is 17 ps slower than Start's) and read as overrange at Start high 2.0 ns, so the bench
takes 1.75 ns as the latest Stop. The logic's clock insertion delay and hold time are not in these margins.

These runs take the kit cells from their plain netlists. On the kit cells' extracted layouts every step of
the residue's path is slower, and at ss the top interval's residue ended 5.37 ns after Start, after the clk
edge. clk now rises 5.5 ns after Start, 0.5 ns after the next Start pin edge, where the static bench, on the
extracted kit cells, gives a clk margin of 0.13 ns at ss (doc/notes/power-kit-layouts.md). The runs above
have not been repeated at 5.5 ns or on the extracted cells.

## The late end of the window at ff on the plain netlists

With clk at 5.5 ns the late end of the window is thin at ff. On the kit cells' extracted layouts a Stop at
the start of the next frame changes the code about 0.1 ns after clk. On the kit's plain netlists, which the
calibration and SNDR benches still take, the flops are faster and the window is gone for the earliest
Stops. In the whole sign-off run of commit 5d857cd both benches stopped at ff: the model's front-end run
read code1 at 1.204 V at its frame's clk edge and found neither 0 nor 1, so cal_g and the SNDR rows have no
value at ff. No fix is in the product. Moving clk earlier costs the 0.13 ns left after the latest residue
at ss, so the window has to grow from the residue's side (a shorter path from Stop to res) or from the
code's side (a later code change after the next Stop).

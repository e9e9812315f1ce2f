# Logic timing at the slow corner

The logic must run at 200 MHz at ss with a 5 % derate. We synthesised the first RTL with yosys (read_slang,
the flow's Kogge-Stone adder map and its abc_speed script on the typical Liberty) and timed the netlist in
OpenSTA without wires.

| Liberty | worst arrival | slack at 5 ns |
|---|---|---|
| ss_n40C_1v60 | 16.8 ns | -12.0 ns |
| ss_100C_1v60 | 15.3 ns | -10.5 ns |
| tt_025C_1v80 | 7.2 ns | -2.3 ns |

The recombination did popcount, G times count, a three-operand add, rounding and saturation between two edges,
and the calibration's divider, offset multiplier and sum accumulators each add 13 to 28 bits in one cycle. At
ss_n40C_1v60 a registered 12-bit add alone arrives at 4.3 ns and a 15-bit popcount at 6.3 ns, because the
carry path maps onto maj3 cells of about 0.95 ns each.

The fix is still open. The plan keeps the code and count pairing of two edges and adds pipeline stages behind
it: a popcount split over two stages, a 16-entry table of 1 + G N2 - G c rounded to 4.8 and looked up by the
count, and a last stage that adds n to the integer bits and saturates. The offset product, the table, the
divider and the band checks move to one digit-serial adder of 4-bit digits, and the calibration sums use a
split accumulator with a registered carry. Latency then grows to about five cycles, and `LATENCY` in the Python
runner must follow the RTL.

## The arc decode

The arc decode (doc/notes/ring-arc-decode.md) adds a loop that pipelining cannot cut: the wavefront for the
next arc comes from the current arc and the current wavefront, through a 15-bit rotation, a popcount and the
template compares, and must settle within one cycle. The advance itself, the relock guess and everything behind
them can be registered later. Only elaboration was checked here (yosys read_slang, proc and check, which
tests/test_logic.py runs); the decode has not been timed at ss. If it does not close at 200 MHz, the templates
can be matched against precomputed rotations of the three candidate wavefronts, which takes the rotation out of
the loop.

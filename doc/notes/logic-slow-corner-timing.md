# Logic timing at the slow corner

The logic must run at 200 MHz at ss_n40C_1v60 with a 5 % derate, and meet hold at the fast corner. The first
RTL did the arc decode, popcount, G times count, a three-operand add, rounding and saturation between two
edges, and missed 5 ns by 12 ns in yosys and OpenSTA without wires. We have pipelined it. Ports and function
are unchanged, and only the latency has grown.

## Cell delays at ss_n40C_1v60

At this corner a full adder or maj3 cell costs about 1 ns a bit of carry, stacked ORs and NORs (or3, or4,
nor3, nor4) and mux4 cost 1 to 1.5 ns, and a dfrtp's clock-to-output is about 1 ns. A stage therefore holds
six to eight simple gates. The flow's synthesis maps on the typical Liberty and cannot see this, so
flow/config.mk:

- leaves the adder map out, so that yosys' Kogge-Stone carry map is kept, and lists the slow cells as do not
  use;
- sets SLEW_MARGIN and CAP_MARGIN to 20 %, because the first routed run kept four slew and one capacitance
  violation of a few tens of ps.

Every add with a carry-in is written as one two-operand add with the carry in the low bit of both operands.
Written as a + b + c, yosys made a three-operand sum that ABC mapped onto a maj3 ripple.

## Pipeline

Edges count from the register that takes the sample's code (edge 0). The ph_x of the same sample is
registered at edge 1.

| edge | registered |
|---|---|
| 1 | ph_x; code popcount in two halves; over, missing Stop and calibration mode |
| 2 | ph_x popcount in three parts of five bits (a table); coarse n + 1 |
| 3 | popcount p |
| 4 | thermometer and one-hot code of p; for each stage, how flipping the bubble flag's two stages moves the count (-2, 0, +2) |
| 5 | for each of the 15 stages as the wavefront, the matches of the arc against its four shapes and the 13-stage bubble, plain and with the two stages flipped; the stages q after and q before; run starts and ends |
| 6 | fit, bubble and kind of advance for each stage, and the wavefront each leads to; first start and last end seen from each stage |
| 7 | next {wavefront, bubble, long guess} for all 60 states; {locked, count} for the 30 {wavefront, bubble} pairs |
| 8 | the wavefront loop, one lookup in that table |
| 9 | count and locked; base = n + 1 + G N2 + 1/2 LSB |
| 10, 11 | -G count in carry-save form, six terms to two |
| 12 to 14 | carry-propagate add in three 8-bit parts |
| 15 | saturation, dout and valid |

The wavefront loop is thus a 60-to-1 selection with nothing behind it. A sample without changed stages fills
the table with the state itself, and an arc that fits nothing fills it with the short and long guesses.

| constant | value | where |
|---|---|---|
| LATENCY | 15 | dout and valid of the sample whose code is registered at edge k come after edge k + 15 |
| DECODE_LATENCY | 8 | count and locked of the ph_x registered at edge k come after edge k + 8 |

Both are in dootick/logic.py. The capture bench runs 16 edges past its last record, and the model bench
drains 16 frames.

## Coefficients and calibration

G N2 is formed in a carry-save pair, two bits of N2 an edge, then in eight 4-bit carry-propagate steps, which
also negate G three bits at a time. After cal_load at edge t, the first valid sample is the one whose code is
registered at edge t + 8, and its output comes 23 edges after cal_load. The previous RTL gave a valid output
15 edges after cal_load.

The calibration forces the taps on exactly the edges it did before, so the forced-tap captures keep their
length. Each summed sample is tagged at the edge at which its count used to be summed, and the count is added
when the tag reaches the count register, 8 edges later. The sums use split accumulators whose carry waits one
edge. After the last tap-4 sample the FSM waits 8 edges for the last tags and carries, forms S4 - S2 in two
8-bit parts, registers the band check, divides at three edges a quotient bit and saturates G and N2 one edge
later. A calibration of 256 samples with SETTLE = 8 now takes 627 cycles from cal_start to cal_done (the logic
bench's nominal case), against 561 before, within the 1024 of the specification.

## Checks

- The logic testbench (`make rtl`, the `logic` bench) and tests/test_logic.py pass at the new latency,
  including the 600 random arcs against the capture parser.
- A scratch bench outside the tree drove the previous RTL and this one with the same random streams (arcs with
  bubbles and stray records, random codes, missing Stops, loads and calibrations): 20,000 edges with 16
  calibration samples and 8,000 edges with 256. Every count, lock flag, dout and calibration result agreed,
  and valid differed only in the edges after new coefficients.

## Flow runs

flow/run.sh runs the stock OpenROAD flow scripts on sky130hd with CORNERS = slow fast (ss_n40C_1v60 and
ff_n40C_1v95), the 5 % derate in flow/constraint.sdc and HOLD_SLACK_MARGIN = 0.1 ns, and the `flow` bench
reads the final report. A whole run took 32 minutes on eight threads beside other runs. Under sign-off,
which gives a bench one thread, the run had not finished detailed routing after 46 minutes and stopped
without figures, so the bench is not yet listed in signoff/dootick.toml.

| RTL | setup slack | hold slack | violations | run |
|---|---|---|---|---|
| decode in two stages behind the popcount, count at edge 6 | -2.10 ns | 0.15 ns | 4 slew, 1 capacitance | flow/run.sh on eight threads, routed |
| decode as above with the match, fit and table stages, count at edge 8 | -0.98 ns | 0.14 ns | | stopped after global routing |
| a version before the last change, a whole run | -0.90 ns | 0.14 ns | 1 slew | flow/run.sh on eight threads, routed, 0 DRC |
| the same at 50 % utilisation | -1.06 ns | 0.15 ns | | stopped after global routing |
| this RTL | not reached | not reached | not reached | `signoff sim signoff/dootick.toml flow --corner tt`, stopped in detailed routing after 46 minutes on one thread |

## Open

The setup row is not met. The worst paths are the wavefront loop itself (the 60-to-1 lookup behind the
state registers' fanout) and the edge-5 matches of the flipped arc, where the stages' shapes are broadcast to
all 15 wavefronts. Each shape match is equivalent to a condition on the arc's own run starts and ends (a run
from the wavefront is the one run start at the wavefront, for instance), which would replace the broadcast by
local logic, and the loop can be cut to the 45 reachable states, because a long guess never follows a bubble.

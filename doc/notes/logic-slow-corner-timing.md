# Logic timing at the slow corner

The logic must run at 200 MHz at ss_n40C_1v60 with a 5 % derate, and meet hold at the fast corner. The stock
flow must also finish on one thread in about 25 minutes, because sign-off gives a bench one thread and the
whole CI has 45 minutes. The first RTL did the arc decode, popcount, G times count, a three-operand add,
rounding and saturation between two edges, and missed 5 ns by 12 ns in yosys and OpenSTA without wires. We
have pipelined it and then rebuilt the arc decode around the arc's own run starts and ends. Ports, function
and latency are unchanged.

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

## Arc decode

The first pipelined decode compared the arc, rotated to each of the 15 wavefronts, with four shapes built
from the popcount, plain and with the bubble flag's two stages flipped. The shapes were broadcast to every
wavefront, and the decode held 1,450 of the 2,210 flops. Each shape is a condition on the arc's own runs
instead, with p the popcount, R the number of runs and w the stage read as the wavefront:

| shape (advance) | condition | next wavefront |
|---|---|---|
| every stage (15) | p = 15 | w |
| run from w (p) | R = 1, a run starts at w | after the run's end |
| the same with a bubble (p) | R = 2, a run starts at w and the other run is one stage after a one-stage gap; for p = 1 and 14 a single run that starts at w + 1 or w - 1 | that stage, or the run's start |
| run up to w (30 - p) | R = 1, a run ends at w - 1 | the run's start |
| the same with a bubble (30 - p) | R = 2, a run ends at w - 1 and the other run is one stage before a one-stage gap; for p = 1 and 14 the stage w - 2 or the gap at w + 1 | the stage after it, or after the run's end |
| 13 stages with a bubble at w (15) | p = 13, R = 1, the run starts at w + 1 | w |

The shapes of one arc exclude each other, so every field of a fit is an OR of these conditions. For the
flipped arc at w, R and the two bubble patterns are corrected by the four stages around the flip, and the
popcount changes by -2, 0 or +2. A script outside the tree checked the conditions against the capture
parser's shapes for every one of the 32,767 nonzero arcs at every wavefront, plain and flipped, and found no
difference and no two shapes that hold together.

The loop state is one-hot over the 45 reachable states (15 wavefronts times no bubble, no bubble with a long
guess next, and bubble), because a long guess never follows a bubble. The next wavefront is an AND-OR of
the table entries under the one set state bit, decoded back to one-hot. A copy of the state selects the
count's table entry, so that the loop's own registers drive only the loop. The decode's data registers have
no reset. Each sample carries its changed flag, which is reset, and the loop takes a table entry only when
the flag is set.

## Pipeline

Edges count from the register that takes the sample's code (edge 0). The ph_x of the same sample is
registered at edge 1.

| edge | registered |
|---|---|
| 1 | ph_x; code popcount in two halves; over, missing Stop or calibration mode |
| 2 | popcount and run count of ph_x, each in three parts of five bits |
| 3 | popcount p and run count R |
| 4 | one-hot p, R = 0 to 4, p + s and -(p + s) mod 15 for s = -2, 0, 2; run starts, run ends and the two bubble patterns of each stage |
| 5 | for each wavefront, R = 1 and 2 and the bubble patterns of the flipped arc, and w + q, w - q; positions of the run start, run end and bubble patterns |
| 6 | fit of the plain arc from each stage and of the flipped arc at each wavefront: fits, bubble, kind of advance and next wavefront |
| 7 | for each wavefront and state class, the next wavefront, the next class and the kind of advance, with the neighbours' fits and the guesses taken in |
| 8 | the wavefront loop |
| 9 | count and locked; base = n + 1 + G N2 + 1/2 LSB |
| 10, 11 | -G count in carry-save form, six terms to two |
| 12 to 14 | carry-propagate add in three 8-bit parts |
| 15 | saturation, dout and valid |

| constant | value | where |
|---|---|---|
| LATENCY | 15 | dout and valid of the sample whose code is registered at edge k come after edge k + 15 |
| DECODE_LATENCY | 8 | count and locked of the ph_x registered at edge k come after edge k + 8 |

Both are in dootick/logic.py. The capture bench runs 16 edges past its last record, and the model bench
drains 16 frames.

## Coefficients and calibration

G N2 is formed in a carry-save pair, two bits of N2 an edge, then in eight 4-bit carry-propagate steps, which
also negate G three bits at a time. After cal_load at edge t, the first valid sample is the one whose code is
registered at edge t + 8, and its output comes 23 edges after cal_load. The product's data registers have no
reset, because every coefficient load fills them before ready rises.

The calibration forces the taps on the edges it always did, so the forced-tap captures keep their length.
Each summed sample is tagged at the edge at which its count used to be summed, and the count is added when the
tag reaches the count register, 8 edges later. The sums use split accumulators whose carry waits one edge,
and they are cleared one edge after cal_start. After the last tap-4 sample the FSM waits 8 edges for the last
tags and carries, forms S4 - S2 in parts of 4, 4 and the remaining bits (the first on the last drain edge),
registers the band check, divides at three edges a quotient bit and saturates G and N2 one edge later. A
calibration of 256 samples with SETTLE = 8 takes 627 cycles from cal_start to cal_done (the logic bench's
nominal case), within the 1024 of the specification.

## Checks

- The logic testbench (`make rtl`) and tests/test_logic.py pass, including the 600 random arcs against the
  capture parser. `python -m dootick.logic_bench` gives 22,400 checks, no failure and no unknown output, and
  627 cycles for each nominal calibration.
- A scratch bench outside the tree drove the previous pipelined RTL and this one with the same random
  streams (arcs with bubbles, late flops and stray records, runs of short, half-cycle, small and long
  advances, random codes, missing Stops, loads, calibrations and resets): 100,000 edges with calibrations of
  16 samples and 40,000 edges with 256 samples and SETTLE = 8. Every output and every count agreed on every
  edge. The lock flag differed only on the first count edge after each reset, where the previous RTL read
  its cleared table as unlocked and this one keeps the reset state, with a count of 0 in both.

## Flow runs

flow/run.sh runs the stock OpenROAD flow scripts on sky130hd with CORNERS = slow fast (ss_n40C_1v60 and
ff_n40C_1v95), the 5 % derate in flow/constraint.sdc and HOLD_SLACK_MARGIN = 0.1 ns, and the `flow` bench
reads the final report. For the run time on one thread the placement skips its routability loop, and the
repair skips its last gasp and its second pass after global routing (SKIP_INCREMENTAL_REPAIR), which took
five minutes for 0.13 ns of the worst slack. The timing-driven placement stays, because without it the
repair after clock-tree synthesis left -1.74 ns, against -0.02 ns with it on a smaller RTL.

Every run below is `NUM_CORES=1 flow/run.sh build/flow_work/RUN/orfs` on this machine beside other work,
except where eight threads are named. Slacks are at the slow corner for setup and at the fast corner for
hold, with the 5 % derate. A slack marked "after CTS" or "after global routing" is the repair's own figure
at that stage, with estimated wires, and not a routed figure.

| run | RTL | flow settings | area | setup slack | violations | time |
|---|---|---|---|---|---|---|
| | decode in two stages behind the popcount, count at edge 6 | first set-up | | -2.10 ns, hold 0.15 ns | 4 slew, 1 capacitance | eight threads, routed |
| | match, fit and table stages, count at edge 8 | first set-up | | -0.98 ns, hold 0.14 ns | | eight threads, stopped after global routing |
| | a version before the last change | first set-up | | -0.90 ns, hold 0.14 ns | 1 slew, no DRC | eight threads, routed, 32 minutes |
| | the same | 50 % utilisation | | -1.06 ns, hold 0.15 ns | | eight threads, stopped after global routing |
| | the previous pipelined RTL, 2,210 flops | first set-up | 123,000 um2 | not reached | not reached | `signoff sim ... flow --corner tt`, stopped in detailed routing after 46 minutes |
| r1 | shapes as run conditions, 45-state one-hot loop, every register reset | placement neither timing- nor routability-driven, no last gasp, 35 % utilisation | 90,200 um2 | -1.74 ns after CTS, rst_n recovery -0.96 ns; -1.85 ns after global routing, 894 endpoints | | stopped in detailed routing after 25 minutes |
| r2 | decode data registers without reset, every fit field an OR | timing-driven placement, no routability loop, no last gasp, 35 % | 82,900 um2 | -0.02 ns after CTS; -0.45 ns after global routing, 57 endpoints, the S4 - S2 borrow worst | 7,770 after the router's first pass | global routing 6.7 minutes with its repair; pin access 4.5 and first pass 8.7 minutes; stopped in the second pass after 28 minutes |
| r3 | S4 - S2 in three parts, a copy of the loop state for the count, next wavefront in one-hot thirds, flipped popcounts at edge 5, first start and last end at edge 6 | as r2 | 102,100 um2 | -0.12 ns after CTS, first start at edge 6 worst | | stopped after CTS, 5 minutes |
| r4 | r3 with first start and last end at edge 7 | as r2, 50 % utilisation, density 0.65 | 98,600 um2 | -1.45 ns before the CTS repair, the thirds at edge 7 | | stopped in CTS |
| r5 | r2 with S4 - S2 in three parts and the copy of the loop state (this RTL) | as r2, no repair after global routing, 50 %, density 0.65 (flow/config.mk) | 83,100 um2 | -0.15 ns after CTS, 22 endpoints, the loop worst | 7,602 after the first pass, 6,095 after the second, 4,299 of them met1 shorts | CTS done at 2.5, global routing at 7.2 minutes (4 of them pin access); pin access again 4.2 minutes; seven passes of 5 to 10 minutes left 7,602, 6,095, 5,499, 1,765, 732, 424 and 288 violations; stopped in the eighth pass after 56 minutes |
| r6 | as r5 | as r5 at 35 %, density 0.55 | 83,100 um2 | -0.23 ns after CTS, 47 endpoints, the loop worst | 8,025, 5,284 and 5,282 after three passes | stopped in the fourth pass after 35 minutes |
| r7 | as r5 | as r5, global routing keeps 60 % of met1 free instead of 20 % | 83,100 um2 | -0.15 ns after CTS, as r5 | 4,894 after the first pass, 1,885 of them met1 shorts | global routing at 6 minutes; pin access 3.7 and first pass 5.8 minutes; stopped in the second pass after 21 minutes |

r6 and r7 ran `make finish` of the stock flow with the same variables as flow/run.sh, through a
configuration that includes flow/config.mk and changes the named variables. The runs marked stopped were
ended before they finished, to keep two flows at a time, and none of them had failed.

## Open

The setup row is not met yet, and no routed figure of this RTL exists. After the repair at clock-tree
synthesis the worst path is the wavefront loop, at -0.15 ns in r5: a state register, the AND-OR of the 45
table entries, the decode back to one-hot, the class and the hold multiplexer. Holding the next wavefront as
one-hot thirds (r3) saves the decode's first level, but it cost 19,000 um2 and moved the worst path into the
table stage.

The run time is not met either. On one thread the flow reaches global routing in 2.5 minutes, but pin access
runs twice, in global and in detailed routing, for about 4 minutes each, and every pass of the detailed
router takes about 8 minutes while its violations fall slowly (7,602, 6,095 and 5,499 in r5, mostly met1
shorts), so that r5 was still routing after 56 minutes. The platform's setting lets global routing fill met1,
where the cells' pins lie, to 80 %. With 60 % of met1 kept free (r7) the first pass took 5.8 minutes instead
of 8 and left 4,894 violations instead of 7,602, which makes that setting the next change of flow/config.mk
once a whole run confirms it. Pin access and each pass grow with the cells, so the area must also fall:
1,900 of the 8,800 cells are flops, about 1,000 of them in the decode's per-wavefront stages.

# Power with the kit cells' extracted layouts

The static bench, which prints power_mw, takes every sky130_fd_sc_hd cell from its extracted layout (a
`[[cell]]` entry with parasitics = "c" in signoff/dootick.toml, Magic's capacitance). The kit's plain SPICE
netlists have no junction areas and no wiring, and the kit's liberty agrees with the extracted views: a
clkdlybuf4s50 rises in 0.86 ns at ss by the liberty, 865 ps extracted and 630 ps plain. The other converter
benches still take the plain netlists.

On the extracted cells the converter draws 1.955 mW at tt and 2.608 mW at ff (static bench, `signoff sim
signoff/dootick.toml static`, schematic leaves with extracted kit cells), against the specification's 1.5 mW
at typical. On the plain netlists the same bench gave 1.442 mW.

## Where the power goes

Whole converter at tt, 200 MS/s, the nine static intervals in turn, vtrim 1.004 V, ring core as its
schematic, every block on a supply source of its own inside a copy of the top (a split of the converter
deck made outside the tree, one transient of 22 samples, 16 averaged):

| block | plain netlists | extracted | |
|---|---|---|---|
| phase sampler: clock tree | 0.062 | 0.084 | mW |
| phase sampler: rank 1, 15 dfxtp_1 | 0.104 | 0.212 | mW |
| phase sampler: rank 2, 15 dfxtp_1 | 0.094 | 0.201 | mW |
| phase sampler: xor2 | 0.051 | 0.060 | mW |
| selector: D chains, 20 clkdlybuf4s50_1 | 0.226 | 0.312 | mW |
| selector: window, decode, gates, pulse former, res driver | 0.131 | 0.172 | mW |
| ring core with its switch drivers | 0.405 | 0.412 | mW |
| line cells | 0.162 | 0.171 | mW |
| code flops, 10 dfxtp_1, and the t1 load | 0.088 | 0.172 | mW |
| conditioners, muxes, buffers, late and hit flops, replica | 0.134 | 0.178 | mW |
| total from vdd | 1.456 | 1.973 | mW |

The kit's flops double (a dfxtp_1 alone, clocked at 200 MHz with its D held, draws 3.5 uW plain and 8.6 uW
extracted), and the delay chains grow by 40 %. The ring core, which is ours and carries its junction areas,
barely moves.

## The sample at ss

On the extracted cells the slow corner's sample no longer fitted clk at 4.8 ns. Every step of the residue's
path is slower: Stop reaches sd 0.66 ns after the pin, the window latch sets 0.4 ns later, D is 1.74 ns
(two clkdlybuf4s50 with a clkdlybuf4s50 as load), and res rises 0.55 ns after the delayed window. The
residue of the top interval (1.511 ns) ended 5.37 ns after Start, 0.57 ns after clk, and the model's
front-end run found no residue in the tap-10 frame.

D cannot shrink to make up for it. The code flops' clock-to-Q is 0.70 ns at ss on the extracted cells, and
sel4 settles 1.21 ns after sd. We ran the front-end deck at ss and ff with three shorter chains (every chain
and the window's copy alike, extracted kit cells, outside the tree):

| D chain | D at ss | ss | ff |
|---|---|---|---|
| clkdlybuf4s50 + clkdlybuf4s15 | about 1.16 ns | tap-10 residue lost after the jump from tap 3 | tap 10 cut to 0.25 ns |
| clkdlybuf4s25 + clkdlybuf4s25 | about 0.86 ns | tap-10 residue lost; tap 4's selection settles 2 ps after its delayed tap | tap-10 residue lost |
| clkdlybuf4s50 + clkdlybuf4s25 | about 1.30 ns | tap-10 residue lost, on the plain netlists too | tap 10 cut to 0.31 ns |

Each shorter D lets the old selection's clear outlast the delayed window after the front-end run's jump of
seven cells, the fault of doc/notes/selection-against-delayed-stop.md.

Fix: clk now rises 5.5 ns after Start, 0.5 ns after the next Start pin edge. At ss the latest residue ends
5.37 ns after its Start (clk margin 0.13 ns), and at ff the next code change comes 0.6 ns after the next
Stop pin edge on the extracted cells, so a next Stop at the start of the range leaves 0.1 ns. A residue
belongs to the sample whose clk edge follows it, and the model's front-end run reads each frame's code at
its own clk edge. The transfer deck, from which the model's table comes, takes the same clk: with 4.8 ns
its ring had settled at IL for only 0.94 ns after a forced tap-4 residue at ss, and the phase read found no
node on the IL map. The model keeps clk at 4.8 ns in its own frames, since only the order of events enters
it.

Both the front-end run and the transfer deck had taken each frame's clk as the first clk edge after its
Start, which with clk at 5.5 ns is the edge of the frame before. The front-end run was mended first; the
transfer deck only after the whole sign-off run of commit 2ade68a, in which it read every phase one frame
early. Its held rows, which average frames of one interval, were barely moved, but its per-sample figures in
that run mean nothing: transfer residual 352 to 471 ps, SNDR 34.5 dB at ss, calibrated G 1.74 % off at tt.
The transfer bench at tt was run again with the mend (`signoff sim signoff/dootick.toml transfer --corner
tt`): chord 2.93 % and residual 5.45 ps, against 3.57 % and 8.41 ps with clk at 4.8 ns and 1 % and 1 ps
in the rows. The static bench at ss with the mend meets every row, the model within 0.065 LSB and INL
0.161 LSB (`signoff sim`).

The model's calibration then stopped at ss: the forced tap-4 interval of the top lay 19 ps past the held
transfer table's last interval, and the path shift took the table's end width while the model extended the
last segment, so the model's res width came out 19 ps over the table. The path shifts now read the table as
the model does (`model.table_width`).

The model then missed the transistors at ss by 0.13 LSB at interval 4 (0.8 ns), whose Stop comes 51 ps after
tap 4, so its residue starts from tap 5 at 0.75 Tc or from tap 6, depending on code 4. Two faults showed:

- The width map's first frame, straight after reset, gave a res width 14 ps short at ss on the extracted
  cells (about 1 ps on the plain netlists), so the held row meant for that residue came out 10 ps wider than
  the width the model read, and the model extended the table's steep first segment. The width map now runs
  its first interval twice and drops the first frame, and starts at 0.4 Tc. The model still missed by 0.12
  LSB.
- On the extracted cells at ss a code flop that already holds 1 keeps it at a shorter margin. Held from reset
  at 0.8 ns, code 4 stays 0 in every frame, but after frames at 1.0 ns it stays 1 (converter deck with sd and
  the taps saved, outside the tree). The static bench holds interval 4 after interval 5, while the model
  held it after interval 3 with the one setup of 58.5 ps measured as the margin rose. The front-end run now
  steps the margin down from a caught tap before it steps it up, and gives the model a second figure,
  code_hold (43.6 ps at ss, 30.4 ps at tt and 21.2 ps at ff, against setups of 58.5, 35.5 and 26.2 ps).
  The model keeps each code flop's state from frame to frame, and the static bench's model holds the
  intervals in the converter runs' order, each group after a Stop that clears the code.

With these the static bench meets every row but power at tt, ss and ff, the model within 0.031, 0.042 and 0.024 LSB
(`signoff sim signoff/dootick.toml static` at each corner, and the same in the whole sign-off run of commit
2ade68a).

The figures at tt hold at half the step ceiling and at reltol 1e-5. We ran `signoff sim
signoff/dootick.toml static --corner tt` on three copies of the project, one as it is, one with the
converter deck's step ceiling at 5 ps and one with reltol 1e-5 (schematic leaves, extracted kit cells):

| run | power | INL | model agreement | clk margin |
|---|---|---|---|---|
| 10 ps ceiling, default reltol | 1.9553 mW | 0.0881 LSB | 0.0303 LSB | 1.564 ns |
| 5 ps ceiling | 1.9545 mW | 0.0814 LSB | 0.0303 LSB | 1.567 ns |
| reltol 1e-5 | 1.9545 mW | 0.0820 LSB | 0.0303 LSB | 1.566 ns |

The held codes move at three of the nine intervals, by one count of a 16-sample sum (0.015 LSB) at the
5 ps ceiling and by one or two counts at reltol 1e-5.

At ss and ff the same two changes, the 5 ps ceiling and reltol 1e-5, were run with `--corner ss` and
`--corner ff`, each on a copy of the project of its own, against the whole sign-off run of commit 5d857cd at
the 10 ps ceiling and default reltol:

| corner, run | power | INL | model agreement | gain error | clk margin |
|---|---|---|---|---|---|
| ss, 10 ps ceiling, default reltol | 1.461 mW | 0.161 LSB | 0.065 LSB | 0.33 % | 0.13 ns |
| ss, 5 ps ceiling | 1.461 mW | 0.164 LSB | 0.044 LSB | 0.49 % | 0.131 ns |
| ss, reltol 1e-5 | 1.461 mW | 0.176 LSB | 0.086 LSB | 0.21 % | 0.130 ns |
| ff, 10 ps ceiling, default reltol | 2.608 mW | 0.065 LSB | 0.037 LSB | 0.36 % | 2.07 ns |
| ff, 5 ps ceiling | 2.607 mW | 0.057 LSB | 0.037 LSB | 0.25 % | 2.069 ns |
| ff, reltol 1e-5 | 2.607 mW | 0.066 LSB | 0.025 LSB | 0.29 % | 2.068 ns |

Power and the clk margin hold at every corner. The held codes of the two ss runs differ by up to two counts
of a 16-sample sum (0.021 LSB a count at ss), most at the first interval, while the model's codes are the
same in both, so at ss INL is good to about 0.015 LSB and the model agreement to about 0.04 LSB. Every row
keeps its verdict in all six runs, and the largest ring advance (12 at ss, 19 at ff) and the forced-tap
check (0.48) do not move.

## Attempts at the power row

Each change below was run alone in the same split at tt on the extracted cells:

| change | total | saving |
|---|---|---|
| sampler clock tree as two clkbuf_2 from clk, no root buffer | 1.951 mW | 0.022 mW |
| spare code flop with its clock tied low, t1's load an inv_1 | 1.952 mW | 0.021 mW |
| second cell of every D chain a clkdlybuf4s25 | 1.944 mW | 0.029 mW |
| rank 2 of the sampler as dlxtn_1 latches (needs the logic to take ph_x at the falling edge) | 1.929 mW | 0.044 mW |

Together they would save about 0.12 mW, a quarter of the 0.46 mW that the row needs, and the third loses
residues after code jumps (above). None is in the product.

What switches every sample is set by the blocks that the specification names: 42 kit flops (0.60 mW
extracted, all but the spare code flop needed), matched delays on Stop and on nine taps (0.31 mW), the ring
core with its drivers (0.41 mW, sized for fH at ss) and the line cells (0.17 mW). These alone come to 1.49 mW
before the conditioners, decode, gates, pulse former and clock tree (about 0.35 mW extracted).

## Changes of structure

We tried three changes of structure in the two blocks that could give more than 0.1 mW, on small decks in
a scratch folder outside the project (schematic, plain kit netlists, one transient each), the last also in
the whole converter. None is in the product.

Matched delays of our own. Each chain of two clkdlybuf4s50 became one cell of four inverters: two whose
fall is starved by an nfet footer on vtrim (0.42 / 2 um), so D follows the line's trim, then a faster
starved stage and a plain inverter for a sharp output edge. Driven by two inv_1 and loaded by a nand2_1
at 200 MHz:

| chain | D at tt / ss / ff | power at tt | sigma of D at tt, 24 seeds |
|---|---|---|---|
| two clkdlybuf4s50_1 | 0.78 / 1.33 / 0.58 ns | 22.9 uW | 9.5 ps |
| starved cell, footers 0.42 / 2 um | 1.74 / 1.69 / 1.73 ns | 9.4 uW | 31.8 ps |
| starved cell, footers 0.63 / 3 um | 1.49 / 1.55 / 1.53 ns | 9.3 uW | 25.1 ps |

With the kit chain at 31 uW extracted, the cell would save about 0.22 mW on the ten chains and a little
more on the window's copy of D and t1's load. But the cell holds D near 1.7 ns at every corner, where the
kit chain gives 0.8 ns at tt, and it spreads by 1.8 % of D against 1.2 %, so at tt its D varies three times
as much from seed to seed. That spread lands on each code's residue, outside the mismatch row's model,
which takes only the line and the ring from transistor runs. Larger footers match better but add channel
capacitance on the starved node, which the switch shares at once: footers of 0.84 / 4 um cut D at tt to
0.49 ns. The spread falls as one over the square root of the charge switched, so reaching the kit's 1.2 %
would take about 2.3 times the cell's energy and leave a saving of about 0.12 mW.

A ring on shared rails. Every stage's inverter sources on two rails, each stage keeping a narrow IH switch
(0.42 / 1 um in place of 4.5 / 10 um) and its IL legs, the IL reference widened so that the fifteen legs
in parallel carry about one leg's current, and the switch drivers scaled to the smaller gate load. The
ring deck gives 512 MHz at ss and 1.62 V (456 MHz now), and a ring-only deck (ring, phase sampler, 0.35 ns
residues at 200 MS/s) gives 0.212 mW for the core at tt against 0.415 mW. The rails, though, hold enough
charge to run the ring on after IH ends:

| core | transitions while res is high, tt | after, tt | while res is high, ff | after, ff |
|---|---|---|---|---|
| present core | 3.0 | 7.0 | 6.0 | 7.1 |
| shared rails | 3.7 | 16.8 | 7.1 | 19.3 |

At ff a short residue already advances the ring 26 of the 30 transitions of one cycle, against the
specification's rule that IL keeps one sample's advance under one cycle, and the ring deck reads fL of
18 MHz at ss. A shared-rail ring needs the rails brought to their IL level when IH ends, and the drawn
core, the ring's planted fault and the model's transfer would all follow it.

A ring that starves only the fall. The inverter's pfet goes straight to vdd, so the pfet IL legs, the
fifteen 10 um pfet switches and the resp driver leg go. The nfet switch is 3 um, the nfet IL leg 0.42 / 2.9
um, and two inverters drive resn from res. On the ring deck:

| core | fH at ss, 1.62 V, -40 C | fH / fL at ff, 1.98 V, 85 C | fL at ff, 1.98 V, -40 C | core power at tt | transitions while res is high / after, tt |
|---|---|---|---|---|---|
| present core | 456 MHz | 836 / 8.1 MHz | 11.2 MHz | 0.415 mW | 3.0 / 7.0 |
| starved fall | 559 MHz | 960 / 13.9 MHz | 13.5 MHz | 0.207 mW | 8.0 / 4.0 |

Drawn by the layout script, it passes DRC, LVS and the ring's configuration, with 485.7 MHz for the
extracted core alone at ss and 1.62 V, and 443 MHz with the phase sampler (against 418.5 and 380 MHz). In
the static bench its converter runs drew 1.768 mW at tt and 2.370 mW at ff on the extracted kit cells,
0.19 mW under the present core, but the bench gave no figure at any corner. The model's ring reading
expects rise and fall at like rates at IL: at tt and ff it found the IL transitions out of order, and at ss
the phase map found no node near mid-supply, since a node now rises at once and waits for the slow fall
of the next. A review of the core found two faults beside that:

- The carried phase locks. At tt residues of 0.33 and 0.34 ns both advance the ring exactly 12 in 40 of 40
  samples, where fH predicts 0.23 transitions a 10 ps step, and 0.30 ns gives 11 in 39 of 40. A stage in the
  middle of its rise when IH ends finishes it on the unstarved pfet in about 250 ps, so the ring's state at
  the next residue no longer depends on the last one. The present core gives 9.10, 9.85 and 10.35 on
  average at 0.30, 0.33 and 0.36 ns at tt, though it too locks at ss (6 in every sample at 0.31 ns).
- With the calibration's 3Tc residue at ff, -40 C and 1.98 V the ring advances 26.75 transitions a sample on
  average and 27 at most, over the 26 of the advance budget (present core 22.7 and 23), because fH there is
  1090 MHz.

A pfet IL leg would slow the rise at IL again, but then the pull-up needs its IH switch back, and with it
most of the power.

The runs are dm_kit, dm_md6 and dm_md7 for the delays (mc_ with the seed for the spreads), ring_v3 and
pw_v3 for the shared rails, and p1 (ring deck, ring-only deck), the static bench on a copy of the project
and the review's sq_ sequences for the starved fall. The three changes are worth about 0.2 mW each on the
schematic, but none keeps every other row as it stands, and the row stays open.

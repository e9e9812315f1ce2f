# Drawn ring core

The ring core is drawn by `layout/ring.tcl`, a Magic script that paints every device from the sizes in
`circuit/ring.sp` and wires it by a fixed scheme, with no router. `make layout` writes build/layout/ring.gds.
signoff/ring.toml checks it (DRC in the kit's KLayout deck and Magic, LVS with netgen, Magic's capacitance
extraction) and holds the row ring_core_fih on the extracted core.

## Floorplan

- Each stage is one strip: its n current sources, then the p sources with the inverter's pfet last in the
  n-well, then the inverter's nfet, so both halves of the inverter sit at the right end.
- Nets shared by all stages (bias lines, res drives, supplies) are metal2 columns across the strip height.
  Strips stack with a 0.3 um gap and their columns join, and metal3 buses under the stacks take them to
  metal4 straps beside the bias cell.
- The two facing rows are two stacks of strips: stages 0 to 7 climb stack A, and stages 8 to 14, turned by
  180 degrees, come down stack B with their inverter ends facing A. The script places stack B at the height
  that makes the longest stage-to-stage link shortest, and gives every shorter link a dead-end metal4 stub,
  so all fifteen outputs carry the same 7.2 um of link wire.
- The bias and driver devices sit in one row below the buses. The two 20 x 20 um MiM start-up capacitors
  sit left of the straps.

## Extracted against schematic

All runs at ss, 1.62 V, -40 C with the sizes of the switched core (schematic ring_core bench 539 MHz; ring
bench with the phase sampler 435 MHz).

| layout | link wire on each ring node | ring_core fH, extracted | ring bench fH, extracted |
|---|---|---|---|
| stages as rows of devices with a track channel, abutted in two rows | 26 fF | 179 MHz | not run |
| n and p devices in two sub-rows with the channel between them | 18 fF | 231 MHz | not run |
| strips in two facing stacks, in and out at the inverter end | 5.7 fF | 388 MHz | 352 MHz |

The runs were `signoff sim` of the ring_core deck on the extracted core (`signoff/ring.toml`), and of the
ring deck with the phase sampler as schematic beside the extracted core. Removing the capacitors of the
ring nodes p0 to p14 from the extracted netlist, and nothing else, gave 534 MHz, so the link wire alone costs
the 28 %. Removing those of sp and sn gave 430 MHz, and those of hp, hn, lp and ln, or of the bias lines,
moved fH by 1 % or less. About a third of each node's wire is coupling to the neighbouring stages' nodes,
which switch the other way.

## Sizing against the extracted core

With the third layout, wider IH switches raise fH on the extracted core, but not to the row.

| hps / hns | ring_core fH, extracted | ring bench fH, extracted |
|---|---|---|
| 13 / 6 um (circuit/ring.sp) | 388 MHz | 352 MHz |
| 20 / 9 um | 422 MHz | 383 MHz |
| 26 / 12 um | not run | 397 MHz |

Wider inverters (3 and 9 um) lowered fH to 369 MHz (ring_core), because their own gates load the ring.
Wider IH mirrors (24 and 60 um) moved it by 0.5 %. The switch gate charge already costs the power row
(doc/notes/ring-transfer.md), so the switches were not widened.

## Open

The converter benches still simulate the ring schematic, whose 1 fF inner wire estimates fall well short of
the drawn 5.7 fF. Until the ring meets ring_fih on the extracted core, the ring's layout key stays out of
signoff/dootick.toml. The next step is a stage whose ring nodes carry less wire, for example both inverter
halves in one well row with the sources above and below, and sizes taken again with the extracted loads.

The ring core now has gate-switched IH legs and no IH mirrors (the note on ring core power, section Core E).
Drawn by the same script, it gives 418.5 MHz on the extracted core at ss and 1.62 V (ring_core bench), so the
ring's own row is met. The ring bench, with the phase sampler as schematic beside the extracted core, gives
380 MHz at ss and 1.62 V and 593 MHz at 1.98 V (`signoff sim` of the ring deck with the ring's layout key,
against 352 MHz for the mirrored core), still under the 400 MHz of ring_fih. The sampler's first flop rank
loads every node on top of the drawn wire. The converter benches therefore still simulate the schematic.

# Arc decode locked on the long reading after reset

Held from reset, an interval whose ring advance is 7 or 8 transitions a sample could read as 23 or 22 in every
sample, so its code came out about 3.5 cells low. Under reset the ring runs at IH and stops wherever it is,
but the logic's reset puts the wavefront at stage 0. The first arc after reset could then fit the long shape
(an arc that ends just before the wavefront, read as 30 - p) through the decode's one-stage slack. For an
advance near half the ring every later arc fitted the long shape again, one stage off the wavefront that the
long reading had left, so no arc ever fitted nothing and the relock never acted. The logic bench drove arcs
from a ring model whose wavefront started where the logic's reset puts it, and the static bench's intervals
happened to lock right.

## Reproduced

The logic bench around the model now holds advances of 5, 6.5, 7, 7.5, 8, 9 and 11 transitions from reset,
each with the ring's wavefront at reset release at every one of the 15 stages. The model takes the ring's
phase at power-up (+ring_phase), and the rings of that case (0.6, 0.8 and 1.0 GHz) turn whole cycles in a
reset frame, so the first arc that the logic decodes is the held one. With the old decode 342 checks missed,
in 9 of the 105 runs: wavefront 7, 8 or 9 with an advance of 7, and 6, 7 or 8 with 7.5 or 8, read as 30 less
the advance in every sample (`python -m dootick.logic_bench`, commit 505414c).

## First cut, not enough

Taking the first arc after reset as a miss and allowing a long fit only at the wavefront itself, never
through the slack, mends that case. A Python model of the decode over every wavefront, first arcs of 1 to 29
transitions (the reset frames' arc) and held advances of 1 to 29 in quarter steps (outside the tree) still
left readings that never lock:

- an advance of 7.5 alternates arcs of 7 and 8 stages, which fit 23 and 22 exactly from a wavefront half a
  ring away, so a first arc that leaves the wavefront there holds the wrong reading for good;
- advances of 22 and 23 fit 8 and 7 one stage off the wavefront through the slack in the same way, and 15.25
  to 16 and 22.5 fit a long shape with a bubble.

An arc of p stages reads as p or 30 - p, and these wrong readings fit every arc, so no rule on the arcs alone
can tell them from the true ones.

## Fix

The logic reads an arc as long only where an advance over 15 can occur: in normal operation where the
coefficients put N2 + 1/G at 14 counts or more, and in calibration for the tap-4 samples. Everywhere else
every arc is read short, which is the plain popcount and holds whatever the wavefront. A long advance fits
only at the wavefront itself, a short one also one stage either side, and the first arc after reset fits
nothing. With the converter's coefficients (N2 + 1/G about 7 at ss, 10 at tt and 13 at ff) normal operation
reads every arc short, while the calibration's tap 4 at ff (about 18) and the logic bench's 2.2 GHz ring (up
to 28) still read long. Without long readings the same model gives the true advance from the first held
arc on for every held advance of 1 to 14 after every first arc, and the logic bench passes all its checks
(64,302, no failure). The capture
parser takes the same flag: from G and N2 for a converter run, and from the first tap-4 record on for a
forced-tap run. doc/notes/ring-arc-decode.md describes the decode as it now is.

The static bench's middle run now goes downwards, so that 1.012 ns is held from reset beside 0.137 ns at every
corner. On the converter's own deck, with the kit cells' plain netlists, 1.012 ns at ss advances the ring only
about 4 transitions a sample, and 0.137 ns about 6 (`signoff sim signoff/dootick.toml static --corner ss`,
schematic, two runs with the middle run starting at 1.012 ns and at 0.837 ns): the static rows hold at ss,
with no arc that had to relock, and the old decode read those ss captures right too.

In the whole sign-off run of commit ce6796c the static bench held 0.137 ns and 1.012 ns from reset at every
corner: advances of 8 and 6.5 transitions a sample at tt, 5.8 and 4.3 at ss and 10.4 and 8.3 at ff, with no
arc that had to relock and every static row met. The logic bench passed all 64,302 of its checks in the same
run.

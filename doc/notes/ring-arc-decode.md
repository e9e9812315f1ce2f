# Ring advance from the arc of changed stages

The logic used to count the ring's advance as the popcount of ph_x, which folds at 15 transitions. At ff,
-40 C and 1.98 V the forced tap-4 residue advances the ring by about 15.2 transitions (R6), so a plain popcount
reads 16 as 14 and G comes out 4 % low. The advance is now decoded from where the changed stages lie, which is
unambiguous up to 29 transitions, one ring cycle, once the wavefront is known.

## Decode

Transition j flips stage j mod 15, so the stages that changed between two samples form one arc. Seen from the
previous wavefront w (the next stage to flip), an advance k of 15 or less flips stages w to w + k - 1. For
15 < k < 30 every stage flipped once and the first k - 15 flipped again, so the changed stages are the 30 - k
that end just before w. With p the number of changed stages:

| arc, seen from w | advance | next wavefront |
|---|---|---|
| starts at w | p | w + p |
| ends at w - 1 | 30 - p | w + 30 - p |
| every stage | 15 | w |
| none | 0 | w |

The logic keeps w (4 bits) and a bubble flag. Each shape of the table is a condition on the arc's own run
starts and ends against w (an arc that starts at w has its one run start there), so the logic needs no
template of p (doc/notes/logic-slow-corner-timing.md).

## Late sampler flops

A sampler flop that resolves late at the arc's far end leaves a valid ring state one transition short. The arc
is one stage shorter, and the next one starts a stage earlier, so the two advances are k - 1 and k + 1. This is
the ordinary quantization step, and it does not accumulate because the next arc is read from the wavefront that
the sampled state holds.

Two neighbouring flops can also resolve out of order: the last stage to flip reads unflipped and the next
reads flipped. The arc then has a one-stage gap before its last stage (or after its first, for a long arc). We
count it as p, which is what the sampled state holds, set the bubble flag, and place the wavefront as for a
clean arc of p stages. On the next sample the same two stages show up at the near end, and the flag flips them
back before the shapes are matched. With every stage changed and a bubble on the stage the arc started from,
13 stages show and the advance is 15.

## Where a long reading is allowed

An arc of p stages reads as p or 30 - p, and only the wavefront tells which. A wavefront left wrong by a reset
or by two bubbles can therefore be followed by a reading that is wrong in every sample and still fits every
arc: a held advance of 7.5 alternates arcs of 7 and 8 stages, and these also fit 23 and 22 exactly from a
wavefront half a ring away. So the logic reads an arc as long only where an advance over 15 can occur:

- in normal operation, when the loaded or calibrated coefficients put the count at the top of the range,
  N2 + 1/G, at 14 or more. The logic forms G (14 - N2) from the offset multiplier's product on the two edges
  after its last multiply step, before the new coefficients are used;
- in calibration, for the samples taken with the selection forced to tap 4, tagged like the sums.

At every corner and crossing of the converter N2 + 1/G lies between about 7 (ss) and 13 (ff), so in normal
operation every arc is read short, which is the plain popcount and holds whatever the wavefront. The tap-4
samples of the calibration at ff advance up to about 18 transitions, and the logic bench's 2.2 GHz ring up to
28.

## Arcs that fit nothing

A short advance that fits one stage either side of the wavefront is read from there. A long advance fits only
at the wavefront itself. An arc that fits nothing is counted as p, with the wavefront put after its last
stage, and the bubble flag is cleared. Where a long reading is allowed, a second miss in a row takes the arc
as long (30 - p) and puts the wavefront at its first stage. A short advance then locks on the next sample
whichever way the guess went, and so does a long one after at most two. Such arcs come after reset and from
two bubbles in one sample. The capture parser and the logic flag them (locked low), and the static bench
prints their count as arc_relocks.

## Reset

Under reset the ring runs at IH, about 75 transitions a frame, and stops wherever it is when reset is
released, so the first arcs after reset mean nothing and the wavefront is not known. The logic starts with
w = 0 and no bubble, a ph_x of zero keeps w, and the first arc with a changed stage fits nothing: it is
counted as p and puts the wavefront after its last stage, as above. The converter benches discard every
sample before 25 ns, and the capture parser decodes from the first captured record, whose own advance is not
judged, in the same way as the logic does when the same records are replayed from reset. The parser takes
the same long-reading flag as the logic: from G and N2 for a converter run, and from the first tap-4 record
on for a forced-tap run.

## Checks

- A sampled-ring model in tests/test_measure.py (transitions 1.6 stage delays wide, flop thresholds spread by
  0.15 of that, 400 samples) gives exactly the advances that the sampled states hold, for advances of 3 to 14,
  16 to 26, 1 to 26 and 14 to 16.
- The same model with transitions 2.5 stage delays wide and a spread of 0.2, outside the tests, leaves a few
  arcs in 3,000 with two bubbles. Each costs that sample's advance, and the decode locks again within two
  samples.
- tests/test_logic.py replays 600 random arcs (advances 1 to 28, bubbles, stray records) through the RTL,
  with coefficients that allow long readings and with ones that do not, and requires the same advance and
  lock flag as the parser on every record. A calibration on tap-4 arcs of 21 and 22 transitions sums what
  the parser reads.
- tests/test_measure.py holds advances of 7, 8, 7.5 and 7.67 from every wavefront at reset, with and without
  long readings, and advances of 6, 7.5 and 7.67 after a first arc of 16 to 29 transitions without them, and
  requires the true advance in every sample after the first.
- The logic testbench drives advances of 14, 15, 16, 26 and 28 with the coefficients of a 2.2 GHz ring, a late
  flop and an out-of-order pair at an arc's end, and checks every dout against the ring's own advance.
- The logic bench around the model holds advances of 5, 6.5, 7, 7.5, 8, 9 and 11 transitions from reset, each
  with the ring's wavefront at reset release at every one of the 15 stages (rings of 0.6 to 1.0 GHz, whose
  reset frames turn whole cycles, so the first arc that the logic decodes is the held one), and checks every
  output of 38 or more samples in each run.

# Ring advance from the arc of changed stages

The logic used to count the ring's advance as the popcount of ph_x, which folds at 15 transitions. At ff,
-40 C and 1.98 V the forced tap-4 residue advances the ring by about 15.2 transitions (R6), so a plain popcount
reads 16 as 14 and G comes out 4 % low. The advance is now decoded from where the changed stages lie, which is
unambiguous up to 29 transitions, one ring cycle.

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

## Arcs that fit nothing

An arc that fits no shape against w is tried one stage either side of it. If it still fits nothing the
advance is taken as p, the wavefront is put after the arc's last stage, and the flag is cleared. A second miss
in a row takes the arc as long (30 - p) and puts the wavefront at its first stage. A short advance then locks
on the next sample whichever way the guess went, and so does a long one after at most two. Such arcs come
after reset and from two bubbles in one sample. The capture parser and the logic flag them (locked low), and
the static bench prints their count as arc_relocks.

## Reset

Under reset the ring runs at IH, about 75 transitions a frame, so the arcs of the reset frames mean nothing.
The logic starts with w = 0 and no bubble, a ph_x of zero keeps w, and the first arcs after reset lock w as
above. The converter benches discard every sample before 25 ns, and the capture parser decodes from the first
captured record, whose own advance is not judged, in the same way as the logic does when the same records are
replayed from reset.

## Checks

- A sampled-ring model in tests/test_measure.py (transitions 1.6 stage delays wide, flop thresholds spread by
  0.15 of that, 400 samples) gives exactly the advances that the sampled states hold, for advances of 3 to 14,
  16 to 26, 1 to 26 and 14 to 16.
- The same model with transitions 2.5 stage delays wide and a spread of 0.2, outside the tests, leaves a few
  arcs in 3,000 with two bubbles. Each costs that sample's advance, and the decode locks again within two
  samples.
- tests/test_logic.py replays 600 random arcs (advances 1 to 28, bubbles, stray records) through the RTL and
  requires the same advance and lock flag as the parser on every record.
- The logic testbench drives advances of 14, 15, 16, 26 and 28, a late flop and an out-of-order pair at an
  arc's end, and checks every dout against the ring's own advance.

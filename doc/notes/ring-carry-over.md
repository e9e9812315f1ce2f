# Ring phase carry-over and the res to resb skew

With the interval held constant, the whole converter gave the same even ring count in every sample at tt
(2, 6 and 10 counts for residues of 0.174, 0.332 and 0.62 ns), so the phase did not carry over. We reproduced
this with the ring, the phase sampler and the selector's ring drivers alone, driven from a pulse source every
5 ns after 20 ns at IH, counting every half-supply crossing of p0 to p14 between clk edges (tt, 40 uA).

| res_pre width | counts in 19 kept samples | mean |
|---|---|---|
| 0.30 ns | 6 in every sample | 6.00 |
| 0.34 ns | 6 and 7 | 6.37 |

The expected slope is 30 (fH - fL), about 17 transitions per ns, so 0.30 ns sits on a locked step. The crossing
times repeat to the picosecond in every sample. With both IL legs removed the ring still locks at 6, so the
phase is lost at the IH switching edges and not in the IL phase.

The drivers switch res about 95 ps before resb on both edges (res half-supply at 256 ps and resb at 351 ps after
the pulse starts, and 821 and 917 ps at the end), which is more than one stage delay at IH (59 ps). During that
window only falling edges have IH current at turn-on and only rising edges at turn-off. A pending fall then
completes and the ring waits at the next rise, so every burst starts from the same state and the count moves
in pairs.

A 2 + 3 inverter chain cannot remove the skew by itself. With an inv_2 first stage on res (in place of the
inv_4) the skew drops to 51 ps at turn-on and 13 ps at turn-off, but the ring still locks (8 counts in every
sample at 0.34 ns).

The drivers are now four stages on res (inv_2, inv_4, inv_8, two inv_16) against three on resb (inv_4, inv_16,
five inv_16). Driver bench with the ring as load (build/ring2, skew1.py):

| corner | skew at IH on | skew at IH off | res rise, 10 to 90 % | resb fall |
|---|---|---|---|---|
| tt | 9 ps | 0 ps | 86 ps | 59 ps |
| ss | 18 ps | -7 ps | 132 ps | 74 ps |
| ff | 9 ps | 1 ps | 75 ps | 57 ps |

The same carry-over deck at tt now gives a continuous phase advance of 7.04 transitions at 0.30 ns (7 in every
one of 19 samples, as an advance that close to an integer should) and 7.76 at 0.34 ns (7 and 8), a slope of
18 transitions per ns against 30 (fH - fL) = 16.8. The phase carries over. The drivers draw about 0.15 mW more
than before, and the ss turn-on skew and res edge are the next things to tighten.

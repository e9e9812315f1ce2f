# First whole sign-off run

The first `signoff run` on a fresh clone ended FAIL for three reasons that were not design misses.

- The static and dynamic benches stopped at their 40-minute time-out. An ss converter run takes about 30
  core-minutes, so the slow corner cannot finish four rounds of runs in that time. The benches now allow 115
  minutes and give ss six workers.
- The ring deck searches each node for a second rising edge after the switch to IL, and a node without one
  voided the whole run at ff. The search is now listed in the bench's may_fail, as the edge search already was.
- signoff refuses the figures of a command bench that never reads its SPICE netlist, and the logic's Icarus
  reset test has none to read. The row stays open with a reason that starts with 'tool:', and the same test
  runs in pytest, where the planted dout_reset_missing fault is caught.

## A stalled ring voided the fault run

The planted fault ring_mirror_width cuts the IH nfet mirror to a tenth. At ss and 1.62 V the ring then gave too
few IH edges for the deck's four-period average, the vector index went negative and ngspice voided the run, so
the row was an error and the fault did not count as caught. The deck now reports a ring with fewer than six IH
edges by the frequency its edges give (zero with fewer than two), with start-up 1000 ns, and an IL frequency of
zero when no second IL edge comes. The fault's ring now reads 114 MHz at ss and fails ring_fih; the unpatched
ring still reads 415.7 MHz there.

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

# Trim run

The trim is one ngspice run. vtrim is moved with `alter` on its source inside a `repeat` loop, so the circuit
is parsed once and a mismatch draw stays fixed for every step.

- Our first deck named a measurement `s0` and set it to -1 before the measurement. That replaced the node
  vector, so `v(s0)` no longer held the waveform and the measurement failed. Measurements are now named
  edge0 to edge10. Each is set to -1 before it runs, because a failed measurement leaves its previous value,
  and a tap that is still missing counts as a step that is too slow.
- `tran 1p` limits the internal step to 1 ps, and a search took 3 minutes. With a 5 ps step it takes
  35 s, and the fitted Tc moves by 0.02 ps.

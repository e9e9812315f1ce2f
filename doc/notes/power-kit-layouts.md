# Power with the kit cells' extracted layouts

The converter benches take the sky130_fd_sc_hd cells from the kit's plain SPICE netlists, which have no
junction areas and no wiring. With the cells extracted from their layouts (`signoff extract`, Magic,
capacitance) the converter draws about a third more, and the power row misses.

## Figures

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

The kit's flops double (about 7 to 14 uW each), and the delay chains grow by 40 %. The ring core, which is
ours and carries its junction areas, barely moves.

The static bench itself, with the kit cells listed with parasitics = "c" in a copy of signoff/dootick.toml
(`signoff sim ... static`), gives 1.955 mW at tt and 2.606 mW at ff, with every other static row met at both
corners (INL 0.074 and 0.064 LSB, model agreement 0.060 and 0.037 LSB). At ss the bench stops: the model's
front-end run finds no residue pulse for the top interval inside its frame. In the converter runs of that
bench the residue of interval 8 (1.537 ns) ends 5.37 ns after Start, 0.57 ns after the clk edge, because D
is 1.74 ns at ss on the extracted cells (two clkdlybuf4s50 with a clkdlybuf4s50 as load) against 1.3 ns on
the plain ones. So the power bench cannot move to the extracted cells until the sample's timing is mended
at ss, and the sign-off configuration keeps the plain netlists.

## Attempts

Each change below was run alone in the same split at tt on the extracted cells:

| change | total | saving |
|---|---|---|
| sampler clock tree as two clkbuf_2 from clk, no root buffer | 1.951 mW | 0.022 mW |
| spare code flop with its clock tied low, t1's load an inv_1 | 1.952 mW | 0.021 mW |
| second cell of every D chain a clkdlybuf4s25 (D 1.30 ns at ss) | 1.944 mW | 0.029 mW |
| rank 2 of the sampler as dlxtn_1 latches (needs the logic to take ph_x at the falling edge) | 1.929 mW | 0.044 mW |

Together they would save about 0.12 mW, a quarter of the 0.47 mW that the row needs. None is in the
product. What switches every sample is inherent to the five blocks as they stand: 42 kit flops (0.60 mW
extracted), 23 delay buffers (about 0.35 mW) and the ring's 15 IH switch pairs with their drivers (most of the
0.41 mW). The row needs a change of structure in the sampler, the D chains or the ring's switching, each of
which moves the transfer, the model's parameters and the timing, and needs the whole sign-off run again.

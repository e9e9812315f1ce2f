# clk against the latest residue

clk rose 4.5 ns after the Start pin. At ss the static bench's top interval (1.511 ns, tap 9) ends its residue
4.487 ns after the Start pin, through the conditioner, the line, the delay D of 1.3 ns and the decode, so clk
came 13 ps after the ring left IH, inside the 0.1 ns the IH legs need to switch off (`signoff sim
signoff/dootick.toml static --corner ss`, schematic). The plan had timed the residue from the conditioned
Start edge and clk from the pin.

Fix: clk now rises 4.8 ns after Start, still before the next code change (Stop + 0.3 ns, 5.4 ns at the
earliest). The static bench prints residue_end_max_ns and clk_margin_ns, and the project row
clk_after_residue holds the margin to 0.1 ns or more at every corner: 1.33, 0.31 and 1.70 ns at tt, ss and ff
in the `.ci/run` of commit 62ff450.

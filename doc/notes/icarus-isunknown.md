# Unknown-output check in Icarus

The logic testbench counts every clk edge at which any output of `dootick_logic` is unknown once rst_n has been
low for an edge. Its first version reported an unknown output at every edge, although each output printed as 0
or 1.

Icarus 13 returns 1 from `$isunknown` for a concatenation that mixes single bits and vectors, for example
`$isunknown({valid, dout})`, even when every bit is known. We now gather the outputs in one wire and test
`^outputs === 1'bx`, which Icarus evaluates correctly. A mutant of the logic without the dout reset shows
unknown outputs again, so the check still fails when it should.

.subckt flash_line s0 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 sd code8 code7 code6 code5 code4 code3 code2 code1 over vtrim vdd vss

* CELLS
xcell1 s0 t1 vtrim vdd vss delay_cell
xcell2 t1 t2 vtrim vdd vss delay_cell
xcell3 t2 t3 vtrim vdd vss delay_cell
xcell4 t3 t4 vtrim vdd vss delay_cell
xcell5 t4 t5 vtrim vdd vss delay_cell
xcell6 t5 t6 vtrim vdd vss delay_cell
xcell7 t6 t7 vtrim vdd vss delay_cell
xcell8 t7 t8 vtrim vdd vss delay_cell
xcell9 t8 t9 vtrim vdd vss delay_cell
xcell10 t9 t10 vtrim vdd vss delay_cell
* dummy cell so that t10 sees the load of every other tap
xcell11 t10 tail vtrim vdd vss delay_cell

* CODE FLOPS
xflop1 sd t1 vss vss vdd vdd code1 sky130_fd_sc_hd__dfxtp_1
xflop2 sd t2 vss vss vdd vdd code2 sky130_fd_sc_hd__dfxtp_1
xflop3 sd t3 vss vss vdd vdd code3 sky130_fd_sc_hd__dfxtp_1
xflop4 sd t4 vss vss vdd vdd code4 sky130_fd_sc_hd__dfxtp_1
xflop5 sd t5 vss vss vdd vdd code5 sky130_fd_sc_hd__dfxtp_1
xflop6 sd t6 vss vss vdd vdd code6 sky130_fd_sc_hd__dfxtp_1
xflop7 sd t7 vss vss vdd vdd code7 sky130_fd_sc_hd__dfxtp_1
xflop8 sd t8 vss vss vdd vdd code8 sky130_fd_sc_hd__dfxtp_1
xflop9 sd t9 vss vss vdd vdd over sky130_fd_sc_hd__dfxtp_1
* tap 10 is never sampled, this flop only matches its load
xflop10 sd t10 vss vss vdd vdd spare sky130_fd_sc_hd__dfxtp_1

* t1 goes to no selector input, so this gate gives it the load that t2 to t10 see there
xmatch1 t1 vss vss vdd vdd unused sky130_fd_sc_hd__clkdlybuf4s50_1

* WIRE LOADS
* taps cross to the residue selector
ctap10 t10 vss 5f
ctap9 t9 vss 5f
ctap8 t8 vss 5f
ctap7 t7 vss 5f
ctap6 t6 vss 5f
ctap5 t5 vss 5f
ctap4 t4 vss 5f
ctap3 t3 vss 5f
ctap2 t2 vss 5f
ctap1 t1 vss 5f
* tail stands in for the next cell of a longer line
ctail tail vss 2f
* code and sample clock run the length of the line
csd sd vss 10f
cover over vss 5f
ccode8 code8 vss 5f
ccode7 code7 vss 5f
ccode6 code6 vss 5f
ccode5 code5 vss 5f
ccode4 code4 vss 5f
ccode3 code3 vss 5f
ccode2 code2 vss 5f
ccode1 code1 vss 5f
.ends

.subckt residue_selector sd s0 t10 t9 t8 t7 t6 t5 t4 t3 t2 code8 code7 code6 code5 code4 code3 code2 code1 over
+ force_en force_sel rst_n res vdd vss

* STOP WINDOW
* A latch holds the Stop edge until Start falls, so the residue depends only on Stop's rising edge and
* never on its width. Clear wins, and a Stop after Start has fallen sets nothing. The set is a one-shot of
* sd, so a late Stop that is still high when the next Start rises sets nothing either. The clear waits a
* copy of D after Start falls, so a 2.0 ns Start cannot close the window before the top residue has ended.
xwo1 sd vss vss vdd vdd sd_1 sky130_fd_sc_hd__inv_1
xwo2 sd_1 vss vss vdd vdd sd_2 sky130_fd_sc_hd__inv_1
xwo3 sd_2 vss vss vdd vdd sd_3 sky130_fd_sc_hd__inv_1
xwo4 sd_3 vss vss vdd vdd sd_4 sky130_fd_sc_hd__inv_1
xwo5 sd_4 vss vss vdd vdd sd_late_b sky130_fd_sc_hd__inv_1
xws sd sd_late_b s0 vss vss vdd vdd set_b sky130_fd_sc_hd__nand3_1
xwq set_b window_b vss vss vdd vdd window sky130_fd_sc_hd__nand2_1
xwqb s0_hold window vss vss vdd vdd window_b sky130_fd_sc_hd__nand2_1
xwh1 s0 vss vss vdd vdd s0_a sky130_fd_sc_hd__clkdlybuf4s50_1
xwh2 s0_a vss vss vdd vdd s0_d sky130_fd_sc_hd__clkdlybuf4s50_1
xwh s0 s0_d vss vss vdd vdd s0_hold sky130_fd_sc_hd__or2_1

* MATCHED DELAY D
* Two clkdlybuf4s50 in every chain: D of 0.6 ns (ff) to 1.3 ns (ss) covers the code flops' clock-to-Q and
* the decode below, so the old selection is gone before the delayed Stop arrives. dlygate4sd3 is avoided
* because its long hvt pfet runs far too fast in the ss models.
xds1 window vss vss vdd vdd window_a sky130_fd_sc_hd__clkdlybuf4s50_1
xds2 window_a vss vss vdd vdd window_d sky130_fd_sc_hd__clkdlybuf4s50_1
xd2a t2 vss vss vdd vdd t2_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd2b t2_a vss vss vdd vdd td2 sky130_fd_sc_hd__clkdlybuf4s50_1
xd3a t3 vss vss vdd vdd t3_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd3b t3_a vss vss vdd vdd td3 sky130_fd_sc_hd__clkdlybuf4s50_1
xd4a t4 vss vss vdd vdd t4_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd4b t4_a vss vss vdd vdd td4 sky130_fd_sc_hd__clkdlybuf4s50_1
xd5a t5 vss vss vdd vdd t5_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd5b t5_a vss vss vdd vdd td5 sky130_fd_sc_hd__clkdlybuf4s50_1
xd6a t6 vss vss vdd vdd t6_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd6b t6_a vss vss vdd vdd td6 sky130_fd_sc_hd__clkdlybuf4s50_1
xd7a t7 vss vss vdd vdd t7_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd7b t7_a vss vss vdd vdd td7 sky130_fd_sc_hd__clkdlybuf4s50_1
xd8a t8 vss vss vdd vdd t8_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd8b t8_a vss vss vdd vdd td8 sky130_fd_sc_hd__clkdlybuf4s50_1
xd9a t9 vss vss vdd vdd t9_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd9b t9_a vss vss vdd vdd td9 sky130_fd_sc_hd__clkdlybuf4s50_1
xd10a t10 vss vss vdd vdd t10_a sky130_fd_sc_hd__clkdlybuf4s50_1
xd10b t10_a vss vss vdd vdd td10 sky130_fd_sc_hd__clkdlybuf4s50_1

* ONE-HOT OF THE CODE BOUNDARY
* Boundary n selects tap n+2, so the residue stays within Tc to 2Tc whichever way a code flop decides.
xnf force_en vss vss vdd vdd run sky130_fd_sc_hd__inv_1
xs2a code1 force_en vss vss vdd vdd s2_code sky130_fd_sc_hd__nor2_1
xs2b run force_sel vss vss vdd vdd s2_force sky130_fd_sc_hd__nor2_1
xs2 s2_code s2_force vss vss vdd vdd sel2 sky130_fd_sc_hd__or2_1
xs3 code2 code1 run vss vss vdd vdd sel3 sky130_fd_sc_hd__and3b_1
xs4a code3 code2 run vss vss vdd vdd s4_code sky130_fd_sc_hd__and3b_1
xs4b force_en force_sel vss vss vdd vdd s4_force sky130_fd_sc_hd__and2_1
xs4 s4_code s4_force vss vss vdd vdd sel4 sky130_fd_sc_hd__or2_1
xs5 code4 code3 run vss vss vdd vdd sel5 sky130_fd_sc_hd__and3b_1
xs6 code5 code4 run vss vss vdd vdd sel6 sky130_fd_sc_hd__and3b_1
xs7 code6 code5 run vss vss vdd vdd sel7 sky130_fd_sc_hd__and3b_1
xs8 code7 code6 run vss vss vdd vdd sel8 sky130_fd_sc_hd__and3b_1
xs9 code8 code7 run vss vss vdd vdd sel9 sky130_fd_sc_hd__and3b_1
xs10 over code8 run vss vss vdd vdd sel10 sky130_fd_sc_hd__and3b_1
xov over run vss vss vdd vdd overrange sky130_fd_sc_hd__and2_1

* TAP SELECTION
* Every delayed tap enters pin A of its nand2, and each group of three takes pins A, B, C in the same
* order, so the tap-to-reset paths differ only by the nand3 input position.
xg2 td2 sel2 vss vss vdd vdd g2 sky130_fd_sc_hd__nand2_1
xg3 td3 sel3 vss vss vdd vdd g3 sky130_fd_sc_hd__nand2_1
xg4 td4 sel4 vss vss vdd vdd g4 sky130_fd_sc_hd__nand2_1
xg5 td5 sel5 vss vss vdd vdd g5 sky130_fd_sc_hd__nand2_1
xg6 td6 sel6 vss vss vdd vdd g6 sky130_fd_sc_hd__nand2_1
xg7 td7 sel7 vss vss vdd vdd g7 sky130_fd_sc_hd__nand2_1
xg8 td8 sel8 vss vss vdd vdd g8 sky130_fd_sc_hd__nand2_1
xg9 td9 sel9 vss vss vdd vdd g9 sky130_fd_sc_hd__nand2_1
xg10 td10 sel10 vss vss vdd vdd g10 sky130_fd_sc_hd__nand2_1
xh1 g2 g3 g4 vss vss vdd vdd h1 sky130_fd_sc_hd__nand3_1
xh2 g5 g6 g7 vss vss vdd vdd h2 sky130_fd_sc_hd__nand3_1
xh3 g8 g9 g10 vss vss vdd vdd h3 sky130_fd_sc_hd__nand3_1

* An overrange sample holds the pulse off, and so does a Stop later than its selected tap.
xclr h1 h2 h3 overrange vss vss vdd vdd clear_b sky130_fd_sc_hd__nor4_1

* PULSE FORMER
* The pulse starts on the delayed window and ends on the selected delayed tap, both through one nand2, so
* its width is a plain difference of two edges. A latch in the pulse path shortened pulses near Tc by up
* to 60 ps, because the clear arrived before the latch had regenerated. The clear passes two inverters more
* than the window to make up for the one-shot and nand3 at the window's set, which had cut the shortest
* pulse below Tc at ss.
xsh1 window_d vss vss vdd vdd window_n sky130_fd_sc_hd__inv_1
xsh2 window_n vss vss vdd vdd window_s sky130_fd_sc_hd__inv_2
xcd1 clear_b vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
xcd2 clear_n vss vss vdd vdd clear_m sky130_fd_sc_hd__inv_1
xcd3 clear_m vss vss vdd vdd clear_l sky130_fd_sc_hd__inv_1
xcd4 clear_l ended vss vss vdd vdd clear_s sky130_fd_sc_hd__nor2_2
xpf window_s clear_s vss vss vdd vdd pulse_b sky130_fd_sc_hd__nand2_2
xrs pulse_b rst_n vss vss vdd vdd res_pre sky130_fd_sc_hd__nand2_2

* END LATCH
* The window now outlasts Start, so the selected tap falls while it is still open. Once the tap has ended
* the pulse this latch holds the clear until the delayed window closes, so no second pulse starts. It sits
* beside the clear path, and the pulse still ends through the nor2 alone. It is set only by a clear that
* comes while the pulse is high. Set by any clear in the open window, it turned an old selection's clear at
* the window's start into a lost pulse.
xes pulse_b clear_n vss vss vdd vdd end_set_b sky130_fd_sc_hd__nand2b_1
xeq end_set_b ended_b vss vss vdd vdd ended sky130_fd_sc_hd__nand2_1
xeqb window_d ended vss vss vdd vdd ended_b sky130_fd_sc_hd__nand2_1

* RING DRIVE
* The ring core drives its own switches, so res is one logic-level pulse with a light load. A buf_2 rose in
* about 0.35 ns at ss and -40 C (hvt pull-up), so a 0.3 ns pulse peaked at 1.43 V and the ring never saw it.
xdr res_pre vss vss vdd vdd res sky130_fd_sc_hd__buf_4

* WIRE LOADS
cw_window window vss 1f
cw_window_d window_d vss 1f
cw_td2 td2 vss 1f
cw_td3 td3 vss 1f
cw_td4 td4 vss 1f
cw_td5 td5 vss 1f
cw_td6 td6 vss 1f
cw_td7 td7 vss 1f
cw_td8 td8 vss 1f
cw_td9 td9 vss 1f
cw_td10 td10 vss 1f
cw_g2 g2 vss 1f
cw_g3 g3 vss 1f
cw_g4 g4 vss 1f
cw_g5 g5 vss 1f
cw_g6 g6 vss 1f
cw_g7 g7 vss 1f
cw_g8 g8 vss 1f
cw_g9 g9 vss 1f
cw_g10 g10 vss 1f
cw_h1 h1 vss 2f
cw_h2 h2 vss 2f
cw_h3 h3 vss 2f
cw_clear clear_b vss 2f
cw_pulse_b pulse_b vss 1f
cw_set set_b vss 1f
cw_res_pre res_pre vss 2f
cw_window_s window_s vss 1f
cw_s0_hold s0_hold vss 1f
cw_clear_s clear_s vss 1f
cw_ended ended vss 1f
.ends residue_selector

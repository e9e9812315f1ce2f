.subckt dootick start stop clk rst_n vtrim ibias cal_en force_en force_sel
+ code8 code7 code6 code5 code4 code3 code2 code1 over hit
+ phx14 phx13 phx12 phx11 phx10 phx9 phx8 phx7 phx6 phx5 phx4 phx3 phx2 phx1 phx0 vdd vss

* EDGE CONDITIONING
* Start and Stop pass the same conditioner, nand2 mux and buffer. Start's mux is tied to its first input.
* In calibration the Stop path's difference to Start is inside the tap-2 residue too, so N2 removes it.
xcond_a start start_c vdd vss conditioner
xcond_b stop stop_c vdd vss conditioner
xcal_inv cal_en vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1
xmux_t1 start_c vdd vss vss vdd vdd start_n sky130_fd_sc_hd__nand2_1
xmux_t2 vss vss vss vss vdd vdd start_off sky130_fd_sc_hd__nand2_1
xmux_t3 start_n start_off vss vss vdd vdd start_m sky130_fd_sc_hd__nand2_1
xmux_c1 stop_c cal_b vss vss vdd vdd stop_n sky130_fd_sc_hd__nand2_1
xmux_c2 replica cal_en vss vss vdd vdd replica_n sky130_fd_sc_hd__nand2_1
xmux_c3 stop_n replica_n vss vss vdd vdd stop_m sky130_fd_sc_hd__nand2_1
xbuf_t1 start_m vss vss vdd vdd start_b sky130_fd_sc_hd__inv_2
* Two inv_2 stand for an inv_4 on s0 and sd, because a parent level may use only kit cells of its leaves.
xbuf_t2 start_b vss vss vdd vdd s0 sky130_fd_sc_hd__inv_2
xbuf_t3 start_b vss vss vdd vdd s0 sky130_fd_sc_hd__inv_2
xbuf_c1 stop_m vss vss vdd vdd stop_b sky130_fd_sc_hd__inv_2
xbuf_c2 stop_b vss vss vdd vdd sd sky130_fd_sc_hd__inv_2
xbuf_c3 stop_b vss vss vdd vdd sd sky130_fd_sc_hd__inv_2

* LATE AND MISSING STOP
* A Stop after Start has fallen reads as overrange, and hit toggles on every Stop while Start is high, so a
* frame without one leaves it as it was. Both flops take Start from ahead of s0: on s0 they missed their
* setup at ss for Stops up to 0.1 ns after Start. The toggle is an edge on sd, so a late Stop still high
* when the next Start rises does not count. The xor2 sees Start through its own inverter, because its
* input load follows hit and moved s0 by 3 ps every other frame. stop_c and stop_n carry matching loads.
xlate sd start_n vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1
xover over_line late vss vss vdd vdd over sky130_fd_sc_hd__or2_1
xhit_start start_c vss vss vdd vdd start_own sky130_fd_sc_hd__inv_1
xhit_inv hit vss vss vdd vdd hit_b sky130_fd_sc_hd__inv_1
xhit_next hit_b start_own vss vss vdd vdd hit_next sky130_fd_sc_hd__xor2_1
xhit sd hit_next vss vss vdd vdd hit sky130_fd_sc_hd__dfxtp_1
cmatch_stop_n stop_n vss 2f
xmatch_stop_c stop_c vss vss vdd vdd stop_own sky130_fd_sc_hd__inv_1

* CALIBRATION REPLICA
* A copy of cell 1 on the same trim, so in calibration Stop arrives exactly one cell after s0. Its dummy
* load stands for the next cell that cell 1 drives.
xreplica start_c replica vtrim vdd vss delay_cell
xreplica_load replica replica_tail vtrim vdd vss delay_cell

* CONVERTER
xline s0 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 sd code8 code7 code6 code5 code4 code3 code2 code1 over_line vtrim
+ vdd vss flash_line
xselect sd s0 t10 t9 t8 t7 t6 t5 t4 t3 t2 code8 code7 code6 code5 code4 code3 code2 code1 over
+ force_en force_sel rst_n res vdd vss residue_selector
xring res ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss ring
xsample p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clk
+ phx14 phx13 phx12 phx11 phx10 phx9 phx8 phx7 phx6 phx5 phx4 phx3 phx2 phx1 phx0 vdd vss phase_sampler

* WIRE LOADS
cw_start_c start_c vss 2f
cw_stop_c stop_c vss 2f
cw_start_m start_m vss 1f
cw_stop_m stop_m vss 1f
cw_start_n start_n vss 1f
cw_stop_n stop_n vss 1f
cw_replica_n replica_n vss 1f
cw_s0 s0 vss 5f
cw_over_line over_line vss 1f
cw_late late vss 1f
cw_hit hit vss 5f
cw_hit_next hit_next vss 1f
cw_replica replica vss 2f
cw_res res vss 20f
* Routes from the ring core's edge to the sampler stay here once the core is drawn.
cw_p0 p0 vss 2f
cw_p1 p1 vss 2f
cw_p2 p2 vss 2f
cw_p3 p3 vss 2f
cw_p4 p4 vss 2f
cw_p5 p5 vss 2f
cw_p6 p6 vss 2f
cw_p7 p7 vss 2f
cw_p8 p8 vss 2f
cw_p9 p9 vss 2f
cw_p10 p10 vss 2f
cw_p11 p11 vss 2f
cw_p12 p12 vss 2f
cw_p13 p13 vss 2f
cw_p14 p14 vss 2f
.ends dootick

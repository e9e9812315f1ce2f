.subckt dootick start stop clk rst_n vtrim ibias cal_en force_en force_sel
+ code8 code7 code6 code5 code4 code3 code2 code1 over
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
xbuf_t2 start_b vss vss vdd vdd s0 sky130_fd_sc_hd__inv_4
xbuf_c1 stop_m vss vss vdd vdd stop_b sky130_fd_sc_hd__inv_2
xbuf_c2 stop_b vss vss vdd vdd sd sky130_fd_sc_hd__inv_4

* CALIBRATION REPLICA
* A copy of cell 1 on the same trim, so in calibration Stop arrives exactly one cell after s0. Its dummy
* load stands for the next cell that cell 1 drives.
xreplica start_c replica vtrim vdd vss delay_cell
xreplica_load replica replica_tail vtrim vdd vss delay_cell

* CONVERTER
xline s0 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 sd code8 code7 code6 code5 code4 code3 code2 code1 over vtrim vdd vss
+ flash_line
xselect sd s0 t10 t9 t8 t7 t6 t5 t4 t3 t2 code8 code7 code6 code5 code4 code3 code2 code1 over
+ force_en force_sel rst_n res resb vdd vss residue_selector
xring res resb ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss ring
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
cw_replica replica vss 2f
cw_res res vss 20f
cw_resb resb vss 20f
.ends dootick

.subckt phase_sampler p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clk phx14 phx13 phx12 phx11 phx10 phx9 phx8 phx7 phx6 phx5 phx4 phx3 phx2 phx1 phx0 vdd vss

* CLOCK TREE
xroot clk vss vss vdd vdd clock sky130_fd_sc_hd__clkbuf_2
xleafnow clock vss vss vdd vdd clocknow sky130_fd_sc_hd__clkbuf_4     $ rank 1, 15 flops
xleaflast clock vss vss vdd vdd clocklast sky130_fd_sc_hd__clkbuf_4   $ rank 2, 15 flops

* RANK 1
xnow14 clocknow p14 vss vss vdd vdd now14 sky130_fd_sc_hd__dfxtp_1
xnow13 clocknow p13 vss vss vdd vdd now13 sky130_fd_sc_hd__dfxtp_1
xnow12 clocknow p12 vss vss vdd vdd now12 sky130_fd_sc_hd__dfxtp_1
xnow11 clocknow p11 vss vss vdd vdd now11 sky130_fd_sc_hd__dfxtp_1
xnow10 clocknow p10 vss vss vdd vdd now10 sky130_fd_sc_hd__dfxtp_1
xnow9 clocknow p9 vss vss vdd vdd now9 sky130_fd_sc_hd__dfxtp_1
xnow8 clocknow p8 vss vss vdd vdd now8 sky130_fd_sc_hd__dfxtp_1
xnow7 clocknow p7 vss vss vdd vdd now7 sky130_fd_sc_hd__dfxtp_1
xnow6 clocknow p6 vss vss vdd vdd now6 sky130_fd_sc_hd__dfxtp_1
xnow5 clocknow p5 vss vss vdd vdd now5 sky130_fd_sc_hd__dfxtp_1
xnow4 clocknow p4 vss vss vdd vdd now4 sky130_fd_sc_hd__dfxtp_1
xnow3 clocknow p3 vss vss vdd vdd now3 sky130_fd_sc_hd__dfxtp_1
xnow2 clocknow p2 vss vss vdd vdd now2 sky130_fd_sc_hd__dfxtp_1
xnow1 clocknow p1 vss vss vdd vdd now1 sky130_fd_sc_hd__dfxtp_1
xnow0 clocknow p0 vss vss vdd vdd now0 sky130_fd_sc_hd__dfxtp_1

* RANK 2
xlast14 clocklast now14 vss vss vdd vdd last14 sky130_fd_sc_hd__dfxtp_1
xlast13 clocklast now13 vss vss vdd vdd last13 sky130_fd_sc_hd__dfxtp_1
xlast12 clocklast now12 vss vss vdd vdd last12 sky130_fd_sc_hd__dfxtp_1
xlast11 clocklast now11 vss vss vdd vdd last11 sky130_fd_sc_hd__dfxtp_1
xlast10 clocklast now10 vss vss vdd vdd last10 sky130_fd_sc_hd__dfxtp_1
xlast9 clocklast now9 vss vss vdd vdd last9 sky130_fd_sc_hd__dfxtp_1
xlast8 clocklast now8 vss vss vdd vdd last8 sky130_fd_sc_hd__dfxtp_1
xlast7 clocklast now7 vss vss vdd vdd last7 sky130_fd_sc_hd__dfxtp_1
xlast6 clocklast now6 vss vss vdd vdd last6 sky130_fd_sc_hd__dfxtp_1
xlast5 clocklast now5 vss vss vdd vdd last5 sky130_fd_sc_hd__dfxtp_1
xlast4 clocklast now4 vss vss vdd vdd last4 sky130_fd_sc_hd__dfxtp_1
xlast3 clocklast now3 vss vss vdd vdd last3 sky130_fd_sc_hd__dfxtp_1
xlast2 clocklast now2 vss vss vdd vdd last2 sky130_fd_sc_hd__dfxtp_1
xlast1 clocklast now1 vss vss vdd vdd last1 sky130_fd_sc_hd__dfxtp_1
xlast0 clocklast now0 vss vss vdd vdd last0 sky130_fd_sc_hd__dfxtp_1

* DIFFERENTIATOR
xdiff14 now14 last14 vss vss vdd vdd phx14 sky130_fd_sc_hd__xor2_1
xdiff13 now13 last13 vss vss vdd vdd phx13 sky130_fd_sc_hd__xor2_1
xdiff12 now12 last12 vss vss vdd vdd phx12 sky130_fd_sc_hd__xor2_1
xdiff11 now11 last11 vss vss vdd vdd phx11 sky130_fd_sc_hd__xor2_1
xdiff10 now10 last10 vss vss vdd vdd phx10 sky130_fd_sc_hd__xor2_1
xdiff9 now9 last9 vss vss vdd vdd phx9 sky130_fd_sc_hd__xor2_1
xdiff8 now8 last8 vss vss vdd vdd phx8 sky130_fd_sc_hd__xor2_1
xdiff7 now7 last7 vss vss vdd vdd phx7 sky130_fd_sc_hd__xor2_1
xdiff6 now6 last6 vss vss vdd vdd phx6 sky130_fd_sc_hd__xor2_1
xdiff5 now5 last5 vss vss vdd vdd phx5 sky130_fd_sc_hd__xor2_1
xdiff4 now4 last4 vss vss vdd vdd phx4 sky130_fd_sc_hd__xor2_1
xdiff3 now3 last3 vss vss vdd vdd phx3 sky130_fd_sc_hd__xor2_1
xdiff2 now2 last2 vss vss vdd vdd phx2 sky130_fd_sc_hd__xor2_1
xdiff1 now1 last1 vss vss vdd vdd phx1 sky130_fd_sc_hd__xor2_1
xdiff0 now0 last0 vss vss vdd vdd phx0 sky130_fd_sc_hd__xor2_1

* WIRE LOAD
cwclock clock vss 4f
cwclocknow clocknow vss 10f                       $ spans 15 flops
cwclocklast clocklast vss 10f
cwp14 p14 vss 3f                                 $ route from the ring
cwp13 p13 vss 3f
cwp12 p12 vss 3f
cwp11 p11 vss 3f
cwp10 p10 vss 3f
cwp9 p9 vss 3f
cwp8 p8 vss 3f
cwp7 p7 vss 3f
cwp6 p6 vss 3f
cwp5 p5 vss 3f
cwp4 p4 vss 3f
cwp3 p3 vss 3f
cwp2 p2 vss 3f
cwp1 p1 vss 3f
cwp0 p0 vss 3f
cwnow14 now14 vss 2f
cwnow13 now13 vss 2f
cwnow12 now12 vss 2f
cwnow11 now11 vss 2f
cwnow10 now10 vss 2f
cwnow9 now9 vss 2f
cwnow8 now8 vss 2f
cwnow7 now7 vss 2f
cwnow6 now6 vss 2f
cwnow5 now5 vss 2f
cwnow4 now4 vss 2f
cwnow3 now3 vss 2f
cwnow2 now2 vss 2f
cwnow1 now1 vss 2f
cwnow0 now0 vss 2f
cwlast14 last14 vss 1f
cwlast13 last13 vss 1f
cwlast12 last12 vss 1f
cwlast11 last11 vss 1f
cwlast10 last10 vss 1f
cwlast9 last9 vss 1f
cwlast8 last8 vss 1f
cwlast7 last7 vss 1f
cwlast6 last6 vss 1f
cwlast5 last5 vss 1f
cwlast4 last4 vss 1f
cwlast3 last3 vss 1f
cwlast2 last2 vss 1f
cwlast1 last1 vss 1f
cwlast0 last0 vss 1f
cwphx14 phx14 vss 5f                              $ route to the logic
cwphx13 phx13 vss 5f
cwphx12 phx12 vss 5f
cwphx11 phx11 vss 5f
cwphx10 phx10 vss 5f
cwphx9 phx9 vss 5f
cwphx8 phx8 vss 5f
cwphx7 phx7 vss 5f
cwphx6 phx6 vss 5f
cwphx5 phx5 vss 5f
cwphx4 phx4 vss 5f
cwphx3 phx3 vss 5f
cwphx2 phx2 vss 5f
cwphx1 phx1 vss 5f
cwphx0 phx0 vss 5f
.ends

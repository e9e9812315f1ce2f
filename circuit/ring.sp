.subckt ring_stage in out resn resp vbnl vbpl vcn vcp vdd vss

* INVERTER
xinvn out in sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ small, its gate is most of the next node's load
xinvp out in sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                   $ 3x nfet, the pull-up is the slow side at ss

* IL LEGS
xlnc sn vcn ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ cascode
xlnm ln vbnl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ 0.4x the IL reference, fL under 10 MHz
xlpc sp vcp lp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ cascode
xlpm lp vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ 0.4x the IL reference

* IH LEGS
* Each leg is its switch alone. A mirror in series would sit in triode at IH and only add resistance and
* junction charge, so IH is set by the switch widths and the supply.
xhn sn resn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58                 $ about 1.5 mA at ss cold by the table
xhp sp resp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                    $ about 0.84 mA at ss cold, the slower edge, sets fH
.ends

.subckt ring res ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss

* SWITCH DRIVERS
* One split into two matched buffer pairs: resn drives the nfet switches and resp the pfet ones. The resp leg
* passes a transmission gate where the resn leg passes an inverter, so both legs have the same depth.
* There are no keepers across the legs, because they slow the edges that short residues need.
xd1n res_b res vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ light load on the selector's res
xd1p res_b res vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2n split_n res_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ resn leg of the split
xd2p split_n res_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xtgn split_p vdd res_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ resp leg, always on, stands in for the inverter
xtgp split_p vss res_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3an mid_n split_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ fan-out about 3
xd3ap mid_n split_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xd3bn mid_p split_p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58         $ fan-out about 4
xd3bp mid_p split_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xd4an resn mid_n vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58            $ fan-out about 3 into 15 nfet switch gates
xd4ap resn mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58         $ rise sets IH turn-on at ss cold
xd4bn resp mid_p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58              $ fall sets IH turn-on at ss cold
xd4bp resp mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58             $ fan-out about 4 into 15 pfet switch gates

* IL BIAS
xrhn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ diode, reference for the IL and cascode lines
* A MiM capacitor to vdd starts ibias near its bias through the supply ramp and steadies it while the
* ring switches.
xkickn ibias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrlt vbpl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ about 6 uA from ibias
xrlpc vbpl vcp mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ cascode
xrlp mp vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ IL pfet reference
xrlq qnl vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ copy for the nfet side
xrlqc vbnl vcp qnl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ cascode
xrlnc vbnl vcn mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ cascode
xrln mn vbnl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ IL nfet reference

* CASCODE BIAS
xrcq vcn vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ feeds vcn
xrcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ weak diode puts vcn one vdsat above vgs
xrcm vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ feeds vcp
xrcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ weak diode puts vcp one vdsat below

* STAGES
xs0 p14 p0 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs1 p0 p1 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs2 p1 p2 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs3 p2 p3 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs4 p3 p4 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs5 p4 p5 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs6 p5 p6 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs7 p6 p7 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs8 p7 p8 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs9 p8 p9 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs10 p9 p10 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs11 p10 p11 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs12 p11 p12 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs13 p12 p13 resn resp vbnl vbpl vcn vcp vdd vss ring_stage
xs14 p13 p14 resn resp vbnl vbpl vcn vcp vdd vss ring_stage

* WIRE LOAD
cw0 p0 vss 1f                                                  $ stage to stage
cw1 p1 vss 1f
cw2 p2 vss 1f
cw3 p3 vss 1f
cw4 p4 vss 1f
cw5 p5 vss 1f
cw6 p6 vss 1f
cw7 p7 vss 1f
cw8 p8 vss 1f
cw9 p9 vss 1f
cw10 p10 vss 1f
cw11 p11 vss 1f
cw12 p12 vss 1f
cw13 p13 vss 1f
cw14 p14 vss 1f
cw_resn resn vss 10f                                             $ switch line along 15 stages
cw_resp resp vss 10f
cw_res_b res_b vss 1f
cw_split_n split_n vss 1f
cw_split_p split_p vss 1f
cw_mid_n mid_n vss 1f
cw_mid_p mid_p vss 1f
.ends

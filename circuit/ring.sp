.subckt ring_stage in out res resb vbnh vbph vbnl vbpl vcn vcp vdd vss

* INVERTER
xinvn out in sn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ low drop at IH current, ss 1.62 V limits
xinvp out in sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ 4x nfet, pull-up is the slow side at ss

* IL LEGS
xlnc sn vcn ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ cascode
xlnm ln vbnl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ half the IL reference, fL 5-8 MHz
xlpc sp vcp lp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ cascode
xlpm lp vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ half the IL reference

* IH LEGS
xhns sn res hn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                   $ switch, fH at ss against res load
xhnm hn vbnh vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                $ 14x reference, short for small bias-line load
xhps sp resb hp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                 $ switch, fH at ss against resb load
xhpm hp vbph vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6                $ 17x reference, short for small bias-line load
.ends

.subckt ring res resb ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss

* IH BIAS
xrhn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ diode, 48 uA/um at 40 uA (tables, tt)
xrhm vbph ibias vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94         $ twice ibias, speeds vbph at start-up
xrhp vbph vbph vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                 $ diode, 27 uA/um

* IL BIAS
xrlt vbpl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ about 6 uA from ibias
xrlpc vbpl vcp mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ cascode
xrlp mp vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ IL pfet reference
xrlq qnl vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ copy for the nfet side
xrlqc vbnl vcp qnl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ cascode
xrlnc vbnl vcn mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ cascode
xrln mn vbnl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ IL nfet reference

* CASCODE BIAS
xrcq vcn vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ feeds vcn
xrcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ weak diode puts vcn one vdsat above vgs
xrcm vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ feeds vcp
xrcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ weak diode puts vcp one vdsat below

* STAGES
xs0 p14 p0 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs1 p0 p1 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs2 p1 p2 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs3 p2 p3 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs4 p3 p4 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs5 p4 p5 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs6 p5 p6 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs7 p6 p7 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs8 p7 p8 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs9 p8 p9 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs10 p9 p10 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs11 p10 p11 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs12 p11 p12 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs13 p12 p13 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage
xs14 p13 p14 res resb ibias vbph vbnl vbpl vcn vcp vdd vss ring_stage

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
.ends

.subckt delay_cell in out vtrim vdd vss

* FIRST STAGE
* unstarved rise, 1.5 times the switch
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* switch kept small, it is the line's input load
xn1 mid in foot1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L=0.5 keeps starving current flat over vds, 30 uA/um at 1.0 V (tables.current_density)
xf1 foot1 vtrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* drives the tap load of about 13 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* switch wide enough that the footer sets the current
xn2 out mid foot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.6 times the first footer, as the tap load is 1.6 times the load on mid
xf2 foot2 vtrim vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* wire load
cmid mid vss 1f
.ends

.subckt conditioner in out vdd vss
* small input load on the pin
xfirst in vss vss vdd vdd middle sky130_fd_sc_hd__inv_1
* drives the mux and the first cell
xsecond middle vss vss vdd vdd out sky130_fd_sc_hd__inv_2

* wire load
cmiddle middle vss 1f
.ends

# The kit's slow hvt pfet at L = 0.5 um

At the ss corner, sky130_fd_pr__pfet_01v8_hvt with W = 0.42 um and L = 0.5 um fails the BSIM4 parameter check
(Dsub and Pclm come out negative) and ngspice aborts the transient. dlygate4sd3_1 has two such devices, so every
deck that holds one stops at ss.

signoff starts ngspice with `set ngbehavior=hsa` and `set ng_nomodcheck`, and then the deck runs. The device
is not sound, though. At -40 C with 0.9 V on gate and drain it conducts 3.6 uA, where the same pfet at
L = 0.15 um conducts 17 nA and at L = 1 um 0.4 nA. In ngspice the A to X delay of dlygate4sd3_1 with an inv_1
load is then 0.29 ns rising and 0.33 ns falling at ss, against 0.38 ns at tt and 0.94 ns in the kit's
ss_n40C_1v60 Liberty.

- Our own runs use the same start-up settings as signoff (`dootick.tables.run_ngspice` writes them to a
  .spiceinit when none is set), so figures match between the two.
- Any delay built from dlygate4sd3_1 is about three times too short at ss in ngspice, exactly where clock-to-Q
  is longest (DR4).

The matched delay D is therefore two clkdlybuf4s50_1 cells on the Stop window and on every selectable tap, and
the taps' selector load in the trim deck is the same cell. clkdlybuf4s50_1 passes the model check at ss and
orders its corners as expected: 0.40 ns at tt, 0.67 ns at ss and 0.30 ns at ff for one cell rising (kit-cell
bench with an inv_1 load).

# Ring start-up and the IH bias lines

The first ring had L = 0.25 um IH mirrors and 20 uA into ibias. After the supply ramp the ring took 16 ns at tt
to start, because the bias lines are charged only by the reference currents. The 15 IH pfet mirrors hold
about 0.5 pF on vbph, which follows vdd up during the ramp and must then be pulled down by about 1.1 V with
20 uA.

We cut the mirror length to 0.15 um, which the triode operation at IH allows (see the note on the fH
spread), raised ibias to 40 uA and doubled the current that pulls vbph down. start_ns is now 9 to 15 ns over
the corners, against the 20 ns row. The static bias current is about 100 uA from vdd.

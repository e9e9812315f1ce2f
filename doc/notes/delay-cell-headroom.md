# Delay cell headroom at the slow corner

The first cell had 1 um footers, a 0.84 um first pfet and a 2 um second pfet. It gave 200 ps at tt with
vtrim at 1.2 V, but at ss (1.62 V, -40 C) it reached only 195 ps with vtrim at vdd - 0.1, so the trim had no
margin there.

The footers were not the limit. The gm/ID tables give 147 uA/um for the L = 0.5 nfet at ss with 1.52 V on its
gate, against 30 uA/um at tt and 1.0 V. The cell was slow at ss because of its unstarved pfet edges and the
switch nfet in series with the footer.

We widened the pfets (1.26 and 2.5 um) and set the footers to 2 and 3.2 um. The vtrim for 200 ps comes from
the trim deck, and the fastest cell from a four-cell chain with the tap loads (rise and fall):

| corner | vtrim for 200 ps | Tc with vtrim at vdd - 0.1 |
|---|---|---|
| tt | 1.00 V | 110 and 106 ps |
| ss | 1.10 V | 155 and 150 ps |
| ff | 0.95 V | not run |

The second footer is 1.6 times the first because the tap load is about 1.6 times the load on the inner node.
With that ratio the rise and fall delays agree within 1 % at tt, which keeps the falling edge of Start from
reaching tap 10 late.

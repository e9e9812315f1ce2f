# res and resb drivers

The ring's IH switches load resb with about 0.5 pF and res with about 0.15 pF. The first drivers (a nand2_4
into an inv_16 and a buf_8) gave res and resb edges near 250 ps, as long as the shortest residue, so short
pulses never reached full swing and the pulse width seen by the ring shrank with the residue.

Each line now has a tapered chain at a fan-out near four, with stage counts chosen so that res and resb also
switch together (see ring-carry-over.md). The drivers draw about 0.5 mW at 200 MS/s, which is over the budget
line for the ring and its bias; smaller switches in the ring are the way back.

## Drivers moved into the ring core

The selector's kit drivers for res and resb are gone. The ring core now drives its own switches from one res
(a kit buf_4 in the selector), with buffer pairs of standard-threshold devices sized for ss and -40 C. The
sizes, the failures on the way and the transfer that they give are in the note on the ring transfer.

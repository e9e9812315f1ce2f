# Ring core power

The whole converter draws 1.60 mW at tt against the specification's 1.5 mW, and the ring core with its own
res drivers (0.57 mW against a 0.2 mW share) is the largest share over budget. We tried gate-switched IH
legs: each IH leg is its switch alone, with no mirror in series, because at IH the mirrors hnm and hpm sit in
triode and only add resistance and junction charge. The pfet IH bias line (xrhm, xrhp and the MiM capacitor on
vbph) then has nothing to bias and goes, which also removes a 40 uA branch from vdd. The ibias diode xrhn
stays as the reference of the IL and cascode lines. The switches and the last two driver stages are sized
down to the new gate load.

The best gate-switched core (E below) meets the power row, raises fH at ss, and brings the extracted core
over the 400 MHz row. Its transfer at ss is better than the mirrored core's, but at tt it bends more, at both
step ceilings. The transfer rows hold at every corner, so the worst corner decides them, and there core E is
better on both figures (ss: 9.0 % and 14.7 ps against 16.6 % and 16.5 ps). circuit/ring.sp is now core E.
Below, "present core" is the mirrored core that it replaced.

## How the figures were taken

Power is that of the whole converter from `dootick.converter.simulate` at tt (1.8 V, 27 C), vtrim 1.004 V,
every interval held at 0.5 ns (0.39 ns of residue at the ring), averaged over the 17 kept samples, on the
schematic. One run takes about 5 minutes. The ring core's own share is the transfer bench's `ring_power_mw`.
Transfer figures are from the transfer bench on the schematic (reltol 1e-4, 10 ps step ceiling unless a 5 ps
one is named). fH, fL and start-up are from the ring deck with the phase sampler, on the schematic, at the
corner's temperature. All runs were made in a scratch folder outside the project and are named below by run.

## Sizing the switches

Ring deck at ss, -40 C, 1.62 V, with the driver stages scaled with the gate load.

| inverter n / p | switch n / p | fH | run |
|---|---|---|---|
| 2 / 6 um, mirrored legs (present core) | 6 / 13 um | 435 MHz | base_ss162 |
| 2 / 6 um | 3 / 6 um | 383 MHz | va_3_6 |
| 2 / 6 um | 4 / 8 um | 428 MHz | va_4_8 |
| 2 / 6 um | 5 / 8 um | 436 MHz | va_5_8 |
| 2 / 6 um | 3 / 10 um | 437 MHz | va_3_10 |
| 2 / 6 um | 3.5 / 9 um | 435 MHz | va_3.5_9 |
| 2 / 6 um | 3.5 / 9.5 um | 440 MHz | vc_2_6_3.5_9.5 |
| 2 / 6 um | 3.5 / 10 um | 445 MHz | vc_2_6_3.5_10 |
| 2 / 6 um | 4 / 10 um | 451 MHz | va_4_10 |
| 2 / 6 um | 4.5 / 10 um | 456 MHz | vc_ss162 |
| 1.5 / 6 um | 3 / 10 um | 416 MHz | vc_1.5_6_3_10 |
| 2.5 / 6 um | 3 / 10 um | 445 MHz | vc_2.5_6_3_10 |
| 2 / 5 um | 3.5 / 10 um | 446 MHz | vc_2_5_3.5_10 |
| 2 / 7 um | 3.5 / 9 um | 427 MHz | vc_2_7_3.5_9 |

The pull-up sets fH at ss, as the tables predict: at ss and -40 C a pfet of L = 0.15 um carries 84 uA/um at
full gate and an nfet 323 uA/um. Without the mirrors the switches need 13.5 to 14.5 um of gate a stage in
place of 19 um for the same fH. Wider inverters load the ring nodes more than they add drive.

## Attempts

| core | power | ring core, tt | chord tt | residual tt | chord ss | residual ss | runs |
|---|---|---|---|---|---|---|---|
| present core, mirrored legs | 1.603 mW | 0.569 mW | 9.70 % | 7.41 ps | 16.62 % | 16.54 ps | pw_base, tr_base_tt, tr_base_ss |
| A: switches 3.5 / 10 um, inverter pfet 5 um | 1.432 mW | 0.398 mW | 6.58 % | 7.66 ps | 14.41 % | 18.35 ps | pw_cand1, tr_cand1_tt, tr_cand1_ss |
| B: A with the inverter pfet at 6 um | 1.436 mW | 0.403 mW | 4.61 % | 9.88 ps | 17.22 % | 11.93 ps | pw_new2, tr_new2_tt, tr_new2_ss |
| C: B with drivers at about 0.65x | 1.404 mW | not run | not run | not run | 3.44 % | 21.87 ps | pw_new3, tr_new3_ss |
| D: B with the MiM on ibias kept | 1.437 mW | 0.402 mW | 4.07 % | 9.68 ps | 6.11 % | 12.77 ps | pw_new2k, tr_new2k_tt, tr_new2k_ss |
| D with the full-size drivers | not run | 0.446 mW | 5.65 % | 13.11 ps | not run | not run | tr_va_tt |
| E: D with 4.5 um nfet switches | 1.454 mW | 0.418 mW | 3.57 % | 8.41 ps | 9.02 % | 14.68 ps | pw_vc, tr_vc_tt, tr_vc_ss |

The last driver stages of A, B, D and E keep the fan-out of the present core into the smaller load: resn
4.5 / 13.5 um after 1.5 / 4.5 um, resp 9 / 27 um after 2.5 / 7.5 um.

- A. fL at 1.98 V rose to 10.2 MHz at ss and 10.0 MHz at tt (runs nw_ss198, nw_tt198), over the 10 MHz
  budget, because the smaller pfet gate also lightens the ring node at IL.
- B. fL went back under 10 MHz. The ss figures moved within the scatter, but the tt residual grew.
- C. Weaker drivers save another 0.03 mW but compress the shortest residues at ss: 0.7 Tc and 0.9 Tc gave
  3.99 and 4.12 transitions, against 3.79 and 4.65 for the present core. Not taken.
- D. The MiM on ibias costs no power. With it the ss chord error fell from 17.2 % to 6.1 %, which is within
  the scatter that the note on the ring transfer describes, so we do not credit the capacitor with it.
- E. Wider nfet switches for a faster fall at IH. fH at ss and 1.62 V is 456 MHz, and of the cores that keep
  fL under 10 MHz its tt residual came closest to the present core's at the 10 ps ceiling.

At the 5 ps ceiling the tt transfer gave 0.73 % and 7.17 ps for the present core (t5_base_tt), 2.62 % and
9.58 ps for D (t5_new2k_tt), and 4.08 % and 9.98 ps for E (t5_vc_tt). The gate-switched cores thus bend more
at tt than the present core at both ceilings, by more than the numerical scatter between them. Their sample
means inside Tc to 2Tc show plateaus of about 0.3 transition (D at 1.35 to 1.5 Tc and 1.65 to 1.8 Tc), where
the present core steps evenly. This is the one point on which E is worse, and it is why E was not taken.

## Core E

Sizes that differ from circuit/ring.sp:

| device | present core | core E |
|---|---|---|
| IH nfet leg | xhns 6 um in series with xhnm 16 um | xhn 4.5 um from sn to vss, gate resn |
| IH pfet leg | xhps 13 um in series with xhpm 40 um | xhp 10 um from sp to vdd, gate resp |
| xd3an / xd3ap | 2.5 / 7.5 um | 1.5 / 4.5 um |
| xd3bn / xd3bp | 3.5 / 10.5 um | 2.5 / 7.5 um |
| xd4an / xd4ap | 8 / 24 um | 4.5 / 13.5 um |
| xd4bn / xd4bp | 12 / 36 um | 9 / 27 um |
| pfet IH bias | xrhm, xrhp, xkickp | removed |

The stages lose their vbnh and vbph pins. The layout script draws core E without change, and the ring's
configuration passes DRC, LVS and the planted layout fault on it.

| corner | fH at 1.62 V | fH at 1.98 V | fL at 1.62 V | fL at 1.98 V | start-up at 1.62 V | runs |
|---|---|---|---|---|---|---|
| tt | 545 MHz | 769 MHz | 6.3 MHz | 9.2 MHz | 1.9 ns | vc_tt162, vc_tt198 |
| ss | 456 MHz | 709 MHz | 5.2 MHz | 9.5 MHz | 7.3 ns | vc_ss162, vc_ss198 |
| ff | 628 MHz | 836 MHz | 6.7 MHz | 8.1 MHz | 0.7 ns | vc_ff162, vc_ff198 |

At ff, 1.98 V and -40 C core E gives 946 MHz and an fL of 11.1 MHz (run vc_ff198cold), against 875 MHz
and 11.4 MHz for the present core (run base_ff198cold). Scaled by fH, the largest advance at that crossing
would grow from 19.8 to about 21.4 transitions, still under 26. The transfer bench was not run there.

On the extracted core the ring_core deck gives 418.5 MHz at ss and 1.62 V, against 388 MHz for the present
core, so E meets the 400 MHz row where the present core does not (signoff run of the ring's configuration on a
copy of the project with core E). The mirror nodes hn and hp and their junctions are gone from every stage.

With core E the planted fault that narrowed the IH nfet mirror (ring_mirror_width) has no device to patch. Its
place is taken by ring_switch_width, the IH pfet switch drawn at 1 um in place of 10 um, which gave 321 MHz at
tt and 1.98 V (run vcfault_tt198), under the 400 MHz of ring_fih.

## Where the power goes

A ring-only deck at tt (ring, phase sampler and a buf_4 on res, 0.5 ns pulses at 200 MS/s) drew 0.954 mW
with the present core, 0.378 mW of it from the driver supply, that is the switch gates and the driver chain.
With 4 / 10 um gate-switched legs it drew 0.800 mW, 0.281 mW of it from the drivers (runs dg_base,
dg_va_4_10). The ring core's static draw at IL fell from 0.131 to 0.070 mW without the pfet IH bias line
(runs st_base, st_va). The rest is the switching of the ring and the sampler, which the residue sets. Even
without the mirrors the switches of core E hold about 0.42 pF (15 x 14.5 um at the present core's 1.9 fF per
um of gate), over the 0.3 pF that the power budget allows.

## Nfet-only starving

With only the nfet side starved and switched, and the inverter's pfet source on vdd, 2 um nfet switches gave
513 MHz at ss and 1.62 V (run vb_2), 30 um of switch gate in all. fL rose to 17.6 MHz at tt (run vb_3tt,
3 um switches) and would need IL legs about twice as long. We did not pursue it: at IL every rise is then fast
and every fall slow, so the ring's transitions arrive in pairs and the phase sampler reads the advance in steps
of two transitions, which halves the ring's resolution.

## Open

The tt bend of the gate-switched cores is not understood. Candidates are the sharper IH turn-on, now that the
IH current follows the switch gate with no mirror to limit it, and the switch charge, which now lands on sn
and sp with the rail behind the switch.

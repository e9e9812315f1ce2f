# Crossing corners

The locked corners pair slow devices with cold and low supply and fast devices with hot and high supply. The
range also allows the crossings below, and every block's shortest bench is run once at each of them outside CI.
`python -m dootick.crossings --workdir build/crossings` runs them, two ngspice processes at a time, and prints
one line per block and crossing with its figures and pass or fail. It exits non-zero only when a simulation
fails to run. A missed limit is printed as FAIL.

| crossing | devices | temperature | supply | res and cap |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.62 V | high |
| ff_hot_1v62 | ff | 85 C | 1.62 V | low |
| ff_cold_1v98 | ff | -40 C | 1.98 V | low |
| ss_rescap_low | ss | -40 C | 1.62 V | low |
| ff_rescap_high | ff | 85 C | 1.98 V | high |

## Results

Every figure is from the schematic. Run: `python -m dootick.crossings --workdir build/crossings --blocks trim
front`, with circuit files conditioner 3fdb63e6ab, delay_cell 2f6d46f013, flash_line c19760dfb2,
residue_selector 31429fdbd5 and dootick d5c59e0821 (first ten hex digits of their SHA-1). The front end runs
with the ring and phase sampler replaced by their input loads, Start high for 2.5 ns, nine frames of which the
first three are not judged, and the pulse measured at the pulse former's output (res_pre).

| block, figure | limit | ss_cold | ff_hot_1v62 | ff_cold_1v98 | ss_rescap_low | ff_rescap_high |
|---|---|---|---|---|---|---|
| trim, vtrim | found, 0.4 V to supply - 0.1 V | 1.1055 V | 0.9611 V | 0.9593 V | 1.1055 V | 0.9557 V |
| trim, Tc | 200 ps within 0.5 % | 200.11 ps | 200.02 ps | 200.06 ps | 200.11 ps | 199.82 ps |
| trim, tap error | 0.8 ps rms or less | 0.002 ps | 0.002 ps | 0.005 ps | 0.002 ps | 0.005 ps |
| front end, top interval 1.511 ns, pulse width | one pulse a frame | 0.3680 ns | 0.3493 ns | 0.3489 ns | 0.3680 ns | 0.3450 ns |
| front end, forced tap 2, pulse width | one pulse a frame | 0.2868 ns | 0.2673 ns | 0.2562 ns | 0.2868 ns | 0.2584 ns |

Every trim and front-end line passed. Every judged frame held exactly one pulse, and the widths within a run
differ by 0.1 ps at most. Only the ring core holds resistors or capacitors (its MiM start-up capacitors), so
the line and the front end give the same figures at ss_cold and ss_rescap_low.

## Ring and transfer

Run: `python -m dootick.crossings --workdir build/crossings --blocks ring transfer --workers 1`, schematic,
with ring cf34eb5ccb, residue_selector 31429fdbd5 and phase_sampler 693b9bd72e. The ring deck is
benches/ring.sp with the phase sampler as load; the transfer bench is the one that signoff runs at the locked
corners (reltol 1e-4, 10 ps ceiling, 20 samples).

| block, figure | limit or budget | ss_cold | ff_hot_1v62 | ff_cold_1v98 | ss_rescap_low | ff_rescap_high |
|---|---|---|---|---|---|---|
| ring, fH | 400 MHz or more | 456.3 MHz | 628.3 MHz | 945.6 MHz | 456.2 MHz | 836.1 MHz |
| ring, start-up | 20 ns or less | 7.26 ns | 0.72 ns | 2.34 ns | 9.32 ns | 1.35 ns |
| ring, fL | 10 MHz or less (budget) | 5.19 MHz | 6.68 MHz | **11.12 MHz** | 5.19 MHz | 8.09 MHz |
| transfer, chord error | 1 % or less | **9.02 %** | **6.02 %** | **1.58 %** | **6.50 %** | **2.75 %** |
| transfer, residual | 1 ps or less | **14.68 ps** | **8.28 ps** | **4.18 ps** | **13.35 ps** | **4.52 ps** |
| transfer, largest advance | 26 transitions or less | 11.23 | 14.30 | 21.49 | 11.21 | 18.98 |

The ring starts and exceeds 400 MHz at every crossing. fL at ff, -40 C and 1.98 V is 11.1 MHz, over the
10 MHz budget of the plan, but the budget only serves the arc decode, and the largest advance there is 21.5
transitions against 26, so the decode still reads every sample. The transfer misses both of its project rows at
every crossing, as it does at the locked corners, for the reasons in ring-transfer.md. These cases stay listed
under crossings-ring in signoff/pending.


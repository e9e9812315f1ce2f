Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. Each
finding below was worked as a concrete failing case. The table keeps the case, its severity, the fix that the
design carries, and the test or run that covers it. A second reading of the plan added R1 to R3, the first
whole-converter runs on transistors added R4 to R19, runs at intervals that no bench held added R37, and the
kit cells' extracted layouts added R38 and R39.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The Stop path had a mux and a conditioner that Start lacked. In calibration the tap-2 residue came out
       near -0.15 ns at tt and G near -0.22 instead of +0.33.
     - serious
     - Start and Stop each pass one conditioner, one mux and one buffer. The calibration Stop comes from
       C_REP, a replica of cell 1 on Start's conditioned edge, so sd - s0 = Tc.
     - ``static`` prints ``residue_tap2_ns`` and ``residue_tap4_ns`` from the forced-tap transistor runs at
       every corner, and its top interval (1.51 ns) selects tap 9 with r above Tc.
   * - DR2
     - A 1.0 ns Start let taps 1 and 2 fall before a 1.5 ns Stop, reading two LSB low.
     - serious
     - Start is high for 2.0 to 3.0 ns, 2.5 ns nominal. The Stop window latch is cleared by Start falling,
       so a Stop after that sets no residue. Open at ss: a 2.0 ns Start closes the window before the tap-9
       reset has passed the decode, and the top interval loses its residue; two attempts at holding the
       clear off are recorded in doc/notes/start-width-window-clear.md.
     - Benches drive 2.5 ns and state it. ``make start-width CORNER=ss`` runs the top interval at 2.0, 2.5
       and 3.0 ns (schematic, ss only).
   * - DR3
     - ph_x for sample k is valid only at the clk edge after the one that samples the ring, so an unaligned
       output read 0.875 LSB high across a tap.
     - serious
     - The logic registers the code twice and pairs it with the count one edge later (latency two cycles).
     - ``rtl/tb/dootick_logic_tb.sv`` steps x by 25 ps across taps both ways; ``dynamic`` crosses taps on
       transistors.
   * - DR4
     - Clock-to-Q plus decode outlasted an 0.8 ns D, so the old selection cleared the pulse early on every
       upward crossing.
     - serious
     - D is two clkdlybuf4s50 cells on the Stop window and on every selectable tap, 0.8 ns at tt and 1.3 ns
       at ss, against 0.36 ns clock-to-Q and 0.3 ns decode at ss.
     - ``dynamic`` piece ``across`` steps n up and down by one between samples.
   * - DR5
     - A ring idling at IL cannot start in 20 ns.
     - serious
     - rst_n low holds res high, so the ring starts at IH. Converter runs hold reset for 20 ns and discard
       every sample that starts in the first 25 ns.
     - ``ring`` prints ``start_ns`` from a supply ramp; the capture parser rejects counts outside the band.
   * - DR6
     - A Stop at 2.05 ns latched res high into the next frame.
     - serious
     - Tap 9 flags overrange, which holds the pulse off and leaves valid low. A Stop later than its selected
       tap sets nothing.
     - ``dynamic`` piece ``overrange`` and the logic bench case (b).
   * - DR7
     - The logic had no N2 pin, so transistor codes sat 1.4 LSB high.
     - minor
     - ``n2_in`` and ``n2`` ports, loaded with G.
     - Logic bench and ``static``.
   * - DR8
     - A 2 ps rms tap spread alone used up the 48 dB.
     - serious
     - Nominal tap position error 0.8 ps rms or less, G error 1 % or less. The trimmed taps meet it (0.002
       to 0.005 ps), but the selector does not: a tap's residue width depends on the nand3 input that its
       path takes in the tap merge (-41, -25 and -12 ps at ss, repeating every three taps), which the model
       carries as path shifts. That pattern alone holds the model at 38.3 dB SNDR at ss (doc/notes/sndr.md).
       Not fixed: the merge needs paths that are equal by construction.
     - ``static`` prints ``tap_error_ps`` from the trim run at each corner; ``sndr`` counts every harmonic in
       5 MHz with the measured path shifts and prints ``sndr_db``.
   * - DR9
     - The 1024-cycle calibration on transistors takes hours.
     - serious
     - The 1024-cycle calibration runs only in the model (``calibration`` bench), and the whole-converter
       transistor runs load its G and N2. The 16-sample forced-tap transistor run stays as the check of R3.
     - One interval run takes 6 to 10 core-minutes (README, Run time); the benches print ``run_s`` and
       ``bench_s``, and the README gives the CPU time of the model benches and of the whole ``.ci/run``.
   * - DR10
     - The sampler flops draw about 0.45 mW, not 0.2 mW.
     - minor
     - Power budget of 1.1 mW at typical with the sampler at 0.5 mW.
     - ``static`` prints ``power_mw``.
   * - DR11
     - At 300 MS/s one sample does not fit in 3.33 ns at ss.
     - minor
     - None on transistors. The stretch row is judged in the model, whose timing at 300 MS/s is stated in
       its source: every table advance loses the IL part of the shorter frame, and every residue is taken
       as ended before clk, which the transistors do not meet at ss.
     - ``sndr`` prints ``sndr_300_db`` in 7.5 MHz at every corner.
   * - R1
     - Nine intervals spaced by exactly Tc all share one residue, so INL, gain and model agreement cannot
       see the ring or G.
     - serious
     - The intervals are (k + 0.5) x 1.6/9 ns for k = 0 to 8, whose positions within a cell step by a
       ninth of Tc.
     - ``static`` (``INTERVALS_NS`` in ``dootick/static.py``).
   * - R2
     - The clk window was timed from the Start pin while the residue was timed from the conditioned edge, so
       a permitted clk could cut a late residue at ss.
     - serious
     - Every event is timed from the Start pin. clk rises 5.5 ns after Start, 0.13 ns after the latest
       residue ends at ss on the extracted kit cells (5.37 ns including the front end, interval 8) and
       before the next code change (5.6 ns or later at ff). At 4.5 ns the margin at ss was 13 ps.
     - ``static`` prints ``residue_end_max_ns``, the latest end of a kept residue after its Start pin edge
       over the nine intervals, and ``clk_margin_ns`` from there to clk, at every corner; the project's row
       ``clk_after_residue`` holds that margin to 0.1 ns or more. The clk position is
       ``CLK_AFTER_START_NS`` in ``dootick/converter.py``. The late end of the window (the next code change)
       is not measured by a row.
   * - R3
     - Once the model lands, no transistor bench exercises C_REP, MUX_CAL or the force decode, so a swapped
       force_sel would pass every row.
     - serious
     - The forced-tap transistor run stays in ``static`` at every corner and feeds the logic's calibration,
       and the model's own 16-sample calibration is compared with it.
     - ``static`` prints ``cal_check_ratio``, the larger of the N2 and 1/G differences over the resolution
       of two 16-sample sums (2/16 count plus one N2 step); the project row ``forced_tap_check`` holds it to
       1; ``tests/test_model.py``.
   * - R4
     - The ring's averaged count stuck at integers at tt (two intervals 22 ps apart in residue gave 6 in 17 of
       17 samples): the phase was pulled at the switching edges and not carried over.
     - serious
     - The ring core owns its switch drivers (our own devices, split into matched resn and resp legs) and
       holds its IH bias lines with MiM capacitors. The transfer is still not linear: chord error 7.2 % at
       tt (doc/notes/ring-transfer.md, three attempts).
     - ``transfer`` bench, rows ``transfer_chord`` and ``transfer_residual`` at every corner (pending);
       ``make transfer-fine`` runs 41 intervals at 10 and 5 ps ceilings.
   * - R5
     - At ss the kit drivers' hvt pull-ups did not switch resb for residues under about 0.19 ns, a dead zone.
     - serious
     - Drivers of standard-threshold devices inside the ring core, and res from a buf_4 in the selector.
     - ``transfer`` at ss from 0.7 Tc to 3.1 Tc; ``static`` prints ``residue_tap2_ns``.
   * - R6
     - The popcount folds at 15 transitions, and the fastest ring of the range passes it in calibration.
     - serious
     - The logic decodes the advance from where the arc of changed stages lies against the previous
       wavefront, unambiguous up to 29 transitions (doc/notes/ring-arc-decode.md).
     - Logic-bench cases for advances of 14, 15, 16 and 28 and a late sampler flop; ``static`` prints
       ``count_max`` and the project row ``ring_advance_max`` holds it to 27; ``make crossings`` at ff, -40 C,
       1.98 V.
   * - R7
     - Power 1.70 mW at tt, from 0.65 pF of ring switch gates.
     - serious
     - Gate-switched IH legs with no IH mirrors, and drivers sized to the smaller gate load: the whole
       converter draws 1.454 mW at tt in place of 1.603 mW (one converter run at 0.5 ns, schematic,
       doc/notes/ring-power.md). The switches still hold about 0.42 pF against the 0.3 pF budget.
     - ``static`` prints ``power_mw`` (row ``power``).
   * - R8
     - The logic bench listed a cell, so signoff refused its figures, and the reset row stood as a tool fault.
     - serious
     - The logic bench lists no cell and prints ``unknown_outputs`` from the Icarus reset test.
     - Row ``logic_reset``; the planted fault ``dout_reset_missing`` fails it.
   * - R9
     - A 2.0 ns Start lost the top residue at ss, and the interface had been narrowed to 2.5 to 3.0 ns.
     - serious
     - The Stop window's clear waits a copy of D after Start falls, an end latch keeps a falling tap from
       starting a second pulse, and the window's set is a one-shot of sd.
     - ``make start-width-short`` at tt, ss and ff: residues within 1.6 ps over 2.0, 2.5 and 3.0 ns
       (doc/notes/start-width-window-clear.md). ``make start-width`` (whole converter) at tt, ss and ff:
       the same code, residues within 1.5 ps.
   * - R10
     - CI took 39 minutes, 250 of its 281 core-minutes in the static bench.
     - minor
     - Both forced taps run in one transient, three intervals share each converter run, and the model's
       block benches run beside the converter runs: a front-end run at 10 ps with the phase sampler replaced
       by its input loads, a width map and one held transfer run. The sndr bench holds only the forced taps
       in its held run, the tests run on four processes and the ring's sign-off runs beside the converter's.
       Not met: the whole ``.ci/run`` took 62 minutes and 471 CPU-minutes (commit 3a0fab5, 86 minutes at
       commit 8865453), because ten model parameter sets each run a held transfer run and memory allows only
       two converter workers a corner.
     - The README gives each bench's run time and the whole ``.ci/run``.
   * - R11
     - A model with a linear ring would overstate SNDR and agree with the transistors only by luck.
     - serious
     - The model takes the measured residue-to-advance table of the transfer bench at its corner, each
       interval held for several frames because a held width locks the ring to the frame, with rows at the
       widths of the static intervals and the forced taps (doc/notes/real-number-model.md).
     - ``static`` prints ``model_err_lsb`` (row ``model_agreement``).
   * - R12
     - The selector's pulse shrink differs by corner, and a model looking up the ring with the line's own Tc
       and 3Tc missed N2 by 0.6 count.
     - serious
     - The transfer is measured from the selector's input interval (t2 edge minus Stop edge), and the model
       takes the Stop path's offsets, the code flops' setup (to 2.5 ps) and each tap path's res width from a
       front-end run. The paths through the pulse former's three nand3 inputs differ by up to 33 ps at ss.
     - ``static`` (``model_stop_offset_ps``, ``model_code_setup_ps``, ``model_err_lsb``).
   * - R13
     - The power budget booked 0.15 mW for a ring core whose switch gates alone took 0.42 mW.
     - serious
     - Budget of 1.25 mW with the ring core at 0.2 mW. The row's 1.5 mW is met, the budget is not: the
       gate-switched core draws 0.418 mW at tt (R7).
     - ``static`` prints ``power_mw``.
   * - R14
     - A transfer budget of 0.15 count let through ten times what the SNDR sum and the G budget allow.
     - serious
     - The slope over Tc to 2Tc within 1 % of the calibration's chord and the residual within 1 ps rms, each
       sample's advance read as a continuous phase.
     - Rows ``transfer_chord`` and ``transfer_residual`` (pending); ``make transfer-fine`` at tt: samples
       move by 0.16 transition rms between the 10 and 5 ps ceilings (doc/notes/ring-transfer.md).
   * - R15
     - A Stop after Start had fallen read as a valid zero, and a frame without a Stop as a valid stale code.
     - serious
     - A flop on Start, sampled by sd, flags a late Stop into over, and a hit flop toggles on a Stop while
       Start is high; the logic holds valid low when hit did not toggle (doc/notes/late-and-missing-stop.md).
     - Logic-bench cases for both; the ``dynamic`` bench's piece ``late`` (a Stop at 4.4 ns and a frame
       without a Stop, each followed by in-range samples) on transistors.
   * - R16
     - At ss the new selection can settle after the delayed Stop when the code jumps by two cells or more.
     - serious
     - A jump of three cells converts at every corner. A jump of six or more from the bottom of the range
       still loses its residue at ss, because the old selection's clear outlasts the delayed window
       (doc/notes/selection-against-delayed-stop.md).
     - ``make start-width-short`` timing runs; the ``dynamic`` piece ``jumps`` (three cells up and down)
       converts at ss (``make dynamic CORNER=ss PIECES=jumps``, error 0.41 LSB); the piece ``late`` jumps by
       four cells at tt.
   * - R17
     - fH at ss was 4 % over the row, and the drawn core would drop the loads of its output routes.
     - minor
     - fH of 456 MHz at ss and 1.62 V on the schematic of the gate-switched core. The routes to the sampler
       stay as 2 fF loads at the top level and in the ring bench. The extracted core alone gives 418.5 MHz
       (ring_core bench), and 380 MHz with the phase sampler in the ring bench (doc/notes/ring-layout.md).
     - ``ring`` bench; ``signoff/ring.toml`` row ``ring_core_fih`` on the extracted core.
   * - R18
     - Stops from 1.6 to 1.8 ns end their residue at the clk edge at ss.
     - minor
     - For the latest Stop that converts (1.75 ns) the clk window at 4.8 ns kept 0.24 ns after the residue
       ended at ss and 0.65 ns or more before the next code change, on the kit's plain netlists. clk is now
       5.5 ns (R38), and these runs have not been repeated.
     - ``make start-width-short`` timing runs (doc/notes/clk-after-residue.md); the logic's clock insertion
       delay and hold time are not included.
   * - R19
     - The forced-tap means in the datasheet came from other windows than the calibration's sums.
     - minor
     - ``static`` prints the sums S2 and S4 and the sample count that the calibration used.
     - ``static`` checks G = 2N / (S4 - S2) and N2 = S2 / N as the logic rounds them;
       ``tests/test_converter.py``.
   * - R37
     - Held from reset, advances of 7 or 8 read as 23 or 22 in every sample.
     - serious
     - Long readings only where N2 + 1/G reaches 14, or at tap 4. The first arc after reset fits nothing.
     - ``logic`` bench; ``static``.
   * - R38
     - On the kit cells' extracted layouts power is 1.955 mW at tt, and at ss the top residue ended after clk.
     - serious
     - The static bench takes the extracted kit cells, clk rises at 5.5 ns, and power stays open.
     - ``static``.
   * - R39
     - With clk at 5.5 ns, code, over and hit change 0.1 ns after clk at ff; the flow's constraints assumed 0.5 ns.
     - minor
     - ``flow/constraint.sdc`` gives code, over and hit a minimum input delay of 0.1 ns.
     - None yet: the ``flow`` bench (outside sign-off) has not been run with the 0.1 ns input delay.

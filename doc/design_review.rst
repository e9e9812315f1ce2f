Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. Each
finding below was worked as a concrete failing case. The table keeps the case, its severity, the fix that the
design carries, and the test or run that covers it. A second reading of the plan added R1 to R3.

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
     - Nominal tap position error 0.8 ps rms or less, G error 1 % or less.
     - ``static`` prints ``tap_error_ps`` from the trim run at each corner.
   * - DR9
     - The 1024-cycle calibration on transistors takes hours.
     - serious
     - The long calibration runs in the model only. Transistor runs calibrate from two 16-sample
       forced-tap runs through the logic's own calibration.
     - One interval run takes 6 to 10 core-minutes (README, Run time); the benches print ``run_s`` and
       ``bench_s``. The whole ``.ci/run`` took 39 minutes on 8 cores.
   * - DR10
     - The sampler flops draw about 0.45 mW, not 0.2 mW.
     - minor
     - Power budget of 1.1 mW at typical with the sampler at 0.5 mW.
     - ``static`` prints ``power_mw``.
   * - DR11
     - At 300 MS/s one sample does not fit in 3.33 ns at ss.
     - minor
     - None on transistors. The stretch row is judged in the model, which states its timing.
     - Pending with the model.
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
     - Every event is timed from the Start pin. clk rises 4.8 ns after Start, 0.3 ns after the latest
       residue ends at ss (4.49 ns including the front end, interval 8) and before the next code change
       (5.4 ns or later). At 4.5 ns the margin at ss was 13 ps.
     - ``static`` prints ``residue_end_max_ns``, the latest end of a kept residue after its Start pin edge
       over the nine intervals, and ``clk_margin_ns`` from there to clk, at every corner; the project's row
       ``clk_after_residue`` holds that margin to 0.1 ns or more. The clk position is
       ``CLK_AFTER_START_NS`` in ``dootick/converter.py``. The late end of the window (the next code change)
       is not measured by a row.
   * - R3
     - Once the model lands, no transistor bench exercises C_REP, MUX_CAL or the force decode, so a swapped
       force_sel would pass every row.
     - serious
     - Both forced-tap transistor runs stay in ``static`` at every corner and feed the logic's calibration.
       Comparing their G and N2 with the model's waits for the model.
     - ``static``; the comparison is on the pending list under ``model``.

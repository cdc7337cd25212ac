Design review record
====================

Each case that a design review found in Grulatch, with its severity, the fix or the reason
for none, the test or run that covers it, and its status. Cases R1 to R8 and the overload
recovery come from the review of the plan, before any circuit existed. T1 comes from the
review of the first cut's threshold check. The cases from D1 on come from the review of
the first cut as a whole, which asked for the corners and the mismatch to be closed and
the core to be drawn. M1 and M2 came up while the behavioural model was built. The cases
from B1 on come from the review of the built channel, its drawn cells, its model and its
datasheet. B13 came up while the threshold DAC was drawn. The cases from K1 on come from
the review of the repairs, with every row met and the preamplifier and the StrongARM
drawn. A figure names the run that made it.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What was run
   * - run-4
     - ``signoff run signoff/grulatch.toml`` at commit 55cfebc, the first cut, every block
       a schematic with estimated wire loads.
   * - run-7
     - ``signoff run`` of each configuration at commit f60fc99, as CI runs it.
   * - sim-6
     - ``signoff sim CONFIG BENCH --corner C`` on the working tree while the preamplifier
       and the StrongARM were being drawn, between commits d020c96 and 00fb3f1. The cells
       changed between such runs, so these figures compare only within one row of a
       table.
   * - cmp-7
     - ``signoff sim signoff/grulatch.toml BENCH --corner C --schematic`` at commit
       f60fc99, beside the same bench in run-7, for the schematic against the extracted
       figure.
   * - block
     - the block benches under ``benches/blocks/`` through ``signoff/preamp.toml``,
       ``signoff/strongarm.toml`` or a configuration that lists the block's cells.
   * - cpu-7
     - ``python3 -m grulatch.cputime --corners tt ss_hot`` at commit 604020d, with the
       drawn cells extracted: CPU seconds a run of each bench.
   * - cross
     - ``make crossings`` and the block benches through ``checks/crossings.toml``, on the
       schematics, at commit f60fc99.
   * - run-11
     - ``make signoff`` in a clean clone at commit 53a5f33, with the model's command
       bench, its rows and the slow-latch fault.
   * - rec-11
     - ``make records`` on run-11, which runs the delay-against-overdrive bench at the
       five corners and the model's long records.
   * - cpu-11
     - ``grulatch.cputime.run`` of the model and delay_overdrive benches at tt and ss_hot
       at commit 53a5f33, one run at a time.
   * - cpu-12
     - ``grulatch.cputime.run`` of each row bench at tt and at ss_hot at commit f1ca6f8,
       the two corners side by side, one bench at a time in each.
   * - cmp-12
     - ``signoff sim signoff/grulatch.toml BENCH --corner C`` at commit a478b0a (clock
       buffer and wire loads, the DAC as before) and at commit 14a26a2 (the DAC's
       cascodes repaired), both with the searches at the default reltol, before and
       after the recovery repair.
   * - scan-12
     - ``benches/hysteresis_scan.sp`` at ff_hot, fixed trials from -2.45 to -2.65 mV in
       0.01 mV steps, at commits 3293f75 and 14a26a2, with the searches' 200 ps step at
       reltol 1e-3 and 1e-4, and with 20 ps and 50 ps steps.
   * - sim-12
     - ``signoff sim signoff/grulatch.toml BENCH --corner C`` on the working tree between
       commits a478b0a and the commit of run-12, one bench at a time.
   * - blk-12
     - ``signoff run signoff/strongarm.toml`` and ``benches/blocks/strongarm_offset.sp``
       without mismatch at commits 3293f75 and 41f4ceb, and ``signoff extract`` of the
       preamplifier at commits 3293f75 and d933828, before and after each redraw.
   * - run-12
     - ``make`` at commit ee7a700, which runs ``signoff run`` of ``signoff/grulatch.toml``,
       ``signoff/preamp.toml`` and ``signoff/strongarm.toml``, each SIGNOFF PASS.
   * - rec-12
     - ``make records plots`` on run-12, run again once the near-trip bench took
       reltol 1e-4 (design notes, note 52), which changed only the near-trip record.
   * - char-12
     - ``make characterise`` at commit ee7a700.
   * - cmp-12b
     - ``signoff sim signoff/grulatch.toml BENCH --corner C --schematic`` at commit
       ee7a700, beside the same bench in run-12.
   * - sim-13
     - ``signoff sim signoff/grulatch.toml BENCH --corner C`` with the drawn threshold DAC
       extracted, at commit 64c4ec1: dac_margin at ff_hot, threshold at tt, recovery
       at ss_hot, one at a time.
   * - sim-14
     - The same three benches, one at a time, at commit ab5905a, the DAC's output wiring
       redrawn; ``signoff sim signoff/thdac.toml thdac_outcap --corner ss_hot``, extracted
       and with ``--schematic``, on the layouts of commits 808107e and ab5905a; and
       ``signoff run signoff/thdac.toml`` at commit 0f82ffd, SIGNOFF PASS.
   * - mac-13b
     - ``signoff sim signoff/grulatch.toml recovery`` at the five corners, every cell
       drawn and extracted, with the wire loads of note 59, at commit 8caad60.
   * - mac-13
     - ``signoff run signoff/macro.toml`` at commit 8caad60, the five drawn cells placed
       and joined in the macro of ``layout/grulatch.py``, its recovery row on the whole
       extracted macro at the five corners, and the crossed-outputs fault. SIGNOFF PASS.
   * - cpu-13
     - ``python3 -m grulatch.cputime --corners tt ss_hot --jobs 3`` at commit 390d9c5,
       every cell extracted: CPU seconds a run of each bench, three runs side by side.
   * - run-13
     - ``make`` at commit bf6cc2a, which runs ``signoff run`` of
       ``signoff/grulatch.toml`` with every cell extracted, then of each drawn cell's
       configuration and of ``signoff/macro.toml``.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 28 25 25

   * - Case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1. The load-drop window and the gain floor could not hold at every corner.
     - major
     - The window is set per corner where each bound binds, V_load about 0.48 V at tt,
       tail 60 uA, gain 7 to 7.5 at tt and at least 5.0 everywhere.
     - ``benches/blocks/preamp_r1.sp`` (block, five corners), the gain row of
       ``signoff/preamp.toml`` (run-7).
     - Met. Gain 7.37 at tt and 5.74 at worst (ff_hot) on the extracted preamplifier
       (run-7). V_load 0.527 V at ss_cold and 0.596 V at ss_hot, at least 0.351 V at the
       +-15 trip point at the ff corners (block, first cut).
   * - R2. gm/ID of the pair moves with temperature, and the width with it.
     - major
     - Width 2 I_hyst/gm centred over the corners. The measured width fell below that
       figure at the fast corners because the steering dummies loaded the outputs
       unequally (design notes, note 27). The dummies are removed and the source is
       2 x W=8.25.
     - Hysteresis row (run-7), ``benches/pairop.sp`` (``--schematic``),
       ``benches/hysteresis_split.sp``, ``benches/blocks/thdac_loadcap.sp``.
     - Met. Width 3.35 to 4.91 mV (run-7) against 3.44 to 4.96 mV predicted by pairop
       at commit e343b48 (the hysteresis path is unchanged since), within 3 % at each
       corner.
   * - R3. Small StrongARM devices break the offset row, large ones raise kickback.
     - major
     - Cross-coupled NMOS W=8 L=0.15, pair kept at W=16 L=0.3 for overload recovery
       (design notes, note 23). Neutralisers on the preamplifier hold the kickback.
     - ``benches/blocks/strongarm_offset.sp`` through ``signoff/strongarm.toml``
       (20 samples, block), offset and kickback rows (run-7).
     - Met. StrongARM alone 3.92 mV at ff_hot and 3.48 mV at ss_hot on the schematic,
       3.09 and 2.99 mV extracted (block). Channel offset 1.45 mV at worst (ff_hot,
       run-7), kickback 0.137 mV at worst (ss_hot, run-7).
   * - R4. The hysteresis step kicks the sensor when the decision changes.
     - minor
     - Edge-slowed steering drivers. The preamplifier's neutralisation cancels the
       differential step, which is why the steering dummies could go (note 27).
     - Kickback row, alternating case with hysteresis on and off (run-7);
       ``benches/blocks/thdac_kick.sp`` (block).
     - Met. 0.035 to 0.137 mV over the five corners (run-7). The DAC's own kick at the
       loads is 5.7 to 8.1 mV without the dummies (block), cancelled at the pins.
   * - R5. The NOR latch's forbidden state glitches OUT on repeated decisions.
     - major
     - Each output PMOS of the StrongARM is sourced from the opposite latch node, so S
       and R are exclusive (design notes, note 5).
     - ``benches/blocks/strongarm_r5.sp`` at ss_cold, ss_hot and ff_cold (block);
       decisions row (run-7).
     - Met. No Q crossing on held decisions and S and R never both high with the drawn
       sizes (block); 100 of 100 decisions at every corner (run-7).
   * - R6. Large setting steps in the search benches widen the measured hysteresis.
     - major
     - None adopted. The row benches hold each trial 2 cycles. Smaller sign cascodes
       (W=32) settled faster but cost R8 margin and threshold linearity. The recovery
       repair of B6 shortened the time constant from 2.74 to 2.32 ns and left the
       difference at 0.50 mV.
     - ``benches/hysteresis_hold.sp`` at ss_hot, ``make review-misses`` (pending
       ``review-R6``).
     - Open. 5.506 mV held 1 cycle against 5.006 mV held 3 cycles at ss_hot, extracted,
       with the clock buffer and the wire loads, after the recovery repair (sim-12,
       commit 2088013). The output time constant is 2.32 ns there
       (``benches/settling.sp``, cmp-12).
   * - R7. The sign-off time budget did not add up.
     - minor
     - Successive-approximation searches. The threshold bench searches code 0 and the
       end points first, then the other codes near their line (note 31).
     - Whole run timed; threshold bench CPU at tt and ss_hot.
     - Open for three benches a run. The whole sign-off is within its 90 CPU-minutes,
       65.9 CPU-minutes and 471 s of spec and 150 s of faults on 8 cores (run-12). The
       threshold bench takes 58.4 s a run at tt against its 45 s target, the DAC-margin
       bench 47.7 s and the kickback bench 45.7 s (table below, cpu-12). Pending
       ``sign-off-run-budget``.
   * - R8. The top threshold codes can leave the DAC units out of saturation.
     - major
     - Units and cascodes saturated at 0.25 V across. Each bit has its own cascodes at
       full-scale density (note 29).
     - Own row ``dac_headroom`` (``benches/dac_margin.sp`` at ff_cold and ff_hot, at
       least 25 mV), ``benches/blocks/thdac_codes.sp`` (block, five corners).
     - Met. At the channel's trip point the least vds - vdsat is 52.5 mV at ff_cold and
       44.3 mV at ff_hot (run-12). With 0.25 V across, 27.4 mV at worst (steering
       cascode, ss_hot, block, before B6).
   * - Overload recovery. The first decision after +-50 mV must be correct.
     - major
     - Preamplifier output capacitor removed (note 16), neutralisers sharing the pair's
       drains (note 21).
     - ``benches/recovery.sp`` at the five corners, own rows ``recovery_margin`` and
       ``recovery_decisions`` (B6).
     - Met. 6.72 mV the right way at ss_hot and 10.4 to 14.4 mV at the other corners,
       with the clock buffer and the wire loads (run-12).
   * - T1. The threshold check was blind to swapped or mis-weighted low bits.
     - major
     - Trip points at codes 0, +-1, +-2, +-4, +-8, +-15 against code times the end-point
       LSB, judged by the locked row ``threshold_transfer`` and the own row
       ``threshold_transfer_tight`` (0.3 LSB).
     - Faults ``threshold_bits_swapped`` and ``threshold_weights_wrong`` (run-7,
       run-13). Since the DAC is drawn, ``threshold_weights_wrong`` puts a unit of bit 2
       on bit 3's gate line in the layout (design notes, note 64).
     - Met. 0.024 LSB at tt (run-7). Both faults caught (run-7, 2 of 2).
   * - D1. Files sent the reader to documents that a user of the IP does not have.
     - minor
     - Each reference rewritten in the project's own words. Documents cite a source by
       title and section.
     - A search of every tracked file for the planning documents' names.
     - Closed.
   * - D2. Setting up needed more than the README's two commands.
     - major
     - ``make`` and ``make test`` make their own virtual environment under
       ``build/venv`` from ``requirements.txt``. CI calls ``make test``.
     - ``.ci/run`` on a fresh clone with an empty HOME.
     - Closed.
   * - D3. An ideal 0 V source stood inside the bias cell.
     - major
     - IBIAS is the cascode gate node itself (note 18).
     - Every channel bench at the five corners (run-7).
     - Closed.
   * - D4. The threshold transfer was not judged by the sign-off.
     - major
     - The locked row ``threshold_transfer`` runs the threshold bench at tt, and the
       planted threshold faults aim at it.
     - Row and faults (run-7).
     - Met, 0.024 LSB (run-7).
   * - D5. The corner crossings had not been run.
     - major
     - Run once at eleven crossings, each block's shortest bench (cross). The hysteresis
       width missed its margin at the slow, low-poly-R, cold crossing (2.94 mV, note 28)
       and was centred.
     - ``make crossings`` and the block benches through ``checks/crossings.toml``, table
       below.
     - Closed. Every figure holds at every crossing.
   * - D6. Hysteresis width too near its limits (0.38 mV above 2.5 mV at ff_cold).
     - major
     - Width centred (R2).
     - Hysteresis row (run-7), crossings (cross).
     - Met. 3.35 to 4.91 mV at the corners (run-7), 3.38 to 5.04 mV at the crossings
       extracted (cross), inside 3.0 to 5.5 mV.
   * - D7. Matching of the hysteresis width and the threshold steps was unchecked.
     - major
     - Own rows ``hysteresis_mismatch`` (10 samples at ff_cold and ss_hot) and
       ``threshold_step_mismatch`` (code +-1 and +-15 steps, 10 samples at ff_hot).
     - Run-7.
     - Met. Width 2.975 to 3.788 mV at ff_cold (sigma 0.26 mV) and 4.54 to 5.35 mV at
       ss_hot (sigma 0.26 mV). Step error 0.021 to 0.213 LSB (sigma 0.063 LSB).
   * - D8. First threshold code step large at the fast corners.
     - major
     - Each bit drains its own node through its own sign cascodes (note 29).
     - ``benches/threshold.sp`` at tt (rows) and at ff_cold and ff_hot (own row
       ``threshold_transfer_fast``), ``benches/threshold_step.sp``, the steps row.
     - Met. 0.058 LSB at ff_hot, 0.027 at ff_cold, 0.023 at tt (run-12, limit 0.3 LSB).
   * - D9. VBPC rise under continuous hysteresis toggling only estimated.
     - minor
     - Measured (note 32).
     - ``benches/bias_toggle.sp`` at ss_cold and ss_hot (cross).
     - Closed. 11.6 mV rise, unit margin 33.7 mV while toggling at ss_cold (sim-6).
   * - D10. The core was not drawn.
     - major
     - ``layout/preamp.py``, ``layout/strongarm.py``, ``layout/thdac.py``,
       ``layout/bias.py`` and ``layout/srlatch.py`` draw the five cells, and
       ``layout/grulatch.py`` joins them in one macro with its LEF (``layout/lef.py``).
       Each channel row simulates the five extracted netlists, with the wires between
       them from the macro's extraction.
     - ``signoff run`` of ``signoff/preamp.toml``, ``strongarm.toml``, ``thdac.toml``,
       ``bias.toml``, ``srlatch.toml`` and ``macro.toml``: DRC in KLayout and Magic, LVS,
       extraction, the cell's own rows and its matching rows (run-13).
     - Met. Every row of ``signoff/grulatch.toml`` is met with every cell extracted
       (run-13). Every cell and the macro SIGNOFF PASS but the bias, OPEN on the row
       ``vbn_mirror_dx``: its MN1 and MN3 stay one finger pitch apart (note 53). Areas
       1011.9, 311.4, 10436.9, 1504.6 and 66.4 um2, the macro 25818.1 um2 (run-13).
       The drawn NOR latch and the DAC's Q and QB wiring raised the delay at ss_hot from
       1.40 to 1.83 ns (notes 56 and 61).
   * - D11. The drawn StrongARM was slow and offset by its routing.
     - major
     - Minimum-length cross-coupled pairs and a compact floorplan (note 25), the latch
       nodes' crossing away from the clock (note 26).
     - Row ``delay`` of ``signoff/strongarm.toml``; ``strongarm_offset``
       without mismatch (block).
     - Met. 1.30 ns at ss_hot against the 1.5 ns target; systematic offset 0.03 to
       0.08 mV (block). After the redraw of B2, 1.236 ns (run-12) and -0.04 to -0.09 mV
       (blk-12).
   * - D12. A slip in a layout script could pass unseen.
     - minor
     - Planted faults ``via_missing`` (preamplifier) and ``cross_via_missing``
       (StrongARM), each a via the layout script forgets.
     - Faults checks of ``signoff/preamp.toml`` and ``signoff/strongarm.toml`` (run-7,
       run-12 with the patches regenerated for the redrawn cells).
     - Met. Both caught by LVS.
   * - D13. The extraction counts a tied device's junction twice.
     - minor
     - None in the design. The rows are judged on the tool's netlist (pending
       ``pex-tied-junctions``).
     - The schematic runs of cmp-7 and cmp-12b stand in.
     - Open. Noise at ff_hot 217.9 uV extracted (run-12), 252.2 uV on the schematic
       (cmp-12b), both under 300 uV. The balanced layout of B3 moved the count onto a
       pair finger's unshared drain (note 45).
   * - D14. The input pole behind 2 kOhm exceeds its 0.7 ns budget.
     - minor
     - None. The recovery and decisions benches, which include it, pass.
     - ``benches/blocks/preamp_input.sp`` (block, five corners).
     - Open. 0.709 to 0.775 ns extracted with the balanced layout of B3 (sim-12, commit
       2088013), 0.664 to 0.727 ns on the schematic (block). Pending
       ``preamp-input-pole``.
   * - D15. The falling trip point at ff_hot is not monotonic in the input.
     - minor
     - Cause found in the trials' waveforms: the simulator's error at the default
       reltol, about 1 mV on a 1.3 V node against the 0.35 mV that the search resolves
       at the preamplifier's outputs (note 39). ``benches/search.inc`` sets reltol to
       1e-4 for every trip-point search.
     - ``benches/hysteresis_scan.sp`` at ff_hot (scan-12).
     - Closed. Monotonic at reltol 1e-4 or with a 20 or 50 ps step (scan-12). The
       threshold bench takes 43.2 s of CPU at ss_hot with it (sim-12).

   * - M1. The StrongARM's metastable tail is slow at ss_cold.
     - minor
     - None. A decision still open when CLK falls is lost, and OUT keeps its last value
       one more cycle, inside the 20 ns quantisation of the output edge. The record's
       input, uniform over +-2 mV at every decision, sits near the threshold far more
       often than a sensor's signal.
     - The model's metastable tail, tau_m from the latch's exponential growth near its
       trip point (B8), the near-trip record and the metastability record (rec-12).
     - Open, no requirement set. tau_m 214.6 ps at ss_cold against 37 to 123 ps at the
       other corners, about 4e-4 lost decisions a year a channel at 50 MHz (rec-12).
       Pending ``metastability-ss_cold``.
   * - M2. The model must track a slip in the StrongARM that slows it.
     - major
     - The own row ``regeneration_tau`` holds the delay law's time constant to 240 ps,
       the StrongARM's share of the 2 ns delay budget at 1 mV.
     - Fault ``strongarm_cross_p_long`` (cross-coupled PMOS at L = 0.5 um), run-11.
     - Met. 27.3 to 155.0 ps (run-12). The fault gives 561.9 ps at ss_cold and 240.5 ps
       at ss_hot, and the faults check catches it (run-12).
   * - B1. CLK came from an ideal pulse source, and delays were timed from its nominal
       edge.
     - major
     - ``benches/clock.inc`` drives CLK through a sky130_fd_sc_hd__clkbuf_2 from its own
       bench supply, in every channel bench and in the model's StrongARM runs. The edge is
       CLK at the channel's pin crossing VDD/2, found in each run, and every delay and the
       recovery margin are read from it.
     - Every channel row and the model bench (run-12).
     - Met. Delay at 1 mV 0.508 to 1.399 ns (run-12), against 0.457 to 1.332 ns with the
       ideal clock and no wire loads (run-11).
   * - B2. The StrongARM's pairs were not matched: input pair side by side, centroids
       2.36 um apart, cross-coupled pairs single fingers 1.62 and 11.32 um apart, no
       dummies, ring open.
     - major
     - Redrawn in two-finger units, one unit of each side in a row and the other row
       swapped, dummies at every row end, gates contacted on short poly bars, closed
       rings (design notes, note 40). The cross-coupled devices are netlisted finger by
       finger as the extraction gives them (note 41).
     - Matching rows and the delay row of ``signoff/strongarm.toml``, its fault
       ``cross_via_missing`` and the fault ``strongarm_cross_p_long`` of
       ``signoff/grulatch.toml`` (run-12); ``benches/blocks/strongarm_offset.sp``
       without mismatch (blk-12).
     - Met. Centroid distances 0 in x and y and no open row end for the input pair and
       both cross-coupled pairs (run-12). Delay 1.236 ns at ss_hot against 1.30 ns
       before; systematic offset -0.04 to -0.09 mV (blk-12); 311.4 um2 from 383.6 um2.
       Along a row the order is dummy, A A, B B, dummy: the units alternate between
       the rows, not finger by finger along one row.
   * - B3. The preamplifier's differential wiring was unequal, and its neutralisers and
       loads were not in common centroid.
     - major
     - Buses mirrored between the rows with equal taps and trunks, VBN moved clear of the
       gate lines, one neutraliser of each side in each row, each load two segments in
       common centroid (notes 43 and 44).
     - Extraction (blk-12), matching rows of ``signoff/preamp.toml`` (run-12).
     - Met. OUTP 10.56 against OUTN 10.57 fF, INN-OUTP and INP-OUTN 1.91 fF each,
       INP-VBN 0.093 against INN-VBN 0.091 fF (blk-12, before 10.52 against 10.05,
       2.02 against 1.91, 0.687 against 0.101 fF). All nine matching figures 0
       (run-12). It cost 0.6 mV of recovery margin at ss_hot (note 45).
   * - B4. Neither DRC nor LVS sees matching.
     - major
     - ``layout/matching.py``, a command bench ``matching`` with ``no_corners`` in each
       drawn cell's configuration, prints the centroid distances in x and y of each
       matched group's two halves and the count of row ends without a dummy. Rows of
       each configuration hold them to one grid step and to none. The planted fault
       ``dummy_dropped`` leaves out the pair row's left dummy in the preamplifier, which
       DRC and LVS pass. The fault patches were regenerated and apply with no offset.
     - Faults check of ``signoff/preamp.toml`` (run-12); ``tests/test_matching.py``.
     - Met. The fault is caught by the row ``pair_open_ends`` (2 open ends), 2 of 2
       preamplifier faults and 1 of 1 StrongARM fault caught (run-12).
   * - B5. Wire loads were claimed for the undrawn cells and the nets between blocks,
       but only the NOR latch had any.
     - major
     - A floorplan with its routes and lengths (note 37). Estimated loads inside the DAC
       and the bias cells, and on every net between the blocks in
       ``benches/wires.inc``, which ``make wired`` adds to ``cells/grulatch.spice`` in a
       generated top that only the benches include.
       Since the macro is drawn, each load between the blocks is the macro's extracted
       wiring less the leaves' own share (note 59).
     - Every channel row (run-12); ``tests/test_wired.py``; the macro's and the leaves'
       extractions (mac-13).
     - Met. Every figure from cmp-12 on includes them. Against the macro the old
       estimates were high on OUTP and OUTN (8.0 against 3.3 and 3.8 fF a side with
       their coupling) and low on the sensor pins, the bias lines, OUT and QB (note 59).
   * - B6. Overload recovery at ss_hot hung on the latch's evaluation time once the
       wires were loaded.
     - major
     - The own row ``recovery_margin`` holds the preamplifier's output at the deciding
       edge, in the direction of the right decision, to 5 mV at every corner, and
       ``recovery_decisions`` both first decisions. Before the repair, the own rows
       ``threshold_transfer_fast`` (0.3 LSB at ff_cold and ff_hot) and
       ``dac_headroom`` (25 mV) went in. Repair at the output node's capacitance: sign
       cascodes at half a unit's width in two fingers about one drain, steering
       cascodes sharing their drain, bias replica halved (note 38). The DAC's unit
       stays at IBIAS over 21: the repair did not need it, and the datasheet publishes
       the LSB and the compliance with it.
     - Rows ``recovery_margin``, ``recovery_decisions``, ``threshold_transfer_fast`` and
       ``dac_headroom`` (run-12); before and after in the table below (cmp-12).
     - Met on the channel: 6.72 mV at ss_hot and 10.4 to 14.4 mV elsewhere (run-12),
       from 0.94 mV at ss_hot before the repair (cmp-12). The noise bound on the
       schematic rose to 251.8 uV at ff_hot, above its 250 uV design target and under the
       300 uV row. On the whole extracted macro the same row in ``signoff/macro.toml``
       reads 6.97 mV at ss_hot and 10.4 to 14.4 mV elsewhere (mac-13), once the DAC's
       outputs drop straight onto the preamplifier's own metal without crossing
       (note 60). With every cell drawn, the channel reads 6.99 mV at ss_hot and 10.4 to
       14.4 mV elsewhere, and the macro 6.99 mV at ss_hot (run-13).
   * - B7. The model's delay row could not fail on a wrong law, since its 1 mV point lay
       inside the fit.
     - major
     - The law is fitted over what the channel puts on the latch, 0.1 to 10 mV at the
       channel's input, both signs, each point timed against the latch's own input at
       the measured edge. Own rows ``model_delay_0p3mv``, ``model_delay_10mv`` and
       ``model_delay_slope`` hold the model to 20 % at 0.3 mV, at 10 mV and on the fall
       of the delay between them.
     - The model bench at the five corners (run-12).
     - Met. 0.35 to 0.58 % at 0.3 mV, 0.10 to 0.80 % at 10 mV, 2.3 to 4.8 % on the
       slope (run-12), where the law had missed 10 mV at ss_cold by 26 to 31 % (rec-11).
   * - B8. The fitted tail at ss_cold was not physical (t0 = -0.29 ns, tau 1.35 times
       the regeneration tau).
     - major
     - The fit refuses a t0 at or below zero. tau_m is read from the exponential growth
       of the latch's outputs, from 1 mV to a tenth of the supply, on the decision
       nearest the trip point. A near-trip bench of the channel at ss_cold
       (``benches/blocks/model_near_trip.sp``) times decisions within uV of the trip
       point.
     - The model bench (run-12), the near-trip record ``doc/records/near_trip.csv``
       (rec-12), ``tests/test_model.py``.
     - Met. At ss_cold t0 is 0.88 ns rising and 0.72 ns falling, tau_m 214.6 ps
       (run-12). The channel's delay grows from 2.22 ns at 3.1 uV beyond the trip point
       to 3.44 ns at 0.006 uV, about 0.20 ns an e-fold, and the model meets each of the
       three decisions within 3.5 % (rec-12).
   * - B9. The metastability record sat on a rounding floor of 5.55e-17.
     - major
     - The tail is computed in decades (``model.log10_unresolved_probability``), clear
       of the difference of two values of the normal CDF near 0.5.
     - ``tests/test_model.py``, the record (rec-12).
     - Met. The record falls to 10 ns at every corner without a floor, to 1e-17.6 at
       ss_cold and 1e-112 at ff_cold (rec-12).
   * - B10. The S-curve carried the preamplifier's extracted noise alone.
     - minor
     - The StrongARM's input-referred noise is added through the gain: its white
       density from a .noise run of the latch in its sampling phase, the rms that this
       density moves the decisions by from an S-curve of the latch alone with a seeded
       source, and the flicker noise below the bandwidth that rms implies. The preamplifier's figure is the schematic one
       while ``pex-tied-junctions`` stands. The records and the datasheet call the
       S-curve a model record. The model's kickback counts the StrongARM's evaluation
       kick only; the datasheet says so and no row uses it.
     - ``make records`` (rec-12).
     - Met. 271.4 uV at ff_hot, of which the StrongARM gives 100.2 uV referred to the
       input (rec-12).
   * - B11. The datasheet lacked what an integrator needs.
     - major
     - Power-up, IBIAS compliance and the LSB's scaling with IBIAS, the static pins'
       switching level, LSB and threshold range at every corner, delay against the load
       on OUT, the hysteresis at codes +-15, the common-mode kick at the pins, and the
       offset's 40-sample estimate with its uncertainty. ``make characterise`` runs their
       benches.
     - char-12, run-12.
     - Closed. Each figure names its run.
   * - B12. README opened without the block diagram and the results.
     - minor
     - README opens with what the IP is, its block diagram and the results table.
     - Reading.
     - Closed.
   * - B13. The drawn threshold DAC's output wiring lowers the recovery margin under its
       row.
     - major
     - Each bit's sign cascodes stand in both rows, each output's units on opposite sides
       of the middle in the two rows, so that every drain reaches a track beside its row;
       the outputs' tracks on met1 and met2 cross once, and their trunks run in met4. The
       differential capacitance a side at ss_hot fell from 30.07 and 30.82 fF to 24.66
       and 24.75 fF, 0.38 fF of it between the outputs (design notes, note 58). Rows
       ``output_capacitance`` and ``output_balance`` of ``signoff/thdac.toml`` hold it.
     - ``recovery`` at ss_hot (sim-13, sim-14), ``benches/blocks/thdac_outcap.sp``;
       ``recovery`` at the five corners with the macro's wire loads (mac-13b).
     - Closed. 5.04 mV against at least 5 mV at ss_hot (sim-14); 3.47 mV before. The
       DAC headroom reads 40.5 mV at ff_hot and the threshold transfer 0.023 LSB at tt.
       With the wire loads of the assembled macro in place of the floorplan's estimates
       the margin reads 6.88 mV at ss_hot (mac-13b, note 60).
   * - B14. The drawn DAC's steering drivers pumped VBPC, and OUT stopped toggling at
       full scale.
     - major
     - The drivers and their resistors stand right above the steering cascodes, and Q
       and QB rise beside them, so that the steering gate, xdn and xun carry 12.1, 9.9
       and 7.4 fF of wiring where they carried 28.0, 22.5 and 23.4 fF (note 61).
     - ``current`` at tt, ``dac_margin`` at ff_cold and ff_hot, ``recovery`` and
       ``delay`` at ss_hot, with the DAC extracted; ``benches/bias_toggle.sp`` with the
       DAC's layout; ``signoff run signoff/thdac.toml``.
     - Open. OUT toggles in all 10 cycles and the DAC headroom reads 38.8 mV at
       ff_cold and 31.2 mV at ff_hot, where it read -44.7 and 26.9 mV. VBPC still
       rises 29.6 mV under toggling at tt against 11.1 mV with the schematic DAC, and
       the steering gates keep more than the 5 fF aimed at.
   * - K1. The common-mode kick at the pins, up to about 29 mV behind 2 kOhm, turns
       differential wherever the two source resistances differ: about 1 mV at the fast
       corners with the two resistors 5 % apart.
     - major
     - None yet. A kickback bench with the two source resistors 5 % apart comes first,
       then a circuit repair that keeps the common-mode step at OUTP and OUTN off the
       pair, held by a row.
     - Not yet built.
     - Open. Listed in ``signoff/pending`` (``review-K1``).
   * - K2. Overload recovery with 10 fF more a side on OUTP and OUTN than the floorplan's
       estimate left 4.13 mV the right way at ss_hot, under the row's 5 mV.
     - major
     - The macro's extracted wiring replaces the estimate (note 59), and the DAC's output
       wiring was redrawn (note 58). Recovery is judged both on the channel with the
       macro's wire loads and on the whole extracted macro (``signoff/macro.toml``).
     - Row ``recovery_margin`` of ``signoff/grulatch.toml`` and of
       ``signoff/macro.toml`` at the five corners (mac-13, mac-13b).
     - Met on the drawn channel and on the macro, 6.99 mV at ss_hot (run-13). The figure
       with 10 fF more a side is a datasheet figure still to be taken.
   * - K3. Wire estimates stood inside ``cells/thdac.spice`` and ``cells/bias.spice``,
       which LVS refuses once those cells are drawn.
     - minor
     - The DAC, the bias and the NOR latch are drawn, their schematics hold no ideal
       capacitor, and their extracted netlists carry their wiring in every channel row.
     - LVS of ``signoff/thdac.toml``, ``signoff/bias.toml``, ``signoff/srlatch.toml``
       and ``signoff/macro.toml``.
     - Closed.
   * - K4. Three benches over the 45 s CPU target a run, with no attempt made.
     - minor
     - None yet. With every cell extracted each channel run costs about twice as much,
       and seven of the twelve row benches are over the target (table below).
     - ``grulatch.cputime`` (cpu-13).
     - Open. Listed in ``signoff/pending`` (``sign-off-run-budget``). The whole
       sign-off took 19 minutes on 8 cores (run-13).

Recovery repair, before and after
---------------------------------

cmp-12, extracted preamplifier and StrongARM before their redraw, with the clock buffer
and the wire loads. Before is commit a478b0a, after is commit 14a26a2. The threshold
figures are at the default reltol, before the change to the searches of D15.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - recovery margin, mV
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 9.44, 8.13, 0.94, 13.33, 8.91
     - 12.64, 13.56, 7.70, 14.47, 10.59
   * - output time constant, ns
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 2.216, 2.451, 2.741, 1.856, 2.010
     - 1.889, 2.093, 2.321, 1.608, 1.712
   * - preamplifier gain
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 7.369, 9.027, 7.257, 7.520, 5.736
     - unchanged
   * - threshold LSB, mV
     - tt, ff_cold, ff_hot, ss_hot
     - 0.991, 0.816, 1.183, 1.191
     - 1.020, 0.852, 1.211, 1.217
   * - threshold transfer error, LSB
     - tt, ff_cold, ff_hot, ss_hot
     - 0.024, 0.029, 0.059, 0.059
     - 0.023, 0.028, 0.097, 0.096
   * - hysteresis width, mV
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 4.069, 3.538, 4.850, 3.381, 4.913
     - 4.225, 3.694, 5.069, 3.444, 4.975
   * - kickback, mV
     - tt, ss_hot
     - 0.038, 0.125
     - 0.045, 0.145
   * - noise at 125 C, uV
     - ff_hot extracted, ff_hot schematic
     - 202.0, 223.4
     - 222.2, 251.8
   * - offset sigma, 20 samples, mV
     - ff_hot
     - 1.260
     - 1.255
   * - DAC headroom, mV
     - ff_cold, ff_hot
     - 42.0, not run
     - 52.9, 44.2

CPU seconds a run
-----------------

From cpu-12 and cpu-13: each row bench at tt and at ss_hot, one run a bench at each
corner. cpu-12 had the preamplifier and the StrongARM extracted and the other cells as
schematics; cpu-13 has every cell extracted, with the DAC's drivers before their move
(note 61), where the current bench's OUT did not toggle in every cycle. A sampled row
runs its deck once a sample, and the figure is a run's. The model's command bench runs
its block simulations and the transistor channel in one run. The extracted DAC, with
about a thousand wiring capacitors, about doubles the cost of every channel run, and
seven of the twelve row benches are over their target (pending
``sign-off-run-budget``). The whole sign-off still took 19 minutes on 8 cores
(run-13), against 10.7 minutes for run-12.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, cpu-12
     - ss_hot, cpu-12
     - tt, cpu-13
     - ss_hot, cpu-13
     - Budget
   * - offset
     - 11.4
     - 10.3
     - 20.7
     - 18.9
     - 12
   * - delay
     - 9.5
     - 7.7
     - 14.0
     - 15.2
     - 45
   * - decisions
     - 38.1
     - 32.3
     - 58.9
     - 55.3
     - 45
   * - hysteresis
     - 18.1
     - 18.2
     - 30.4
     - 30.7
     - 45
   * - kickback
     - 45.7
     - 44.9
     - 82.5
     - 80.9
     - 45
   * - noise
     - 3.2
     - 3.6
     - 6.0
     - 5.7
     - 45
   * - current
     - 11.3
     - 11.1
     - 20.9
     - 19.6
     - 45
   * - model
     - 42.5
     - 42.3
     - 85.1
     - 85.5
     - 45
   * - threshold
     - 58.4
     - 54.4
     - 100.2
     - 96.0
     - 45
   * - recovery
     - 8.9
     - 8.0
     - 14.8
     - 16.2
     - 45
   * - dac_margin
     - 47.7
     - 41.3
     - 78.5
     - 73.6
     - 45
   * - steps
     - 37.9
     - 36.2
     - 56.5
     - 52.2
     - 45

Schematic against extracted
---------------------------

At the worst corner of run-12. The schematic figures are cmp-12b. Only the preamplifier
and the StrongARM are drawn, so the schematic differs from the extracted channel in
those two cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
     - Limit
   * - offset sigma, 40 samples
     - ff_hot
     - 1.17 mV
     - 1.26 mV
     - 2.0 mV
   * - delay at 1 mV
     - ss_hot
     - 1.14 ns
     - 1.40 ns
     - 5 ns
   * - hysteresis width, least
     - ff_cold
     - 3.51 mV
     - 3.44 mV
     - 2.5 to 6.0 mV
   * - hysteresis width
     - ss_hot
     - 4.94 mV
     - 5.01 mV
     - 2.5 to 6.0 mV
   * - kickback
     - ss_hot
     - 0.225 mV
     - 0.141 mV
     - 1.0 mV
   * - noise at 125 C
     - ff_hot
     - 252.2 uV
     - 217.9 uV
     - 300 uV

Crossings
---------

Channel figures from ``make crossings`` with both drawn cells extracted, and block
figures through ``checks/crossings.toml`` on the schematics (sim-6, before the DAC's
per-bit cascodes). The ss crossings run at 1.62 V and the ff crossings at 1.98 V, but
for the low-supply one. The StrongARM and DAC benches do not see vcm.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay, ns
     - Width, mV
     - Preamp gain
     - V_load, V
     - StrongARM and NOR latch delay, ns
     - DAC margin at 0.25 V, mV
   * - ss cold, vcm 1.15 V
     - 1.097
     - 3.413
     - 9.44
     - 0.545
     - 1.209
     - 42.6
   * - ff hot, 1.62 V, vcm 0.95 V
     - 0.894
     - 4.913
     - 5.65
     - 0.437
     - 1.086
     - 30.1
   * - ff hot, 1.62 V, vcm 1.15 V
     - 0.899
     - 4.788
     - 5.78
     - 0.449
     - 1.086
     - 30.1
   * - ss, low poly R, cold, vcm 0.95 V
     - 0.983
     - 3.506
     - 7.00
     - 0.395
     - 1.209
     - 43.0
   * - ss, low poly R, cold, vcm 1.15 V
     - 0.987
     - 3.381
     - 7.24
     - 0.408
     - 1.209
     - 43.0
   * - ss, low poly R, hot, vcm 0.95 V
     - 1.161
     - 4.975
     - 5.50
     - 0.433
     - 1.382
     - 27.4
   * - ss, low poly R, hot, vcm 1.15 V
     - 1.169
     - 4.694
     - 5.65
     - 0.447
     - 1.382
     - 27.4
   * - ff, high poly R, cold, vcm 0.95 V
     - 0.470
     - 3.475
     - 9.30
     - 0.526
     - 0.545
     - 42.7
   * - ff, high poly R, cold, vcm 1.15 V
     - 0.473
     - 3.381
     - 9.59
     - 0.541
     - 0.545
     - 42.7
   * - ff, high poly R, hot, vcm 0.95 V
     - 0.641
     - 5.038
     - 7.45
     - 0.584
     - 0.712
     - 30.4
   * - ff, high poly R, hot, vcm 1.15 V
     - 0.647
     - 4.788
     - 7.63
     - 0.599
     - 0.712
     - 30.4


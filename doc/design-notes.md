# Design notes: failures met, their causes and fixes

Each entry names the bench or run that showed the failure. The runs run-4, sim-4 and
sim-5 are defined in `doc/design_review.rst`, section "Runs". Newest last.

## Preamplifier (first cut)

1. **Tail gave 66.8 uA instead of 60 uA at tt.** Seen in `benches/blocks/preamp_r1.sp`
   (`signoff sim ... --corner tt`). Cause: the kit's models are binned by finger width,
   so one W=12 finger does not copy the W=2 L=1 bias unit six times (6.7x). Fix: the tail
   is one device W=12 L=1 nf=6 (six W=2 fingers), 59.9 uA at tt.
2. **Neutraliser 26 % over at ss_hot when sized exactly for tt.** Seen in the cancellation figure of
   `benches/blocks/preamp_r1.sp`. Cause: only at ss_hot (vcm 1.15 V, output 1.03 V) does the gate
   of the tied-drain neutraliser sit above its channel, so weak-inversion charge adds to
   its overlaps. Fix: neutraliser W from 9.33 to 8.26 a finger, which splits the error
   (-12 % at tt, +12 % at ss_hot); the residual kick is at most 0.157 of the bare one at
   every corner (`preamp_r1.sp`, five corners).
3. **Load resistor at 16.0 kOhm was only 22.7 um2, under the 23 um2 that the load
   offset term needs.** Cause: the kit's head resistance and width bias make the drawn L
   shorter than the sizer's body-square count. Fix: L = 33.4 um (23.05 um2, 16.3 kOhm at
   tt); gain at tt 7.36. The sizer still counts body squares only.
4. **The first gm/ID tables gave gain 7.00 at tt.** Cause: the tables were taken at
   VDS 0.6 V and VSB 0, but the pair runs at VDS about 0.9 V and VSB about 0.4 V, so gds
   was overstated. Fix: tables for the pair and the tail at their own bias points; the
   sizer solves gm/ID for gain 7.25 (16.0 at tt).

## StrongARM and NOR latch (first cut)

5. **Output inverters switching at 0.3 VDD were too slow.** Seen in
   `benches/blocks/strongarm_delay.sp`: 3.6 ns from CLK to S at tt with a skewed inverter
   that reached 0.29 VDD at ss_cold. Cause: at ss_cold the NMOS conducts about 3 nA/um at
   0.49 V, so the PMOS must be about 50 times weaker in W/L, and the stage is slow at
   every corner. Fix: each output PMOS takes its source from the opposite latch output
   (S = NOT DP, sourced from DN), so S can rise only once DN - DP exceeds |Vtp|: S and R
   are never high together by construction, which is what inverters switching at or
   below 0.3 VDD were meant to give. CLK to S 0.85 ns at tt, 1.40 ns at ss_hot.
   `benches/blocks/strongarm_r5.sp` shows S and R never both above 0.3 VDD
   (case R5 in `doc/design_review.rst`).
6. **First-cut StrongARM offset 10.5 mV at ff_hot** (`strongarm_offset.sp`, 20 samples).
   Cause: at 1.55 V input common mode a strong, short tail leaves the pair at gm/ID about
   2 to 4, so the integration gain is near 1; the kit also scales nfet mismatch up for
   small devices (x1.5 at W=1.5 L=0.3, x3.6 at minimum size), and the cross-coupled NMOS
   reached the input at x0.66. Fix: tail L=0.6, pair W/L 16/0.3 (4.8 um2), cross-coupled
   NMOS 2/0.5: 4.49 mV at ff_hot, 3.51 mV at ss_hot. Still over the 4 mV target at
   ff_hot; divided by the preamplifier's 5.6 it is 0.80 mV at the input, against 0.8 mV
   budgeted. Open: lowering the StrongARM's input common mode at ff is the better lever. Note 23 closes it.
7. **Bench pitfalls in ngspice's control language** (no design change): `let x = v(q) gt
   h` is refused; vectors vanish after `linearize`; `compose v values -1 -2` reads one
   expression (-3), so each value is bracketed; a one-element vector cannot be indexed;
   `<` inside `let` is read as a redirection (use `lt`); `$name.ext` reads a variable
   named `name.ext`.

## Bias and threshold DAC (first cut)

8. **V_DS of the bias reference MN1 was 0.24 V, not 0.45 V** (`thdac_codes.sp`, ivbn).
   Cause: the res_high_po RB (L=11.5) had far less resistance than estimated. Fix: L=36.
9. **V_SD of the PMOS reference was 0.6 V, then moved +-0.05 V with process.** Cause: the
   VBPC diode ran in strong inversion at a length other than the cascode's. Fix: MP3 at
   L=0.5 like MP2, in weak inversion, W/L set for 0.12 V.
10. **LSB 11 % high.** Cause: narrow-width threshold shift, 6.6 mV between a W=170
    reference and the W=8 units. Fix: the reference is m=21 copies of the W=8 unit; the
    hysteresis source is two W=7.5 fingers.
11. **Hysteresis step kicked the loads by 6 mV** (`thdac_kick.sp`). Cause: Cgd
    feed-through of the steering cascodes at the fast start of their RC-slowed edges.
    Fix: cross-coupled dummy pfets (W=7, shorted) on the opposite gates: 1.6 to 2.7 mV.
12. **Steering fall edge had a 4.7 ns tail at ss_hot.** Cause: the minimum transmission
    gate was weak near VBPC. Fix: transmission gate W=2, pull-up W=1.
13. **8 to 10 mV glitch at full-scale code when the hysteresis toggled.** Cause: each
    turn-on edge dumps about 28 fC into VBPC (a 20 mV bump) that the threshold cascodes'
    large Cgs turned into a current glitch. Fix: the threshold cascodes take VBPT, VBPC
    low-passed through a long pass pair onto a 1.7 pF PMOS capacitor. An L=20 pass
    device made the operating point fail at ss_cold; L=10 works.
14. **VBPC rose 23 to 32 mV under continuous toggling** (about 1.4 uA of gate charge at
    25 MHz). Fix: the VBPC diode's current raised from 5 to 8 uA: 14 to 17 mV. Still
    open: the cold unit margin is estimated (from the shift, not a bench) to fall from
    43 to about 26 mV; an NMOS hysteresis sink would put no charge into a bias net. Note 32
    gives the measured figures.
15. **The operating point failed at ss_cold and ss_hot** in every channel bench (IBIAS
    at NaN; `signoff sim ... delay --corner ss_hot`) with an intermediate bias cell.
    Fixed in bias.spice before it was handed over; every bench converges at the five
    corners now (run-4).

## Channel (integration)

16. **The first decision after a 50 mV overload failed at ss_hot** (`benches/recovery.sp`,
    `make check-recovery`): 10 ns after the step from +50 to -2 mV the preamplifier's
    output was still positive. Cause: the preamplifier's explicit 25 fF output capacitor
    was sized when the StrongARM and DAC loads were estimates of 15 fF a node; with the
    real StrongARM pair (W=16 L=0.3) and DAC cascodes (W=64) the channel's time constant
    (`benches/settling.sp`, input to output) is 2.93 ns at ss_hot with the capacitor, and
    large-signal recovery is slower still. Fix: the capacitor is removed: 2.42 ns at
    ss_hot. Both figures are sim-5 (the capacitor put back into a copy for the first);
    the recovery bench fails at ss_hot with it and passes at the five corners without
    it. Input noise is 217 uV rms at worst (ff_hot, run-4; limit 300). Margin is thin:
    the output stands at -5.2 mV at the deciding edge at ss_hot, against -11.5 mV at tt
    (sim-5); the DAC cascodes' drain capacitance is the next lever.
17. **Code 0 was not zero at ff_hot: the trip point moved with TH_NEG.** Seen in
    `benches/threshold.sp` at ff_hot (code -1 shifted the trip point by -1.725 mV against
    -1.21 mV expected, 0.43 LSB off) and in the offset bench with TH_NEG forced to 1
    (code 0: +0.34 mV with TH_NEG = 0 and -0.91 mV with TH_NEG = 1 at ff_hot; +0.09 and
    -0.21 mV at tt; one nominal run each). Cause: at code 0 the selected sign cascode was
    biased on with no current, so its source node STH (15 unit drains) floated and traded
    charge with its load whenever the StrongARM kicked the loads; the other load saw no
    such charge. Fix: both sign cascodes are off at code 0 (NZ = NAND4 of the inverted
    bits gates the sign selects): code 0 now trips at +0.04 mV at ff_hot and -0.01 mV at
    tt with either TH_NEG. Still open at ff_hot: the first code steps 1.5 mV against an
    end-point LSB of 1.21 mV (compressive transfer), and code -4 is 0.31 LSB off,
    against the threshold bench's 0.3 LSB; at tt the worst code is 0.10 LSB off and at
    ff_cold 0.14 LSB. The check (`make check-threshold`) runs at tt.

## Standing alone

18. **An ideal 0 V source inside the bias cell.** The IBIAS pin and the cascode gate
    node were joined by a 0 V source that stood for a metal short. LVS refuses ideal
    elements, and none may stand inside the channel's blocks. Fix: IBIAS is the cascode
    gate node itself, and the bias cell lost its VBNC port, which no other block used.

## Preamplifier drawn

19. **INP and INN shorted at the first extraction.** The neutralisers were shorter than
    the pair, and the script placed each gate contact from its own diffusion edge, so an
    INN contact landed on the INP gate line. Fix: every contact is placed from the row
    edge.
20. **First DRC run of the preamplifier.** Contacts overlapped where tap bars crossed
    (licon.1, ct.1, mcon.2), the load and tap implants were too close (psdm.1), and the
    dummy gate contacts broke m1.4. Fix: ring sides drawn in segments, one psdm over the
    loads and their taps, dummy gates contacted in li only.
21. **Overload recovery failed at ss_hot with the first drawn preamplifier** (+3.9 mV at
    the deciding edge against -7.7 mV on the schematic, `benches/recovery.sp`). Cause:
    neutralisers in diffusions of their own (17.7 um2 a output), about 15 fF of wiring a
    node, and a junction that the extraction counts twice (pending row
    `pex-tied-junctions`). Fix: the neutralisers share the pair's outer drains (their W
    becomes 9.33, the pair finger's), drain strips carry met1 only at their bus, and the
    output trunks stand 2 um apart. The share lowers each output's junction to 13.5 um2
    and 96 um of perimeter, as the interdigitated layout of F. Lopez et al., "Study and
    comparison of CMOS layouts for applications in analog circuits", section "Layout
    techniques", leads one to expect.
22. **Tail current 2.4 % low in a resistive extraction.** The tail sources reached the
    guard ring through li only. Fix: met1 straps to the ring.

## StrongARM drawn

23. **StrongARM offset 4.49 mV at ff_hot, over its 4 mV target.** With one group of
    devices at a time carrying mismatch (20 samples at ff_hot), the input pair gives
    3.0 mV and the cross-coupled NMOS 2.0 mV, the rest under 0.2 mV. A W=24 pair met 4 mV
    but cut the overload-recovery margin at ss_hot from 5.2 to 1.8 mV, so it was dropped.
    Fix: cross-coupled NMOS W=8 L=0.15, which gives 3.92 mV at ff_hot and 3.48 mV at
    ss_hot on the schematic (`benches/blocks/strongarm_offset.sp`, 20 samples).
24. **The StrongARM's 1 mV delay missed 1.5 ns at ss_hot on the schematic (1.69 ns).**
    The long cross-coupled devices (NMOS L=0.5, PMOS L=0.3) regenerate slowly at low
    supply. Fix: minimum-length cross-coupled pairs.
25. **The first drawn StrongARM took 2.86 ns at ss_cold extracted, 2.16 ns once
    compacted.** The latch nodes carried 8 to 16 fF of wiring each, and their 3.3 fF of
    mutual capacitance alone cost 0.64 ns (shown by removing that one capacitor from the
    extracted netlist). Fix: a compact floorplan with the inverter gate joined to the
    latch-node column at the NMOS row, the two latch-node buses a metal level apart,
    cross-coupled NMOS W=8 L=0.15 and PMOS W=5 L=0.15, tail W=2.8. The block's 1 mV delay
    is 1.30 ns at worst (ss_hot, `signoff run signoff/strongarm.toml`).
26. **Systematic offset of 0.2 to 1.4 mV in the extracted StrongARM.** One latch node's
    crossing wire lay nearer the clock bar than the other's, and 8 aF of unequal clock
    coupling gave 0.2 mV. Fix: the crossing at the bottom of the routing channel and the
    clock bar at its top, which leaves 0.03 to 0.08 mV at the five corners.

## Corners closed

27. **Hysteresis width below 2 I_hyst/gm at the fast corners** (3.76 against 4.57 mV
    predicted at ff_hot). The steering-gate dummies loaded the two outputs unequally
    depending on Q. The one gated at VBPC sat in depletion and the one gated at VDD did
    not, so the held side carried up to 1.8 fF more (`benches/blocks/thdac_loadcap.sp`).
    The StrongARM's common-mode pull at the start of evaluation then moved the held side
    less than the other, against the held decision (`benches/hysteresis_split.sp`). Fix:
    the dummies are removed, and the preamplifier's neutralisation keeps the kickback row
    at 0.14 mV worst. The width tracks 2 I_hyst/gm within 2 % at the five corners
    (`benches/pairop.sp`). The hysteresis source grows to 2 x W=8.25, so that the width
    sits between 3.3 and 5.2 mV at the corners and the crossings.
28. **Hysteresis width 2.94 mV at the slow, low-poly-R, cold crossing**, under the 3.0 mV
    that half a millivolt of margin asks. Cause: note 27 and the cold gm/ID of 18.9.
    Fix: note 27.
29. **First threshold code step large at the fast corners** (0.57 to 0.59 LSB off in
    `benches/threshold.sp` at ff_hot and ff_cold). When the StrongARM resets, the
    preamplifier's outputs are kicked up to within about 50 mV of VDD, up to 216 mV above
    the DAC's STH node (`benches/threshold_step.sp`). The selected sign cascode conducts
    backwards and charges STH, which drains back slowly at low codes, so code 1 carries
    68 % more current at the next decision at ff_hot. Three sign-cascode sizes gave no
    gain. Measured again once the StrongARM was drawn, the bench was 0.33 LSB off at
    ff_hot and 0.14 LSB at ff_cold, and code 1 was 16.7 % high at ff_hot (extracted).
    At low codes the shared W=64 cascodes ran at a fifteenth of their full-scale current
    density, so STH sat low enough for the reset kick to reach above it, and one unit
    drained it. The low node also gave the units of low codes more V_SD, a static
    compression of 0.08 to 0.11 LSB (`benches/blocks/thdac_codes.sp`). Fix: each bit has
    its own drain node and its own pair of sign cascodes, W=4.29 L=0.6 a unit, switched
    with its bit. Every node runs at full-scale density and drains only its own
    capacitance. Code 1 is 0.2 % high at the next decision, the static INL is 0.003 LSB,
    and the threshold bench gives 0.22 LSB at ff_hot, 0.03 at ff_cold and 0.02 at tt.
    At L=0.5 the narrow fingers sat 23 mV lower and left the cascodes 16 mV of
    vds - vdsat with 0.25 V across at ss_hot; L=0.6 leaves 34 mV. Each bit's cascodes are
    off while its bit is, so the gate of note 17 is gone and every cascode is still off
    at code 0.
30. **A post that exits 1 voids its run's figures**, so a planted fault that only made
    the threshold post fail counted as no catch. Fix: the threshold post prints its
    figure and leaves the judgement to the rows. Its 0.3 LSB tolerance is the own row
    `threshold_transfer_tight`.
31. **The threshold bench took 55 s of CPU a run**, over the 45 s a run of the sign-off
    budget. Fix: code 0 and the end points are searched first, and the other codes near
    the end points' line in 5 trials of the same resolution: 39.5 s at tt.
32. **VBPC rise under continuous toggling, measured.** `benches/bias_toggle.sp` (code 15,
    hysteresis on, OUT toggling every cycle) gives 11.6 mV at ss_cold and 12.2 mV at
    ss_hot, and the unit margin falls from 44.9 to 35.1 mV at ss_cold. This replaces the
    estimate of note 14.
33. **The raw reader kept only the real part of an ac trace**, so the model bench's first
    two-pole fit of the preamplifier saw no phase and failed. Fix: `read_raw` keeps
    complex traces over a real frequency axis and still gives transient and dc traces as
    real numbers.
34. **The StrongARM's own offset swallowed the model bench's smallest overdrives.** The
    first sequence alternated +-0.03, +-0.1 mV and so on about zero (`signoff sim
    signoff/grulatch.toml model --corner tt` on the working tree before commit 8daa25b).
    The extracted StrongARM's own trip point lies some tens of uV off zero, so +0.03 mV
    decided low and OUT did not toggle, and the timed cycles lost their edge. Fix: each timed cycle
    follows one of 30 mV that sets OUT the other way, a cycle decided against its
    overdrive is listed in `model.json` and left out of the fit, and the fit carries the
    StrongARM offset as a parameter. A miss at 1 mV or more fails the bench.
35. **One delay law did not fit the StrongARM at ss_cold.** Fitted from 0.03 to 10 mV at
    its input, the law's error was 66 ps rms there against 0.4 to 18 ps at the other
    corners, and its t_0 came out negative (a whole run of `signoff/grulatch.toml` on the
    working tree before commit 8daa25b). At -40 C and 1.62 V the delay's slope
    against ln(1/v) grows from 0.12 ns at 3 to 10 mV to about 0.22 ns below 0.3 mV, as
    the starved stack regenerates more slowly the later it decides. The first offset fit
    also bent the curve with trip points of +-0.2 mV. Fix: the metastable tail (0.03 to
    0.3 mV) is fitted on its own, with a trip point for each direction, which the
    decisions lost below it bound; the delay law (0.3 to 10 mV) takes those trip points.
    At ss_cold the tail fits within 2 ps rms and the law within 27 ps, and the model's
    delay at 1 mV is 3.8 % off there (run-11).
36. **The model bench took 46.4 s of CPU at ss_hot**, over the 45 s a run of the sign-off
    budget (`grulatch.cputime.run` at commit 8daa25b). Its StrongARM run also timed 30 mV decisions that no
    fit uses. Fix: those two cycles are gone. 43.2 s at ss_hot (cpu-11), its printed
    figures unchanged. The transient's largest step stays 10 ps: at tt, against a 5 ps run,
    10 ps moves tau and tau_m by 0.3 % and 20 ps moves tau_m by 9 % (scratch runs of
    the model bench at tt), though 20 ps would halve the run.

## Channel as built

37. **Floorplan and wire loads.** The channel's nets between the blocks were ideal wires,
    and only the NOR latch carried wire loads. The floorplan below puts the five blocks
    in one macro, the drawn cells at their drawn sizes and the others at a first
    estimate, and each route's capacitance comes from Magic's figures for the kit
    (`sky130A.tech`: met1 25.78 aF/um2 and 40.57 aF/um a side, met2 17.5 and 37.76,
    met3 12.37 and 40.99, met3 sidewall 74 aF/um at 0.4 um), at 0.3 um width: 89, 81
    and 86 aF/um to the substrate.

    | Block | Size (um) | Place |
    |---|---|---|
    | bias | 35 x 25, estimate | left, bottom |
    | preamp | 30.0 x 40.1, drawn | centre, bottom |
    | strongarm | 13.4 x 28.6, drawn | right of the preamplifier |
    | srlatch | 8 x 6, estimate | right of the StrongARM, level with its outputs |
    | thdac | 60 x 30, estimate | above the preamplifier and the StrongARM |

    | Net | Route | Load |
    |---|---|---|
    | OUTP, OUTN | 5 um up into the DAC and 45 um across to the StrongARM's gates, met3 side by side | 4.3 fF each, 3.7 fF between them |
    | OUTP, OUTN in the DAC | drain buses along 16 cascodes a side, 40 um of met2 | 3.2 fF each |
    | INP, INN | 15 um of met3 from the pins | 1.3 fF each |
    | VBN | 25 um of met2 | 2.0 fF |
    | VBP, VBPC | 35 um of met2 each | 2.8 fF each |
    | S, R | 8 um of met1 | 0.7 fF each |
    | OUT, QB | 30 um of met2 back to the DAC's steering, OUT 5 um more to its pin | 2.8 and 2.4 fF |
    | CLK | 10 um of met3 | 0.9 fF |
    | IBIAS | 5 um | 0.4 fF |

    The loads between blocks are in `benches/wires.inc`. `make wired` writes
    `build/wired/grulatch_wired.spice`, the channel of `cells/grulatch.spice` with these
    loads, which every channel bench simulates; `cells/grulatch.spice` stays the bare
    netlist that a layout is checked against. The DAC and the bias carry their own
    internal estimates (gate lines, drain buses and reference nodes) in their cells.

    After the redraws of notes 40 and 43 the preamplifier is 31.8 by 31.9 um and the
    StrongARM 9.3 by 33.4 um (read from their GDS). The routes change by a few um
    against lengths of 10 to 50 um, and the loads were not estimated again.
38. **Overload recovery lost to the wire loads.** With the clock buffer and the loads of
    note 37, the preamplifier's output at the deciding edge after +-50 mV stood 0.94 mV
    the right way at ss_hot, against 5.18 mV without the loads (`signoff sim
    signoff/grulatch.toml recovery`, five corners, commit a478b0a and the working tree
    before it). An overload swings the whole tail current into one load, and what is
    left of that step at the next edge decides against a 2 mV input. The output time
    constant had grown to 2.74 ns at ss_hot (`benches/settling.sp`). Of the output
    node's capacitance, the DAC's 32 sign-cascode drains and their gate overlap were the
    largest share after the preamplifier's own. Fix: the sign cascodes run at half the
    width a unit (W=2.145), each in two fingers about one drain, and the steering
    cascodes share their drain between two fingers too. The bias replica MP2 is halved
    with the cascodes, so the units keep the reference's vds and the DAC's headroom
    grows. The time constant is 2.32 ns and the margin 7.70 mV at ss_hot (commit
    14a26a2). An earlier attempt with narrower cascodes alone, without the replica,
    cost 0.71 LSB of threshold error at ff_cold. The DAC's layout must draw the shared
    drains that these netlist areas assume.
39. **The falling trip point at ff_hot was not monotonic in the input.** Decisions from
    OUT = 1 at fixed inputs from -2.45 to -2.65 mV in 0.01 mV steps
    (`benches/hysteresis_scan.sp`, at ff_hot) flipped back and forth over 0.2 mV when run
    as the searches ran them, `tran 200p` at the default reltol of 1e-3: 0, 1, 0, 1, 1,
    0 ... 1, 1, 0, 0, 0, 1, 1, 0 at commit 3293f75, and a lone 1 at -2.59 mV at commit
    14a26a2. With a 20 ps or 50 ps largest step, or reltol 1e-4 at 200 ps, the same
    trials fall monotonically, at -2.49 to -2.50 mV at commit 3293f75 and at -2.58 to
    -2.59 mV at 14a26a2. The cause is the simulator's error, not the circuit: the
    search resolves 0.05 mV at the input, 0.35 mV at the preamplifier's outputs, and
    the default reltol allows about 1 mV of error on a 1.3 V node. Read from the
    trials' waveforms at the last deciding edge (commit 3293f75): the StrongARM set S,
    R, S for preamplifier outputs of -0.11, -0.17 and -0.22 mV, and S, S, R for -0.64,
    -0.68 and -0.74 mV, with the steering gates at the same levels in each. With reltol
    1e-4 (commit 14a26a2) it sets S down to -0.41 mV and R from -0.47 mV. Fix: `benches/search.inc` sets reltol
    to 1e-4 for every trip-point search. The hysteresis bench then takes 14 s of CPU a
    run at ff_hot, and its widths at ff_hot and ss_hot move by +0.06 and -0.06 mV.

## Drawn cells matched

40. **The StrongARM's pairs were not matched.** Read from the GDS and Magic's
    extraction, the input pair stood side by side with its centroids 2.36 um apart, the
    cross-coupled NMOS were single 8 um fingers 1.62 um apart with each gate contacted at
    one end (about 2.6 kOhm of poly end to end), the cross-coupled PMOS stood 11.32 um
    apart at the two ends of the cell, no pair had dummies, and the guard ring was open
    at the top. Fix: each device is split into two-finger units that share a drain, one
    unit of each side in a row and the row above or below swapped, so that the two
    sides share one centroid in x and y. Every row ends in a dummy, every gate is
    contacted on a short poly bar (about 160 Ohm and 1 ps a cross-coupled NMOS, against
    a regeneration time constant of 27 to 156 ps), and both rings are closed. The cell is
    9.33 by 33.375 um (311.4 um2, from 383.6 um2). Its 1 mV delay fell from 1.30 to
    1.24 ns at ss_hot and its systematic offset reads -0.04 to -0.09 mV at the five
    corners (`signoff run signoff/strongarm.toml` and `benches/blocks/strongarm_offset.sp`
    without mismatch, at commit 41f4ceb). The residue comes from unequal couplings of
    about 17 aF (T to Y over T to X), 12 aF (VSS to Y) and 4 aF (CLK to DN).
41. **The cross-coupled devices at W=8 nf=4 fell in the wrong model bin.** The kit bins a
    model by a finger's width, and Magic extracts each W=2 finger as its own device. The
    W=8 nf=4 instance gave 377 against 327 uA at 0.9 V gate and drain at tt, and ngspice
    warned of a negative Eta0 at ff. Fix: `cells/strongarm.spice` lists four W=2 (NMOS)
    and W=1.25 (PMOS) instances a device, with drain and source perimeters in Magic's
    convention.
42. **The long-PMOS fault copy of the StrongARM failed LVS.** At L=0.5 the layout script
    shorted VDD to X at the reset switch and broke the poly, li and npc spacing of the
    NMOS dummies, so the fault could not reach its simulation. Fix: the VDD jog starts
    above the reset switch when the two columns differ, and the dummies keep 640 nm from
    the outer gate-contact column.
43. **The preamplifier's differential nets were unequal.** Extracted, OUTP carried
    10.52 fF against 10.05 fF on OUTN, INN-OUTP 2.02 against INP-OUTN 1.91 fF, and
    INP-VBN 0.687 against INN-VBN 0.101 fF, where the far INP gate line ran about 0.5 um
    above the VBN bar. The neutraliser halves sat in different rows 11.63 um apart and
    the two loads side by side. Fix: the output and input buses mirrored between the two
    rows with equal tap heights and trunk lengths, the input trunks 2.2 um apart, VBN
    moved clear of the gate lines, one neutraliser of each side in each row, and each
    load split into two segments in series placed in common centroid. Extracted after:
    OUTP 10.56 and OUTN 10.57 fF, INN-OUTP and INP-OUTN 1.91 fF each, INP-VBN 0.093 and
    INN-VBN 0.091 fF (`signoff extract`, commit d933828). The cell is 1011.9 um2, from
    1201.5 um2.
44. **The split loads raised the load resistance by 0.85 %.** Each segment of
    `res_high_po` carries its own head resistance in the kit's model, about 409 Ohm, and
    two segments of half the length add one head. Fix: segments of L=16.145 um, which
    bring the gain back within 0.1 % of the single load at every corner.
45. **Recovery lost 0.6 mV at ss_hot to the balanced preamplifier.** With the
    neutralisers one a side in each row, one end of each row is a pair finger's unshared
    drain, and the extraction gives that finger the whole drain area where the old rows
    gave both ends to neutralisers (the tied-junction count of pending row
    `pex-tied-junctions`; the drawn drain area is 13.53 um2 an output in both layouts).
    That is 0.47 mV of the loss at ss_hot, the wiring of the load mid-nodes 0.16 mV
    (decks edited by hand from the sign-off's recovery deck, before the wire loads). No
    fix. The margin held by the recovery row is given in the review record.
46. **The matching check met a load body half a grid step off its centre.** KLayout's
    device extraction places a resistor half a grid step off the centre of a body that
    spans an odd number of grid steps, and the check found no body at the device's
    position. Fix: `layout/matching.py` also looks one grid step to either side.

## Model beyond its fit

47. **The model's delay row compared an interpolation with the channel.** At 1 mV the
    channel puts about 7 mV on the StrongARM, inside the 0.3 to 10 mV on which the law
    was fitted, and a constant delay, a delay linear in the overdrive or a law with tau
    tripled, each refitted to the same points, met the 20 % row as well. The law missed
    the channel by 26 to 31 % at 10 mV at ss_cold (rec-11 in the review record). Fix:
    the law is fitted over the overdrives that 0.1 to 10 mV at the channel's input puts
    on the latch, both signs, each point timed against the latch's own input at the
    measured edge, and the model is held at 0.3 mV, at 10 mV and on the fall of the
    delay between them (rows `model_delay_0p3mv`, `model_delay_10mv`,
    `model_delay_slope`). The preamplifier's fit gained its input pole and a zero. All
    are within 4.8 % at the five corners (run-12 in the review record).
48. **The tail fitted at ss_cold was not physical.** Its t0 was -0.29 ns and its tau
    1.35 times the regeneration tau, with the 0.1 mV rising point slower than the 0.2 and
    0.3 mV ones. The tail was a second law, its tau, its t0 and the trip points fitted
    together to the points from 0.03 to 0.3 mV at the latch's input, where they trade
    against each other. Fix:
    tau_m is read from the exponential growth of the latch's outputs, from 1 mV to a
    tenth of the supply, on the decision nearest the trip point, and the law turns from
    tau_far to tau_m about a fitted v_tail. The fit refuses a t0 at or below zero. At
    ss_cold t0 is 0.88 and 0.72 ns and tau_m 214.6 ps, and a near-trip run of the channel
    confirms the tail within 3.5 % (note 52).
49. **The metastability record stopped at 5.55e-17.** The probability was the difference
    of two values of the normal CDF near 0.5, whose rounding floor every curve reached,
    and at ss_cold the record read 0 from 9.75 ns on. Fix: the tail is computed in
    decades from the log of the window and the log of the complementary error function.
50. **The S-curve's noise left out the StrongARM.** Fix: the bench `model_noise` takes
    the latch's white noise density from a .noise run in its sampling phase, the rms by
    which that density moves its decisions from an S-curve of the latch alone with a
    seeded source, and the flicker noise below the bandwidth that rms implies. It adds
    the result over the gain to the schematic preamplifier's noise. At ff_hot the latch adds 100 uV at
    the input to 252 uV (rec-12 in the review record).
51. **Three sign-off benches went over their 45 s a run.** The threshold bench takes
    58.4 s a run at tt and 54.4 s at ss_hot, the DAC-margin bench 47.7 s and the
    kickback bench 45.7 s at tt (cpu-12 in the review record). At commit 1aa6b6d the
    threshold bench took 43.2 s at ss_hot, and since then only the drawn cells have
    changed in the channel: the StrongARM lists four instances a cross-coupled device
    and the preamplifier two load segments a side, each with its extracted parasitics.
    No fix yet. The whole sign-off
    stays within its 90 CPU-minutes (pending row `sign-off-run-budget`).
52. **The near-trip bisection ran at the default reltol.** Its trials resolve far less
    than the default's error on the preamplifier's outputs, the cause of note 39. Fix:
    `benches/blocks/model_near_trip.sp` sets reltol to 1e-4 as the searches do. The
    trip point stays at -3.14 uV at ss_cold and the slowest timed decision moves from
    3.48 to 3.44 ns.

## Drawn bias and NOR latch

53. **Common-centroid fingers of MN1 and MN3 moved the preamplifier's tail by 10 to
    28 %.** Drawn as two W=1 fingers each, A B B A about MN5, the extracted bias gave the
    tail's copy of VBN 12.5 % over six times IBIAS at tt and 27.7 % at ss_cold
    (`benches/blocks/bias_outputs.sp` through `signoff/bias.toml`), against 2.2 and 3.1 %
    on the schematic. Cause: the kit bins nfet_01v8 by finger width, and the tail copies
    the unit in W=2 fingers (note 1). Fix: MN1 and MN3 stay single W=2 fingers that share
    their source, and the copy is back to -0.5 to 3.8 % at the five corners. Their
    centroids stand one finger pitch (1.29 um) apart, and the row `vbn_mirror_dx` of
    `signoff/bias.toml` stays unmet and listed in `signoff/pending`. A common centroid
    needs two W=2 fingers each, which doubles the unit that the tail copies six times.
    The cascodes MN2 and MN4 are in common centroid.
54. **A ps1 riser of the bias floated one finger of MP1.** LVS found a fourth pfet_01v8
    with one side on no net. Cause: the layout script placed one via where two risers of
    a net stood within 0.5 um of each other, and two risers 0.35 um apart did not touch.
    Fix: a riser beside a neighbour's via joins it in met1 at the bus.
55. **The bias start-up measure found no crossing on VBN.** The bench timed the last
    crossing of each node's 1 % band, but IBIAS and VBN hang on the bench current, start
    inside their bands and never cross them. Fix: the bench takes the last sample at which
    any bias node stands outside its band.
56. **The drawn NOR latch is slower than its schematic.** S to Q into the DAC's selects
    and OUT's inverter takes 0.285 ns at ss_hot extracted against 0.192 ns on the
    schematic without wire loads (`benches/blocks/srlatch_delay.sp`), and the channel's
    delay at ss_hot rose from 1.40 to 1.51 ns. Cause: each input reaches fingers on both
    sides of the axis and the PMOS, and each output crosses the axis and runs to the
    edges, so extracted Q carries 3.9 fF of wiring, QB 4.0 fF, S 4.2 fF and R 4.4 fF,
    against the 2 fF a node that the schematic estimated on Q and QB and none on S and R.
    1.6 fF of it lies between S and R, whose met3 drops face each other 0.38 um apart.
    Fix: trunks narrowed to 0.34 um, worth 4 ps in the channel; drops 0.25 um further
    apart gained 0.6 ps more and were not kept. The latch's row holds at 0.325 ns at
    ss_cold against 0.35 ns, and the channel's at 1.51 ns against 5 ns.

## Drawn threshold DAC

57. **Sign-cascode fingers off their width moved the bits' currents.** Drawn as two
    units a side of 0.535 um fingers, bit 0's cascodes fell in another model bin; the
    changed vds of its unit moved its current, and code 15 missed fifteen times code 1 by
    0.9 to 1.6 % over the corners. Fingers of 4.29, 2.145 and 1.075 um for bits 3 to 1
    did the same, by 3.2 to 5.5 %. Fix: every sign-cascode finger stays 1.0725 um wide,
    the schematic's. Bit 0's unit is drawn as two single fingers a side, ABBA over two
    diffusions with a drain at each end, so that OUTN and OUTP keep the same drains. The
    full-scale error is under 0.001 % at the five corners (row `full_scale` of
    `signoff/thdac.toml`).
58. **The drawn DAC loaded the preamplifier's outputs with 12 fF of wiring a side.** The
    schematic estimated 3.2 fF. The first cut, every drain brought down in met1 to met2
    tracks beside its sources, carried 29 fF on OUTP and 33 fF on OUTN, 9 fF of it
    between them, and the recovery margin at ss_hot fell to 0.08 mV. Sources sent up and
    strips contacted in li, the output tracks at the least width, and the two cascode rows
    set about one channel, the lower one upside down, brought the wiring to 11.6 fF on
    OUTP and 12.4 fF on OUTN, 3.1 fF of it between them, and the margin to 3.47 mV
    against at least 5 (it was 6.72 mV with the estimate). Wider fingers with half the
    drains reached 5.15 mV, but moved the bits' currents (note 57). In that layout each
    row held drains of both outputs, so eight drains of each output crossed the other's
    track and ran beside the other's long stubs. Fix: each bit's sign cascodes stand in
    both rows, OUTP's units left of the middle in the lower row and right of it in the
    upper, OUTN's the other way round, and each bit's halves keep one centroid. Every
    drain then reaches a track beside its own row, met1 beside the lower row and met2
    beside the upper, 2.6 um apart, and the two outputs' tracks cross once at the middle.
    The stubs run at the least width, the trunks in met4 over drains of their own to
    met3 ports of 0.5 um, and the nets of the cascodes' gate channels rise right of the
    rows, clear of the outputs. `layout/matching.py` follows the nets through via3 and
    met4 to the port labels. `benches/blocks/thdac_outcap.sp` drives OUTP and OUTN in
    opposition at 10 MHz about 1.04 V, at code 0 with the hysteresis off, and gives each
    side's current over its swing, so that the coupling between them counts twice. At
    ss_hot, before (layout of commit 808107e) and after (commit ab5905a):

    | Capacitance at ss_hot | Before | After |
    |---|---|---|
    | OUTP, differential (fF) | 30.07 | 24.66 |
    | OUTN, differential (fF) | 30.82 | 24.75 |
    | between OUTP and OUTN (fF) | 3.12 | 0.38 |
    | devices alone, `--schematic` (fF) | 15.33 | 15.33 |

    The recovery margin at ss_hot is 5.04 mV, and the full-scale error stays under
    0.003 % at the five corners. The 22 fF aimed at was not reached: the
    drain strips alone carry 3.9 fF a side in Magic's extraction, each output still runs
    about 34 um of track, and each trunk 13.6 um over the lower row's gate channel, which
    now holds the gate and source tracks of every bit. That channel and the wider gap
    between the rows grew the cell from 9446 to 9807 um2.

## Macro assembled

59. **The wire loads between the blocks were estimates.** Note 37 estimated them from a
    floorplan with the DAC at 60 by 30 um and the bias at 35 by 25 um. The drawn DAC is
    65.9 by 158.5 um and the bias 41.5 by 36.3 um, and the macro of
    `layout/grulatch.py` places the bias west of the DAC, so the sensor pins come 49 um
    from the west edge and the bias lines run on columns between the bias and the DAC.
    Fix: each estimate in `benches/wires.inc` is now the macro's extracted capacitance on
    that net less the share that the leaves' own extractions already carry
    (`signoff extract signoff/macro.toml grulatch`, and `signoff extract` of each leaf's
    configuration, `python3 -m grulatch.wireloads`). Figures in fF, at commit bf6cc2a,
    after the DAC's drivers moved (note 61); the first figures, at commit 8caad60, gave
    8.07, 9.39, 6.07 and 5.18 fF on VBP, VBPC, OUT and QB.

    | Net | Old estimate | Macro extracted | Leaves' share | New estimate |
    |---|---|---|---|---|
    | OUTP | 4.3 | 26.15 | 22.84 | 2.62 |
    | OUTN | 4.3 | 26.84 | 22.99 | 3.16 |
    | OUTP to OUTN | 3.7 | 4.27 | 3.59 | 0.68 |
    | INP | 1.3 | 21.10 | 16.71 | 4.39 |
    | INN | 1.3 | 21.26 | 16.78 | 4.49 |
    | VBN | 2.0 | 23.05 | 20.04 | 3.01 |
    | VBP | 2.8 | 82.04 | 72.05 | 9.98 |
    | VBPC | 2.8 | 57.32 | 47.83 | 9.49 |
    | IBIAS | 0.4 | 14.22 | 12.97 | 1.25 |
    | S | 0.7 | 6.76 | 5.26 | 1.49 |
    | R | 0.7 | 6.95 | 5.48 | 1.47 |
    | OUT | 2.8 | 27.07 | 23.21 | 3.86 |
    | QB | 2.4 | 24.04 | 21.19 | 2.85 |
    | CLK | 0.9 | 12.44 | 10.60 | 1.83 |

    The OUTP and OUTN figures count each net's capacitance to the other as well; the new
    estimates to VSS leave it out, since `cw_outpn` carries it. OUTN's wiring is 0.54 fF
    heavier than OUTP's: OUTP drops onto its row bus over the input pair, OUTN onto its
    load wire beside the load resistors.
60. **Overload recovery failed at ss_hot on the extracted macro.** The DAC's outputs
    were first brought onto the preamplifier's upper trunks, which lay the other way
    round from the DAC's pins: OUTN crossed OUTP's drop in met5 and the two drops ran
    1.29 um apart for 12 um under a 7.5 um channel. The recovery row of
    `signoff/macro.toml` read 1.26 mV at ss_hot against at least 5 mV with the DAC's
    first cut, whose outputs carried 24 fF of its own wiring each (commit e373954), and
    4.64 mV with its second (commit a37fedc). Cause: on top of the DAC's wiring, the
    macro's own, 5.45 fF on OUTP and 5.71 fF on OUTN with 2.13 fF between them. Fix: each
    drop lands on its own net's metal straight below its pin on the DAC, on whichever
    metal keeps the longer drop shortest, and the shorter takes up the difference in a
    hairpin; the two cross only where they land the other way round. The channel under
    the DAC is 3.5 um, and no supply finger runs alongside a drop, where one had added
    1.3 fF to OUTN. With the DAC as now drawn, its trunks in met4, the two drops land on
    OUTP's row bus and OUTN's load wire, the macro's wiring is 3.30 and 3.84 fF with
    0.68 fF between them, and the row reads 6.97 mV at ss_hot, 12.29 at tt, 12.99 at
    ss_cold, 14.37 at ff_cold and 10.41 at ff_hot (commit 8caad60). With these loads in
    `benches/wires.inc` the channel's own recovery row reads 6.88 mV at ss_hot and 10.41
    to 14.38 mV elsewhere (`signoff sim signoff/grulatch.toml recovery`, five corners),
    where the floorplan's estimates gave 5.04 mV (note 58).
61. **The drawn DAC's steering drivers pumped VBPC.** Each steering turn-on pulls GHN or
    GHP from VDD to VBPC through the pass gate and RD, and the charge of the steering
    gate, of xdn or xdp and of xun or xup goes into VBPC. The first drawing put the
    resistors at the top edge and the drivers in the switch rows, 100 to 130 um from the
    steering cascodes, so that each of these nets carried 22 to 28 fF of wiring against
    1 fF in the schematic. About 85 fC went into VBPC at each event against 37 fC, and
    with OUT toggling every cycle VBPC rose far enough to take the units' vds at full
    scale. Channel bench `current` at tt toggled only 6 times in 10 cycles, and row
    `dac_headroom` read -44.7 mV at ff_cold. Fix: the drivers stand in two rows right
    above the steering cascodes, the pmos row in the cascodes' well and the nmos row
    between the resistors and the units' well, with the four resistors between them. Q
    and QB rise right of the cascode rows, a column's place serves again for a net whose
    tracks lie clear of its span, and no column stands beside its opposite's (Q and QB,
    GHN and GHP, the drivers' nets of the two sides). The cell grew from 9807 to
    10437 um2. Wiring from `signoff extract signoff/thdac.toml thdac`, in fF.

    | Net | Before | After |
    |---|---|---|
    | GHN | 27.95 | 12.06 |
    | GHP | 23.29 | 7.53 |
    | xdn | 22.50 | 9.89 |
    | xdp | 23.97 | 7.89 |
    | xun | 23.44 | 7.38 |
    | xup | 23.66 | 5.04 |
    | Q | 35.59 | 19.35 |
    | QB | 30.46 | 17.22 |
    | HYST_EN | 26.72 | 25.55 |

    Runs with the DAC extracted, before (layout of commit 6713abc) and after (commit
    4c5d15b). VBPC's rise is `benches/bias_toggle.sp` through `checks/crossings.toml`
    with the DAC's layout added to its cells, the bias and the NOR latch as schematics.

    | Run | Before | After | Schematic DAC |
    |---|---|---|---|
    | `current` at tt, OUT toggles in 10 cycles | 6 | 10 (96.8 uA) | |
    | VBPC rise under toggling at tt (mV) | 83.8 | 29.6 | 11.1 |
    | unit margin under toggling at tt (mV) | -56.5 | 17.0 | 36.7 |
    | `dac_margin` at ff_cold (mV) | -44.7 | 38.8 | |
    | `dac_margin` at ff_hot (mV) | 26.9 | 31.2 | |
    | `recovery` at ss_hot (mV) | 6.88 | 6.90 | |
    | `delay` at ss_hot (ns) | 2.02 | 1.86 | |

    The trip points at codes +15 and -15 read 14.82 and -14.91 mV at ff_cold. The
    steering gates keep 12.1 and 7.5 fF, over the 5 fF aimed at. GHN's gate contacts lie
    in the channel under the lower cascode row, so its column climbs the two cascode
    rows to the resistors, and each resistor's 50 um body keeps its two heads apart.
    VBPC still rises 2.7 times as far as with the schematic DAC. HYST_EN keeps its
    column from the top edge.
62. **The DAC's unit stays in weak inversion.** The unit is a pfet_01v8 of W=8 L=1 at
    IBIAS over 21, about 0.49 uA, where gm/ID is near its weak-inversion ceiling, so a
    unit's V_T mismatch of about 2 mV turns into a few percent of its current. A longer
    unit of the same area in strong inversion would match about three times better, but
    its vdsat of 0.2 to 0.25 V, against about 0.1 V now, would not fit under the 0.3 V
    that the load drop leaves at the trip point with full-scale code and hysteresis on the
    same side at the fast corners, where the unit and its sign cascode share it and the
    row `dac_headroom` holds each to 25 mV (31.6 mV at ff_hot with every cell drawn,
    run-13 in the review record). The threshold needs no better match: the code steps in ten mismatch samples miss
    the sample's own LSB by 0.06 LSB at most at ff_hot, against 0.5 (row
    `threshold_step_mismatch`, run-12). The unit is unchanged, and so are the recovery
    row and the datasheet's DAC figures.
63. **The model bench refused the slow-latch fault at three corners.** With every cell
    extracted, the fault copy whose cross-coupled PMOS are at L=0.5 gave no figure at tt,
    ss_hot and ff_cold: the least-squares fit of the delay law over the trip points and
    the tail chose a negative tau_far (-97 ps at tt) and was refused, so the faults check
    saw no row go from met to missed. Cause: the fit took the global least error and only
    then refused it when unphysical. Fix: only solutions with a positive tau_far and
    positive t0 compete, and the fit is refused only when none exists. On the fault copy
    the model's tau_r then reads 135.6 ps at tt, 240.7 ps at ss_hot and 70.5 ps at ff_cold
    (`signoff sim signoff/grulatch.toml model` on a patched copy), and 507 ps at ss_cold,
    so the row `regeneration_tau` catches it at ss_cold and ss_hot. The channel as
    designed fits as before, since its least-error solution was physical at every corner.
64. **The threshold fault stopped reaching the channel.** The fault `threshold_weights_wrong`
    patched the weights in `cells/thdac.spice`, which the channel no longer simulates once
    the DAC is drawn, and no row moved. Fix: the fault now plants the same kind of slip in
    the layout, a unit of bit 2 on bit 3's gate line (`tests/faults/thdac_unit_wrong_bit.patch`,
    which LVS refuses in `signoff/thdac.toml`), and the channel's threshold transfer
    must fail on it.
65. **Every channel run costs about twice the CPU with every cell extracted.** The
    extracted DAC brings about a thousand wiring capacitors into each channel run. The
    threshold bench takes 100.2 s a run at tt against 58.4 s, the model bench 85.1 s
    against 42.5 s and the kickback bench 82.5 s against 45.7 s (cpu-13 against cpu-12
    in the review record), and seven of the twelve row benches are over their 45 s (12 s
    for an offset sample). No fix yet. The whole sign-off took 19 minutes on 8 cores
    (run-13), within the 30 minutes that CI aims at there, and would take about three
    times as long on 2 cores.
66. **The channel's delay grew by a third once the NOR latch and the DAC were drawn.**
    At ss_hot it read 1.40 ns with those cells as schematics (run-12), 1.51 ns with the
    NOR latch and the bias drawn (note 56), 2.02 ns with the DAC's first drawing, whose
    Q and QB carried 35.6 and 30.5 fF of its wiring, and 1.86 ns once the drivers moved
    beside the steering cascodes (note 61). With every cell drawn and the macro's wire
    loads it reads 1.83 ns (run-13), under the 2 ns of the delay budget and the 3 ns of
    the stretch row. Q and QB still carry 19.4 and 17.2 fF inside the DAC.

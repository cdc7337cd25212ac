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
   budgeted. Open: lowering the StrongARM's input common mode at ff is the better lever.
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
    43 to about 26 mV; an NMOS hysteresis sink would put no charge into a bias net.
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

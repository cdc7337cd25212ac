# Review table

One row a finding: the design review of the plan (`design-review.md` in the shared
folder: R1 to R8 and overload recovery) and the second review of the plan (case T1).
Each row names the test or run that checks the finding and what it shows now. Every
figure names its bench, corner and run.

Runs named here:
- **run-4**: `taskset -c 0,1 signoff run signoff/grulatch.toml`, the whole sign-off on two
  cores, at commit 55cfebc; its table is in README.md.
- **sim-4**: `signoff sim signoff/grulatch.toml BENCH --corner C` on the channel, at the
  same commit (`--schematic` where a bench reads device parameters).
- **sim-5**: the same, at the commit that adds `benches/settling.sp` and the recovery
  bench's output figures (after 8d7da95; the cells are those of 55cfebc).
- **block**: the block benches under `benches/blocks/`, run with `signoff sim` through
  configurations that list the block's cells, on the committed cells (first cut). The
  preamplifier's R1 figures were taken before its output capacitor was removed
  (docs/design-notes.md, note 16); its gain and load drops do not depend on it.

| Finding | Test or run | Status now |
|---|---|---|
| R1 load-drop window and gain floor | `benches/blocks/preamp_r1.sp` (block), five corners: gain, gm/ID of the pair, V_load each side at code 0 and at the trip point of codes +-15 (DAC currents as ideal sources) | Met. Gain 7.36 at tt, lowest 5.67 at ff_hot (>= 5.0); V_load 0.527 V at ss_cold (<= 0.55), 0.596 V at ss_hot (<= 0.62); at the +-15 trip point V_load >= 0.351 V at the ff corners (>= 0.30). The channel's noise bench gives the same gain floor: 5.68 at ff_hot, 125 C (run-4). |
| R2 gm/ID of the pair moves with temperature | hysteresis row at the five corners (run-4); `benches/pairop.sp` (sim-4, `--schematic`): gm, id, gm/ID of a pair half and I_hyst, and the width 2 I_hyst / gm they predict | Open (pending review-R2). Width within the row's 2.5 to 6.0 mV at every corner, 3.57 mV at tt, 3.19 at ss_cold, 4.32 at ss_hot, 2.88 at ff_cold, 3.76 at ff_hot (run-4). gm/ID 16.1 at tt, 13.3 at ss_hot, 19.2 at ff_cold (sim-4). The measured width falls below 2 I_hyst / gm at the fast corners (ff_cold 2.88 against 3.18 mV, ff_hot 3.76 against 4.57 mV), and ff_cold is under the 3.1 mV target. |
| R3 StrongARM offset against kickback | `benches/blocks/strongarm_offset.sp` (block, 20 samples); offset row at every corner (run-4); kickback row, and the kickback bench on a copy with the neutralisers removed (sim, tt, ss_hot, ff_hot) | Open (pending review-R3) for the StrongARM alone: sigma 4.49 mV at ff_hot, 3.51 mV at ss_hot, against the 4 mV target. Channel offset sigma 0.99 mV at tt, 0.93 at ss_cold, 1.03 at ss_hot, 0.99 at ff_cold, 1.13 at ff_hot, 40 samples each (run-4) (limit 2.0, stretch 1.5). Kickback 0.032 mV at tt, 0.038 at ss_cold, 0.123 at ss_hot, 0.037 at ff_cold, 0.023 at ff_hot (run-4) (limit 1.0); without neutralisation 0.34 mV at tt, 0.40 at ss_hot, 0.25 at ff_hot (signoff sim on a copy of commit 898d547, whose cells are those of 55cfebc, with the four neutraliser lines of preamp.spice removed), so the neutralisers cut it 3 to 11 times. |
| R4 hysteresis step kicks the sensor | kickback bench's alternating case with hysteresis on and again off, every corner (run-4, printed per case in its run folders); `benches/blocks/thdac_kick.sp` (block) for the DAC's share alone | Met. The worst case of the four is within the row at every corner (0.032 mV at tt, 0.038 at ss_cold, 0.123 at ss_hot, 0.037 at ff_cold, 0.023 at ff_hot (run-4)). DAC alone: differential step 28.8 mV with a kick of 1.6 to 2.8 mV beyond it at the loads, steering edges 2.1 to 3.3 ns, five corners (block, on the committed thdac). |
| R5 NOR latch's forbidden state glitches OUT | `benches/blocks/strongarm_r5.sp` (block) at ss_cold, ss_hot, ff_cold; the decisions row counts a second OUT crossing in a cycle as a miss (run-4) | Met. Q never crossed VDD/2 in 80 held small-input cycles, and S and R were never both above 0.3 VDD, at the three corners (block); the losing output stayed at or below 5.5 mV. Decisions 100 of 100 at every corner (run-4). The output stage differs from the plan's wording: each output PMOS is sourced from the opposite latch output, which makes S and R exclusive by construction (docs/design-notes.md, note 5). |
| R6 large setting steps widen the measured hysteresis | `benches/hysteresis_hold.sp` at ss_hot (`make review-misses`, sim-4): widths with trials held 1, 2 and 3 cycles | Open (pending review-R6), a listed miss: 4.91 mV held 1 cycle against 4.32 mV held 3 cycles, so the review's 0.1 mV agreement fails. Held 2 cycles, as every row bench holds its trials, the width is 4.32 mV, equal to the 3-cycle width: the rows are settled. |
| R7 sign-off time budget | CPU seconds of each bench at tt and ss_hot (`python3 -m grulatch.cputime`, table below); the whole run on two cores (run-4) | Met. The whole sign-off on two cores (run-4): 15.0 minutes, 27.8 CPU-minutes (signoff and its children), against 45 minutes on 2 cores and 90 CPU-minutes. Every row bench is within its budget at tt and ss_hot (table below); the own threshold bench is over the 45 s a run (pending review-R7). |
| R8 top codes leave DAC units out of saturation | `benches/blocks/thdac_codes.sp` (block, five corners): vds - vdsat of every DAC device with the outputs at VDD - 0.25 V; `benches/threshold.sp` at ff_cold and ff_hot (sim) | Open (pending review-R8) at the channel's trip point. With 0.25 V across, the worst margin is 24.3 mV (ss_hot, steering cascode), 27.1 mV at ff_hot, 42.7 mV at ff_cold. The threshold transfer is linear to 0.14 LSB at ff_cold; at ff_hot code -4 is 0.31 LSB off (pending threshold-ff_hot). |
| Overload recovery | `benches/recovery.sp` at the five corners (`make check-recovery`, sim-4) | Met: both decisions after +-50 mV correct at every corner. It failed at ss_hot before the preamplifier's output capacitor was removed (docs/design-notes.md, note 16); the margin there is thin: the preamplifier's output stands at -5.2 mV at the deciding edge at ss_hot, against -11.5 mV at tt and -14 mV settled (sim-5, printed by the recovery bench). |
| T1 threshold check blind to swapped or mis-weighted low bits | `benches/threshold.sp`: trip points at codes 0, +-1, +-2, +-4, +-8, +-15; fails unless each code's shift is code * LSB within 0.3 LSB (`make check-threshold`, tt); faults `tests/faults/swap_th2_th0.patch` and `tests/faults/thdac_weights_1158.patch` in the sign-off's faults check | Met at tt: worst code 0.10 LSB off (sim-4). Both planted faults fail the check (run-4, faults 2 of 2). At ff_hot the bench itself misses (0.31 LSB; pending threshold-ff_hot). |

## R7: CPU seconds a bench

From `python3 -m grulatch.cputime --corners tt ss_hot` (sim-4; the offset bench as one
run, which costs what one mismatch sample costs). The row benches are the first seven;
threshold, hysteresis_hold, pairop and recovery are the project's own benches.

| Bench | tt CPU s | ss_hot CPU s | Budget s |
|---|---|---|---|
| offset | 6.9 | 7.9 | 12 |
| delay | 4.9 | 4.8 | 45 |
| decisions | 22.2 | 20.9 | 45 |
| hysteresis | 12.4 | 12.2 | 45 |
| kickback | 34.1 | 30.3 | 45 |
| noise | 1.7 | 2.1 | 45 |
| current | 7.3 | 9.4 | 45 |
| threshold | 55.4 | 52.7 | 45 |
| hysteresis_hold | 33.2 (miss, R6) | 32.0 (miss, R6) | 45 |
| pairop | 1.9 | 1.4 | 45 |
| recovery | 5.6 | 4.9 | 45 |

"miss, R6" is the hold bench's listed miss (the post fails on it after the simulation
ran in full; at tt too: 3.79 mV held 1 cycle against 3.57 mV held 3). The threshold bench
(55 s) is over the 45 s a run that architecture.md sets; it runs once in `make check`
and, planted, in the sign-off's faults check, not as a row.

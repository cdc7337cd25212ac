# Review table

One row a finding: the design review of the plan (`design-review.md` in the shared
folder, R1 to R8 and overload recovery) and the second review of the plan (cases T1 on).
Each names the test or run that checks it and what it shows now. A figure names its
bench, corner and run; "planned" says why it is not run yet.

Runs named here:
- **sim-block**: the block benches under `benches/blocks/` run with `signoff sim` through
  scratch configurations that list the block's cells, at the corners named (first cut).
- **sim-tt**: `signoff sim signoff/grulatch.toml BENCH --corner tt` on the channel, at
  the commit that adds this table.
- **run-1**: `signoff run signoff/grulatch.toml`, the whole sign-off, at the same commit;
  its table is in README.md.

| Finding | Test or run | Status now |
|---|---|---|
| R1 load-drop window and gain floor | `benches/blocks/preamp_r1.sp` at the five corners (sim-block): gain, gm/ID of the pair, V_load each side at code 0 and at the trip point of codes +-15 (ideal DAC currents) | STATUS_R1 |
| R2 gm/ID of the pair moves with temperature | hysteresis bench at the five corners (run-1); the pair's gm and id printed beside the width | STATUS_R2 |
| R3 StrongARM offset against kickback | `benches/blocks/strongarm_offset.sp`, 20 samples at ff_hot and ss_hot (sim-block); channel offset row at every corner (run-1); kickback bench with and without neutralisation | STATUS_R3 |
| R4 hysteresis step kicks the sensor | kickback bench's alternating case at every corner (run-1); again with HYST_EN = 0; `benches/blocks/thdac_kick.sp` (sim-block) for the DAC's share alone | STATUS_R4 |
| R5 NOR latch's forbidden state glitches OUT | `benches/blocks/strongarm_r5.sp` at ss_cold, ss_hot, ff_cold (sim-block); the decisions bench counts a second crossing as a miss (run-1) | STATUS_R5 |
| R6 large setting steps widen the measured hysteresis | hysteresis bench at ss_hot with trials held 1 and 3 cycles | STATUS_R6 |
| R7 sign-off time budget | CPU seconds of each bench at tt and ss_hot (table below) | STATUS_R7 |
| R8 top codes leave DAC units out of saturation | `benches/blocks/thdac_codes.sp` (vds - vdsat of every DAC device at 0.25 V across, sim-block); threshold bench at ff_cold and ff_hot | STATUS_R8 |
| Overload recovery | recovery bench at every corner: first decision at -+2 mV after +-50 mV | STATUS_REC |
| T1 threshold check blind to swapped or mis-weighted low bits | `benches/threshold.sp`: trip points at codes 0, +-1, +-2, +-4, +-8, +-15; fails unless each shift is code * LSB within 0.3 LSB (`make check-threshold`, tt); planted fault `tests/faults/swap_th2_th0.patch` | STATUS_T1 |

## R7: CPU seconds a bench

CPU_TABLE

# Grulatch

Grulatch is a clocked threshold-detector channel for SKY130 (1.8 V devices), for an
automotive wheel-speed and position sensor interface: it takes a differential
bridge-sensor signal, applies a set threshold and hysteresis, and delivers a logic
decision held for a full clock cycle. It is built to decide correctly on +-2 mV at
50 MHz over 1.62 to 1.98 V and -40 to 125 C, with an untrimmed input offset sigma of at
most 2 mV, from one 10 uA bench current. The specification's rows and how each is
judged are in the sign-off configuration `signoff/grulatch.toml`.

This is the first cut: every block at transistor level and every row's bench in place,
each row met on the schematic at the five corners but the model's, which comes with
the model. No block is drawn yet, and the behavioural model and the datasheet are not
written: `signoff/pending` lists each of these and every figure not met.

## Block diagram

```
            2 kOhm                                    thdac (PMOS current DAC)
 bridge ---/\/\/---+ INP                 TH_NEG TH[3:0] ---+   HYST_EN ---+
 (bench)           |   +---------+ OUTP                     v              v
            2 kOhm |   | preamp  |------+----------->+-----------+  +------------+
 bridge ---/\/\/---+-->| lvt pair|      |  injects   | strongarm |S | srlatch    |--+--> OUT
                   INN | R loads |------+----------->| NMOS in,  |->| NOR S-R    |  |
                       | tail    | OUTN              | PMOS reset|R |            |  |
                       +----+----+                   +-----^-----+  +-----+------+  |
                            | VBN                          | CLK          | Q, QB   |
             IBIAS --> bias (NMOS and PMOS cascode mirrors) |  VBP, VBPC -> thdac <--+
```

| Block | File | What it does |
|---|---|---|
| bias | `cells/bias.spice` | cascode mirrors that make every bias from the one bench current |
| preamp | `cells/preamp.spice` | nfet_01v8_lvt pair, res_high_po loads, one-device tail, gain near 7, neutralised against kickback |
| thdac | `cells/thdac.spice` | binary PMOS current DAC into the loads (threshold) and a steered hysteresis current |
| strongarm | `cells/strongarm.spice` | StrongARM latch, NMOS inputs, PMOS reset, output inverters switching at or below 0.3 VDD |
| srlatch | `cells/srlatch.spice` | NOR set-reset latch holding the decision for the cycle |
| grulatch | `cells/grulatch.spice` | the channel: the five blocks connected |

## Results

The table is signoff's `spec/table.md`, written here by `make`; the line above it names
the run that made it.

<!-- results:begin -->
From `signoff run signoff/grulatch.toml`, 2026-12-25 10:54 UTC, commit 55cfebc, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset before trim, one fixed-seed mismatch sample a run, schematic channel, hysteresis off, zero threshold | at most 2 | 1.1317 | mV | ff_hot, sigma of 40 samples | 0.92902 | 1.1317 | met on the schematic |
| stretch goal for the untrimmed offset | at most 1.5 | 1.1317 | mV | ff_hot, sigma of 40 samples | 0.92902 | 1.1317 | met on the schematic (stretch) |
| clock rising edge to output at 1 mV input, worst of the rising and the falling output | at most 5 | 1.5722 | ns | ss_hot | 0.65578 | 1.5722 | met on the schematic |
| stretch goal for the delay at 1 mV | at most 3 | 1.5722 | ns | ss_hot | 0.65578 | 1.5722 | met on the schematic (stretch) |
| correct of 100 pseudo-random decisions at +-2 mV and 50 MHz, hysteresis off | at least 100 | 100 | decisions | tt | 100 | 100 | met on the schematic |
| distance between the rising and the falling trip point, hysteresis on | at least 2.5, at most 6 | 2.8813 | mV | ff_cold | 2.8813 | 4.3187 | met on the schematic |
| peak differential disturbance at the channel's input pins behind the sensor's 2 kOhm | at most 1 | 0.1233 | mV | ss_hot | 0.02333 | 0.1233 | met on the schematic |
| schematic estimate: preamplifier differential output noise from .noise, 1 Hz to 10 GHz, over its DC gain, at 125 C | at most 300 | 217.36 | uV rms | ff_hot temp=125 | 180.82 | 217.36 | met on the schematic |
| mean current into VDD over whole clock cycles at 50 MHz | at most 160 | 88.314 | uA | tt | 88.314 | 88.314 | met on the schematic |
| behavioural model against the transistors: magnitude of the difference in delay at 1 mV, over the transistor figure | at most 20 |  | % |  |  |  | not measured |
<!-- results:end -->

## Pins (subcircuit `grulatch`)

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | sensor input, common mode 0.95 to 1.15 V; OUT = 1 when V(INP) - V(INN) > threshold |
| CLK | in | 50 MHz, 0/VDD, 50% duty; the rising edge decides |
| IBIAS | in | 10 uA pushed in from the bench into an NMOS diode; not counted in the supply current |
| TH_NEG, TH3..TH0 | in, static | threshold sign and magnitude, LSB about 1 mV, range about +-15 mV; code 0 = no DAC current |
| HYST_EN | in, static | 1 = hysteresis on |
| OUT | out | the decision, valid from the delay after a rising CLK edge until the delay after the next |

## Set-up and use

Two commands do all the set-up and checking on a fresh machine of this kind (ngspice,
the SKY130 kit under `$PDK_ROOT` and `signoff` are on it; `pip install -r
requirements.txt` brings the Python packages):

    make          # runs the whole sign-off and writes the results table above
    make test     # runs pytest, the project's own bench checks, then the whole sign-off

The project's own bench checks (`make check`) are benches that no row of the
specification uses: the threshold transfer at every code (`benches/threshold.sp`, tt)
and the first decision after an overload (`benches/recovery.sp`, five corners); each
fails the build on a miss. `make review-misses` runs the benches whose misses are listed
in `signoff/pending`, prints them, and never fails. `docs/review.md` maps each finding of
the design review to its test and status; `docs/design-notes.md` keeps each design
failure met, with its cause and fix.

`make tables` writes the gm/ID tables of the kit's devices at the five corners into
`build/tables/`, and `make sizer` prints the sizer's picks for the preamplifier from them.
One bench at one corner, while designing:

    signoff sim signoff/grulatch.toml delay --corner tt

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace: it runs every bench at
every corner of the locked limits (`signoff/grulatch.limits.toml`, equal to the
specification's lock) and judges each row. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which CI prints; that list also holds every part of the
specification not built yet.

## Repository

```
cells/     one block a file, sizes with their reasons beside the devices
benches/   one deck a row (common.inc: supply, clock, sensor, load); block benches in benches/blocks/
grulatch/  Python: raw reading, measurements, bench post-processing, gm/ID tables and sizer
signoff/   configuration, locked limits copy, pending list
tests/     pytest; tests/cases/ (own inputs), tests/fixtures/ (taken from elsewhere)
docs/      design notes (failures with cause and fix), review table
```

# Grulatch

Grulatch is a clocked threshold-detector channel for SKY130 (1.8 V devices), for an
automotive wheel-speed and position sensor interface. It takes a differential
bridge-sensor signal, applies a set threshold and hysteresis, and delivers a logic
decision held for a full clock cycle. It decides correctly on +-2 mV at 50 MHz over
1.62 to 1.98 V and -40 to 125 C, with an untrimmed input offset sigma of at most 2 mV,
from one 10 uA bench current.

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
| strongarm | `cells/strongarm.spice` | StrongARM latch with NMOS inputs and PMOS reset; each output PMOS is sourced from the opposite latch output, so S and R are never high together |
| srlatch | `cells/srlatch.spice` | NOR set-reset latch holding the decision for the cycle |
| grulatch | `cells/grulatch.spice` | the channel, the five blocks connected |

The preamplifier and the StrongARM are drawn by `layout/preamp.py` and
`layout/strongarm.py` and simulated extracted in every channel row. The bias, the DAC and
the NOR latch are simulated as schematics with estimated wire loads.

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

## Results

The table is the sign-off's `spec/table.md`, written here by `make`. The line above it
names the run that made it.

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

## Set-up and use

The project needs, on the PATH, ngspice, Magic, netgen, KLayout and `signoff`, the
sign-off tool, with the SKY130 kit under `$PDK_ROOT` and a Python with the klayout
module in `$PYTHON_EXE`. Two commands do all the rest on a fresh machine:

    make          # builds the drawn cells, runs the whole sign-off, writes the results table
    make test     # pytest, the own bench checks, the listed misses, then the whole sign-off

Both make a virtual environment under `build/venv` from `requirements.txt` on first use.

## Sign-off

`signoff run` judges each configuration under `signoff/`: `grulatch.toml` holds every row
of the specification on the channel, with the locked limits `grulatch.limits.toml`, and
`preamp.toml` and `strongarm.toml` check the drawn cells (DRC, LVS, extraction and one
row each). The last line of a run is its verdict. Only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also
holds every part of the specification not built yet.

One bench at one corner, while designing:

    signoff sim signoff/grulatch.toml delay --corner tt

## Own checks

`make check` runs benches that no row uses and fails on a miss: the first decision after
an overload (`benches/recovery.sp`, five corners). `make review-misses` runs the benches
whose misses are listed in `signoff/pending`, prints them, and never fails.
`doc/design_review.rst` holds each design-review case with its severity, fix and test, and
`doc/design-notes.md` each design failure met, with its cause and fix.

`make tables` writes the gm/ID tables of the kit's devices at the five corners into
`build/tables/`, and `make sizer` prints the sizer's picks for the preamplifier.

## Repository

```
cells/     one block a file
benches/   one deck a row, own checks; block benches in benches/blocks/
layout/    klayout.db scripts, one a drawn cell, and the PNG renderer
grulatch/  Python: raw reading, measurements, bench post-processing, gm/ID tables and sizer
signoff/   configurations, locked limits copy, pending list
tests/     pytest; tests/cases/ (own inputs), tests/faults/ (planted test bugs)
doc/       design notes, review table, plots
```

# Grulatch

Grulatch is a clocked threshold-detector channel for SKY130 (1.8 V devices), for an
automotive wheel-speed and position sensor interface. It takes a differential
bridge-sensor signal, applies a set threshold and hysteresis, and delivers a logic
decision held for a full clock cycle. It decides correctly on +-2 mV at 50 MHz over
1.62 to 1.98 V and -40 to 125 C, with an untrimmed input offset sigma of at most 2 mV,
from one 10 uA bench current.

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

The preamplifier amplifies the input about seven times. The DAC adds a current into one
load, which shifts the trip point by the current over the pair's gm; the held decision
steers the hysteresis current to the side that keeps it. The StrongARM decides on the
rising CLK edge and the NOR latch holds the decision for the cycle.

## Results

The table is the sign-off's `spec/table.md`, written here by `make`. The line above it
names the run that made it. The datasheet gives the same figures by corner, with their
curves.

<!-- results:begin -->
From `signoff run signoff/grulatch.toml`, 2026-12-26 02:37 UTC, commit bf6cc2a, verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset before trim, one fixed-seed mismatch sample a run, schematic channel, hysteresis off, zero threshold | at most 2 | 1.2672 | mV | ff_hot, sigma of 40 samples | 1.0939 | 1.2672 | met |
| stretch goal for the untrimmed offset | at most 1.5 | 1.2672 | mV | ff_hot, sigma of 40 samples | 1.0939 | 1.2672 | met (stretch) |
| clock rising edge to output at 1 mV input, worst of the rising and the falling output | at most 5 | 1.8312 | ns | ss_hot | 0.74342 | 1.8312 | met |
| stretch goal for the delay at 1 mV | at most 3 | 1.8312 | ns | ss_hot | 0.74342 | 1.8312 | met (stretch) |
| correct of 100 pseudo-random decisions at +-2 mV and 50 MHz, hysteresis off | at least 100 | 100 | decisions | tt | 100 | 100 | met |
| distance between the rising and the falling trip point, hysteresis on | at least 2.5, at most 6 | 5.1 | mV | ff_hot | 3.5063 | 5.1 | met |
| peak differential disturbance at the channel's input pins behind the sensor's 2 kOhm | at most 1 | 0.14109 | mV | ss_hot | 0.028965 | 0.14109 | met |
| schematic estimate: preamplifier differential output noise from .noise, 1 Hz to 10 GHz, over its DC gain, at 125 C | at most 300 | 218.77 | uV rms | ff_hot temp=125 | 183.24 | 218.77 | met |
| mean current into VDD over whole clock cycles at 50 MHz | at most 160 | 96.579 | uA | tt | 96.579 | 96.579 | met |
| behavioural model against the transistors: magnitude of the difference in delay at 1 mV, over the transistor figure | at most 20 | 0.75989 | % | ff_cold | 0.062361 | 0.75989 | met |
| threshold transfer: largest error of a code's trip-point shift against code times the end-point LSB, codes 0, +-1, +-2, +-4, +-8, +-15, hysteresis off | at most 0.5 | 0.068696 | LSB | tt | 0.068696 | 0.068696 | met |
| threshold transfer held to 0.3 LSB, the threshold bench's own tolerance | at most 0.3 | 0.068696 | LSB | tt | 0.068696 | 0.068696 | met |
| threshold transfer at the fast corners, held to the threshold bench's own tolerance | at most 0.3 | 0.081367 | LSB | ff_cold | 0.057477 | 0.081367 | met |
| least vds - vdsat of the DAC's conducting units, sign cascodes, hysteresis source and steering cascode at the trip points of codes 0, +-8 and +-15 with hysteresis on the same side; one thermal voltage at 27 C | at least 25 | 31.606 | mV | ff_hot | 31.606 | 39.114 | met |
| preamplifier's differential output at the deciding edge of the first decision at -+2 mV after +-50 mV, in the direction of the right decision, the less of the two | at least 5 | 6.9863 | mV | ss_hot | 6.9863 | 14.383 | met |
| correct of the two first decisions at -+2 mV after +-50 mV | at least 2 | 2 | decisions | tt | 2 | 2 | met |
| hysteresis width in each of 10 fixed-seed mismatch samples | at least 2.5, at most 6 | 5.3187 | mV | ss_hot sample 7 | 3.3188 | 5.3187 | met |
| error of the code +-1 trip-point steps against the sample's own end-point LSB, in each of 10 fixed-seed mismatch samples | at most 0.5 | 0.05762 | LSB | ff_hot sample 9 | 0.018472 | 0.05762 | met |
| model: regeneration time constant of the StrongARM's delay law, its mean over 0.3 to 10 mV at its input; the StrongARM's 1.5 ns share of the 2 ns delay budget at 1 mV allows about 5.5 tau from the gain times 1 mV to the swing | at most 240 | 147.58 | ps | ss_cold | 30.563 | 147.58 | met |
| behavioural model against the transistors: magnitude of the difference in delay at 0.3 mV after -+0.3 to 1 mV, over the transistor figure, the worse direction | at most 20 | 0.58872 | % | ss_hot | 0.014976 | 0.58872 | met |
| behavioural model against the transistors: magnitude of the difference in delay at 10 mV after 0.3 and 10 mV the other way, over the transistor figure, the worse direction | at most 20 | 0.65496 | % | ss_hot | 0.18333 | 0.65496 | met |
| behavioural model against the transistors: magnitude of the difference in the fall of the delay from 0.3 to 10 mV, over the transistor figure, the worse direction | at most 20 | 2.6131 | % | ff_cold | 0.30652 | 2.6131 | met |
| supply current held to the specification's limit at every corner, not at tt alone | at most 160 | 101.88 | uA | ff_hot | 91.867 | 101.88 | met |
<!-- results:end -->

The channel in this table simulates every cell extracted from its layout: the
preamplifier, the StrongARM, the bias, the DAC and the NOR latch, with the wires between
them taken from the macro's extraction (`benches/wires.inc`), and the bench's clock
buffer and output inverter extracted from the kit's own layouts.

Drawing the last three cells moved these figures at their worst corner. The first column
is run-12 at commit ee7a700, with the preamplifier and the StrongARM extracted and the
bias, DAC and NOR latch as schematics with estimated wire loads. The second is the run
named above the table.

| Row | Corner | Two cells extracted (run-12) | Every cell extracted | Limit |
|---|---|---|---|---|
| offset sigma, 40 samples | ff_hot | 1.26 mV | 1.27 mV | 2.0 mV |
| delay at 1 mV | ss_hot | 1.40 ns | 1.83 ns | 5 ns |
| hysteresis width, least | ff_cold | 3.44 mV | 3.51 mV | 2.5 to 6.0 mV |
| hysteresis width, greatest | ff_hot | 5.04 mV | 5.10 mV | 2.5 to 6.0 mV |
| kickback | ss_hot | 0.141 mV | 0.141 mV | 1.0 mV |
| noise at 125 C | ff_hot | 217.9 uV | 218.8 uV | 300 uV |
| supply current | tt | 91.7 uA | 96.6 uA | 160 uA |
| recovery margin | ss_hot | 6.72 mV | 6.99 mV | at least 5 mV |

The delay grew with the drawn NOR latch and the DAC's wiring on Q and QB, which the latch
drives (design notes, notes 56 and 61). It stays under the 2 ns of the delay budget.

## Drawn cells and the macro

Each cell is drawn by a klayout.db script under `layout/` and checked by its own
configuration under `signoff/`: DRC in KLayout and Magic, LVS against its schematic,
extraction, its own rows at the five corners and its matching rows. The matching check
(`layout/matching.py`) reads each matched group's centroids and row ends from the drawn
cell. Figures are from `signoff run` of each configuration in the run named above the
table.

| Cell | Area | Own row | Worst | Limit | Verdict |
|---|---|---|---|---|---|
| preamp | 1011.9 um2 | differential gain | 5.73 (ff_hot) | at least 5.0 | PASS |
| strongarm | 311.4 um2 | clock to output at 1 mV | 1.24 ns (ss_hot) | at most 1.5 ns | PASS |
| thdac | 10436.9 um2 | code 15 against 15 times code 1 | 0.002 % (ss_hot) | at most 2 % | PASS |
| thdac | | capacitance on OUTP and OUTN, differential, a side | 24.67 fF (ss_hot) | at most 25 fF | |
| thdac | | OUTN's capacitance less OUTP's | 0.137 fF (ff_hot) | at most 0.2 fF | |
| bias | 1504.6 um2 | preamplifier tail's copy against six times IBIAS | 3.77 % (ss_hot) | within 6 % | OPEN |
| bias | | DAC unit against IBIAS / 21 | 4.68 % (ff_cold) | within 6 % | |
| bias | | start-up from zero supply, 1 us ramp, every bias node within 1 % | 1.00 us | at most 1.5 us | |
| srlatch | 66.4 um2 | S to Q and R to QB | 0.325 ns (ss_cold) | at most 0.35 ns | PASS |
| grulatch | 25818.1 um2 | recovery margin on the whole extracted macro | 6.99 mV (ss_hot) | at least 5 mV | PASS |

Every matched group shares one centroid in x and y, within one 5 nm grid step, and every
row of a group ends in a dummy: the input pair, the neutralisers and the loads of the
preamplifier; the input pair and both cross-coupled pairs of the StrongARM; each bit's
units and the hysteresis source against bit 3's, and each bit's pair of sign cascodes, in
the DAC; the cascodes MN2 and MN4 of the bias; the input pull-downs of the NOR latch. One
group misses: the bias's MN1 and MN3 are single W=2 fingers that share their source,
1.29 um apart in x against 0.005 um, so the bias ends SIGNOFF OPEN with the row in
`signoff/pending` (design notes, note 53).

![preamp](doc/preamp.png) ![strongarm](doc/strongarm.png) ![thdac](doc/thdac.png) ![bias](doc/bias.png) ![srlatch](doc/srlatch.png)

`layout/grulatch.py` places the five cells and joins them with straight wires in met4
and met5, drawn symmetric for OUTP and OUTN, S and R, and Q and QB, with the supplies in
met5 and every pin on met4 at the macro's edge. The macro is 127.280 by 202.845 um.
`signoff run signoff/macro.toml` checks it whole: DRC, LVS against `cells/grulatch.spice`
and its five cells, extraction, the LEF, the overload recovery row on the extracted macro
and a planted fault with OUTP and OUTN crossed, which LVS catches.

![macro](doc/grulatch.png)

## Views for an integrator

| View | Where | Made by |
|---|---|---|
| SPICE | `cells/grulatch.spice` and the five cell files under `cells/` | hand-written |
| GDS | `build/gds/grulatch.gds`, top cell `grulatch` | `make`, from `layout/grulatch.py` and the five cell scripts |
| LEF | `build/lef/grulatch.lef`, CLASS BLOCK | `make`, from the GDS by `layout/lef.py` |
| Python model | `grulatch/model.py`, parameters by corner in the datasheet | hand-written, fitted by the sign-off's model bench |
| Datasheet | `doc/datasheet.md` | hand-written, figures from named runs |

`make macro` builds the GDS and the LEF alone.

## Blocks

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating
conditions, the characteristics over the five corners and what an integrator needs.

| Block | File | What it does |
|---|---|---|
| bias | `cells/bias.spice` | cascode mirrors that make every bias from the one bench current |
| preamp | `cells/preamp.spice` | nfet_01v8_lvt pair, res_high_po loads, one-device tail, gain near 7, neutralised against kickback |
| thdac | `cells/thdac.spice` | binary PMOS current DAC into the loads (threshold) and a steered hysteresis current |
| strongarm | `cells/strongarm.spice` | StrongARM latch with NMOS inputs and PMOS reset; each output PMOS is sourced from the opposite latch output, so S and R are never high together |
| srlatch | `cells/srlatch.spice` | NOR set-reset latch holding the decision for the cycle |
| grulatch | `cells/grulatch.spice` | the channel, the five blocks connected |

The preamplifier, the StrongARM, the bias, the NOR latch and the DAC are drawn by
`layout/preamp.py`, `layout/strongarm.py`, `layout/bias.py`, `layout/srlatch.py` and
`layout/thdac.py` and simulated extracted in every channel row. The wires between the
blocks carry the macro's extracted wiring less the cells' own, listed in
`benches/wires.inc` with the figures that `python3 -m grulatch.wireloads` prints after
`signoff extract` of the macro and of each cell. `make wired` adds them to
`cells/grulatch.spice` in `build/wired/grulatch_wired.spice`, which every channel bench
simulates, and `cells/grulatch.spice` stays the bare netlist. Every channel bench takes CLK from a
sky130_fd_sc_hd__clkbuf_2 on its own supply and times each delay from CLK at the
channel's pin.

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
`preamp.toml`, `strongarm.toml`, `thdac.toml`, `bias.toml` and `srlatch.toml` check the
drawn cells (DRC, LVS, extraction, the electrical rows of each cell alone and the matching
rows), and `macro.toml` the assembled macro. The last line of a run is its verdict. Only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also
holds every part of the specification not built yet.

One bench at one corner, while designing:

    signoff sim signoff/grulatch.toml delay --corner tt

## Own checks

Rows of the project's own in `signoff/grulatch.toml` hold what the specification's rows
leave open: the overload recovery margin at every corner, the threshold transfer and the
DAC's headroom at the fast corners, the hysteresis and code steps in mismatch, the
model's regeneration time constant and the supply current at every corner.
`make review-misses` runs the benches whose misses are listed in `signoff/pending`,
prints them, and never fails. `make characterise` runs the datasheet's benches beyond
the rows at the five corners.
`doc/design_review.rst` holds each design-review case with its severity, fix and test, and
`doc/design-notes.md` each design failure met, with its cause and fix.

## Model and long records

`grulatch/model.py` is the channel's behavioural model: the input less the threshold,
offset and hysteresis, the input-referred noise, the preamplifier's gain and two poles,
the StrongARM's delay law t_d = t_0 + tau ln(V_swing / v) with its metastable tail, and
the kickback carried back through the preamplifier. The sign-off's command bench `model`
(`grulatch/modelbench.py`) runs the blocks at each corner, every cell extracted, fits the
parameters, simulates the transistor channel at 0.3, 1 and
10 mV and prints the model's delay errors for the `model_delay` rows.

`make records` writes the S-curve and the metastability record into `doc/records/` with
the parameters of the last whole sign-off run. It adds the StrongARM's noise to the
S-curve from the bench `model_noise`, and times the channel near its trip point at
ss_cold against the law's tail. `make plots` draws the datasheet's curves from the same run
and the records. CI runs both after the tests. The committed records and curves name
the run that made them.

`make tables` writes the gm/ID tables of the kit's devices at the five corners into
`build/tables/`, and `make sizer` prints the sizer's picks for the preamplifier.

## Repository

```
cells/     one block a file
benches/   one deck a row, own checks; block benches in benches/blocks/
layout/    klayout.db scripts, one a drawn cell, and the PNG renderer
grulatch/  Python: raw reading, measurements, bench post-processing, gm/ID tables and sizer,
           the behavioural model, its bench, records and plots
signoff/   configurations, locked limits copy, pending list
tests/     pytest; tests/cases/ (own inputs), tests/faults/ (planted test bugs)
doc/       datasheet, design notes, review table, plots, records
```

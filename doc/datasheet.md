# Grulatch datasheet

Grulatch is a clocked threshold detector for SKY130, built from 1.8 V devices. It
compares a differential bridge-sensor signal with a programmable threshold, adds an
optional hysteresis, and holds each decision for a full clock cycle. A low-noise
preamplifier with resistive loads drives a StrongARM latch, and a NOR set-reset latch
holds the result. A PMOS current DAC injected into the preamplifier's loads sets the
threshold and the hysteresis. One 10 uA bench current biases the whole channel.

The channel decides correctly on inputs of plus or minus 2 mV at 50 MHz from 1.62 to
1.98 V and -40 to 125 C. Its untrimmed input offset sigma is at most 1.5 mV at every
corner.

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

| Block | Function |
|---|---|
| bias | NMOS and PMOS cascode mirrors that derive every bias from IBIAS |
| preamp | nfet_01v8_lvt pair with res_high_po loads and a one-device tail, gain 5.7 to 9.0, neutralised against kickback |
| thdac | binary PMOS units 1-2-4-8 into the load that TH_NEG picks, and a hysteresis current steered by the decision |
| strongarm | StrongARM latch with NMOS inputs and PMOS reset; each output PMOS takes its source from the opposite latch node, so S and R are never high together |
| srlatch | NOR set-reset latch; its Q is OUT |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | sensor input; OUT = 1 when V(INP) - V(INN) is above the threshold |
| CLK | input | clock, 0 to VDD, 50 % duty; the rising edge decides |
| IBIAS | input | 10 uA pushed into an NMOS diode; not counted in the supply current |
| TH_NEG, TH3 to TH0 | input, static | threshold sign and magnitude, code 0 to 15 |
| HYST_EN | input, static | 1 turns the hysteresis on |
| OUT | output | the decision, valid from the delay after a rising CLK edge until the delay after the next |

The static pins drive CMOS inverters on VDD. TH0's input inverter switches at 0.46 to
0.54 of VDD over the five corners (char-12). Drive them rail to rail from the channel's
VDD.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input common mode | 0.95 | 1.05 | 1.15 | V |
| Source resistance, each input | | 2 | | kOhm |
| Clock frequency | | 50 | | MHz |
| Clock | | sky130_fd_sc_hd__clkbuf_2 | | |
| Bias current into IBIAS | | 10 | | uA |
| Load on OUT, beside one sky130_fd_sc_hd__inv_1 | | | 200 | fF |
| Differential input, for the characteristics below | | | +-50 | mV |

Beyond +-50 mV the first decision after a step across the threshold can be wrong at
ss_hot, and the kick passes 1 mV.

The sign-off drives CLK through a sky130_fd_sc_hd__clkbuf_2 on its own supply and times
every delay from CLK at the channel's pin crossing VDD/2. The nets between the blocks
carry the macro's extracted wiring, less what each cell's own extraction already holds
(`benches/wires.inc`).

The five characterisation corners combine process, supply, temperature, the kit's
resistor and capacitor corners, and the input common mode.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors | Input common mode (V) |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1.05 |
| ss_cold | ss | 1.62 | -40 | high | 0.95 |
| ss_hot | ss | 1.62 | 125 | high | 1.15 |
| ff_cold | ff | 1.98 | -40 | low | 1.15 |
| ff_hot | ff | 1.98 | 125 | low | 0.95 |

## Electrical characteristics

Minimum and maximum are taken over the five corners and typical is tt, with the
hysteresis off and threshold code 0 unless a row says otherwise. The source column says
what made each figure. "Extracted" is the channel with all five cells extracted from
their layouts and the wire loads between them from the macro's extraction (run-13). The
figures of char-12 and cmp-12b are older: the channel then had the preamplifier and the
StrongARM extracted and the bias, DAC and NOR latch as schematics with estimated wire
loads, and they are marked so. "Model" is the behavioural model with its parameters from block runs
of the same netlists. The runs are defined under "Runs" below.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Input offset sigma, untrimmed | 40 fixed-seed mismatch samples a corner | 1.09 | 1.15 | 1.27 | mV | extracted | run-13 |
| Delay, CLK to OUT | 1 mV after 10 mV the other way, worse edge | 0.743 | 1.094 | 1.831 | ns | extracted | run-13 |
| Delay, CLK to OUT | 0.3 mV, worse edge | 0.776 | 1.150 | 1.915 | ns | extracted | run-13 |
| Delay, CLK to OUT | 10 mV, worse edge | 0.685 | 0.992 | 1.616 | ns | extracted | run-13 |
| Correct decisions | 100 pseudo-random at plus or minus 2 mV, 50 MHz | 100 | 100 | 100 | of 100 | extracted | run-13 |
| First decisions after an overload | -+2 mV after +-50 mV | 2 | 2 | 2 | of 2 | extracted | run-13 |
| Recovery margin | preamplifier output at the deciding edge after +-50 mV, the right way | 6.99 | 12.30 | 14.38 | mV | extracted | run-13 |
| Hysteresis width | HYST_EN = 1, code 0 | 3.51 | 4.23 | 5.10 | mV | extracted | run-13 |
| Hysteresis width | HYST_EN = 1, codes +15 and -15 | 3.44 | 4.22 | 5.13 | mV | extracted | char-12 |
| Rising trip point | HYST_EN = 1, code 0, input rising | 1.82 | 2.16 | 2.63 | mV | extracted | run-13 |
| Falling trip point | HYST_EN = 1, code 0, input falling | -2.47 | -2.07 | -1.69 | mV | extracted | run-13 |
| Threshold LSB | end points of codes -15 and +15 | 0.853 | 1.020 | 1.216 | mV | extracted | char-12 |
| Threshold at code +-15 | trip point, the lesser magnitude | 12.77 | 15.26 | 18.21 | mV | extracted | char-12 |
| Threshold transfer error | codes 0, +-1, +-2, +-4, +-8, +-15 against the end-point line | 0.019 | 0.023 | 0.058 | LSB | extracted | char-12 |
| Kickback at the input pins | peak differential behind 2 kOhm, input within 5 mV of the threshold (+-2 mV held, +-5 mV alternating) | 0.029 | 0.032 | 0.141 | mV | extracted | run-13 |
| Common-mode kick at the input pins | peak of the pins' mean behind 2 kOhm | 8.2 | 16.8 | 27.9 | mV | extracted | run-13 |
| Input-referred noise | .noise of the preamplifier to 10 GHz over its gain, at 125 C | 183.2 | 200.0 | 218.8 | uV rms | extracted | run-13 |
| Input-referred noise, bound | as above, the schematic preamplifier, at 125 C | 209.8 | 230.5 | 252.2 | uV rms | schematic | cmp-12b |
| Supply current | 50 MHz, OUT toggling every cycle, code 15, hysteresis on | 91.9 | 96.6 | 101.9 | uA | extracted | run-13 |
| IBIAS pin voltage | 10 uA | 1.087 | 1.157 | 1.224 | V | extracted | char-12 |
| IBIAS room below VDD | 10 uA | 0.396 | 0.643 | 0.893 | V | extracted | char-12 |
| Preamplifier DC gain | in the channel, DAC at code 0, latch in reset | 5.73 | 7.37 | 9.04 | | model | run-13 |
| Preamplifier output time constant | fitted to its ac response with the input pole and a zero | 1.37 | 1.71 | 2.19 | ns | model | run-13 |
| Input pole behind 2 kOhm | the same fit | 0.714 | 0.731 | 0.760 | ns | model | run-13 |
| Regeneration time constant | StrongARM delay law, its mean over 0.3 to 10 mV at its input | 30.6 | 52.4 | 147.6 | ps | model | run-13 |
| Metastable tail time constant | the latch's exponential growth near its trip point | 36.3 | 62.1 | 182.9 | ps | model | run-13 |
| Model against transistors | delay at 0.3, 1 and 10 mV, and its fall from 0.3 to 10 mV, worse direction | 0.01 | | 2.61 | % | model | run-13 |

The offset sigma of 40 samples is an estimate with a standard error of sigma over
sqrt(2(n - 1)), 11 % of itself: 1.27 plus or minus 0.14 mV at ff_hot.

The noise rows hold every corner at 125 C, so their typical figure is tt's process and
supply at 125 C. The extracted preamplifier's netlist counts one tied device junction
twice, so the extracted noise reads low. The schematic figure bounds it.

The common-mode kick moves both pins together behind the sensor's 2 kOhm. A bridge
sensor sees it as common mode, and the differential kick stays under 0.15 mV with the
input within 5 mV of the threshold. The kick grows with the input's distance from the
threshold. At ss_hot an input held a few tens of mV away kicks more than the
specification's 1 mV.

### Area

| Cell | Area (um2) | Source |
|---|---|---|
| preamp | 1011.9 | drawn, `layout/preamp.py` |
| strongarm | 311.4 | drawn, `layout/strongarm.py` |
| bias | 1504.6 | drawn, `layout/bias.py` |
| thdac | 10436.9 | drawn, `layout/thdac.py` |
| srlatch | 66.4 | drawn, `layout/srlatch.py` |
| grulatch | 25818.1 | the macro, `layout/grulatch.py` |

Every matched group shares one centroid in x and y and every row of a group ends in a
dummy: the input pair, the neutralisers and the loads of the preamplifier, the input pair
and both cross-coupled pairs of the StrongARM, each bit's units, the hysteresis source
and each bit's sign cascodes in the DAC, the cascodes MN2 and MN4 of the bias and the
input pull-downs of the NOR latch (run-13). The bias's MN1 and MN3, single fingers of the
preamplifier tail's W=2, stand one finger pitch (1.29 um) apart. The areas above are the
sign-off's area figures of each cell's configuration and of the macro's (run-13).

![preamp layout](preamp.png) ![strongarm layout](strongarm.png) ![thdac layout](thdac.png) ![bias layout](bias.png) ![srlatch layout](srlatch.png)

### Macro

The macro `grulatch` is 127.280 by 202.845 um, with its origin at its lower left. Its
abstract is `build/lef/grulatch.lef` (`make macro`), CLASS BLOCK, with every pin on met4
at the edge and li1 to met3 obstructed over the whole cell.

| Edge | Pins |
|---|---|
| west | INP at y = 33.405 um, INN at y = 7.445 um, IBIAS at y = 46.645 um |
| south | VSS, CLK |
| north | TH_NEG, HYST_EN, TH0, TH1, VDD, TH3, TH2, from west to east |
| east | OUT |

The preamplifier sits on the south side with its axis at y = 20.425 um, and INP and INN
lie mirrored about it. The StrongARM lies east of it, turned a quarter, on the same
axis, and the NOR latch east of the StrongARM. The DAC stands above the preamplifier and
the StrongARM, and the bias west of the DAC. The supplies run in met5: a VSS bus along
the south and west edges, a VDD bus along the north and east edges, and from them one
finger to a tap on each block. The signal pins are 0.3 um wide and the supply pins
1.18 um, each 1 um deep.

![macro layout](grulatch.png)

## Operation

### Bias

Push 10 uA into IBIAS. IBIAS is the gate node of the bias block's NMOS cascode, and every
tail, DAC unit and cascode copies this current. The preamplifier's tail is about 60 uA
and the DAC's unit is IBIAS over 21. The source must hold 10 uA with the pin at up to
1.22 V, which leaves 0.40 V below VDD at the low-supply corners.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IBIAS pin voltage (V) | 1.157 | 1.224 | 1.214 | 1.105 | 1.087 |
| Room below VDD (V) | 0.643 | 0.396 | 0.406 | 0.875 | 0.893 |

The threshold LSB is the unit current over the preamplifier's transconductance, and the
transconductance grows with the tail, so the LSB grows more slowly than IBIAS. At tt it
is 0.958, 1.020 and 1.084 mV at 8, 10 and 12 uA (char-12), close to IBIAS to the power
0.31.

### Power-up

The sign-off's power-up bench ramps VDD from zero to its corner value in 1 us, with IBIAS
and CLK already running, code 0, the hysteresis off and the input alternating plus and
minus 2 mV each cycle. The NOR latch comes up with OUT high, 1.46 to 1.78 V as VDD
passes 90 % of its value. The first decision from which every later one is correct comes
110 to 370 ns before VDD reaches 90 %, at VDD of 1.05 to 1.28 V, and no decision after
VDD passes 90 % is wrong (char-12). At code 0, discard OUT until VDD and IBIAS are within
range and two clock cycles have passed. At any other code the supply ramp lifts VBPT, the
DAC's sign-cascode bias, and it returns slowly through its filter, the slowest at ss_hot.
Decisions before it has settled are wrong, so discard OUT until then.

The bias has no start-up circuit and needs none, since IBIAS flows into an NMOS diode.
VBN is within 1.8 mV of its final value 2 ns after the end of the supply ramp at every
corner, and VBPC, the slowest of the bias block's outputs, within 1.03 us after it at
ss_hot (read from the power-up bench's waveforms, char-12).

### Clock and output

The rising edge of CLK starts a decision. The StrongARM evaluates while CLK is high and
resets while it is low, and the NOR latch holds OUT through the reset. OUT changes at
most once a cycle, the delay after the rising edge, and is valid until the delay after
the next one. Change the input during the low phase for the full settling time of the
preamplifier, whose output time constant is up to 2.2 ns.

OUT is the NOR latch's output. Its delay at 1 mV after 10 mV the other way, the worse
edge, grows with the load beside the inv_1 of the benches (load-13):

| Added load on OUT (fF) | 0 | 50 | 100 | 200 | 500 |
|---|---|---|---|---|---|
| Delay at tt (ns) | 1.094 | 1.388 | 1.674 | 2.240 | 3.934 |
| Delay at ss_cold (ns) | 1.708 | 2.202 | 2.683 | 3.639 | 6.504 |
| Delay at ss_hot (ns) | 1.831 | 2.193 | 2.545 | 3.245 | 5.336 |
| Delay at ff_cold (ns) | 0.743 | 0.984 | 1.216 | 1.678 | 3.058 |
| Delay at ff_hot (ns) | 0.877 | 1.095 | 1.307 | 1.729 | 2.989 |

Up to 200 fF the delay stays within the 5 ns limit at every corner, and up to 100 fF
within the 3 ns stretch goal. Buffer OUT for a larger load.

### Threshold

TH3 to TH0 give the magnitude in LSBs and TH_NEG the sign. The trip point moves to
(-1)^TH_NEG times the code times the LSB. Code 0 draws no DAC current. The LSB is the
unit current over the preamplifier's transconductance, so it moves with the corner
(char-12):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LSB (mV) | 1.020 | 0.902 | 1.216 | 0.853 | 1.211 |
| Trip point at code +15 (mV) | 15.26 | 13.52 | 18.21 | 12.77 | 18.12 |
| Trip point at code -15 (mV) | -15.35 | -13.52 | -18.26 | -12.82 | -18.21 |
| Transfer error (LSB) | 0.023 | 0.026 | 0.019 | 0.027 | 0.058 |

After a change of TH_NEG or TH3 to TH0, the threshold settles through VBPT's filter, and
decisions made before it has settled can be wrong.

### Hysteresis

With HYST_EN at 1, the DAC steers a further current to the side that holds the last
decision, so the trip point moves half the width away from the last decision. The
width is 4.23 mV at tt and 3.51 to 5.10 mV over the corners at code 0 (run-13), and
3.44 to 5.13 mV at codes +15 and -15 (char-12, before the DAC was drawn). With HYST_EN at 0 the current goes to
VSS.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Width at code 0 (mV) | 4.23 | 3.73 | 5.04 | 3.51 | 5.10 |
| Width at code +15 (mV) | 4.25 | 3.75 | 5.06 | 3.47 | 5.13 |
| Width at code -15 (mV) | 4.22 | 3.78 | 5.09 | 3.44 | 5.13 |

## Behavioural model

`grulatch/model.py` follows one function a mechanism. The input less the threshold, the
offset and the hysteresis, plus the input-referred noise, passes the preamplifier's gain
A through its input pole, its output pole and a zero. The StrongARM decides after

t_d = t_0 + tau_far ln(V_swing / v) + (tau_m - tau_far) ln(1 + v_tail / v),

with V_swing = VDD and v the overdrive at its input less its trip point. Far from the
trip point the delay falls with tau_far, and within v_tail of it with tau_m. tau_m is
read from the exponential growth of the latch's outputs on the decision nearest the trip
point, and t_0 must be positive. The kickback is the StrongARM's evaluation kick at the
preamplifier's outputs times the preamplifier's reverse coupling to the pins.

The sign-off's command bench `model` (`grulatch/modelbench.py`) takes the parameters
from block runs at each corner. An ac run and a .noise run of the preamplifier in its
channel give A, the poles, the zero, the noise and the output impedance. A transient run
of the StrongARM and NOR latch, driven through that impedance from the same clock
buffer, times decisions each way at the overdrives that 0.1 to 10 mV at the channel's
input puts on the latch, each timed against the latch's own input at the measured edge.
The bench then simulates the transistor channel at 0.3, 1 and 10 mV after a step the
other way and prints the model's error, which the rows `model_delay`,
`model_delay_0p3mv`, `model_delay_10mv` and `model_delay_slope` hold to 20 % at every
corner.

| Corner | A | tau_far (ps) | tau_m (ps) | v_tail (mV) | t_0 rise (ns) | t_0 fall (ns) | Error at 0.3 / 1 / 10 mV (%) | Error on the slope (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.37 | 34.9 | 62.1 | 3.61 | 0.879 | 0.581 | 0.37 / 0.68 / 0.40 | 2.00 |
| ss_cold | 9.04 | 33.2 | 182.9 | 7.23 | 1.426 | 0.924 | 0.15 / 0.06 / 0.18 | 0.31 |
| ss_hot | 7.25 | 82.0 | 120.9 | 0.001 | 1.369 | 0.985 | 0.59 / 0.37 / 0.65 | 0.69 |
| ff_cold | 7.53 | 20.0 | 36.3 | 3.67 | 0.619 | 0.385 | 0.27 / 0.76 / 0.50 | 2.61 |
| ff_hot | 5.73 | 33.5 | 47.1 | 1.50 | 0.670 | 0.452 | 0.01 / 0.60 / 0.44 | 2.27 |

The figures are from run-13, and `doc/records/delay_checks.csv` lists each point.

The model's kickback is 0.019 to 0.090 mV, 1 to 54 % below the kickback bench's figure
at each corner (run-13). The bench also sees the latch's reset kick and the hysteresis
drivers' steps, which the model leaves out, so the model's figure is a lower bound and
no row uses it.

![delay against overdrive](delay_overdrive.png)

## Long records

`make records` runs the model with the parameters of the last whole sign-off run and
writes `doc/records/`. The records here are from rec-13. They are model records, not
transistor simulations.

The S-curve counts 100 000 decisions at each input from -5 to 5 mV in 0.05 mV steps. Its
noise is the schematic preamplifier's .noise, which bounds the extracted one, and the
StrongARM's input-referred noise over the gain (the bench `model_noise`). A .noise run
of the latch in its sampling phase gives its white noise density. An S-curve of the latch
alone, driven by a seeded source of that density, gives the rms by which it moves the
decisions, and the flicker noise below the bandwidth that this rms implies is added. At
ff_hot the latch gives 568 uV at its input, 100 uV at
the channel's, and the channel 287 uV in all. One channel's fitted sigma is within 0.2 %
of the model's noise figure at every corner. The population's curve adds the offset
sigma of the offset row and is 1.10 to 1.30 mV wide.

![S-curve](s_curve.png)

The metastability record gives, in decades, the probability that a decision is still
unresolved a time after the clock edge, from the delay law's tail with the noise
gaussian. A decision unresolved when CLK falls, 10 ns after the edge, is lost. The
StrongARM resets, and OUT keeps its last value for one more cycle. With the input
uniform over plus or minus 2 mV at every decision, which is far more often near the
threshold than a sensor's signal is, the model gives about 7e-6 lost decisions a year at
ss_cold (tau_m 182.9 ps), 2e-16 at ss_hot and fewer than 1e-47 at the other corners.
A run of the transistor channel near its trip point at ss_cold
(`doc/records/near_trip.csv`) takes 2.87 ns at 1.5 uV beyond the trip point and 3.89 ns
at 0.006 uV, and the model meets each point within 5.3 %.

![metastability](metastability.png)

## Curves

![threshold transfer](threshold_transfer.png)
![hysteresis trip points](hysteresis.png)
![noise density](noise_density.png)
![supply current](supply_current.png)

Each curve is drawn by `make plots` (`grulatch/plots.py`) from the run named at its foot.

## Not characterised

- The noise rows are .noise estimates of the preamplifier alone. ngspice has no periodic
  noise analysis and its devices are silent in a transient. The StrongARM's noise enters
  only the model's S-curve.
- The offset is untrimmed. The channel has no trim.
- Supply rejection, clock frequencies other than 50 MHz, other duty cycles, input common
  modes beyond 0.95 to 1.15 V and ageing are not simulated.
- The metastable tail is timed down to 0.006 uV beyond the trip point at ss_cold and
  extrapolated below.
- Corners beyond the five are simulated by hand with `make crossings`, not in the
  sign-off.

## Runs

| Run | What was run |
|---|---|
| run-13 | `make` at commit bf6cc2a, which runs `signoff run signoff/grulatch.toml` with every cell extracted, then each drawn cell's configuration and `signoff/macro.toml`; grulatch, preamp, strongarm, thdac, srlatch and macro SIGNOFF PASS, bias SIGNOFF OPEN on one matching row |
| run-12 | `make` at commit ee7a700, which runs `signoff run signoff/grulatch.toml` and then the preamp and strongarm configurations, each SIGNOFF PASS |
| rec-13 | `make records plots` on run-13, as rec-12 below |
| rec-12 | `make records plots` on run-12, which runs the model's noise bench at the five corners on the schematic cells, the near-trip bench at ss_cold and `grulatch.records`, the near-trip bench at reltol 1e-4 |
| char-12 | `make characterise` at commit ee7a700: the pins, power-up, OUT load, hysteresis-at-the-end-codes and threshold benches at the five corners, and the steps bench at tt with IBIAS at 8, 10 and 12 uA |
| load-13 | `signoff sim signoff/grulatch.toml out_load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` at commit 86d11b0, every cell extracted and the macro's wire loads |
| cmp-12b | `signoff sim signoff/grulatch.toml noise --corner C --schematic` at commit ee7a700, the five corners |

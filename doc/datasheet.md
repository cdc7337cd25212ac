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

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input common mode | 0.95 | 1.05 | 1.15 | V |
| Source resistance, each input | | 2 | | kOhm |
| Clock frequency | | 50 | | MHz |
| Clock edges, 0 to 100 % | | 100 | | ps |
| Bias current into IBIAS | | 10 | | uA |
| Load on OUT | | one sky130_fd_sc_hd__inv_1 | | |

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
what made each figure. "Extracted" is the channel with the preamplifier and the
StrongARM extracted from their layouts and the bias, DAC and NOR latch as schematics with
estimated wire loads. "Model" is the behavioural model with its parameters from block runs
of the same netlists. The runs are defined under "Runs" below.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Input offset sigma, untrimmed | 40 fixed-seed mismatch samples a corner | 1.25 | 1.32 | 1.45 | mV | extracted | run-11 |
| Delay, CLK to OUT | 1 mV after 10 mV the other way, worse edge | 0.457 | 0.731 | 1.332 | ns | extracted | run-11 |
| Delay, CLK to OUT | 0.3 mV, worse edge | 0.485 | 0.797 | 1.509 | ns | extracted | rec-11 |
| Delay, CLK to OUT | 10 mV, worse edge | 0.404 | 0.627 | 1.114 | ns | extracted | rec-11 |
| Correct decisions | 100 pseudo-random at plus or minus 2 mV, 50 MHz | 100 | 100 | 100 | of 100 | extracted | run-11 |
| Hysteresis width | HYST_EN = 1, code 0 | 3.35 | 4.07 | 4.91 | mV | extracted | run-11 |
| Rising trip point | HYST_EN = 1, code 0, input rising | 1.63 | 2.00 | 2.44 | mV | extracted | run-11 |
| Falling trip point | HYST_EN = 1, code 0, input falling | -2.57 | -2.07 | -1.72 | mV | extracted | run-11 |
| Threshold LSB | end points of codes -15 and +15 | | 0.989 | | mV | extracted | run-11 |
| Threshold transfer error | codes 0, +-1, +-2, +-4, +-8, +-15 against the end-point line | | 0.024 | | LSB | extracted | run-11 |
| Kickback at the input pins | peak differential behind 2 kOhm | 0.035 | 0.042 | 0.137 | mV | extracted | run-11 |
| Input-referred noise | .noise of the preamplifier to 10 GHz over its gain, at 125 C | 179.2 | 195.6 | 214.4 | uV rms | extracted | run-11 |
| Input-referred noise, bound | as above, the schematic preamplifier, ff_hot | | | 240.6 | uV rms | schematic | cmp-7 |
| Supply current | 50 MHz, OUT toggling every cycle, code 15, hysteresis on | 87.9 | 92.3 | 96.9 | uA | extracted | run-11 |
| Preamplifier DC gain | in the channel, DAC at code 0, latch in reset | 5.74 | 7.37 | 9.03 | | model | run-11 |
| Preamplifier time constant | each of two equal poles fitted to its ac response | 1.05 | 1.25 | 1.51 | ns | model | run-11 |
| Regeneration time constant | StrongARM delay law, 0.3 to 10 mV at its input | 24.7 | 48.7 | 164.9 | ps | model | run-11 |
| Metastable tail time constant | the same law, 0.03 to 0.3 mV at its input | 24.2 | 46.5 | 222.0 | ps | model | run-11 |
| Model against transistors | delay at 1 mV, worse direction | 0.51 | 0.85 | 3.77 | % | model | run-11 |

The noise row holds every corner at 125 C, so its typical figure is tt's process and
supply at 125 C. The extracted preamplifier's netlist counts one tied device junction
twice, so the extracted noise reads low. The schematic figure bounds it.

### Area

| Cell | Area (um2) | Source |
|---|---|---|
| preamp | 1201.5 | drawn, `layout/preamp.py` |
| strongarm | 383.6 | drawn, `layout/strongarm.py` |
| bias, thdac, srlatch | not drawn | schematics |

![preamp layout](preamp.png) ![strongarm layout](strongarm.png)

## Operation

### Bias

Push 10 uA into IBIAS. IBIAS is the gate node of the bias block's NMOS cascode, near
1.16 V at tt, and every tail, DAC unit and cascode copies this current. The
preamplifier's tail is about 60 uA and the DAC's unit is IBIAS over 21. The threshold
LSB is the unit over the preamplifier's transconductance.

### Clock and output

The rising edge of CLK starts a decision. The StrongARM evaluates while CLK is high and
resets while it is low, and the NOR latch holds OUT through the reset. OUT changes at
most once a cycle, the delay after the rising edge, and is valid until the delay after
the next one. Change the input during the low phase for the full settling time of the
preamplifier, whose time constant is up to 1.5 ns.

### Threshold

TH3 to TH0 give the magnitude in LSBs and TH_NEG the sign. The trip point moves to
(-1)^TH_NEG times the code times the LSB, about 1 mV a code at tt, so the range is about
plus or minus 15 mV. Code 0 draws no DAC current. The LSB is the unit current over the
preamplifier's transconductance, so it moves with the corner. The sign-off measures the
transfer at tt.

### Hysteresis

With HYST_EN at 1, the DAC steers a further current to the side that holds the last
decision, so the trip point moves half the width away from the last decision. The
width is 4.07 mV at tt and 3.35 to 4.91 mV over the corners (run-11). With HYST_EN at
0 the current goes to VSS.

## Behavioural model

`grulatch/model.py` follows one function a mechanism. The input less the threshold, the
offset and the hysteresis, plus the input-referred noise, passes the preamplifier's gain
A through its two poles. The StrongARM decides after t_d = t_0 + tau ln(V_swing / v_sa),
with V_swing = VDD and v_sa the overdrive at its input less its trip point. Below
0.3 mV at its input the metastable tail takes its own time constant tau_m. The kickback
is the StrongARM's kick at the preamplifier's outputs times the preamplifier's reverse
coupling to the pins.

The sign-off's command bench `model` (`grulatch/modelbench.py`) takes the parameters
from block runs at each corner. An ac run and a .noise run of the preamplifier in its
channel give A, the poles, the noise and the output impedance. A transient run of the
StrongARM and NOR latch, driven through that impedance, times 16 decisions, each way at
0.03 to 10 mV. The bench then simulates the transistor channel at 1 mV and prints the
model's error, which the row `model_delay` holds to 20 % at every corner.

| Corner | A | tau (ps) | t_0 rise (ns) | t_0 fall (ns) | tau_m (ps) | Model delay (ns) | Channel delay (ns) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.37 | 48.7 | 0.458 | 0.388 | 46.5 | 0.728 | 0.731 | 0.85 |
| ss_cold | 9.03 | 164.9 | 0.187 | 0.064 | 222.0 | 1.054 | 1.078 | 3.77 |
| ss_hot | 7.26 | 78.7 | 0.894 | 0.801 | 83.8 | 1.330 | 1.332 | 0.61 |
| ff_cold | 7.52 | 24.7 | 0.318 | 0.263 | 24.2 | 0.456 | 0.457 | 0.51 |
| ff_hot | 5.74 | 37.6 | 0.386 | 0.334 | 38.3 | 0.607 | 0.608 | 0.72 |

The law holds over the StrongARM overdrives that it was fitted on. At 10 mV at the
channel's input the StrongARM sees about 60 to 90 mV, and the model's delay there is 26
to 31 % short at ss_cold and within 2.6 % elsewhere (rec-11,
`doc/records/delay_checks.csv`). At 0.3 and 1 mV it is within 8.5 % at every corner.

The model's kickback is 0.019 to 0.089 mV, 20 to 59 % below the kickback bench's figure
at each corner. That bench also sees the reset's and the hysteresis drivers' kicks, and
no row uses the model's figure.

![delay against overdrive](delay_overdrive.png)

## Long records

`make records` runs the model with the parameters of the last whole sign-off run and
writes `doc/records/`. The records here are from rec-11.

The S-curve counts 100 000 decisions at each input from -5 to 5 mV in 0.05 mV steps. One
channel's curve is as wide as its input-referred noise at the corner's own temperature.
Its fitted sigma is within 0.4 % of the model's noise figure, and at ss_hot and ff_hot,
which run at 125 C, within 0.1 % of the noise row (179.3 and 214.4 uV). The population's
curve adds the offset sigma of the offset row and is 1.25 to 1.47 mV wide.

![S-curve](s_curve.png)

The metastability record gives the probability that a decision is still unresolved a
time after the clock edge, from the metastable tail with the noise gaussian. A decision
unresolved when CLK falls, 10 ns after the edge, is lost. The StrongARM resets, and OUT
keeps its last value for one more cycle. With the input uniform over plus or minus
2 mV at every decision, which is far more often near the threshold than a sensor's
signal is, the model gives about 1e-3 lost decisions a year at ss_cold (tau_m 222 ps)
and fewer than 1e-30 a year at the other corners.

![metastability](metastability.png)

## Curves

![threshold transfer](threshold_transfer.png)
![hysteresis trip points](hysteresis.png)
![noise density](noise_density.png)
![supply current](supply_current.png)

Each curve is drawn by `make plots` (`grulatch/plots.py`) from the run named at its foot.

## Not characterised

- Noise is a .noise estimate of the preamplifier alone. ngspice has no periodic noise
  analysis and its devices are silent in a transient, so the latch's noise and the
  clocked channel's folding are not in the figure.
- The offset is untrimmed. The channel has no trim.
- The bias, the DAC and the NOR latch are not drawn, and their wiring is estimated.
- Supply rejection, clock frequencies other than 50 MHz, other duty cycles, input common
  modes beyond 0.95 to 1.15 V and ageing are not simulated.
- The metastable tail is fitted down to 30 uV at the StrongARM input and extrapolated
  below.
- Corners beyond the five are simulated by hand with `make crossings`, not in the
  sign-off.

## Runs

| Run | What was run |
|---|---|
| run-11 | `make signoff` in a clean clone at commit 53a5f33, which runs `signoff run signoff/grulatch.toml` and then the preamp and strongarm configurations |
| rec-11 | `make records` on run-11, which runs the delay-against-overdrive bench at the five corners and `grulatch.records` |
| cmp-7 | `signoff sim signoff/grulatch.toml noise --corner ff_hot --schematic` at commit f60fc99 |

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

The sign-off drives CLK through a sky130_fd_sc_hd__clkbuf_2 on its own supply and times
every delay from CLK at the channel's pin crossing VDD/2. The nets between the blocks
carry the floorplan's estimated wire loads.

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
| Input offset sigma, untrimmed | 40 fixed-seed mismatch samples a corner | 1.15 | 1.18 | 1.26 | mV | extracted | run-12 |
| Delay, CLK to OUT | 1 mV after 10 mV the other way, worse edge | 0.508 | 0.780 | 1.399 | ns | extracted | run-12 |
| Delay, CLK to OUT | 0.3 mV, worse edge | 0.539 | 0.832 | 1.480 | ns | extracted | run-12 |
| Delay, CLK to OUT | 10 mV, worse edge | 0.452 | 0.681 | 1.184 | ns | extracted | run-12 |
| Correct decisions | 100 pseudo-random at plus or minus 2 mV, 50 MHz | 100 | 100 | 100 | of 100 | extracted | run-12 |
| First decisions after an overload | -+2 mV after +-50 mV | 2 | 2 | 2 | of 2 | extracted | run-12 |
| Recovery margin | preamplifier output at the deciding edge after +-50 mV, the right way | 6.72 | 12.19 | 14.35 | mV | extracted | run-12 |
| Hysteresis width | HYST_EN = 1, code 0 | 3.44 | 4.19 | 5.04 | mV | extracted | run-12 |
| Hysteresis width | HYST_EN = 1, codes +15 and -15 | 3.44 | 4.22 | 5.13 | mV | extracted | char-12 |
| Rising trip point | HYST_EN = 1, code 0, input rising | 1.69 | 2.07 | 2.47 | mV | extracted | run-12 |
| Falling trip point | HYST_EN = 1, code 0, input falling | -2.57 | -2.13 | -1.75 | mV | extracted | run-12 |
| Threshold LSB | end points of codes -15 and +15 | 0.853 | 1.020 | 1.216 | mV | extracted | char-12 |
| Threshold at code +-15 | trip point, the lesser magnitude | 12.77 | 15.26 | 18.21 | mV | extracted | char-12 |
| Threshold transfer error | codes 0, +-1, +-2, +-4, +-8, +-15 against the end-point line | 0.019 | 0.023 | 0.058 | LSB | extracted | char-12 |
| Kickback at the input pins | peak differential behind 2 kOhm | 0.028 | 0.032 | 0.141 | mV | extracted | run-12 |
| Common-mode kick at the input pins | peak of the pins' mean behind 2 kOhm | 8.6 | 17.4 | 29.3 | mV | extracted | run-12 |
| Input-referred noise | .noise of the preamplifier to 10 GHz over its gain, at 125 C | 182.7 | 199.2 | 217.9 | uV rms | extracted | run-12 |
| Input-referred noise, bound | as above, the schematic preamplifier, at 125 C | 209.8 | 230.5 | 252.2 | uV rms | schematic | cmp-12b |
| Supply current | 50 MHz, OUT toggling every cycle, code 15, hysteresis on | 87.4 | 91.7 | 96.4 | uA | extracted | run-12 |
| IBIAS pin voltage | 10 uA | 1.087 | 1.157 | 1.224 | V | extracted | char-12 |
| IBIAS room below VDD | 10 uA | 0.396 | 0.643 | 0.893 | V | extracted | char-12 |
| Preamplifier DC gain | in the channel, DAC at code 0, latch in reset | 5.73 | 7.37 | 9.03 | | model | run-12 |
| Preamplifier output time constant | fitted to its ac response with the input pole and a zero | 1.38 | 1.73 | 2.21 | ns | model | run-12 |
| Input pole behind 2 kOhm | the same fit | 0.708 | 0.726 | 0.755 | ns | model | run-12 |
| Regeneration time constant | StrongARM delay law, its mean over 0.3 to 10 mV at its input | 27.3 | 46.1 | 155.0 | ps | model | run-12 |
| Metastable tail time constant | the latch's exponential growth near its trip point | 36.7 | 65.8 | 214.6 | ps | model | run-12 |
| Model against transistors | delay at 0.3, 1 and 10 mV, and its fall from 0.3 to 10 mV, worse direction | 0.10 | | 4.80 | % | model | run-12 |

The offset sigma of 40 samples is an estimate with a standard error of sigma over
sqrt(2(n - 1)), 11 % of itself: 1.26 plus or minus 0.14 mV at ff_hot.

The noise rows hold every corner at 125 C, so their typical figure is tt's process and
supply at 125 C. The extracted preamplifier's netlist counts one tied device junction
twice, so the extracted noise reads low. The schematic figure bounds it.

The common-mode kick moves both pins together behind the sensor's 2 kOhm. A bridge
sensor sees it as common mode, and the differential kick stays under 0.15 mV.

### Area

| Cell | Area (um2) | Source |
|---|---|---|
| preamp | 1011.9 | drawn, `layout/preamp.py` |
| strongarm | 311.4 | drawn, `layout/strongarm.py` |
| bias | 1504.6 | drawn, `layout/bias.py` |
| thdac | 10437 | drawn, `layout/thdac.py` |
| srlatch | 66.4 | drawn, `layout/srlatch.py` |
| grulatch | 24601 | the macro, `layout/grulatch.py` (mac-13) |

In the preamplifier and the StrongARM the matched groups share one centroid in x and y
and every row ends in a dummy: the input pair, the neutralisers and the loads of the
preamplifier, and the input pair and both cross-coupled pairs of the StrongARM (run-12).
In the bias the cascodes MN2 and MN4 share one centroid, and MN1 and MN3, single fingers
of the preamplifier tail's W=2, stand one finger pitch (1.29 um) apart. The NOR latch's
input pull-downs share one centroid. Every row of these groups ends in a dummy.

![preamp layout](preamp.png) ![strongarm layout](strongarm.png)

### Macro

The macro `grulatch` is 127.280 by 193.280 um, with its origin at its lower left. Its
abstract is `build/lef/grulatch.lef` (`make macro`), CLASS BLOCK, with every pin on met4
at the edge and li1 to met3 obstructed over the whole cell.

| Edge | Pins |
|---|---|
| west | INP at y = 33.405 um, INN at y = 7.445 um, IBIAS |
| south | VSS, CLK |
| north | TH1, VDD, TH3, TH2, TH0, HYST_EN, TH_NEG, from west to east |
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
VDD passes 90 % is wrong (char-12). Discard OUT until VDD and IBIAS are within range and
two clock cycles have passed.

The bias has no start-up circuit and needs none, since IBIAS flows into an NMOS diode.
VBN is within 1.8 mV of its final value 2 ns after the end of the supply ramp at every
corner, and VBPC, the slowest bias node, within 1.03 us after it at ss_hot (read from
the power-up bench's waveforms, char-12).

### Clock and output

The rising edge of CLK starts a decision. The StrongARM evaluates while CLK is high and
resets while it is low, and the NOR latch holds OUT through the reset. OUT changes at
most once a cycle, the delay after the rising edge, and is valid until the delay after
the next one. Change the input during the low phase for the full settling time of the
preamplifier, whose output time constant is up to 2.2 ns.

OUT is the NOR latch's output. Its delay at 1 mV grows with the load beside the
inv_1 of the benches (char-12):

| Added load on OUT (fF) | 0 | 50 | 100 | 200 | 500 |
|---|---|---|---|---|---|
| Delay at tt (ns) | 0.780 | 1.068 | 1.351 | 1.916 | 3.607 |
| Delay at ss_cold (ns) | 1.199 | 1.681 | 2.160 | 3.115 | 5.979 |
| Delay at ss_hot (ns) | 1.399 | 1.754 | 2.103 | 2.801 | 4.891 |
| Delay at ff_cold (ns) | 0.508 | 0.742 | 0.973 | 1.432 | 2.811 |
| Delay at ff_hot (ns) | 0.639 | 0.852 | 1.063 | 1.483 | 2.742 |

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

### Hysteresis

With HYST_EN at 1, the DAC steers a further current to the side that holds the last
decision, so the trip point moves half the width away from the last decision. The
width is 4.19 mV at tt and 3.44 to 5.04 mV over the corners at code 0 (run-12), and
3.44 to 5.13 mV at codes +15 and -15 (char-12). With HYST_EN at 0 the current goes to
VSS.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Width at code 0 (mV) | 4.19 | 3.66 | 5.01 | 3.44 | 5.04 |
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
| tt | 7.37 | 45.2 | 65.8 | 0.050 | 0.531 | 0.435 | 0.35 / 0.28 / 0.80 | 4.80 |
| ss_cold | 9.03 | 50.0 | 214.6 | 3.50 | 0.880 | 0.719 | 0.55 / 0.49 / 0.55 | 2.75 |
| ss_hot | 7.25 | 81.5 | 123.1 | 0.001 | 0.938 | 0.811 | 0.52 / 0.58 / 0.70 | 4.39 |
| ff_cold | 7.53 | 25.7 | 36.7 | 0.211 | 0.364 | 0.289 | 0.56 / 0.10 / 0.76 | 3.75 |
| ff_hot | 5.73 | 36.7 | 45.9 | 0.002 | 0.424 | 0.353 | 0.58 / 0.33 / 0.10 | 2.32 |

The figures are from run-12, and `doc/records/delay_checks.csv` lists each point.

The model's kickback is 0.020 to 0.086 mV, 0 to 54 % below the kickback bench's figure
at each corner (rec-12). The bench also sees the latch's reset kick and the hysteresis
drivers' steps, which the model leaves out, so the model's figure is a lower bound and
no row uses it.

![delay against overdrive](delay_overdrive.png)

## Long records

`make records` runs the model with the parameters of the last whole sign-off run and
writes `doc/records/`. The records here are from rec-12. They are model records, not
transistor simulations.

The S-curve counts 100 000 decisions at each input from -5 to 5 mV in 0.05 mV steps. Its
noise is the schematic preamplifier's .noise, which bounds the extracted one, and the
StrongARM's input-referred noise over the gain (the bench `model_noise`). A .noise run
of the latch in its sampling phase gives its white noise density. An S-curve of the latch
alone, driven by a seeded source of that density, gives the rms by which it moves the
decisions, and the flicker noise below the bandwidth that this rms implies is added. At
ff_hot the latch gives 568 uV at its input, 100 uV at
the channel's, and the channel 271 uV in all. One channel's fitted sigma is within 0.2 %
of the model's noise figure at every corner. The population's curve adds the offset
sigma of the offset row and is 1.16 to 1.29 mV wide.

![S-curve](s_curve.png)

The metastability record gives, in decades, the probability that a decision is still
unresolved a time after the clock edge, from the delay law's tail with the noise
gaussian. A decision unresolved when CLK falls, 10 ns after the edge, is lost. The
StrongARM resets, and OUT keeps its last value for one more cycle. With the input
uniform over plus or minus 2 mV at every decision, which is far more often near the
threshold than a sensor's signal is, the model gives about 4e-4 lost decisions a year at
ss_cold (tau_m 214.6 ps), 1.5e-17 at ss_hot and fewer than 1e-46 at the other corners.
A run of the transistor channel near its trip point at ss_cold
(`doc/records/near_trip.csv`) takes 2.22 ns at 3.1 uV beyond the trip point and 3.44 ns
at 0.006 uV, and the model meets each point within 3.5 %.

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
- The DAC is not drawn, and its wiring is estimated.
- Supply rejection, clock frequencies other than 50 MHz, other duty cycles, input common
  modes beyond 0.95 to 1.15 V and ageing are not simulated.
- The metastable tail is timed down to 0.006 uV beyond the trip point at ss_cold and
  extrapolated below.
- Corners beyond the five are simulated by hand with `make crossings`, not in the
  sign-off.

## Runs

| Run | What was run |
|---|---|
| run-12 | `make` at commit ee7a700, which runs `signoff run signoff/grulatch.toml` and then the preamp and strongarm configurations, each SIGNOFF PASS |
| rec-12 | `make records plots` on run-12, which runs the model's noise bench at the five corners on the schematic cells, the near-trip bench at ss_cold and `grulatch.records`, the near-trip bench at reltol 1e-4 |
| char-12 | `make characterise` at commit ee7a700: the pins, power-up, OUT load, hysteresis-at-the-end-codes and threshold benches at the five corners, and the steps bench at tt with IBIAS at 8, 10 and 12 uA |
| cmp-12b | `signoff sim signoff/grulatch.toml noise --corner C --schematic` at commit ee7a700, the five corners |

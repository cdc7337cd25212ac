* Grulatch: clocked threshold-detector channel (architecture.md, "Signal path").
* The five leaf blocks, each in its own file under cells/, connected here. Benches
* .include this file; the sign-off supplies the leaf cells themselves.
*
* Pins: VDD VSS supply; INP INN sensor input (OUT = 1 when V(INP) - V(INN) exceeds the
* threshold); CLK 50 MHz, the rising edge decides; IBIAS 10 uA pushed in from the bench;
* TH_NEG TH3 TH2 TH1 TH0 static threshold sign and magnitude (LSB about 1 mV);
* HYST_EN static, 1 = hysteresis on; OUT the held decision.
.subckt grulatch VDD VSS INP INN CLK IBIAS TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT
* One bench current makes every bias: VBN for the preamplifier's tail, VBP/VBPC for the DAC.
xbias VDD VSS IBIAS VBN VBNC VBP VBPC bias
* Gain about 7; OUTP rises with INP.
xpre VDD VSS INP INN VBN OUTP OUTN preamp
* Threshold and hysteresis currents into the preamplifier's loads; OUT is Q.
xdac VDD VSS VBP VBPC TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT QB OUTP OUTN thdac
* S rises when OUTP > OUTN at the rising CLK edge.
xsa VDD VSS CLK OUTP OUTN S R strongarm
* Holds the decision for the whole cycle.
xsr VDD VSS S R OUT QB srlatch
.ends grulatch

Grulatch model: preamplifier block, gain, poles, output impedance, reverse coupling and noise
* copy a: preamplifier with its DAC at code 0, hysteresis off, StrongARM in reset
vdd VDD 0 {vdd}
vib VIB 0 {vdd}
iib VIB IBIAS 10u
vcm CM 0 {vcm}
vvd VD 0 dc 0 ac 1
ep SP CM VD 0 0.5
en SN CM VD 0 -0.5
rsp SP INP 2k
rsn SN INN 2k
xbias VDD 0 IBIAS VBN VBP VBPC bias
xpre VDD 0 INP INN VBN OUTP OUTN preamp
xdac VDD 0 VBP VBPC 0 0 0 0 0 0 0 VDD OUTP OUTN thdac
xsa VDD 0 0 OUTP OUTN S R strongarm

* copy b: no StrongARM, driven at its outputs; the StrongARM bench adds its own
iib2 VIB IBIAS2 10u
vvd2 VD2 0 0
ep2 SP2 CM VD2 0 0.5
en2 SN2 CM VD2 0 -0.5
rsp2 SP2 INP2 2k
rsn2 SN2 INN2 2k
xbias2 VDD 0 IBIAS2 VBN2 VBP2 VBPC2 bias
xpre2 VDD 0 INP2 INN2 VBN2 OUTP2 OUTN2 preamp
xdac2 VDD 0 VBP2 VBPC2 0 0 0 0 0 0 0 VDD OUTP2 OUTN2 thdac
* differential test current, ac only
iinj OUTN2 OUTP2 dc 0 ac 1

.control
op
let vod0 = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
echo "model: vod0 = $&vod0"
echo "model: vocm = $&vocm"
ac dec 20 1 20G
write model_preamp_ac.raw v(outp) v(outn) v(inp2) v(inn2) v(outp2) v(outn2)
noise v(outp, outn) vvd dec 20 1 10G
setplot noise1
write model_preamp_noise.raw onoise_spectrum
setplot noise2
echo "model: onoise_total = $&onoise_total"
.endc
.end

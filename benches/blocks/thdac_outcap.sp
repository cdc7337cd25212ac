Grulatch threshold DAC capacitance on the preamplifier's outputs
.include $ROOT/cells/bias.spice
.include $ROOT/cells/thdac.spice

* code 0, hysteresis off: every cascode on the outputs is off
* outputs at the preamplifier's level at ss_hot
.param vout=1.04

vdd VDD 0 {vdd}
vib VIB 0 {vdd}
iib VIB IBIAS 10u
xbias VDD 0 IBIAS VBN VBP VBPC bias

* copy d driven differentially, copy c in common mode
xdd VDD 0 VBP VBPC 0 0 0 0 0 0 0 VDD OUTPD OUTND thdac
xdc VDD 0 VBP VBPC 0 0 0 0 0 0 0 VDD OUTPC OUTNC thdac
vpd OUTPD 0 dc {vout} ac 0.5
vnd OUTND 0 dc {vout} ac 0.5 180
vpc OUTPC 0 dc {vout} ac 0.5
vnc OUTNC 0 dc {vout} ac 0.5

.control
ac lin 1 10meg 10meg
let w = 2*pi*10e6
* per side: the current over 0.5 V, the coupling counted twice in differential mode
let c_diff_outp_ff = -1e15*imag(i(vpd))/(0.5*w)
let c_diff_outn_ff = 1e15*imag(i(vnd))/(0.5*w)
let c_ground_outp_ff = -1e15*imag(i(vpc))/(0.5*w)
let c_ground_outn_ff = -1e15*imag(i(vnc))/(0.5*w)
let c_coupling_ff = (c_diff_outp_ff + c_diff_outn_ff - c_ground_outp_ff - c_ground_outn_ff)/4
let c_diff_ff = (c_diff_outp_ff + c_diff_outn_ff)/2
let c_diff_split_ff = c_diff_outn_ff - c_diff_outp_ff
let c_diff_max_ff = c_diff_ff + abs(c_diff_split_ff)/2
let c_diff_imbalance_ff = abs(c_diff_split_ff)
echo "c_ground_outp_ff = $&c_ground_outp_ff"
echo "c_ground_outn_ff = $&c_ground_outn_ff"
echo "c_coupling_ff = $&c_coupling_ff"
echo "c_diff_outp_ff = $&c_diff_outp_ff"
echo "c_diff_outn_ff = $&c_diff_outn_ff"
echo "c_diff_ff = $&c_diff_ff"
echo "c_diff_split_ff = $&c_diff_split_ff"
echo "c_diff_max_ff = $&c_diff_max_ff"
echo "c_diff_imbalance_ff = $&c_diff_imbalance_ff"
.endc
.end

* thdac_loadcap: the DAC's capacitance on each load at one code and hysteresis state
.param qv=1 hen=1 neg=0 b3=0 b2=0 b1=0 b0=0
vdd vd 0 {vdd}
vddl vdl 0 {vdd}
ib 0 ibias 10u
xb vd 0 ibias vbn vbp vbpc bias

* static pins
vq q 0 {qv*vdd}
vqb qb 0 {(1-qv)*vdd}
vhen hen 0 {hen*vdd}
vneg neg 0 {neg*vdd}
vb3 th3 0 {b3*vdd}
vb2 th2 0 {b2*vdd}
vb1 th1 0 {b1*vdd}
vb0 th0 0 {b0*vdd}

* copy A probed on OUTP, copy B on OUTN; loads as the preamplifier at balance
xda vd 0 vbp vbpc neg th3 th2 th1 th0 hen q qb outp_a outn_a thdac
xdb vd 0 vbp vbpc neg th3 th2 th1 th0 hen q qb outp_b outn_b thdac
rpa vdl outp_a 16k
rna vdl outn_a 16k
rpb vdl outp_b 16k
rnb vdl outn_b 16k
ipa outp_a 0 30u
ina outn_a 0 30u
ipb outp_b 0 30u
inb outn_b 0 30u
iaca 0 outp_a dc 0 ac 1
iacb 0 outn_b dc 0 ac 1

.control
ac lin 1 1g 1g
let c_outp_ff = 1e15 * imag(1 / v(outp_a)) / (2 * pi * 1e9)
let c_outn_ff = 1e15 * imag(1 / v(outn_b)) / (2 * pi * 1e9)
let c_split_ff = c_outn_ff - c_outp_ff
echo "c_outp_ff = $&c_outp_ff"
echo "c_outn_ff = $&c_outn_ff"
echo "c_split_ff = $&c_split_ff"
.endc
.end

Grulatch threshold DAC full-scale current against fifteen units
.include $ROOT/cells/bias.spice
.include $ROOT/cells/thdac.spice

* the preamplifier's output level below VDD at each corner
.param vload = {vdd < 1.7 ? (vcm < 1.05 ? 0.517 : 0.581) : (vdd > 1.9 ? (vcm > 1.05 ? 0.420 : 0.445) : 0.488)}
.param b0=0 b3=0 b2=0 b1=0

vdd VDD 0 {vdd}
vib VIB 0 {vdd}
iib VIB IBIAS 10u
xbias VDD 0 IBIAS VBN VBP VBPC bias

* threshold on OUTN, hysteresis off
vth3 TH3 0 {b3*vdd}
vth2 TH2 0 {b2*vdd}
vth1 TH1 0 {b1*vdd}
vth0 TH0 0 {b0*vdd}
xdut VDD 0 VBP VBPC 0 TH3 TH2 TH1 TH0 0 VDD 0 OUTP OUTN thdac

* outputs held, the current into each read from its source
vfp OUTP 0 {vdd-vload}
vfn OUTN 0 {vdd-vload}

.control
* each op starts a new plot: the currents are kept as strings
op
let t = i(vfn)
set i0 = "$&t"
alterparam b0=1
reset
op
let t = i(vfn)
set i1 = "$&t"
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
op
let unit_ua = 1e6*($i1 - $i0)
let full_scale_ua = 1e6*(i(vfn) - $i0)
let full_scale_error_pct = 100*abs(full_scale_ua - 15*unit_ua)/(15*unit_ua)
echo "unit_ua = $&unit_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "full_scale_error_pct = $&full_scale_error_pct"
.endc
.end

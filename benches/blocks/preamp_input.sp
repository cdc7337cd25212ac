Grulatch preamplifier input pole behind the sensor
.include $ROOT/cells/bias.spice
.include $ROOT/cells/thdac.spice
.include $ROOT/cells/strongarm.spice

vdd VDD 0 {vdd}
vib VIB 0 {vdd}
iib VIB IBIAS 10u

* sensor
vcm CM 0 {vcm}
vvd VD 0 dc 0 ac 1
ep SP CM VD 0 0.5
en SN CM VD 0 -0.5
rsp SP INP 2k
rsn SN INN 2k

* channel around the preamplifier: code 0, hysteresis off, latch held in reset
xbias VDD 0 IBIAS VBN VBP VBPC bias
xdut VDD 0 INP INN VBN OUTP OUTN preamp
xdac VDD 0 VBP VBPC 0 0 0 0 0 0 0 VDD OUTP OUTN thdac
xsa VDD 0 0 OUTP OUTN S R strongarm

.control
ac dec 100 1e6 1e11
let hin = mag(v(inp) - v(inn))
meas ac f3db when hin=0.7071 fall=1
let tau_in_ns = 1e9 / (2 * 3.14159265 * f3db)
print tau_in_ns
.endc
.end

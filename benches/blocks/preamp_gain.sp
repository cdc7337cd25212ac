Grulatch preamplifier differential DC gain
.include $ROOT/cells/bias.spice
.include $ROOT/cells/thdac.spice
.include $ROOT/cells/strongarm.spice

vdd VDD 0 {vdd}
vib VIB 0 {vdd}
iib VIB IBIAS 10u

* sensor
vcm CM 0 {vcm}
vvd VD 0 0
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
dc vvd -1m 1m 0.5m
let vod = v(outp) - v(outn)
meas dc vo_hi find vod at=1m
meas dc vo_lo find vod at=-1m
let gain = (vo_hi - vo_lo) / 2m
let vload = v(vdd) - (v(outp) + v(outn)) / 2
meas dc vload_v find vload at=0
print gain
.endc
.end

* sources and loads around the channel, included after the static pin parameters and
* the source on node VD; the clock generator's first rising edge at 10 ns, input steps on
* the falling edges; grulatch/post.py uses the same times

* supply: only this source counts as the channel's current
vdd VDD 0 {vdd}
vss VSS 0 0

* bias current, from its own bench supply
.param ibias=10u
vib VIB 0 {vdd}
iib VIB IBIAS {ibias}

.include $ROOT/benches/clock.inc

* static pins
vthneg TH_NEG 0 {thneg*vdd}
vth3 TH3 0 {th3*vdd}
vth2 TH2 0 {th2*vdd}
vth1 TH1 0 {th1*vdd}
vth0 TH0 0 {th0*vdd}
vhyst HYST_EN 0 {hyst*vdd}

* sensor bridge, each leg behind 2 kOhm
vcm CM 0 {vcm}
ep SP CM VD 0 0.5
en SN CM VD 0 -0.5
rsp SP INP 2k
rsn SN INN 2k

* output load, from its own bench supply
vddl VDDL 0 {vdd}
xload OUT VSS VSS VDDL VDDL OUTB sky130_fd_sc_hd__inv_1

* Grulatch channel benches: what every bench shares (architecture.md, section "Benches").
* Included by each deck after it sets the parameters thneg th3 th2 th1 th0 hyst (0 or 1)
* and drives the node VD (the sensor's differential voltage, in volts).
* Timing: 50 MHz clock, 0/VDD, 100 ps edges, first rising edge at 10 ns (10.05 ns through
* VDD/2); input steps land on the falling edges (20 ns + k*20 ns). grulatch/post.py
* uses the same constants.

* Supply of the channel: only this source counts as the channel's supply current.
vdd VDD 0 {vdd}
vss VSS 0 0

* IBIAS: 10 uA pushed into the channel's NMOS diode from a separate bench supply.
vib VIB 0 {vdd}
iib VIB IBIAS 10u

* Clock.
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* Static pins.
vthneg TH_NEG 0 {thneg*vdd}
vth3 TH3 0 {th3*vdd}
vth2 TH2 0 {th2*vdd}
vth1 TH1 0 {th1*vdd}
vth0 TH0 0 {th0*vdd}
vhyst HYST_EN 0 {hyst*vdd}

* Sensor: a bridge at vcm +- vd/2, each leg behind 2 kOhm (noiseless controlled sources,
* noisy bench resistors).
vcm CM 0 {vcm}
ep SP CM VD 0 0.5
en SN CM VD 0 -0.5
rsp SP INP 2k
rsn SN INN 2k

.include $ROOT/cells/grulatch.spice
xdut VDD VSS INP INN CLK IBIAS TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT grulatch

* Output load: the kit's inverter, from its own bench supply (its current is the load's).
vddl VDDL 0 {vdd}
xload OUT VSS VSS VDDL VDDL OUTB sky130_fd_sc_hd__inv_1

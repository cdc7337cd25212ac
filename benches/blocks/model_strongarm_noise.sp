Grulatch model: StrongARM noise in its sampling phase, referred to its input
* CLK high, the latch nodes held at the supply as at the start of the evaluation: the
* pair's noise current reaches them through the cross-coupled NMOS
vdd VDD 0 {vdd}
vclk CLK 0 {vdd}
vic VIC 0 {vic}
vid ID 0 dc 0 ac 1
ep OUTP VIC ID 0 0.5
en OUTN VIC ID 0 -0.5
xsa VDD 0 CLK OUTP OUTN S R strongarm

* the held latch nodes, and their currents as voltages
vdp xsa.dp 0 {vdd}
vdn xsa.dn 0 {vdd}
hp IP 0 vdp 1
hn IN 0 vdn 1

.control
op
noise v(IP, IN) vid dec 20 1 100G
setplot noise1
write model_strongarm_noise.raw inoise_spectrum onoise_spectrum
.endc
.end

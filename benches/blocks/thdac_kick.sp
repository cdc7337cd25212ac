* thdac_kick: the hysteresis step at the loads, the DAC alone
* kick_mv is the excursion outside the band between the settled values before and after a toggle
.csparam vddc={vdd}
vdd vd 0 {vdd}
vddl vdl 0 {vdd}
ib 0 ibias 10u
xb vd 0 ibias vbn vbp vbpc bias
vq q 0 pwl(0 0 30n 0 30.1n {vdd} 80n {vdd} 80.1n 0)
vqb qb 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
xd vd 0 vbp vbpc 0 0 0 0 0 vd q qb outp outn thdac
rlp vdl outp 16k
rln vdl outn 16k
clp outp 0 90f
cln outn 0 90f
ipp outp 0 30u
ipn outn 0 30u
.save v(outp) v(outn) v(xd.ghp) v(xd.ghn) v(vbpc) v(vd)
.control
tran 5p 130n
let vdf = v(outp) - v(outn)
* settled values: before the rise, before the fall, at the end
meas tran v0 find vdf at=29.9n
meas tran v1 find vdf at=79.9n
meas tran v2 find vdf at=129.9n
meas tran vbpc0 find v(vbpc) at=29.9n
meas tran vbpc1 find v(vbpc) at=79.9n
* excursions outside the band at the rise (30 to 80 ns) and at the fall (80 to 130 ns)
meas tran hi1 max vdf from=30n to=79.9n
meas tran lo1 min vdf from=30n to=79.9n
meas tran hi2 max vdf from=80n to=129.9n
meas tran lo2 min vdf from=80n to=129.9n
let s1 = v1 - v0
let s2 = v1 - v2
let step_mv = 1000*(s1 + s2)/2
let kick_mv = 1000*max(max(hi1 - v1, v0 - lo1), max(hi2 - v1, v2 - lo2))
* steering-gate edges: GHP falls (turns on) and GHN rises (turns off) at 30 ns
let sw = vddc - vbpc0
let l10 = vbpc0 + 0.1*sw
let l90 = vbpc0 + 0.9*sw
meas tran tf trig v(xd.ghp) val=$&l90 fall=1 targ v(xd.ghp) val=$&l10 fall=1
meas tran tr trig v(xd.ghn) val=$&l10 rise=1 targ v(xd.ghn) val=$&l90 rise=1
let edge_ns = 1e9*max(tf, tr)
let edge_min_ns = 1e9*min(tf, tr)
let edge_fall_ns = 1e9*tf
let edge_rise_ns = 1e9*tr
meas tran vbmax max v(vbpc) from=30n to=129.9n
meas tran vbmin min v(vbpc) from=30n to=129.9n
let vbpc_bump_mv = 1000*max(vbmax - vbpc0, vbpc0 - vbmin)
echo "step_mv = $&step_mv"
echo "kick_mv = $&kick_mv"
echo "edge_ns = $&edge_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "vbpc_bump_mv = $&vbpc_bump_mv"
.endc
.end

preamp block bench: gain, pair gm/ID, load drop, tail, time constant, neutralisation
* needs --schematic: the figures read the pair's and the tail's gm and id
* the unit's drain is held at 0.45 V by a source and VBN servoed to 10 uA, an ideal cascode
* the neutralisation check compares a copy whose neutralisers are turned to their own side
.param vdd_b = {vdd}
.param idac_fs = {15*0.47u + 0.88u}
.csparam idacfs = {idac_fs}

vdd1 vdd1 0 {vdd_b}
vdd2 vdd2 0 {vdd_b}
vdda vdda 0 {vdd_b}

* sensor
vcmsrc cm 0 {vcm}
vdsrc vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp inp 2k
rsn sn inn 2k
rsp2 sp inp2 2k
rsn2 sn inn2 2k

* bias reference: unit with its drain held at 0.45 V (ideal cascode), gate servoed to 10 uA
xmu dref vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref dref 0 0.45
iref 0 vbn 10u
fservo 0 vbn vref 1
rservo vbn 0 1e9
cservo vbn 0 10p

* device under test and its un-neutralised copy
xdut vdd1 0 inp inn vbn outp outn preamp
xref vdd2 0 inp2 inn2 vbn outp2 outn2 preamp
xa1a outn2 inp2 outn2 0 sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=2.706 as=1.353 pd=19.24 ps=9.62
xa1b outn2 inp2 outn2 0 sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=2.706 as=1.353 pd=19.24 ps=9.62
xa2a outp2 inn2 outp2 0 sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=2.706 as=1.353 pd=19.24 ps=9.62
xa2b outp2 inn2 outp2 0 sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=2.706 as=1.353 pd=19.24 ps=9.62

* loads outside the cell (estimates): StrongARM input 10 fF, DAC drains 5 fF
csap outp 0 10f
csan outn 0 10f
csap2 outp2 0 10f
csan2 outn2 0 10f
cdap outp 0 5f
cdan outn 0 5f
cdap2 outp2 0 5f
cdan2 outn2 0 5f

* DAC as ideal sources into the loads (zero at code 0)
idacp vdda outp 0
idacn vdda outn 0

* differential current step into the outputs: +0.88 uA into OUTP, -0.88 uA into OUTN
ikp 0 outp pulse(0 0.88u 2n 100p 100p 1 2)
ikn outn 0 pulse(0 0.88u 2n 100p 100p 1 2)
ikp2 0 outp2 pulse(0 0.88u 2n 100p 100p 1 2)
ikn2 outn2 0 pulse(0 0.88u 2n 100p 100p 1 2)

.control
set noaskquit
* --- the pair's and the tail's operating point, code 0, vd = 0 ---
op
let gm_inp = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_inp = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1d.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_inn = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_inn = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid_inp = gm_inp / id_inp
let gmid_inn = gm_inn / id_inn
let gmid_pair = (gm_inp + gm_inn) / (id_inp + id_inn)
let tail_ua = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
let vload_p = v(vdd1) - v(outp)
let vload_n = v(vdd1) - v(outn)
let vcs = v(xdut.cs)
let tail_vds_vdsat = v(xdut.cs) - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vbn_v = v(vbn)
let idd_ua = -i(vdd1) * 1e6
print gmid_pair gmid_inp gmid_inn vload_p vload_n tail_ua idd_ua vcs tail_vds_vdsat vbn_v
* gate-to-output capacitance: INN pair half (to OUTP, intrinsic and overlap) against the
* INP neutraliser (to OUTP, both of its tied terminals), in fF
let cgd_pair_ff = ((-@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[cgdo]) + (-@m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[cgdo]) + (-@m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[cgdo]) + (-@m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[cgdo])) * 1e15
let c_neut_ff = ((-@m.xdut.xn1a.msky130_fd_pr__nfet_01v8_lvt[cgd] - @m.xdut.xn1a.msky130_fd_pr__nfet_01v8_lvt[cgs] + @m.xdut.xn1a.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xn1a.msky130_fd_pr__nfet_01v8_lvt[cgso]) + (-@m.xdut.xn1b.msky130_fd_pr__nfet_01v8_lvt[cgd] - @m.xdut.xn1b.msky130_fd_pr__nfet_01v8_lvt[cgs] + @m.xdut.xn1b.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xn1b.msky130_fd_pr__nfet_01v8_lvt[cgso])) * 1e15
print cgd_pair_ff c_neut_ff

* --- differential gain at code 0: slope over vd = +-1 mV ---
dc vdsrc -1m 1m 0.5m
let vod = v(outp) - v(outn)
meas dc vo_hi find vod at=1m
meas dc vo_lo find vod at=-1m
let gain = (vo_hi - vo_lo) / 2m
print gain

* --- output time constant and neutralisation: differential current step at 2 ns ---
tran 5p 14n
let vod = v(outp) - v(outn)
let vin_neut = v(inp) - v(inn)
let vin_bare = v(inp2) - v(inn2)
meas tran vo_fin find vod at=13.9n
let v63 = 0.632 * vo_fin
meas tran t63 when vod=v63 cross=1
let tau_ns = (t63 - 2.05n) * 1e9
meas tran kn_max max vin_neut from=1.9n to=14n
meas tran kn_min min vin_neut from=1.9n to=14n
meas tran kb_max max vin_bare from=1.9n to=14n
meas tran kb_min min vin_bare from=1.9n to=14n
let kick_neut_uv = abs(kn_max) * 1e6
if abs(kn_min) > abs(kn_max)
  let kick_neut_uv = abs(kn_min) * 1e6
end
let kick_bare_uv = abs(kb_max) * 1e6
if abs(kb_min) > abs(kb_max)
  let kick_bare_uv = abs(kb_min) * 1e6
end
let cancel_ratio = kick_neut_uv / kick_bare_uv
let vout_step_mv = vo_fin * 1e3
print tau_ns vout_step_mv kick_neut_uv kick_bare_uv cancel_ratio

* --- input pole: 2 kOhm against the pins' capacitance, from the -3 dB frequency of the
* differential pin voltage V(INP)-V(INN) over the source vd ---
ac dec 100 1e6 1e11
let hin = mag(v(inp) - v(inn))
meas ac f3db when hin=0.7071 fall=1
let tau_in_ns = 1e9 / (2 * 3.14159265 * f3db)
print tau_in_ns

* --- full-scale threshold plus hysteresis on one side, input at the trip point ---
* code +15: current into OUTN, so the trip point is positive
alter idacn dc = $&idacfs
dc vdsrc -40m 40m 0.1m
let vod = v(outp) - v(outn)
meas dc trip_p15 when vod=0 cross=1
let trip_p15_mv = trip_p15 * 1e3
print trip_p15_mv
let lo = trip_p15 - 1m
let hi = trip_p15 + 1m
let los = trip_p15 - 1.5m
let his = trip_p15 + 1.5m
set tr = "$&trip_p15"
set lo = "$&lo"
set hi = "$&hi"
set los = "$&los"
set his = "$&his"
alter vdsrc dc = $tr
op
let vload_p_p15 = v(vdd1) - v(outp)
let vload_n_p15 = v(vdd1) - v(outn)
let gmid_inp_p15 = (@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]) / (@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1d.msky130_fd_pr__nfet_01v8_lvt[id])
let gmid_inn_p15 = (@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[gm]) / (@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[id])
print vload_p_p15 vload_n_p15 gmid_inp_p15 gmid_inn_p15
dc vdsrc $los $his 0.5m
let vod = v(outp) - v(outn)
meas dc vp_hi find vod at=$hi
meas dc vp_lo find vod at=$lo
let gain_p15 = (vp_hi - vp_lo) / 2m
print gain_p15

* code -15: current into OUTP, so the trip point is negative
alter idacn dc = 0
alter idacp dc = $&idacfs
alter vdsrc dc = 0
dc vdsrc -40m 40m 0.1m
let vod = v(outp) - v(outn)
meas dc trip_m15 when vod=0 cross=1
let trip_m15_mv = trip_m15 * 1e3
print trip_m15_mv
let lo = trip_m15 - 1m
let hi = trip_m15 + 1m
let los = trip_m15 - 1.5m
let his = trip_m15 + 1.5m
set tr = "$&trip_m15"
set lo = "$&lo"
set hi = "$&hi"
set los = "$&los"
set his = "$&his"
alter vdsrc dc = $tr
op
let vload_p_m15 = v(vdd1) - v(outp)
let vload_n_m15 = v(vdd1) - v(outn)
let gmid_inp_m15 = (@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]) / (@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1d.msky130_fd_pr__nfet_01v8_lvt[id])
let gmid_inn_m15 = (@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[gm]) / (@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[id])
print vload_p_m15 vload_n_m15 gmid_inp_m15 gmid_inn_m15
dc vdsrc $los $his 0.5m
let vod = v(outp) - v(outn)
meas dc vm_hi find vod at=$hi
meas dc vm_lo find vod at=$lo
let gain_m15 = (vm_hi - vm_lo) / 2m
print gain_m15
.endc
.end

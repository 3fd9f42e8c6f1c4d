robfilt integ: one integrator with its cmfb, held at balance by a bench dc servo

.param vdd=1.8 code=13

* supply, bias at the typical trim code
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vte te 0 0
xbias vdd vss iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm icm2 icm3 ipf bias_dac
rpf ipf vss 100k
vicm2 icm2 vss 1
vicm3 icm3 vss 1

* device under test with int3's capacitor and lead
xdut vdd vss inp inn o1p o1n o2p o2n o3p o3n vbp vbpc vbnc vbx icm cmg integrator
xcp inp mp sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcn inn mn sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xlp mp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.5
xln mn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.5
cwp inp vss 20f
cwn inn vss 20f

* the two copies that land on each node in the filter, as dc replicas
xland1 vdd vss inp inn dump1 vbn vbnc replica
xland2 vdd vss inp inn dump2 vbn vbnc replica

* next-stage nodes held at the diode level; outputs measured as currents
eo vnext vss vbn vss 1
vo1p vnext o1p 0
vo1n vnext o1n 0
vo2p vnext o2p 0
vo2n vnext o2n 0
vo3p vnext o3p 0
vo3n vnext o3n 0

* dc servo, far below the integrator's pole
ediff sdiff vss inp inn 1
rservo sdiff sfilt 1meg
cservo sfilt vss 100
gservo inp inn sfilt vss 1m

* differential test current
iin inn inp dc 0 ac 1

* cmfb loop opened at the trim gates; the error node keeps their load through a replica
lbreak icm cmg 1g
cinject cmg vinject 1
vinject vinject vss dc 0 ac 0
es sload vss xdut.sp vss 1
xgp sload icm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xgn sload icm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

.control
set num_threads=1
op
print v(inp) v(inn) v(icm) v(xdut.sp)

* differential gain, excess phase, node capacitance
ac dec 40 100 1g
let gain = (i(vo1p) - i(vo1n)) / 2
let admittance = 2 / (v(inp) - v(inn))
let transconductance = mag(gain * admittance)
let susceptance = imag(admittance)
meas ac gain_lf find vr(gain) at=1k
meas ac gain_db find vdb(gain) at=1k
meas ac phase_80 find vp(gain) at=80meg
meas ac unity_hz when vdb(gain)=0
meas ac gm_80 find transconductance at=80meg
meas ac b_80 find susceptance at=80meg
let dc_gain_db = gain_db
let node_g_pct = 100 / gain_lf
let c_node = b_80 / (2 * pi * 80e6)
* drawn mim at its nominal 2 fF/um2, 0.15 um edge growth
let cmim_value = 2e-15 * (21.5 + 0.15)^2
let c_node_ff = c_node * 1e15
let c_parasitic_ff = (c_node - cmim_value) * 1e15
let par_share_pct = 100 * (c_node - cmim_value) / c_node
let ideal = -pi / 2 + atan(gm_80 / (gain_lf * 2 * pi * 80e6 * c_node))
let excess_phase_deg = (ideal - phase_80) * 180 / pi
print dc_gain_db node_g_pct excess_phase_deg c_node_ff c_parasitic_ff par_share_pct

* common-mode loop gain
alter iin ac=0
alter vinject ac=1
ac dec 40 1k 1g
let loop = -v(icm) / v(cmg)
meas ac cmfb_fc when vdb(loop)=0
meas ac cmfb_phase find vp(loop) when vdb(loop)=0
meas ac cmfb_dc find vdb(loop) at=1k
let cmfb_pm_deg = 180 + cmfb_phase * 180 / pi
print cmfb_pm_deg cmfb_dc
.endc
.end

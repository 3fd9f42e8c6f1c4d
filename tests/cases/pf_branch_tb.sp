robfilt pf_branch limiter: dc transfer against int3's state, bias at a code with te high
* the models, cells and corner come from benches.limiter, which also sets vdd and code below.
* by hand the deck needs set ngbehavior=hsa, because without it the kit picks a multi-finger
* device's bin by its total width and the bias cascodes stop on a bsim parameter check

.param vdd=1.8 code=13

* supply and bias, te high
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vte te 0 {vdd}
xbias vdd vss iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm1 icm2 icm3 ipf bias_dac
vicm1 icm1 vss 1
vicm2 icm2 vss 1
xipf ipf ipf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* int3's cmfb sense and 2:1 mirror against the icm3 sink
* the error node is held at vbp, near where the trim gates rest, and a servo sets the
* common mode that brings its current to zero, at rest and through the sweep
xsensp cms n3p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensn cms n3n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirrord cms cms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmirroro icm3 cms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ehold hold vss vbp vss 1
vhold icm3 hold 0
fservo vss servo vhold 1
rservo servo vss 1g
ecm ncm vss vss servo 1

* int3's nodes around that common mode
vstate state vss 0
ehalfp halfp vss state vss 0.5
ehalfn halfn vss state vss -0.5
enodep n3p halfp ncm vss 1
enoden n3n halfn ncm vss 1

* unit copies with their cascodes, drains held at the node level
xcopyp copyp n3p vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xcopyn copyn n3n vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xcascp outp vbnc copyp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascn outn vbnc copyn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
eland land vss ncm vss 1
vcopyp land outp 0
vcopyn land outn 0

* limiter, landing currents measured
vlandp n3p landp 0
vlandn n3n landn 0
xdut vdd vss landp landn vbpc vbnc te pf_branch

.control
set num_threads=1
op
let rest = (i(vcopyp) + i(vcopyn)) / 2
let rest_ua = rest * 1e6
let cm_v = v(ncm)
let landing_ib = (i(vlandp) + i(vlandn)) / 2 / rest
let diode_ua = @m.xdut.xdp.msky130_fd_pr__nfet_01v8[id] * 1e6
let cut_a = 0.02 * diode_ua / 1e6
print rest_ua cm_v landing_ib diode_ua
set restv = $&rest
set cut = $&cut_a

* state over about twice the clip distance either way
save vcopyp#branch vcopyn#branch vlandp#branch vlandn#branch
save @m.xdut.xdp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdn.msky130_fd_pr__nfet_01v8[id]
dc vstate -0.3 0.3 0.001
let x = (i(vcopyp) - i(vcopyn)) / 2 / $restv
let y = (i(vlandp) - i(vlandn)) / 2 / $restv
let diodep = @m.xdut.xdp.msky130_fd_pr__nfet_01v8[id]
let dioden = @m.xdut.xdn.msky130_fd_pr__nfet_01v8[id]

* slope at the centre, knees where a diode falls to 2% of its rest, the current there
meas dc x_lo find x at=-0.002
meas dc x_hi find x at=0.002
meas dc y_lo find y at=-0.002
meas dc y_hi find y at=0.002
meas dc knee_pos find x when diodep=$cut fall=1
meas dc knee_neg find x when dioden=$cut rise=1
meas dc clip_pos find y when diodep=$cut fall=1
meas dc clip_neg find y when dioden=$cut rise=1
meas dc peak_pos min y from=0 to=0.3
meas dc peak_neg max y from=-0.3 to=0
meas dc balance_neg find x when y=0 rise=1
meas dc balance_pos find x when y=0 rise=2
let g0 = -(y_hi - y_lo) / (x_hi - x_lo)
print g0 knee_pos knee_neg clip_pos clip_neg peak_pos peak_neg balance_pos balance_neg
wrdata pf_branch_tb.txt x y
.endc
.end

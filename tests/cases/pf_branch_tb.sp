pf_branch limiter transfer against the int3 state, with the bias at a code
* run with the corner header copied to hdr.spice in the working directory

.include hdr.spice
.include ../../cells/bias_dac.spice
.include ../../cells/pf_branch.spice
.param code=13 tev=1

vdd vdd 0 {vdd}
iref vdd iref 10u
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vte te 0 {tev*vdd}
xbias vdd 0 iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm icm2 icm3 ipf bias_dac
xipf ipf ipf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicm2 icm2 0 1
vicm3 icm3 0 1

* common mode where two quarter sense copies carry icm, as int3's cmfb holds it
xsp cms ncm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
xsn cms ncm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
esense sensed 0 vdd 0 0.62
vsense sensed cms 0
eicm icmd 0 vdd 0 0.62
vicm icmd icm 0
bservo 0 servo i = i(vicm) - i(vsense)
cservo servo 0 1n
rservo servo 0 1g
ecm ncm 0 servo 0 1

* int3 nodes around that common mode, and unit copies that read the state
vstate state 0 0
bp n3p 0 v = v(ncm) + v(state)/2
bn n3n 0 v = v(ncm) - v(state)/2
xup cup n3p 0 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xun cun n3n 0 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xucp up vbnc cup 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xucn un vbnc cun 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vup up 0 0.75
vun un 0 0.75

* limiter, landing currents measured
vlp n3p lp 0
vln n3n ln 0
xdut vdd 0 lp ln vbpc vbnc te pf_branch

.control
set num_threads=1
op
let rest = -i(vup)
let ib = @m.xbias.xpm.msky130_fd_pr__pfet_01v8_lvt[id]
let copy_over_ib = rest/abs(ib)
set restv = $&rest
echo "copy_over_ib = $&copy_over_ib"

* state over about four clip distances either way
save all @m.xdut.xdp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdn.msky130_fd_pr__nfet_01v8[id]
dc vstate -0.15 0.15 0.0005
let x = -(i(vup) - i(vun))/2/$restv
let y = (i(vlp) - i(vln))/2/$restv
let dp = @m.xdut.xdp.msky130_fd_pr__nfet_01v8[id]
let dn = @m.xdut.xdn.msky130_fd_pr__nfet_01v8[id]
let dp_rest = dp[300]
let cut = 0.02*dp_rest
meas dc knee_pos find x when dp=$&cut fall=1
meas dc knee_neg find x when dn=$&cut rise=1
meas dc y_lo find y at=-0.002
meas dc y_hi find y at=0.002
meas dc x_lo find x at=-0.002
meas dc x_hi find x at=0.002
let g0 = -(y_hi - y_lo)/(x_hi - x_lo)
echo "knee_pos = $&knee_pos"
echo "knee_neg = $&knee_neg"
echo "g0 = $&g0"
wrdata pf_branch_tb.txt x y
.endc
.end

bias_dac testbench: code sweep, loads, test current, supply ramp
.include hdr.spice
.include ../../cells/bias_dac.spice

.param b0=1 b1=0 b2=1 b3=1 b4=0 ten=0 tramp=100n

* supplies, the block on its own source
vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vblk blk sup 0
vaux aux sup 0
iref aux iref 10u

* codes and te through 1 kohm
ec0 c0 0 sup 0 {b0}
ec1 c1 0 sup 0 {b1}
ec2 c2 0 sup 0 {b2}
ec3 c3 0 sup 0 {b3}
ec4 c4 0 sup 0 {b4}
ete t 0 sup 0 {ten}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rte t te 1k

xdac blk 0 iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn icm1 icm2 icm3 ipf bias_dac

* integrator pmos source, the cmfb device gated by a copy of vbp
ecm gcm 0 vbp 0 1
xs1 s vbp aux aux sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs2 s vbp aux aux sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs3 s vbp aux aux sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs4 s gcm aux aux sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsc sn vbpc s aux sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75 nf=8 ad=13.92 as=16.24 pd=102 ps=121
vsn sn 0 0.75

* integrator nmos cascode and copy device
xn1 mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc nn vbnc mid 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vnn nn 0 0.75

* cmfb error nodes and test current load
vm1 icm1 0 1.0
vm2 icm2 0 1.0
vm3 icm3 0 1.0
vpf ipf pf 0
xpf pf pf 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
let ib = vector(32)
let gm = vector(32)
let code = 0
while code < 32
  let rest = code
  let bit0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit3 = rest - 2*floor(rest/2)
  let bit4 = floor(rest/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  op
  let ib[code] = @m.xdac.xpm.msky130_fd_pr__pfet_01v8_lvt[id]
  let gm[code] = 2*@m.xdac.xnd1.msky130_fd_pr__nfet_01v8_lvt[gm]
  if code = 0 | code = 13 | code = 31
    let v_s = v(s)
    let v_mid = v(mid)
    let vsd_main = v(aux) - v(s)
    echo "v_s_code$&code = $&v_s"
    echo "v_mid_code$&code = $&v_mid"
    echo "vsd_main_code$&code = $&vsd_main"
  end
  if code = 13
    let ip_ratio = i(vsn)/(4*ib[code])
    let in_ratio = -i(vnn)/ib[code]
    let icm_ua = -1e6*(i(vm1)+i(vm2)+i(vm3))/3
    let icm_ratio = 2*icm_ua/(1e6*ib[code])
    let ipf_lo_ua = 1e6*i(vpf)
    let supply_ua = -1e6*i(vblk)
    let v_bp = v(vbp)
    let v_bpc = v(vbpc)
    let v_bnc = v(vbnc)
    let v_bn = v(vbn)
    print v_bp v_bpc v_bnc v_bn
    print ip_ratio in_ratio icm_ua icm_ratio ipf_lo_ua supply_ua
  end
  let code = code + 1
end
let ib_ua = 1e6*ib
let step = 100*(ib[1,31]/ib[0,30] - 1)
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let alpha = ln(gm[31]/gm[0])/ln(ib[31]/ib[0])
let gmstep = 100*(gm[1,31]/gm[0,30] - 1)
print ib_ua[0] ib_ua[13] ib_ua[31]
print step_max_pct step_min_pct vecmax(gmstep) alpha
let gm0_ratio = gm[0]/gm[13]
let gm31_ratio = gm[31]/gm[13]
print gm0_ratio gm31_ratio

* base units that would meet the tuning range at this alpha
let n0 = 14
while n0 < 19
  let low = (n0/(n0+13))^alpha
  let high = ((n0+31)/(n0+13))^alpha
  let top_step_pct = 100*((1+1/n0)^alpha - 1)
  echo "gm_low_n0_$&n0 = $&low"
  echo "gm_high_n0_$&n0 = $&high"
  echo "gm_step_n0_$&n0 = $&top_step_pct"
  let n0 = n0 + 1
end

alterparam b0 = 1
alterparam b1 = 0
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 0
alterparam ten = 1
reset
op
let ipf_hi_ua = 1e6*i(vpf)
let ipf_ratio = ipf_hi_ua/(1e6*@m.xdac.xpm.msky130_fd_pr__pfet_01v8_lvt[id]/16)
let supply_te_ua = -1e6*i(vblk)
print ipf_hi_ua ipf_ratio supply_te_ua

* cmfb sink across its output range
let icm_nom = -i(vm1)
set icm_nom = $&icm_nom
alter vm1 dc = 0.6
op
let icm_at_0v6_pct = 100*(-i(vm1)/$icm_nom - 1)
print icm_at_0v6_pct
let v_top = v(aux) - 0.2
alter vm1 dc = $&v_top
op
let icm_at_top_pct = 100*(-i(vm1)/$icm_nom - 1)
print icm_at_top_pct
alter vm1 dc = 1.0

alterparam ten = 0
reset
save all @m.xdac.xpm.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 1u
let ramp_ib_ua = 1e6*@m.xdac.xpm.msky130_fd_pr__pfet_01v8_lvt[id][length(time)-1]
let ramp_peak_ua = -1e6*vecmin(i(vblk))
meas tran ramp_ib_200n find @m.xdac.xpm.msky130_fd_pr__pfet_01v8_lvt[id] at=200n
let ramp_ib_200n_ua = 1e6*ramp_ib_200n
print ramp_ib_ua ramp_ib_200n_ua ramp_peak_ua
.endc
.end

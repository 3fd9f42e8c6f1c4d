robfilt integ_block: the drawn integrator alone, bench-made bias, held at balance by a bench dc servo

* branch current near the middle of the trim range
.param ib=90u

vdd vdd 0 {vdd}
vss vss 0 0

* pmos source replica at ib, a plain diode as in bias_dac, so every 106 um of source carries ib
* a transistor sink, not the bench source itself, so the op cannot leave vbp hundreds of volts low
xsp1 vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xsp2 vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xpm vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=106 l=1 ad=30.74 as=30.74 pd=212.58 ps=212.58

* pmos cascode bias from a weak diode at ib/4 plus a fixed 10 ua
ibpc vbpc vss {ib/4+10u}
xbd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* nmos cascode bias at ib/4 from one long regular-vt diode
ibnc vdd vbnc {ib/4}
xkd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* integrating node replica at ib for the landing copies and the cm sink
ibn vdd vbn {ib}
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9

* cross cascode gate as in bias_dac: the node replica dropped by an lvt follower,
* lifted back by a regular-vt diode fed from a long pmos copy
xxm vbx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=106 l=4 ad=30.74 as=30.74 pd=212.58 ps=212.58
xxc vbx vbx xs vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xxf vdd vbn xs vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xxs xs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.044 as=1.044 pd=7.896 ps=7.896
ixq xs vss 20u

* common-mode reference sink at ib/8, cmfb loop closed as in the filter
xm1m m1x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.496 ps=5.496
xm1c icm vbnc m1x vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18

* device under test with int3's capacitor and lead resistor
xdut vdd vss inp inn o1p o1n o2p o2n o3p o3n vbp vbpc vbnc vbx icm icm integrator
xrp inp mp sky130_fd_pr__res_generic_po w=2 l=4.1
xrn inn mn sky130_fd_pr__res_generic_po w=2 l=4.1
xcp mp vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcn mn vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
cwp inp vss 20f
cwn inn vss 20f

* the two copies that land on each node in the filter
xl1p l1p vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xl1n l1n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xl2p l2p vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xl2n l2n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xc1p inp vbnc l1p vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xc1n inn vbnc l1n vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xc2p inp vbnc l2p vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xc2n inn vbnc l2n vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9

* outputs held at the diode level and read as currents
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

.control
set num_threads=1
op
print v(inp) v(inn) v(icm) v(vbp) v(vbpc) v(vbnc) v(vbx)
ac dec 20 100 10meg
let gain = (i(vo1p) - i(vo1n)) / 2
meas ac gain_lf find vr(gain) at=1k
meas ac gain_db find vdb(gain) at=1k
let dc_gain_db = gain_db
let node_g_pct = 100 / gain_lf
print dc_gain_db node_g_pct
.endc
.end

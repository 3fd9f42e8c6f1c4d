.subckt bias_dac vdd vss iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm1 icm2 icm3 ipf
* fixed share of the g_m step, in units
.param n0=27
* each half of r, 3.6 kohm
.param rl=10.3

* input inverters
xi0p code0n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n code0n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0p code0p code0n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n code0p code0n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p code1n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n code1n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p code1p code1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n code1p code1n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p code2n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n code2n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p code2p code2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n code2p code2n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p code3n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n code3n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3p code3p code3n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n code3p code3n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p code4n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n code4n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4p code4p code4n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n code4p code4n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xitp ten te vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xitn ten te vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbtp tep ten vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtn tep ten vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference, ten fingers at 1 ua each
* the cascode shares the gate, so the lower device sits in triode and every cell copies its drain voltage
xrm rx iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xrc iref iref rx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8

* g_m loop
* the dac sinks (n0 + code) ua beside the lower copy against the upper copy's mirrored current, and
* vbp settles where the pair's difference matches it, so the copies' g_m is (n0 + code) / (10 r)
* whatever their mobility
xfm fx iref vss vss sky130_fd_pr__nfet_01v8 w={n0} l=2 nf={n0} ad={0.29*n0} as={0.29*n0} pd={2.58*n0} ps={2.58*n0}
xfc vbp iref fx vss sky130_fd_pr__nfet_01v8 w={n0} l=0.5 nf={n0} ad={0.29*n0} as={0.29*n0} pd={2.58*n0} ps={2.58*n0}

* share rising with temperature
* i_b/16 from the node replica's density joins the dac. at a held g_m, i_b rises about 0.5%/k, so
* this share lifts g_m against r's own +0.05%/k. it needs no cascode, since vbp moves little
xtcm vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=3.096 ps=3.096

* weighted cells, one finger per unit, steered to vdd when off
xc0m c0x iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0c c0d iref c0x vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0s vbp code0p c0d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0d vdd code0n c0d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1m c1x iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc1c c1d iref c1x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc1s vbp code1p c1d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1d vdd code1n c1d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2m c2x iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xc2c c2d iref c2x vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xc2s vbp code2p c2d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2d vdd code2n c2d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3m c3x iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xc3c c3d iref c3x vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xc3s vbp code3p c3d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3d vdd code3n c3d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4m c4x iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xc4c c4d iref c4x vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xc4s vbp code4p c4d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4d vdd code4n c4d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iref through r, centred on the node replica so the pair straddles the copies' own v_gs
xgn gnx iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xgnc glo iref gnx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xgpm gpx iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xgpc gpd iref gpx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xgpd gpd gpd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
xgps ghi gpd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
xrh ghi vbn vss sky130_fd_pr__res_high_po w=1 l={rl}
xrl vbn glo vss sky130_fd_pr__res_high_po w=1 l={rl}

* replica pair, the copy device under the copy cascode
* the upper cascode is wider because it carries the larger current
xqh qhx ghi vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xqhc qh vbnc qhx vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.2 ad=4.176 as=4.176 pd=29.5 ps=29.5
xql qlx glo vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xqlc vbp vbnc qlx vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9

* the upper copy's current turned onto vbp
* vbp is the loop's one high-impedance node. the filter's gates and xcv on it set the dominant pole
* under the vbn pole, which carries the leads' gates
xcv vdd vbp sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* self-cascoded pmos mirror: the lower device shares its cascode's gate and works in triode, so the
* diode needs no more than one v_sg and both sides see the same drain voltage
xpd qs qh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=43.5 pd=203 ps=304.5
xpdc qh qh qs vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=0.75 nf=4 ad=31.32 as=46.98 pd=219 ps=328.5
xpo os qh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=43.5 pd=203 ps=304.5
xpoc vbp qh os vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=0.75 nf=4 ad=31.32 as=46.98 pd=219 ps=328.5

* current bound near 160 ua
* above it the excess of ib/8 over 20 ua, mirrored nine times onto qh, pulls the loop back. where
* the copies cannot reach the asked g_m (hot, slow, low r, top codes) the loop would otherwise run on
* into a triode state at many times the current. the bound is where code 31 still leaves every
* device 50 mv at 85 c and 1.62 v, in both modes
xlm lmx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.25 l=1 ad=3.84 as=3.84 pd=27.08 ps=27.08
xlmc lim vbpc lmx vdd sky130_fd_pr__pfet_01v8_lvt w=14.5 l=0.75 ad=4.2 as=4.2 pd=29.58 ps=29.58
xln lx iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=5.80 as=5.80 pd=51.60 ps=51.60
xlc lim iref lx vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=5.80 as=5.80 pd=51.60 ps=51.60
xle lim lim vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo qh lim vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=9 ad=2.61 as=2.61 pd=23.22 ps=23.22

* cascode bias for the pmos sources
* the uncascoded copy feeds the diode sink, so no loop can rest at zero current
xam ag vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.5 l=1 ad=7.685 as=7.685 pd=53.58 ps=53.58
xad ag ag vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xas vbpc ag vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak diode with a fixed 10 ua on top of i_b/4
* the fixed share keeps the sources well beyond vdsat at the low codes, where the diode alone gives too little
xbd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm bx iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xbc vbpc iref bx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8

* integrating node replica at 2 ib
* twice the node, so vbn, which carries the leads' gates, sits at a pole twice as high.
* a wide cascode, which stays saturated at the bound at 85 c and 1.62 v
xnm ns vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=212 l=1 nf=2 ad=30.74 as=61.48 pd=213.2 ps=426.3
xnc vbn vbpc ns vdd sky130_fd_pr__pfet_01v8_lvt w=348 l=0.75 nf=6 ad=50.46 as=58.86 pd=352.5 ps=421.8
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xnd4 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.9 ps=19.9

* nmos cascode bias at ib/4
* one long regular-vt diode. its overdrive rises with current and heat as the copies' v_dsat does,
* and its threshold over the lvt cascodes' gives the rest, so the copies keep 70 to 140 mv of margin
* from the cold low codes to the hot bound
xkm vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.5 l=1 ad=7.685 as=7.685 pd=53.58 ps=53.58
xkd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* cross cascode gate, so the cross drains follow the integrating node
* the follower drops the node replica by one weak vgs, the cascode replica lifts it back.
* the replica is regular vt: its threshold step over the lvt cross cascode drifts less with
* temperature than the follower, which keeps the cancellation residual positive from -40 to 85 c
xxm vbx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=106 l=4 ad=30.74 as=30.74 pd=212.58 ps=212.58
xxc vbx vbx xs vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xxf vdd vbn xs vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
* follower current: 20 ua from iref, plus what the i_b/4 of xxm leaves over the 3/16 i_b sink
xxs xs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.044 as=1.044 pd=7.896 ps=7.896
xqm qx iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xqc xs iref qx vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6

* common-mode sinks at ib/8
* narrow cascodes: their source sits one large vgs below vbnc, so they keep their margin when
* int3's trim node drops in test mode at -40 c
xm1m m1x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.496 ps=5.496
xm1c icm1 vbnc m1x vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.496 ps=5.496
xm2m m2x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.496 ps=5.496
xm2c icm2 vbnc m2x vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.496 ps=5.496
xm3m m3x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.496 ps=5.496
xm3c icm3 vbnc m3x vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.496 ps=5.496

* test current at ib/16, the whole path gated by te
* a narrow pmos copy falls in another model bin, so a full-size copy of ib is split over sixteen equal fingers.
* the foot switches scale with the fingers to keep their drops equal
xtm ts vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=106 l=1 ad=30.74 as=30.74 pd=212.58 ps=212.58
xtc td vbpc ts vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.75 nf=2 ad=16.82 as=19.62 pd=117.5 ps=140.6
xtdc td vbnc tx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xtdm tx td tz vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=16 ad=6.96 as=6.96 pd=57.28 ps=57.28
xtds tz tep vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xtom ty td tw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtos tw tep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtoc tg vbnc ty vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpd tg tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpo ipf tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpu tg tep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 vbp vss 20f
cw2 vbpc vss 10f
cw3 vbn vss 10f
cw4 vbnc vss 10f
cw5 vbx vss 10f
.ends bias_dac

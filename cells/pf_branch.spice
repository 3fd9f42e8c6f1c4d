* start-up and amplitude limit for the int3 test-mode oscillator
.subckt pf_branch vdd vss inp inn vbpc vbnc en

* en inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half copies of each int3 node, on in both modes so the nodes keep their load
* one pair sets the reference, the other carries the state
* cascodes at 2/3 of the integrator's copy-cascode density, so the copies keep 50 mV at 85 c
xrefp rcp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1 ad=1.572 as=1.572 pd=11.5 ps=11.5
xrefn rcn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1 ad=1.572 as=1.572 pd=11.5 ps=11.5
xrefcp gr vbnc rcp vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.2 ad=2.088 as=2.088 pd=15.1 ps=15.1
xrefcn gr vbnc rcn vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.2 ad=2.088 as=2.088 pd=15.1 ps=15.1
xsigp scp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1 ad=1.572 as=1.572 pd=11.5 ps=11.5
xsign scn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1 ad=1.572 as=1.572 pd=11.5 ps=11.5
xsigcp xp vbnc scp vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.2 ad=2.088 as=2.088 pd=15.1 ps=15.1
xsigcn xn vbnc scn vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.2 ad=2.088 as=2.088 pd=15.1 ps=15.1

* reference mirror: 2.8 um fingers, three times the integrator sources' density, under cascodes
* at a quarter of it (8.5 um fingers), so the reference diode's v_sg covers its cascode's v_dsat
* with 50 mV each at ff, 1.62 v, 85 c; the finger counts set the ratios
* the signal cancels in the reference; each side gets 7/6 of its half copy's rest current,
* which puts the clip at a sixth of the copies' own current, and the tail gets 5/6
xmr pr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.6 l=1 nf=12 ad=4.872 as=5.684 pd=37.08 ps=43.26
xmrc gr vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=408 l=0.75 nf=48 ad=59.16 as=61.62 pd=421.9 ps=439.5
xmp pp gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.6 l=1 nf=7 ad=3.248 as=3.248 pd=24.72 ps=24.72
xmpc xp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=238 l=0.75 nf=28 ad=34.51 as=36.97 pd=246.1 ps=263.7
xmn pn gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.6 l=1 nf=7 ad=3.248 as=3.248 pd=24.72 ps=24.72
xmnc xn vbpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=238 l=0.75 nf=28 ad=34.51 as=36.97 pd=246.1 ps=263.7
xmt pt gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=5 ad=2.436 as=2.436 pd=18.54 ps=18.54
xmtc td vbpc pt vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=0.75 nf=20 ad=24.65 as=27.11 pd=175.8 ps=193.4

* the excess over the state copy, in a diode that cuts off at the clip
* regular vt, so the lvt pair above it leaves its tail some headroom
xdp xp xp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn xn xn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pair splitting a fixed tail by the ratio of the two excesses, same side: negative conductance
* a side takes the whole tail once the other diode cuts off, so both clips are at zero current
xpairp inp xp cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpairn inn xn cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail near weak inversion for the low source of the pair; the pair is wide for the same reason
xtd td td vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xtail cs tg vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xtailon td en tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtailoff tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* crossed mirrors of the excesses: damping from the same diodes, so its lag matches the pair's
* past the clip the damping keeps rising while the pair is flat, which pins the amplitude
* their width sets where it overtakes the pair: 3.35 um gives 0.17 to 0.28 i_b over the crossings
xcrossp inn xp sx vss sky130_fd_pr__nfet_01v8 w=3.35 l=0.5 ad=0.972 as=0.972 pd=7.28 ps=7.28
xcrossn inp xn sx vss sky130_fd_pr__nfet_01v8 w=3.35 l=0.5 ad=0.972 as=0.972 pd=7.28 ps=7.28
xcrosson sx en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cwgr gr vss 5f
cwxp xp vss 3f
cwxn xn vss 3f
cwcs cs vss 3f
cwsx sx vss 3f
.ends pf_branch

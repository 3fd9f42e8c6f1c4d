* start-up and amplitude limit for the int3 test-mode oscillator
.subckt pf_branch vdd vss inp inn vbpc vbnc en

* en inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half copies of each int3 node, on in both modes so the nodes keep their load
* one pair sets the reference, the other carries the state
xrefp rcp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xrefn rcn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xrefcp gr vbnc rcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefcn gr vbnc rcn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsigp scp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xsign scn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xsigcp xp vbnc scp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsigcn xn vbnc scn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference mirror, 8.5 um fingers at the density of the integrator's sources, so vbpc suits it
* the signal cancels in the reference; each side gets 7/6 of its half copy's rest current,
* which puts the clip at a sixth of the copies' own current, and the tail gets 5/6
xmr pr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=102.0 l=1 nf=12 ad=14.79 as=17.25 pd=105.5 ps=122.5
xmrc gr vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=102.0 l=0.75 nf=12 ad=14.79 as=17.25 pd=105.5 ps=122.5
xmp pp gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=59.5 l=1 nf=7 ad=9.86 as=9.86 pd=71.5 ps=71.5
xmpc xp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=59.5 l=0.75 nf=7 ad=9.86 as=9.86 pd=71.5 ps=71.5
xmn pn gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=59.5 l=1 nf=7 ad=9.86 as=9.86 pd=71.5 ps=71.5
xmnc xn vbpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=59.5 l=0.75 nf=7 ad=9.86 as=9.86 pd=71.5 ps=71.5
xmt pt gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42.5 l=1 nf=5 ad=7.39 as=7.39 pd=54.5 ps=54.5
xmtc td vbpc pt vdd sky130_fd_pr__pfet_01v8_lvt w=42.5 l=0.75 nf=5 ad=7.39 as=7.39 pd=54.5 ps=54.5

* the excess over the state copy, in a diode that cuts off at the clip
* regular vt, so the lvt pair above it leaves its tail some headroom
xdp xp xp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn xn xn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pair splitting a fixed tail by the ratio of the two excesses, same side: negative conductance
* a side takes the whole tail once the other diode cuts off, so both clips are at zero current
xpairp inp xp cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn inn xn cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail near weak inversion for the low source of the pair
xtd td td vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtail cs tg vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtailon td en tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtailoff tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* crossed mirrors of the excesses: damping from the same diodes, so its lag matches the pair's
* past the clip the damping keeps rising while the pair is flat, which pins the amplitude
xcrossp inn xp sx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcrossn inp xn sx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcrosson sx en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cwgr gr vss 5f
cwxp xp vss 3f
cwxn xn vss 3f
cwcs cs vss 3f
cwsx sx vss 3f
.ends pf_branch

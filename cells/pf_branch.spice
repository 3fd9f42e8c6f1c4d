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
* two 0.75/0.5 units, the same unit as the damping mirrors below: in weak inversion (-40 c, low
* codes) the pair's gain over the diode is only the ratio of their slope factors, about 1.3, so
* the damping must hold its ratio there too; a 1.5 um diode under 3.35 um mirrors read 2.5 at
* -40 c against 2.1 at 85 c, and the pair no longer beat the damping at ss, -40 c, codes 0 and 1
xdp xp xp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=2
xdn xn xn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=2

* pair splitting a fixed tail by the ratio of the two excesses, same side: negative conductance
* a side takes the whole tail once the other diode cuts off, so both clips are at zero current
xpairp inp xp cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpairn inn xn cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail near weak inversion for the low source of the pair; the pair is wide for the same reason
* nine fingers of the diode's ten: with the tail's low drain the tail reads 0.77 to 0.84 of the
* diode, which sets the tail at 0.96 to 1.12 times the two damping mirrors' rest current, so the
* balance sits near the clip; the gates stay at l=1, as longer ones take the tail too long to
* turn on at the lowest currents
xtd td td vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xtail cs tg vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=1 nf=9 ad=26.1 as=26.1 pd=182.6 ps=182.6
xtailon td en tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtailoff tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* crossed mirrors of the excesses: damping from the same diodes, so its lag matches the pair's
* past the clip the damping keeps rising while the pair is flat, which pins the amplitude
* four units against the diode's two: a ratio of 1.93 to 1.96 from -40 c at code 0 to 85 c at
* code 31, where it sets the balance near the clip
xcrossp inn xp sx vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=4
xcrossn inp xn sx vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=4
* wide, so its drop does not degenerate the damping mirrors at the hot top code
xcrosson sx en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* wire loads
cwgr gr vss 5f
cwxp xp vss 3f
cwxn xn vss 3f
cwcs cs vss 3f
cwsx sx vss 3f
.ends pf_branch

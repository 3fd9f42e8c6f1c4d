* dc replicas of one steered copy pair, and the dump they share

.subckt replica vdd vss outp outn dump vbn vbnc

* unit copies at the diode's own gate voltage
xmp cp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xmn cn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3
xmcp outp vbnc cp vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9
xmcn outn vbnc cn vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9

* dump takes 2 i_b; wide, so it sits near the integrating nodes and the steered cascodes keep
* their vds in test mode at -40 c
xmd1 dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmd2 dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmd3 dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmd4 dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire loads
cwd dump vss 10f
cwp outp vss 5f
cwn outn vss 5f
.ends

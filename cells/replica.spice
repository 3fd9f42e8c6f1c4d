* dc replicas of one steered copy pair, and the dump they share

.subckt replica vdd vss outp outn dump vbn vbnc

* unit copies at the diode's own gate voltage
xmp cp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn cn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmcp outp vbnc cp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcn outn vbnc cn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

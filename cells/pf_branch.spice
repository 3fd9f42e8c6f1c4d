* start-up and amplitude limit for the int3 test-mode oscillator
.subckt pf_branch vdd vss inp inn ipf en

* en inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ipf mirror, gate line grounded while en is low
* regular vt keeps the ipf pin inside 0.6 to 1.0 V
xdiode ipf ipf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass ipf en bias vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_bias bias vss 5f

* cross-coupled pair, 3.4 x ipf tail
* weak inversion, so its conductance compresses within about 40 mV per side
xtailx tx bias vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.92 as=3.92 pd=27.58 ps=27.58
xcrossp inn inp tx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcrossn inp inn tx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_tx tx vss 5f

* same-side doublet, two pairs of 2 x ipf with 4:1 widths
* the built-in offsets stretch the linear range while the conductance keeps the
* same 1/T dependence as the cross pair, so the amplitude barely moves with temperature
xtaila ta bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailb tb bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsameap inp inp ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsamean inn inn ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsamebp inp inp tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsamebn inn inn tb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_ta ta vss 5f
cwire_tb tb vss 5f
.ends pf_branch

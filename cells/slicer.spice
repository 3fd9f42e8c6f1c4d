* int3 state to logic clock for the cutoff counter
.subckt slicer vdd vss inp inn en y

* en inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* copies of the int3 state, about a quarter of a unit copy
* kept on in both modes, so the int3 nodes see the same gate load
xcopyp cn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.696 ps=6.696
xcopyn cp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.696 ps=6.696

* copy loads, diodes with a weaker cross-coupled pair to raise the gain
xloadp cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadn cn cn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatchp cp cn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xlatchn cn cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
cwire_cp cp vss 10f
cwire_cn cn vss 10f

* comparator bias, about 20 uA, off while en is low
xbiassw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 50 kohm
xbiasr rtop bias vss sky130_fd_pr__res_high_po_0p35 l=45
xbiasd bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasoff bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* differential pair with mirror load
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpairp md cp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpairn cmp cn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirrd md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirro cmp md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the comparator output high while en is low, so the first inverter draws nothing
xhold cmp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first inverter, ac coupled and biased at its own trip point by a replica
* the comparator output sits anywhere from mid-supply to near vdd across corners,
* so a dc-coupled inverter would skew the duty cycle or miss edges
xcouple cmp trip sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrepsp repvdd enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepsn repvss en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepp tripref tripref repvdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepn tripref tripref repvss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 100 kohm, high-pass corner near 25 MHz with the coupling cap
xtripr tripref trip vss sky130_fd_pr__res_high_po_0p35 l=90
xtripoff trip enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p x1 trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n x1 trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_trip trip vss 5f

* second inverter gated by enb (nor), y low while en is low, sized for 0.2 pF
xinv2p1 ymid enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv2p2 y x1 ymid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv2n y x1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2off y enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_y y vss 10f
.ends slicer

* robfilt top level

.subckt robfilt vdd vss iinp iinn iref code0 code1 code2 code3 code4 te clk_ref outp outn
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done

xbias vdd vss iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm1 icm2 icm3 ipf
+ bias_dac

* leapfrog: int1 on v1, int2 on i2, int3 on v3
xint1 vdd vss iinp iinn o11p o11n iinp iinn vdd vdd vbp vbpc vbnc vbx icm1 icm1 integrator
xint2 vdd vss n2p n2n iinp iinn n3n n3p vdd vdd vbp vbpc vbnc vbx icm2 icm2 integrator
xint3 vdd vss n3p n3n outn outp n2p n2n o33p o33n vbp vbpc vbnc vbx icm3 icm3 integrator

* integrating capacitors with triode leads under their bottom plates
* the leads share the diode's l and gate line, so their resistance tracks 1/g_m over corners and codes
xc1p iinp b1p sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc1n iinn b1n sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc2p n2p b2p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2n n2n b2n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3p n3p b3p sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc3n n3n b3n sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xl1p b1p vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.5
xl1n b1n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.5
* int2 has the smaller capacitor, so nearly four times the resistance
xl2p b2p vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.7
xl2n b2n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.7
xl3p b3p vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.5
xl3n b3n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.5

* output loads, 1 kohm to vdd
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1 l=1.9
xrln vdd outn vss sky130_fd_pr__res_high_po w=1 l=1.9

* test mode: int1 to int2 steered away, replica lands instead
xsa1 vdd vss o11p n2n dumpa te teb steer
xsa2 vdd vss o11n n2p dumpa te teb steer
xra vdd vss rap ran dumpa vbn vbnc replica
xsa3 vdd vss rap dumpa n2n te teb steer
xsa4 vdd vss ran dumpa n2p te teb steer

* test mode: int3 damping steered away, replica lands instead
xsb1 vdd vss o33p n3p dumpb te teb steer
xsb2 vdd vss o33n n3n dumpb te teb steer
xrb vdd vss rbp rbn dumpb vbn vbnc replica
xsb3 vdd vss rbp dumpb n3p te teb steer
xsb4 vdd vss rbn dumpb n3n te teb steer

* oscillator start and amplitude, and its slicer
xpf vdd vss n3p n3n vbpc vbnc tei pf_branch
xsl vdd vss n3p n3n tei osc slicer

* the limiter no longer uses ipf; a diode keeps its test current flowing
xipf ipf ipf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start kick, opposite te edges on the two int3 nodes
xkickp n3p tei sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xkickn n3n teb sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* te buffer
xti1 teb te vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti2 teb te vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xti3 tei teb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti4 tei teb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cutoff counter, cosimulated
aadc [clk_ref osc te] [dclk dosc dte] adc_in
.model adc_in adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p)
* the first pin of a d_cosim vector is its top bit
acnt [dte dosc dclk] [ddone dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] counter_cosim
.model counter_cosim d_cosim (simulation="$ROOT/build/cosim/cutoff_counter_cosim.so")
adac [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 ddone]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done] dac_out
.model dac_out dac_bridge (out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* wire loads
cw1p iinp vss 20f
cw1n iinn vss 20f
cw2p n2p vss 20f
cw2n n2n vss 20f
cw3p n3p vss 20f
cw3n n3n vss 20f
cwop outp vss 10f
cwon outn vss 10f
.ends

* robfilt surroundings: supply, reference, logic pins, input network and next stage
* needs .param code, a te_drv source and an input current source across iinn and iinp

* a bench may set supply_start below 1 to ramp the supply over 100 ns
.param supply_start=1
vdd vdd 0 pwl(0 {vdd*supply_start} 100n {vdd})
vss vss 0 0
* a bench may move the reference (iref_ua) to show the trim against it
.param iref_ua=10
iref vdd iref {iref_ua*1u}

* code and te through 1 kohm
vcode0 code0_drv 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode0 code0_drv code0 1k
rcode1 code1_drv code1 1k
rcode2 code2_drv code2 1k
rcode3 code3_drv code3 1k
rcode4 code4_drv code4 1k
rte te_drv te 1k

* 10 MHz tester clock, 0.5 ns edges
vclk clk_drv 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clk_drv clk_ref 1k

* floating input source: 100 kohm across, 0.1 pF per pin, no dc path
rin iinp iinn 100k
cinp iinp 0 0.1p
cinn iinn 0 0.1p

xdut vdd vss iinp iinn iref code0 code1 code2 code3 code4 te clk_ref outp outn
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done robfilt

* next stage
coutp outp 0 0.2p
coutn outn 0 0.2p
ccount0 count0 0 0.2p
ccount1 count1 0 0.2p
ccount2 count2 0 0.2p
ccount3 count3 0 0.2p
ccount4 count4 0 0.2p
ccount5 count5 0 0.2p
ccount6 count6 0 0.2p
ccount7 count7 0 0.2p
ccount8 count8 0 0.2p
ccount9 count9 0 0.2p
cdone done 0 0.2p

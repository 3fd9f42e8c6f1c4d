slicer duty cycle, supply current and input load
* run with the corner header copied to hdr.spice in the working directory

.include hdr.spice
.include ../../cells/slicer.spice
.param vcm=0.75 amp=20m fin=110meg env=1 acp=0

vdd vdd 0 {vdd}
ven en 0 {env*vdd}

* int3 nodes as ideal sines
vinp inp 0 dc {vcm} ac {acp} sin({vcm} {amp} {fin})
vinn inn 0 dc {vcm} sin({vcm} {-amp} {fin})

xdut vdd 0 inp inn en y slicer
cload y 0 0.2p

.control
set num_threads=1

* input capacitance at inp, en low then high
alterparam acp=1
foreach state 0 1
 alterparam env=$state
 reset
 op
 let idd_ua = -1e6*i(vdd)
 let icopy_ua = 1e6*(@m.xdut.xcopyp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcopyn.msky130_fd_pr__nfet_01v8_lvt[id])
 let icomp_ua = idd_ua - icopy_ua
 let yop = v(y)
 set idd = "$&idd_ua icopy_ua=$&icopy_ua icomp_ua=$&icomp_ua y=$&yop"
 ac lin 1 100meg 100meg
 let cin_ff = -1e15*imag(i(vinp))/(2*pi*1e8)
 echo "en=$state idd_dc_ua=$idd cin_inp_ff=$&cin_ff"
end

* duty cycle and frequency with en high
alterparam acp=0
alterparam env=1
foreach freq 60meg 110meg
 alterparam fin=$freq
 reset
 tran 5p 300n 0 5p
 let vhalf = v(vdd)[0]/2
 meas tran tr1 when v(y)=$&vhalf rise=5
 meas tran tr2 when v(y)=$&vhalf rise=15
 meas tran tf1 when v(y)=$&vhalf fall=1 from=$&tr1
 meas tran tr3 when v(y)=$&vhalf rise=1 from=$&tf1
 meas tran iavg avg i(vdd) from=$&tr1 to=$&tr2
 meas tran ylow min v(y) from=$&tr1 to=$&tr2
 meas tran yhigh max v(y) from=$&tr1 to=$&tr2
 let duty_pct = 100*(tf1 - tr1)/(tr3 - tr1)
 let f_out_mhz = 10/(tr2 - tr1)/1e6
 let idd_ua = -1e6*iavg
 echo "fin=$freq duty_pct=$&duty_pct f_out_mhz=$&f_out_mhz idd_avg_ua=$&idd_ua y_min=$&ylow y_max=$&yhigh"
end
.endc
.end

pf_branch start-up and amplitude in a behavioural int2/int3 loop
* run with the corner header copied to hdr.spice in the working directory

.include hdr.spice
.include ../../cells/pf_branch.spice
.param gm=0.6m c2=1.4p c3=2p vcm=0.75 gres={0.01*gm} ipfv=5.6u
.param tev=0 gloop=1 fprobe=57meg

vdd vdd 0 {vdd}
vref ref 0 {vcm}

* te and the bias block current into ipf
vte te 0 pwl(0 {tev*vdd} 50n {tev*vdd} 50.5n {vdd})
rte te en 1k
iipf vdd ipf pwl(0 {tev*ipfv} 50n {tev*ipfv} 50.5n {ipfv})

* int2 and int3 nodes with residual conductance
c2p a2p 0 {c2}
c2n a2n 0 {c2}
c3p a3p 0 {c3}
c3n a3n 0 {c3}
r2p a2p ref {1/gres}
r2n a2n ref {1/gres}
r3p a3p ref {1/gres}
r3n a3n ref {1/gres}

* stiff common-mode servo, blind to the differential signal
ecm2 cm2 0 vol='(v(a2p)+v(a2n))/2'
ecm3 cm3 0 vol='(v(a3p)+v(a3n))/2'
gs2p 0 a2p ref cm2 10m
gs2n 0 a2n ref cm2 10m
gs3p 0 a3p ref cm3 10m
gs3n 0 a3n ref cm3 10m

* copy currents, int2 into int3 crossed and int3 into int2 same side
g3p a3p 0 a2n ref {gloop*gm}
g3n a3n 0 a2p ref {gloop*gm}
g2p a2p 0 a3p ref {gloop*gm}
g2n a2n 0 a3n ref {gloop*gm}

* differential probe for the conductance run
iacp 0 a3p dc 0 ac 1
iacn 0 a3n dc 0 ac 1 180

* current sense into the branch
vsp a3p xp 0
vsn a3n xn 0
xdut vdd 0 xp xn ipf en pf_branch

.control
set num_threads=1

* branch admittance per side with the loop open, en low then high
alterparam gloop=0
foreach state 0 1
 alterparam tev=$state
 reset
 op
 let idc_ua = 1e6*(i(vsp) + i(vsn))
 set idc = "$&idc_ua"
 let vipf = v(ipf)
 set vpin = "$&vipf"
 ac lin 1 57meg 57meg
 let yp = 1/v(a3p)
 let yn = -1/v(a3n)
 let g_us = 1e6*(real(yp + yn)/2 - 0.01*0.6m)
 let cp_ff = 1e15*(imag(yp)/(2*pi*57e6) - 2p)
 let cn_ff = 1e15*(imag(yn)/(2*pi*57e6) - 2p)
 let c_avg = (cp_ff + cn_ff)/2
 set cadd = "$&c_avg"
 echo "en=$state idc_ua=$idc v_ipf=$vpin g_net_us=$&g_us c_added_inp_ff=$&cp_ff c_added_inn_ff=$&cn_ff"
end

* start-up transient
alterparam gloop=1
alterparam tev=0
reset
tran 20p 2u 0 20p
let vside = (v(a3p) - v(a3n))/2
meas tran vmax max vside from=1.8u to=2u
meas tran vmin min vside from=1.8u to=2u
let amp = (vmax - vmin)/2
let thr = 0.9*amp
meas tran t90 when vside=$&thr rise=1 from=50n
meas tran ta when vside=0 rise=1 from=1.5u
meas tran tb when vside=0 rise=11 from=1.5u
let osc_start_ns = 1e9*(t90 - 50n)
let amplitude_mv = 1000*amp
let f_osc_mhz = 10/(tb - ta)/1e6
let f_lin_mhz = 0.6m/(2*pi*sqrt(1.4p*2p))/1e6
let f_err_pct = 100*(f_osc_mhz/f_lin_mhz - 1)

* the same check with the branch's own loading added to c3
let f_load_mhz = 0.6m/(2*pi*sqrt(1.4p*(2p + $cadd*1f)))/1e6
let f_err_load_pct = 100*(f_osc_mhz/f_load_mhz - 1)
echo "osc_start_ns=$&osc_start_ns amplitude_mv=$&amplitude_mv"
echo "f_osc_mhz=$&f_osc_mhz f_lin_mhz=$&f_lin_mhz f_err_pct=$&f_err_pct"
echo "f_load_mhz=$&f_load_mhz f_err_load_pct=$&f_err_load_pct"
.endc
.end

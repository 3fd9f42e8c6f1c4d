steer on-resistance and port capacitance
* run with the corner header copied to hdr.spice in the working directory

.include hdr.spice
.include ../../cells/steer.spice
.param vnode=1.0 tev=0 ain=0 aa=0 ab=0 ipass=90u rpr=1g

vdd vdd 0 {vdd}
vte te 0 {tev*vdd}
vteb teb 0 {(1-tev)*vdd}

* copy current into in, both outputs held at the node voltage
iin 0 in {ipass}
va outa 0 dc {vnode} ac {aa}
vb outb 0 dc {vnode} ac {ab}
xdut vdd 0 in outa outb te teb steer

* ac probe for the in port, open while the op points run
vin probe 0 dc {vnode} ac {ain}
rprobe probe in {rpr}

.control
set num_threads=1

* drop at 90 uA
foreach state 0 1
 alterparam tev=$state
 foreach node 0.7 0.8 0.9 1.0
  alterparam vnode=$node
  reset
  op
  let drop_mv = 1000*(v(in) - $node)
  let ron = (v(in) - $node)/90u
  echo "te=$state node=$node drop_mv=$&drop_mv ron_ohm=$&ron"
 end
end

* port capacitance at 0.85 V, other ports held at ac ground
alterparam ipass=0
alterparam rpr=1m
alterparam vnode=0.85
foreach state 0 1
 alterparam tev=$state
 alterparam ain=1
 alterparam aa=0
 alterparam ab=0
 reset
 ac lin 1 10meg 10meg
 let c_in = -1e15*imag(i(vin))/(2*pi*1e7)
 set c_in = "$&c_in"
 alterparam ain=0
 alterparam aa=1
 reset
 ac lin 1 10meg 10meg
 let c_outa = -1e15*imag(i(va))/(2*pi*1e7)
 set c_outa = "$&c_outa"
 alterparam aa=0
 alterparam ab=1
 reset
 ac lin 1 10meg 10meg
 let c_outb = -1e15*imag(i(vb))/(2*pi*1e7)
 echo "te=$state c_in_ff=$c_in c_outa_ff=$c_outa c_outb_ff=$&c_outb"
end
.endc
.end

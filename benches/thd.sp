robfilt thd: 40 uA peak differential at 10 MHz, mid code

.include ../cells/robfilt.spice
.include fixture.sp
.param vdd=1.8 code=16

vte te_drv 0 0
iin iinn iinp sin(0 40u 10meg 0 0)

.control
set num_threads=1
option klu noopiter
save outp outn
* a 0.5 ns cap is 20 points a period of the tenth harmonic
tran 0.1n 700n 0 0.5n
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout
meas tran swing pp vout from=300n to=700n
* i_b from the bias cell's node replica, which runs at twice it
let ib_ua = 0.5e6 * abs(@m.xdut.xbias.xnm.msky130_fd_pr__pfet_01v8_lvt[id])
print ib_ua
.endc
.end

robfilt func: normal mode, test mode with a count, normal mode again, at mid code

.include ../cells/robfilt.spice
.include fixture.sp
.param vdd=1.8 code=16

* te high from 0.5 us to 5.2 us, 0.5 ns edges
vte te_drv 0 pwl(0 0 0.5u 0 0.5005u {vdd} 5.2u {vdd} 5.2005u 0)

* 10 and 240 MHz tones, 10 uA peak each
iin iinn iinp dc 0 sin(0 10u 10meg 0 0)
iin240 iinn iinp dc 0 sin(0 10u 240meg 0 0)

.control
set num_threads=1
* the 0.1 ns cap sets the step; reltol 1e-4 only adds newton iterations here; chgtol 1e-12
* as in the count bench, where the default's short steps at the slicer's edges were measured
option klu noopiter reltol=1e-3 chgtol=1e-12
save outp outn done count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 xdut.n3p xdut.n3n
tran 0.1n 6.3u 0 0.1n
let vout = v(outp) - v(outn)
wrdata func_out.txt vout
meas tran done_level find v(done) at=5.1u
meas tran bit0 find v(count0) at=5.1u
meas tran bit1 find v(count1) at=5.1u
meas tran bit2 find v(count2) at=5.1u
meas tran bit3 find v(count3) at=5.1u
meas tran bit4 find v(count4) at=5.1u
meas tran bit5 find v(count5) at=5.1u
meas tran bit6 find v(count6) at=5.1u
meas tran bit7 find v(count7) at=5.1u
meas tran bit8 find v(count8) at=5.1u
meas tran bit9 find v(count9) at=5.1u
meas tran done_after find v(done) at=6.2u
let half = 0.9
let count = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half) + 128*(bit7 gt half) + 256*(bit8 gt half) + 512*(bit9 gt half)
print count
meas tran osc_pp pp v(xdut.n3p) from=4u to=5u
.endc
.end

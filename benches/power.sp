robfilt power: supply current at mid code, test mode off

.include ../cells/robfilt.spice
.include fixture.sp
.param vdd=1.8 code=16

vte te_drv 0 0
iin iinn iinp dc 0

.control
set num_threads=1
option klu
save vdd vdd#branch
tran 1n 1u
meas tran supply avg i(vdd) from=0.5u to=1u
meas tran level avg v(vdd) from=0.5u to=1u
let power_mw = -supply * level * 1000
print power_mw
.endc
.end

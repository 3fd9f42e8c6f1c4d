robfilt noise: input-referred noise at mid code, from .noise on the schematic

.include ../cells/robfilt.spice
.include fixture.sp
.param vdd=1.8 code=16

vte te_drv 0 0
iin iinn iinp dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) iin dec 20 1meg 100meg 1
setplot noise1
* pick the 10 MHz point of the sweep; points must print 1
let at10 = abs(frequency - 1e7) lt 1
let count = length(at10)
let points = mean(at10) * count
let in_noise_pa = mean(inoise_spectrum * at10) * count / points * 1e12
let out_noise = mean(onoise_spectrum * at10) * count / points
let load_p = onoise_r.xdut.xrlp.rbody^2 + onoise_r.xdut.xrlp.rhead^2
let load_n = onoise_r.xdut.xrln.rbody^2 + onoise_r.xdut.xrln.rhead^2
let load = mean((load_p + load_n) * at10) * count / points
let load_share_pct = 100 * load / out_noise^2
print points in_noise_pa load_share_pct
.endc
.end

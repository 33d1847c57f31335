* main loop past -180 degrees before it crosses (three poles): -36.58 degrees at 200 kHz; a high-pass Cc break crossing at 1.41 MHz with 74.68
Vgrid grid 0 dc 0 ac 1
Rgrid grid 0 1k

.control
set num_threads=1
ac dec 40 100 1g
let s = j(2*pi*frequency)
let vout_dc = 1.2
let t_vfb = 1000/((1 + s/(2*pi*1e3))*(1 + s/(2*pi*1e5))*(1 + s/(2*pi*1e5)))
let t_cs = 100/(1 + s/(2*pi*1e4))
let t_cc = 3*(s/(2*pi*1e5))/((1 + s/(2*pi*1e5))*(1 + s/(2*pi*1e6))*(1 + s/(2*pi*1e6)))
let t_tg = 0.5*(s/(2*pi*1e5))/(1 + s/(2*pi*1e5))
source reading.ctl
.endc
.end

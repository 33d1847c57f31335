* high-pass copy break that crosses 0 dB with its phase at +149.88 degrees, 30.12 degrees from -1: a margin of 30.12
Vgrid grid 0 dc 0 ac 1
Rgrid grid 0 1k

.control
set num_threads=1
ac dec 40 100 1g
let s = j(2*pi*frequency)
let vout_dc = 1.2
let t_vfb = 100/(1 + s/(2*pi*1e4))
let t_cs = 100/(1 + s/(2*pi*1e4))
let t_cc = 0.5*(s/(2*pi*1e5))/(1 + s/(2*pi*1e5))
* zero at the origin, a pole pair at 5 MHz with Q = -5 (phase +180 across it), two poles at 20 MHz
let t_tg = 5*(s/(2*pi*1e6))/((1 - s/(5*2*pi*5e6) + s*s/(2*pi*5e6)^2)*(1 + s/(2*pi*20e6))^2)
source reading.ctl
.endc
.end

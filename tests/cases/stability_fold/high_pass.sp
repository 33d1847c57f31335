* high-pass copy break whose phase rises through +180 degrees at a 28 dB peak near 5 MHz: 242.16 degrees at 23.64 MHz, a margin of 62.16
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
* zero at the origin, a pole pair at 5 MHz with Q = -5 (phase +180 across it), a pole at 50 MHz
let t_tg = (s/(2*pi*1e6))/((1 - s/(5*2*pi*5e6) + s*s/(2*pi*5e6)^2)*(1 + s/(2*pi*50e6)))
source reading.ctl
.endc
.end

* two-pole main loop: 60 dB, poles at 1 kHz and 1 MHz; 51.90 degrees at 786 kHz
Vgrid grid 0 dc 0 ac 1
Rgrid grid 0 1k

.control
set num_threads=1
ac dec 40 100 1g
let s = j(2*pi*frequency)
let vout_dc = 1.2
* main loop: two poles
let t_vfb = 1000/((1 + s/(2*pi*1e3))*(1 + s/(2*pi*1e6)))
* CS gate: one pole, 90.6 degrees at 1 MHz
let t_cs = 100/(1 + s/(2*pi*1e4))
* Cc and copy: high-pass, peak -6 dB, no loop
let t_cc = 0.5*(s/(2*pi*1e5))/(1 + s/(2*pi*1e5))
let t_tg = 0.5*(s/(2*pi*1e5))/(1 + s/(2*pi*1e5))
source reading.ctl
.endc
.end

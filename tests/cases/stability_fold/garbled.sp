* main loop's data garbled to three points: an error, no figure
Vgrid grid 0 dc 0 ac 1
Rgrid grid 0 1k

.control
set num_threads=1
ac dec 40 100 1g
let s = j(2*pi*frequency)
let vout_dc = 1.2
let t_vfb = vector(3)
let t_cs = 100/(1 + s/(2*pi*1e4))
let t_cc = 0.5*(s/(2*pi*1e5))/(1 + s/(2*pi*1e5))
let t_tg = 0.5*(s/(2*pi*1e5))/(1 + s/(2*pi*1e5))
source reading.ctl
.endc
.end

* psrr: supply rejection at 10 kHz, closed loop, clock parked
.include "$ROOT/benches/ac_loop.spice"

Vin vin 0 dc {vdd} ac 1
Vref vrefs 0 {vref}
Xloop vin vrefs fb fb cs cs cc cc tg tg loop

.control
set num_threads=1
save v(xloop.vout)

* the operating point must regulate, within 3% of 1.200 V, or no figure
op
ac dec 20 100 1meg
let vout_dc = op1.v(xloop.vout)
echo "vout_dc = $&vout_dc"
let rej_db = -db(v(xloop.vout))
meas ac rej_10k find rej_db at=1e4
meas ac rej_1k find rej_db at=1e3
meas ac rej_100k find rej_db at=1e5
if abs(vout_dc - 1.2) < 0.036
  echo "psrr_10k_db = $&rej_10k"
  echo "psrr_1k_db = $&rej_1k"
  echo "psrr_100k_db = $&rej_100k"
end
.endc
.end

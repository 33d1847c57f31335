* psrr: supply rejection at 10 kHz, closed loop, clock parked
.include "$ROOT/benches/ac_loop.spice"

Vin vin 0 dc {vdd} ac 1
Vref vrefs 0 {vref}
Xloop vin vrefs fb fb cs cs loop

.control
set num_threads=1
save v(xloop.vout)
ac dec 20 100 1meg
let rej_db = -db(v(xloop.vout))
meas ac psrr_10k_db find rej_db at=1e4
meas ac psrr_1k_db find rej_db at=1e3
meas ac psrr_100k_db find rej_db at=1e5
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end

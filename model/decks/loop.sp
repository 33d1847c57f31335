* model_loop: the main loop's gain at the VFB break, and VOUT at its operating point, over the load
* Middlebrook's double injection at VFB, as in the stability bench, with each SC resistor as its R_eq.
* The load is stepped with alterparam; at the heaviest load VIN is also moved to both ends of its range.
.include "$ROOT/benches/ac_loop.spice"
.param iload=5e-5

Vin vin 0 {vdd}
Vref vrefs 0 {vref}

Xfv vin vrefs fva fvb c1 c1 k1 k1 t1 t1 loop
Vfv fvb fva dc 0 ac 1
Xfi vin vrefs fia fib c2 c2 k2 k2 t2 t2 loop
Vfi fib fia dc 0
Ifi 0 fib dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fva) v(fvb) i(vfi) v(xfv.vout)

* light load
alterparam iload = 5e-5
reset
op
let vout = v(xfv.vout)
echo "op_vout_light = $&vout"
ac dec 20 1k 100meg
let tv = -v(fva)/v(fvb)
let ti = i(vfi)/(1 - i(vfi))
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
wrdata loop_light.txt gain_db

* mid load
alterparam iload = 5e-4
reset
op
let vout = v(xfv.vout)
echo "op_vout_mid = $&vout"
ac dec 20 1k 100meg
let tv = -v(fva)/v(fvb)
let ti = i(vfi)/(1 - i(vfi))
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
wrdata loop_mid.txt gain_db

* heavy load
alterparam iload = 5e-3
reset
op
let vout = v(xfv.vout)
echo "op_vout_heavy = $&vout"
ac dec 20 1k 100meg
let tv = -v(fva)/v(fvb)
let ti = i(vfi)/(1 - i(vfi))
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
wrdata loop_heavy.txt gain_db

* line: VOUT at the heaviest load, VIN at both ends of its range
alter vin dc = 1.62
op
let vout = v(xfv.vout)
echo "op_vout_line_low = $&vout"
alter vin dc = 1.98
op
let vout = v(xfv.vout)
echo "op_vout_line_high = $&vout"
.endc
.end

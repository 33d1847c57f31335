* model_pass: the pass device's current limit and on-resistance with its gate at the buffer's floor
* Each copy has its bias on, loop_en high and the CS gate at VIN, so that PG sits as low as the buffer
* takes it; the load-tracking copy's gate is on PG, as in the macro. VOUT is a source: at 1.2 V its
* current is the limit, 50 mV below VIN it gives the on-resistance.

.subckt floor VIN VOUT PG
Xbias VIN 0 VIN VBN VBP ldo_bias
Xbuf VIN 0 VIN PG VIN VBN VBP PG ldo_buf
Xpass VIN PG VOUT ldo_pass
.ends

* three supplies across the range
Vlow vlow 0 1.62
Vmid vmid 0 1.80
Vhigh vhigh 0 1.98

* current limit at 1.2 V
Xlimit_low vlow limit_low pg_limit_low floor
Xlimit_mid vmid limit_mid pg_limit_mid floor
Xlimit_high vhigh limit_high pg_limit_high floor
Vlimit_low limit_low 0 1.2
Vlimit_mid limit_mid 0 1.2
Vlimit_high limit_high 0 1.2

* on-resistance at 50 mV
Xon_low vlow on_low pg_on_low floor
Xon_mid vmid on_mid pg_on_mid floor
Xon_high vhigh on_high pg_on_high floor
Von_low on_low 0 1.57
Von_mid on_mid 0 1.75
Von_high on_high 0 1.93

.control
set num_threads=1
op
let pass_limit_low_a = i(vlimit_low)
let pass_limit_mid_a = i(vlimit_mid)
let pass_limit_high_a = i(vlimit_high)
let pass_on_low_a = i(von_low)
let pass_on_mid_a = i(von_mid)
let pass_on_high_a = i(von_high)
let pg_floor_low = v(pg_limit_low)
let pg_floor_mid = v(pg_limit_mid)
let pg_floor_high = v(pg_limit_high)
echo "pass_limit_low_a = $&pass_limit_low_a"
echo "pass_limit_mid_a = $&pass_limit_mid_a"
echo "pass_limit_high_a = $&pass_limit_high_a"
echo "pass_on_low_a = $&pass_on_low_a"
echo "pass_on_mid_a = $&pass_on_mid_a"
echo "pass_on_high_a = $&pass_on_high_a"
echo "pg_floor_low = $&pg_floor_low"
echo "pg_floor_mid = $&pg_floor_mid"
echo "pg_floor_high = $&pg_floor_high"
.endc
.end

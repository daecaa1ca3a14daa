comparator bank alone: trip point of each comparator at trim code 0

* The four trips are read from one DC sweep of sense in each mode, with every trim pin low (code 0):
* below falls where half_low (mode 1) or third_low (mode 0) trips, above rises at half_high or third_high.
* offset_mv is the distance of each untrimmed trip from its bound, which the 4-bit legs must reach
* (trim range 45 mV each way in the plan's budget table).  Steps of 1 mV: the measure interpolates
* across the step where the output switches, within 0.5 mV, and a sweep takes a quarter of 0.25 mV's time.
vvin vin 0 {vdd}
vsense sense 0 dc 0.6
vmode mode 0 {vdd}
vtrim trim_off 0 0

xbank vin 0 sense mode below above
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ comparator_bank

* the outputs drive a flop input and 300 um of route in the macro; a DC sweep sees none of it
cbelow below 0 10f
cabove above 0 10f

.control
set num_threads=1
save sense below above
* 1/2 pair (mode high, as vmode starts)
dc vsense 0.68 0.88 1m
meas dc trip_low when v(below)=0.9 fall=1
meas dc trip_high when v(above)=0.9 rise=1
let off = abs(trip_low - 0.765)*1e3
echo "trip_half_low_v = $&trip_low"
echo "offset_mv = $&off"
let off = abs(trip_high - 0.795)*1e3
echo "trip_half_high_v = $&trip_high"
echo "offset_mv = $&off"
* 1/3 pair
alter vmode dc = 0
dc vsense 0.42 0.62 1m
meas dc trip_low3 when v(below)=0.9 fall=1
meas dc trip_high3 when v(above)=0.9 rise=1
let off = abs(trip_low3 - 0.505)*1e3
echo "trip_third_low_v = $&trip_low3"
echo "offset_mv = $&off"
let off = abs(trip_high3 - 0.535)*1e3
echo "trip_third_high_v = $&trip_high3"
echo "offset_mv = $&off"
.endc
.end

comparator bank delay, 0.5 mV/ns ramp and 15 mV step through each bound

* supplies and drive
vvin vin 0 {vdd}
.param modev=1 trip_high=0.795 trip_low=0.765 center=0.78
vsense sense_source 0 dc {center} pwl(
+ 0n {trip_high-15m} 300n {trip_high-15m} 360n {trip_high+15m} 600n {trip_high+15m} 660n {trip_high-15m}
+ 800n {trip_high-7.5m} 1000n {trip_high-7.5m} 1001n {trip_high+7.5m} 1300n {trip_high+7.5m} 1301n {trip_high-7.5m}
+ 1600n {trip_high-7.5m} 1700n {trip_low+15m} 1900n {trip_low+15m} 1960n {trip_low-15m} 2200n {trip_low-15m}
+ 2260n {trip_low+15m} 2400n {trip_low+7.5m} 2600n {trip_low+7.5m} 2601n {trip_low-7.5m} 2900n {trip_low-7.5m}
+ 2901n {trip_low+7.5m} 3200n {trip_low+7.5m})
rsense sense_source sense 1k
vmode mode_source 0 {modev*vdd}
rmode mode_source mode 1k
rtrim trim_off 0 1k
rreset logic_supply reset_n 1k
rclk clk 0 1k

xbank vin 0 sense mode below above
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ comparator_bank

* controller samplers and the route to the pins
* The flops get their own supply so that bank_current_ua is the bank's alone; a latch can settle
* at its metastable point in op and draw 20 uA.
vlogic logic_supply 0 {vdd}
xflop_below0 clk below reset_n 0 0 logic_supply logic_supply q_below0 sky130_fd_sc_hd__dfrtp_1
xflop_below1 clk below reset_n 0 0 logic_supply logic_supply q_below1 sky130_fd_sc_hd__dfrtp_1
xflop_above0 clk above reset_n 0 0 logic_supply logic_supply q_above0 sky130_fd_sc_hd__dfrtp_1
xflop_above1 clk above reset_n 0 0 logic_supply logic_supply q_above1 sky130_fd_sc_hd__dfrtp_1
* wire estimate: 300 um of route to the controller and the pin, 60 fF, plus 100 fF of pin
cwire_below below 0 160f
cwire_above above 0 160f

.control
set num_threads=1
save sense below above
foreach mode 1 0
  if $mode = 1
    alterparam modev=1
    alterparam center=0.78
    set low_from=0.60
    set low_to=0.95
  else
    alterparam modev=0
    alterparam center=0.52
    set low_from=0.38
    set low_to=0.68
  end
  reset

  * trips at code 0
  dc vsense $low_from $low_to 0.25m
  meas dc trip_low when v(below)=0.9 fall=1
  meas dc trip_high when v(above)=0.9 rise=1
  echo "trip_low_v = $&trip_low"
  echo "trip_high_v = $&trip_high"
  set bound_low = "$&trip_low"
  set bound_high = "$&trip_high"

  * pair current with sense at the window centre
  op
  let current = -i(vvin)*1e6
  echo "bank_current_ua = $&current"

  alterparam trip_low=$bound_low
  alterparam trip_high=$bound_high
  reset
  tran 0.2n 3200n
  meas tran ramp_up_sense when v(sense)=$bound_high rise=1 from=300n to=600n
  meas tran ramp_up_out when v(above)=0.9 rise=1 from=300n to=600n
  meas tran ramp_down_sense when v(sense)=$bound_high fall=1 from=600n to=800n
  meas tran ramp_down_out when v(above)=0.9 fall=1 from=600n to=800n
  meas tran step_up_out when v(above)=0.9 rise=1 from=1000n to=1300n
  meas tran step_down_out when v(above)=0.9 fall=1 from=1300n to=1600n
  meas tran low_down_sense when v(sense)=$bound_low fall=1 from=1900n to=2200n
  meas tran low_down_out when v(below)=0.9 rise=1 from=1900n to=2200n
  meas tran low_up_sense when v(sense)=$bound_low rise=1 from=2200n to=2400n
  meas tran low_up_out when v(below)=0.9 fall=1 from=2200n to=2400n
  meas tran low_step_down_out when v(below)=0.9 rise=1 from=2600n to=2900n
  meas tran low_step_up_out when v(below)=0.9 fall=1 from=2900n to=3200n

  let delay = (ramp_up_out - ramp_up_sense)*1e9
  echo "delay_ramp_ns = $&delay"
  let delay = (ramp_down_out - ramp_down_sense)*1e9
  echo "delay_ramp_ns = $&delay"
  let delay = (low_down_out - low_down_sense)*1e9
  echo "delay_ramp_ns = $&delay"
  let delay = (low_up_out - low_up_sense)*1e9
  echo "delay_ramp_ns = $&delay"
  let delay = (step_up_out - 1000.5e-9)*1e9
  echo "delay_step_ns = $&delay"
  let delay = (step_down_out - 1300.5e-9)*1e9
  echo "delay_step_ns = $&delay"
  let delay = (low_step_down_out - 2600.5e-9)*1e9
  echo "delay_step_ns = $&delay"
  let delay = (low_step_up_out - 2900.5e-9)*1e9
  echo "delay_step_ns = $&delay"
end
.endc
.end

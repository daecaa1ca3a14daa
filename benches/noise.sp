comparator input-referred noise, half_low at its trip point

vvin vin 0 {vdd}
vsense sense_source 0 dc 0.765 ac 1
rsense sense_source sense 100
vmode mode_source 0 {vdd}
rmode mode_source mode 1k
rtrim trim_off 0 1k
rreset vin reset_n 1k
rclk clk 0 1k

xbank vin 0 sense mode below above
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ comparator_bank

* controller samplers and route, as in the delay bench
xflop_below clk below reset_n 0 0 vin vin q_below sky130_fd_sc_hd__dfrtp_1
xflop_above clk above reset_n 0 0 vin vin q_above sky130_fd_sc_hd__dfrtp_1
cwire_below below 0 160f
cwire_above above 0 160f

* KLU cannot run .noise
.option sparse

.control
set num_threads=1
dc vsense 0.70 0.84 0.1m
meas dc trip when v(below)=0.9 fall=1
set trip = "$&trip"
alter vsense dc=$trip
op
print v(xbank.stage_half_low)

* band: 1 kHz to half the 20 MHz sample rate
noise v(xbank.stage_half_low) vsense dec 20 1k 10meg
setplot noise2
let noise_uv = inoise_total*1e6
echo "input_noise_uv = $&noise_uv"
.endc
.end

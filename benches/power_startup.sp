power path start-up from an empty output and ratio changes both ways, firing every cycle

* supplies, separate sources for the cell, the drivers and the logic that stands in for the controller
vcell vin 0 {vdd}
vdrive vin_drive 0 {vdd}
vlogic vin_logic 0 {vdd}

* controller stand-in, kit buffers with 1 ns source edges
vreq req_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
* The select moves with a Ph1 request, as the controller's flop and clock gate share a clock edge.
vhalf half_src 0 pulse({vdd*half_start} {vdd*half_end} {half_delay} 1n 1n 10u 20u)
xbuf_req req_src 0 0 vin_logic vin_logic ph1_req sky130_fd_sc_hd__buf_2
xbuf_half half_src 0 0 vin_logic vin_logic half_sel sky130_fd_sc_hd__buf_2

* power path as the top level wires it, with estimated wire loads
xnocg vin_drive 0 ph1_req p1 p2 nocg
xdrivers vin_drive 0 p1 p2 half_sel g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n switch_drivers
xcell vin 0 vout g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n 0 power_cell
cwire_p1 p1 0 10f
cwire_p2 p2 0 10f
cwire_g1_n g1_n 0 10f
cwire_g2_lead g2_lead 0 10f
cwire_g2_lead_n g2_lead_n 0 10f
cwire_g2 g2 0 10f
cwire_g2_n g2_n 0 10f
cwire_g3 g3 0 10f
cwire_g4 g4 0 10f
cwire_g4_n g4_n 0 10f
cwire_g5_lead g5_lead 0 10f
cwire_g5_lead_n g5_lead_n 0 10f
cwire_g5 g5 0 10f
cwire_g5_n g5_n 0 10f
cwire_g6 g6 0 10f
cwire_g6_n g6_n 0 10f
cwire_g7 g7 0 10f
cwire_g8 g8 0 10f
cwire_g8_n g8_n 0 10f

* load
* A resistor takes 300 uA at 0.78 V and, unlike a current sink, stops at 0 V.
rload vout 0 2.6k

.param half_start=1 half_end=1 half_delay=1.51u
.save v(vin) v(vout) v(xcell.a1) v(xcell.b1) v(xcell.a2) v(xcell.b2)
+ v(g1_n) v(g2_lead) v(g2_lead_n) v(g2) v(g2_n) v(g3) v(g4) v(g4_n) v(g5_lead) v(g5_lead_n) v(g5) v(g5_n)
+ v(g6) v(g6_n) v(g7) v(g8) v(g8_n)

.control
set num_threads=1

* start-up in 1/2; start-up in 1/3 and a change to 1/2; start-up in 1/2 and a change to 1/3
* The change to 1/3 finds C2 empty, as after a start-up in 1/2.
let run = 0
while run < 3
  if run = 1
    alterparam half_start=0
    alterparam half_end=1
    reset
  end
  if run = 2
    alterparam half_start=1
    alterparam half_end=0
    reset
  end
  tran 50p 3u uic
  let a1 = v(xcell.a1)
  let b1 = v(xcell.b1)
  let a2 = v(xcell.a2)
  let b2 = v(xcell.b2)
  let lowest = (a1 + b1 - abs(a1 - b1))/2
  let lowest = (lowest + a2 - abs(lowest - a2))/2
  let lowest = (lowest + b2 - abs(lowest - b2))/2
  let lowest = (lowest + v(vout) - abs(lowest - v(vout)))/2
  let over_vin = (a1 + b1 + abs(a1 - b1))/2
  let over_vin = (over_vin + a2 + abs(over_vin - a2))/2
  let over_vin = (over_vin + b2 + abs(over_vin - b2))/2
  let over_vin = (over_vin + v(vout) + abs(over_vin - v(vout)))/2
  let over_vin = over_vin - v(vin)

* every switch, drain to source and gate to either terminal
  let vsw = abs(vin - a1)
  let vsw = vsw + (abs(a1 - vout) - vsw + abs(abs(a1 - vout) - vsw))/2
  let vsw = vsw + (abs(b1) - vsw + abs(abs(b1) - vsw))/2
  let vsw = vsw + (abs(b1 - a2) - vsw + abs(abs(b1 - a2) - vsw))/2
  let vsw = vsw + (abs(a2 - vout) - vsw + abs(abs(a2 - vout) - vsw))/2
  let vsw = vsw + (abs(b2 - vout) - vsw + abs(abs(b2 - vout) - vsw))/2
  let vsw = vsw + (abs(b2) - vsw + abs(abs(b2) - vsw))/2
  let vsw = vsw + (abs(b1 - vout) - vsw + abs(abs(b1 - vout) - vsw))/2
  let vgate = abs(v(g1_n) - a1)
  let vgate = vgate + (abs(v(g1_n) - vin) - vgate + abs(abs(v(g1_n) - vin) - vgate))/2
  foreach gate g2_lead g2_lead_n g2 g2_n
    let vgate = vgate + (abs(v($gate) - a1) - vgate + abs(abs(v($gate) - a1) - vgate))/2
    let vgate = vgate + (abs(v($gate) - vout) - vgate + abs(abs(v($gate) - vout) - vgate))/2
  end
  let vgate = vgate + (abs(v(g3) - b1) - vgate + abs(abs(v(g3) - b1) - vgate))/2
  let vgate = vgate + (abs(v(g3)) - vgate + abs(abs(v(g3)) - vgate))/2
  foreach gate g4 g4_n
    let vgate = vgate + (abs(v($gate) - b1) - vgate + abs(abs(v($gate) - b1) - vgate))/2
    let vgate = vgate + (abs(v($gate) - a2) - vgate + abs(abs(v($gate) - a2) - vgate))/2
  end
  foreach gate g5_lead g5_lead_n g5 g5_n
    let vgate = vgate + (abs(v($gate) - a2) - vgate + abs(abs(v($gate) - a2) - vgate))/2
    let vgate = vgate + (abs(v($gate) - vout) - vgate + abs(abs(v($gate) - vout) - vgate))/2
  end
  foreach gate g6 g6_n
    let vgate = vgate + (abs(v($gate) - b2) - vgate + abs(abs(v($gate) - b2) - vgate))/2
    let vgate = vgate + (abs(v($gate) - vout) - vgate + abs(abs(v($gate) - vout) - vgate))/2
  end
  let vgate = vgate + (abs(v(g7) - b2) - vgate + abs(abs(v(g7) - b2) - vgate))/2
  let vgate = vgate + (abs(v(g7)) - vgate + abs(abs(v(g7)) - vgate))/2
  foreach gate g8 g8_n
    let vgate = vgate + (abs(v($gate) - b1) - vgate + abs(abs(v($gate) - b1) - vgate))/2
    let vgate = vgate + (abs(v($gate) - vout) - vgate + abs(abs(v($gate) - vout) - vgate))/2
  end
  let vdev = (vsw + vgate + abs(vsw - vgate))/2

* each start-up before the change, and each change from 10 ns before it
  meas tran node_min_before min lowest from=0 to=1.5u
  meas tran over_vin_before max over_vin from=0 to=1.5u
  meas tran vdev_before max vdev from=0 to=1.5u
  meas tran node_min_after min lowest from=1.5u to=3u
  meas tran over_vin_after max over_vin from=1.5u to=3u
  meas tran vdev_after max vdev from=1.5u to=3u
  meas tran vout_end avg v(vout) from=2.8u to=3u
  if run = 0
    let startup_half_node_min_v = (node_min_before + node_min_after - abs(node_min_before - node_min_after))/2
    let startup_half_node_over_vin_v = abs((over_vin_before + over_vin_after + abs(over_vin_before - over_vin_after))/2)
    let startup_half_device_vmax_v = (vdev_before + vdev_after + abs(vdev_before - vdev_after))/2
    let startup_half_vout_end_v = vout_end
    print startup_half_node_min_v startup_half_node_over_vin_v startup_half_device_vmax_v startup_half_vout_end_v
  end
  if run = 1
    let startup_third_node_min_v = node_min_before
    let startup_third_node_over_vin_v = abs(over_vin_before)
    let startup_third_device_vmax_v = vdev_before
    let ratio_up_node_min_v = node_min_after
    let ratio_up_node_over_vin_v = abs(over_vin_after)
    let ratio_up_device_vmax_v = vdev_after
    let ratio_up_vout_end_v = vout_end
    print startup_third_node_min_v startup_third_node_over_vin_v startup_third_device_vmax_v
    print ratio_up_node_min_v ratio_up_node_over_vin_v ratio_up_device_vmax_v ratio_up_vout_end_v
  end
  if run = 2
    let ratio_down_node_min_v = node_min_after
    let ratio_down_node_over_vin_v = abs(over_vin_after)
    let ratio_down_device_vmax_v = vdev_after
    let ratio_down_vout_end_v = vout_end
    print ratio_down_node_min_v ratio_down_node_over_vin_v ratio_down_device_vmax_v ratio_down_vout_end_v
  end
  let run = run + 1
end
.endc
.end

non-overlap clock generator and switch drivers, 1/2 ratio at 300 uA

* supplies, separate sources for the cell, the drivers and the logic that stands in for the controller
vcell vin_cell 0 {vdd}
vdrive vin_drive 0 {vdd}
vlogic vin_logic 0 {vdd}

* controller stand-in, kit buffers with 1 ns source edges
vreq req_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vhalf half_src 0 {vdd}
xbuf_req req_src 0 0 vin_logic vin_logic ph1_req sky130_fd_sc_hd__buf_2
xbuf_half half_src 0 0 vin_logic vin_logic half_sel sky130_fd_sc_hd__buf_2

* power path as the top level wires it, with estimated wire loads
xnocg vin_drive 0 ph1_req p1 p2 nocg
xdrivers vin_drive 0 p1 p2 half_sel g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n switch_drivers
xcell vin_cell 0 vout g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n 0 power_cell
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
iload vout 0 dc 300u

* preset, resting in Ph2
.ic v(vout)=0.78 v(xcell.a1)=0.78 v(xcell.b1)=0 v(xcell.a2)=0.78 v(xcell.b2)=0

.save v(vin_drive) v(p1) v(p2) v(g1_n) v(g2_lead) v(g2) v(g3) v(g8)

.control
set num_threads=1
tran 20p 120n uic
meas tran supply avg v(vin_drive) from=50n to=100n
let half = supply/2

* second fired cycle, Ph1 from 60 ns
meas tran p2_fall when v(p2)=$&half fall=1 td=55n
meas tran p1_rise when v(p1)=$&half rise=1 td=55n
meas tran p1_fall when v(p1)=$&half fall=1 td=55n
meas tran p2_rise when v(p2)=$&half rise=1 td=80n
let start_gap = p1_rise - p2_fall
let end_gap = p2_rise - p1_fall
let nonoverlap_ns = 1e9*(start_gap + end_gap - abs(start_gap - end_gap))/2

* drivers of Sw1, Sw3 and Sw8
meas tran g1_on when v(g1_n)=$&half fall=1 td=55n
meas tran g8_on when v(g8)=$&half rise=1 td=55n
meas tran g3_on when v(g3)=$&half rise=1 td=80n
meas tran g3_off when v(g3)=$&half fall=1 td=55n
meas tran g2_off when v(g2)=$&half fall=1 td=55n
meas tran g2_lead_off when v(g2_lead)=$&half fall=1 td=55n
meas tran g1_off when v(g1_n)=$&half rise=1 td=80n
meas tran g8_off when v(g8)=$&half fall=1 td=80n
meas tran g2_lead_on when v(g2_lead)=$&half rise=1 td=80n
let delay = g1_on - p1_rise
let delay = delay + (g8_on - p1_rise - delay + abs(g8_on - p1_rise - delay))/2
let delay = delay + (g3_on - p2_rise - delay + abs(g3_on - p2_rise - delay))/2
let driver_delay_ns = 1e9*delay

* at the gates, from the last switch to open to the first to close
let last_off = g3_off + (g2_off - g3_off + abs(g2_off - g3_off))/2
let last_off = last_off + (g2_lead_off - last_off + abs(g2_lead_off - last_off))/2
let first_on = g1_on - (g1_on - g8_on + abs(g1_on - g8_on))/2
let gap1 = first_on - last_off
let last_off = g1_off + (g8_off - g1_off + abs(g8_off - g1_off))/2
let first_on = g3_on - (g3_on - g2_lead_on + abs(g3_on - g2_lead_on))/2
let gap2 = first_on - last_off
let gate_nonoverlap_ns = 1e9*(gap1 + gap2 - abs(gap1 - gap2))/2
let lead_after_sw3_ns = 1e9*(g2_lead_on - g3_on)
print nonoverlap_ns driver_delay_ns gate_nonoverlap_ns lead_after_sw3_ns
.endc
.end

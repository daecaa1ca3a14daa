power path, one fired cycle from rest, 1/2 ratio at 300 uA

* supplies, separate sources for the cell, the drivers and the logic that stands in for the controller
vcell vin_cell 0 {vdd}
vdrive vin_drive 0 {vdd}
vlogic vin_logic 0 {vdd}

* controller stand-in, kit buffers with 1 ns source edges
* one Ph1 request in the high half of the period from 150 ns
vreq req_src 0 pulse(0 {vdd} 150n 1n 1n 24n 10u)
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

* preset, resting in Ph2, so that vout is near 0.78 V when Ph1 comes
.ic v(vout)=0.805 v(xcell.a1)=0.805 v(xcell.b1)=0 v(xcell.a2)=0.805 v(xcell.b2)=0

.save v(vout)

.control
set num_threads=1
tran 50p 260n uic

* a skipped period, then the fired period and the one after it
meas tran vout_100 find v(vout) at=100n
meas tran vout_150 find v(vout) at=150n
meas tran vout_250 find v(vout) at=250n
let skip_step_mv = 1000*(vout_100 - vout_150)
let packet_step_mv = 1000*(vout_250 - vout_150) + 2*skip_step_mv
print packet_step_mv skip_step_mv
.endc
.end

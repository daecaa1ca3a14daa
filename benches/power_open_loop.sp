power path open loop, 1/2 ratio at 300 uA and 1/3 ratio at 150 uA, firing every cycle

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

.save v(vout) v(vin_cell) i(vcell) i(vdrive)

.control
set num_threads=1

* 1/2 ratio, 300 uA, last 10 cycles of 2 us
tran 50p 2u uic
meas tran vout_full_rate_v avg v(vout) from=1.5u to=2u
meas tran vout_pp pp v(vout) from=1.5u to=2u
meas tran cell_current avg i(vcell) from=1.5u to=2u
meas tran drive_current avg i(vdrive) from=1.5u to=2u
meas tran supply avg v(vin_cell) from=1.5u to=2u
let ripple_full_rate_mv = 1000*vout_pp
let gate_drive_uw = -1e6*supply*drive_current
let input_uw = -1e6*supply*(cell_current + drive_current)
let gate_drive_share_pct = 100*gate_drive_uw/input_uw
let efficiency_pct = 100*300e-6*vout_full_rate_v/(1e-6*input_uw)
print vout_full_rate_v ripple_full_rate_mv gate_drive_uw gate_drive_share_pct efficiency_pct

* 1/3 ratio, 150 uA
alter vhalf dc=0
alter iload dc=150u
tran 50p 2u uic
meas tran vout_third_full_rate_v avg v(vout) from=1.5u to=2u
meas tran vout_third_pp pp v(vout) from=1.5u to=2u
meas tran cell_current_third avg i(vcell) from=1.5u to=2u
meas tran drive_current_third avg i(vdrive) from=1.5u to=2u
meas tran supply_third avg v(vin_cell) from=1.5u to=2u
let ripple_third_full_rate_mv = 1000*vout_third_pp
let gate_drive_third_uw = -1e6*supply_third*drive_current_third
let input_third_uw = -1e6*supply_third*(cell_current_third + drive_current_third)
let gate_drive_third_share_pct = 100*gate_drive_third_uw/input_third_uw
print vout_third_full_rate_v ripple_third_full_rate_mv gate_drive_third_uw gate_drive_third_share_pct
.endc
.end

model fit: power path @WHAT@

* Template filled by python/jerrail/fit.py (the fields between at signs) and run at the bench's corner with
* $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front. The power path is wired as in the top level, with
* separate supplies for the cell, the drivers and the logic that stands in for the controller.
vcell vin_cell 0 {vdd}
vdrive vin_drive 0 {vdd}
vlogic vin_logic 0 {vdd}

* controller stand-in: Ph1 requests in the high half of the 20 MHz period, through kit buffers
vreq req_src 0 @REQUEST@
vhalf half_src 0 @HALF_SEL@
xbuf_req req_src 0 0 vin_logic vin_logic ph1_req sky130_fd_sc_hd__buf_2
xbuf_half half_src 0 0 vin_logic vin_logic half_sel sky130_fd_sc_hd__buf_2

* power path, with the top level's estimated wire loads
xnocg vin_drive 0 ph1_req p1 p2 nocg
xdrivers vin_drive 0 p1 p2 half_sel g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n switch_drivers
xcell vin_cell 0 vout g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n 0 power_cell
cwire_ph1_req ph1_req 0 5f
cwire_half_sel half_sel 0 10f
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

* load, and the cell resting in Ph2 at the preset (vout on both top plates, bottom plates at ground)
iload vout 0 dc @LOAD@
.ic v(vout)=@PRESET@ v(xcell.a1)=@PRESET@ v(xcell.b1)=0 v(xcell.a2)=@PRESET@ v(xcell.b2)=0

.save v(vout) v(p1) v(p2) i(vcell) i(vdrive)
.option klu
.tran @STEP@ @STOP@ 0 @STEP@
.end

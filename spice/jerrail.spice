* jerrail top level
.subckt jerrail vin vss vout clk rst_n en mode below above
+ trim_half_low_up0 trim_half_low_up1 trim_half_low_up2 trim_half_low_up3 trim_half_low_down0 trim_half_low_down1 trim_half_low_down2 trim_half_low_down3
+ trim_half_high_up0 trim_half_high_up1 trim_half_high_up2 trim_half_high_up3 trim_half_high_down0 trim_half_high_down1 trim_half_high_down2 trim_half_high_down3
+ trim_third_low_up0 trim_third_low_up1 trim_third_low_up2 trim_third_low_up3 trim_third_low_down0 trim_third_low_down1 trim_third_low_down2 trim_third_low_down3
+ trim_third_high_up0 trim_third_high_up1 trim_third_high_up2 trim_third_high_up3 trim_third_high_down0 trim_third_high_down1 trim_third_high_down2 trim_third_high_down3

* window detector
xbank vin vss vout mode below above
+ trim_half_low_up0 trim_half_low_up1 trim_half_low_up2 trim_half_low_up3 trim_half_low_down0 trim_half_low_down1 trim_half_low_down2 trim_half_low_down3
+ trim_half_high_up0 trim_half_high_up1 trim_half_high_up2 trim_half_high_up3 trim_half_high_down0 trim_half_high_down1 trim_half_high_down2 trim_half_high_down3
+ trim_third_low_up0 trim_third_low_up1 trim_third_low_up2 trim_third_low_up3 trim_third_low_down0 trim_third_low_down1 trim_third_low_down2 trim_third_low_down3
+ trim_third_high_up0 trim_third_high_up1 trim_third_high_up2 trim_third_high_up3 trim_third_high_down0 trim_third_high_down1 trim_third_high_down2 trim_third_high_down3
+ comparator_bank

* pulse-frequency controller
xcontrol clk rst_n en mode below above ph1_req half_sel sink_en
+ density0 density1 density2 density3 density4 density5 vin vss controller

* power path
xnocg vin vss ph1_req p1 p2 nocg
xdrivers vin vss p1 p2 half_sel g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n
+ g6 g6_n g7 g8 g8_n switch_drivers
xpower vin vss vout g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n
+ g6 g6_n g7 g8 g8_n sink_en power_cell

* estimated wire loads of the blocks not drawn yet; the comparator bank's wires come from its
* extraction (its sense, below and above pins included)
cw_ph1_req ph1_req vss 5f
cw_half_sel half_sel vss 10f
cw_sink_en sink_en vss 10f
cw_p1 p1 vss 10f
cw_p2 p2 vss 10f
cw_g1_n g1_n vss 10f
cw_g2_lead g2_lead vss 10f
cw_g2_lead_n g2_lead_n vss 10f
cw_g2 g2 vss 10f
cw_g2_n g2_n vss 10f
cw_g3 g3 vss 10f
cw_g4 g4 vss 10f
cw_g4_n g4_n vss 10f
cw_g5_lead g5_lead vss 10f
cw_g5_lead_n g5_lead_n vss 10f
cw_g5 g5 vss 10f
cw_g5_n g5_n vss 10f
cw_g6 g6 vss 10f
cw_g6_n g6_n vss 10f
cw_g7 g7 vss 10f
cw_g8 g8 vss 10f
cw_g8_n g8_n vss 10f
.ends jerrail

* jerrail window comparators, threshold-modified inverters with trim legs
* Keep PMOS widths out of 0.5 to 0.6 um and pfet_01v8 0.42 um below L = 20, because those kit bins
* get a negative Pclm at ff or ss and ngspice stops on them.
.subckt comparator_bank vin vss sense mode below above
+ trim_half_low_up0 trim_half_low_up1 trim_half_low_up2 trim_half_low_up3 trim_half_low_down0 trim_half_low_down1 trim_half_low_down2 trim_half_low_down3
+ trim_half_high_up0 trim_half_high_up1 trim_half_high_up2 trim_half_high_up3 trim_half_high_down0 trim_half_high_down1 trim_half_high_down2 trim_half_high_down3
+ trim_third_low_up0 trim_third_low_up1 trim_third_low_up2 trim_third_low_up3 trim_third_low_down0 trim_third_low_down1 trim_third_low_down2 trim_third_low_down3
+ trim_third_high_up0 trim_third_high_up1 trim_third_high_up2 trim_third_high_up3 trim_third_high_down0 trim_third_high_down1 trim_third_high_down2 trim_third_high_down3

* half_low first stage
* PMOS 13 x pfet_01v8_lvt 0.42/11.1 at 1.03 V source-gate, strong inversion near its zero-TC point (gm/ID 3.9 /V, own sweep, the tables hold no lvt PMOS)
* NMOS 14 x 0.42/8 in moderate inversion at 0.765 V (gm/ID 8.3 /V, own sweep; 9.0 /V at L = 2, table gmid_nfet_01v8_27C)
* the two temperature coefficients cancel at this bias, and the low PMOS gm/ID keeps the supply shift near 0.3 of the vin change
* 13 PMOS and 14 NMOS units give a 5.5 to 6 mV step near code 0, with the pull-up range widened for the sf corner
xp_half_low_0 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_1 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_2 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_3 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_4 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_5 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_6 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_7 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_8 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_9 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_10 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_11 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_12 stage_half_low sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_0 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_1 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_2 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_3 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_4 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_5 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_6 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_7 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_8 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_9 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_10 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_11 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_12 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_13 stage_half_low sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_low pull-up legs, binary counts of the PMOS unit, minimum switch at the output
xp_half_low_up0_0 leg_half_low_up0 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_up0 stage_half_low trim_half_low_up0_b leg_half_low_up0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up1_0 leg_half_low_up1 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up1_1 leg_half_low_up1 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_up1 stage_half_low trim_half_low_up1_b leg_half_low_up1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up2_0 leg_half_low_up2 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up2_1 leg_half_low_up2 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up2_2 leg_half_low_up2 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up2_3 leg_half_low_up2 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_up2 stage_half_low trim_half_low_up2_b leg_half_low_up2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_0 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_1 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_2 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_3 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_4 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_5 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_6 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_low_up3_7 leg_half_low_up3 sense supply_half vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_up3 stage_half_low trim_half_low_up3_b leg_half_low_up3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_low pull-down legs, binary counts of the NMOS unit, minimum switch at the output
xs_half_low_down0 stage_half_low trim_half_low_down0 leg_half_low_down0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down0_0 leg_half_low_down0 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_down1 stage_half_low trim_half_low_down1 leg_half_low_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down1_0 leg_half_low_down1 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down1_1 leg_half_low_down1 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_down2 stage_half_low trim_half_low_down2 leg_half_low_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down2_0 leg_half_low_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down2_1 leg_half_low_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down2_2 leg_half_low_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down2_3 leg_half_low_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_low_down3 stage_half_low trim_half_low_down3 leg_half_low_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_0 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_1 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_2 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_3 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_4 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_5 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_6 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_low_down3_7 leg_half_low_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_low parked low while its pair is off, 0.42/0.15
xd_half_low stage_half_low mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_low restoring inverter, NMOS 0.42/1.5 and PMOS 0.42/0.5, about 1 uA shoot-through only within 2 mV of the trip
xrp_half_low restored_half_low stage_half_low vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn_half_low restored_half_low stage_half_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half_high first stage
* PMOS 17 x pfet_01v8_lvt 0.64/4.4, each on its own pfet_01v8 0.42/18 held on as a source resistor
* the resistor's falling mobility cancels the lvt PMOS's rising current over temperature and lowers its gm
* a resistor per unit keeps every leg unit equal to a core unit; one shared resistor cut the pull-up range to 22 mV
* NMOS 18 x 0.42/10 (gm/ID 7.3 /V at 0.795 V, own sweep); 17 and 18 units because the resistors lower gm/ID, 5.5 to 6 mV step
xrp_half_high_0 source_p_half_high_0 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_0 stage_half_high sense source_p_half_high_0 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_1 source_p_half_high_1 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_1 stage_half_high sense source_p_half_high_1 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_2 source_p_half_high_2 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_2 stage_half_high sense source_p_half_high_2 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_3 source_p_half_high_3 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_3 stage_half_high sense source_p_half_high_3 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_4 source_p_half_high_4 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_4 stage_half_high sense source_p_half_high_4 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_5 source_p_half_high_5 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_5 stage_half_high sense source_p_half_high_5 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_6 source_p_half_high_6 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_6 stage_half_high sense source_p_half_high_6 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_7 source_p_half_high_7 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_7 stage_half_high sense source_p_half_high_7 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_8 source_p_half_high_8 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_8 stage_half_high sense source_p_half_high_8 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_9 source_p_half_high_9 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_9 stage_half_high sense source_p_half_high_9 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_10 source_p_half_high_10 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_10 stage_half_high sense source_p_half_high_10 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_11 source_p_half_high_11 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_11 stage_half_high sense source_p_half_high_11 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_12 source_p_half_high_12 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_12 stage_half_high sense source_p_half_high_12 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_13 source_p_half_high_13 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_13 stage_half_high sense source_p_half_high_13 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_14 source_p_half_high_14 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_14 stage_half_high sense source_p_half_high_14 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_15 source_p_half_high_15 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_15 stage_half_high sense source_p_half_high_15 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_16 source_p_half_high_16 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_16 stage_half_high sense source_p_half_high_16 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_half_high_0 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_1 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_2 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_3 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_4 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_5 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_6 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_7 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_8 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_9 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_10 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_11 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_12 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_13 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_14 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_15 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_16 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_17 stage_half_high sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_high pull-up legs, binary counts of the PMOS unit, minimum switch at the output
xrp_half_high_up0_0 source_p_half_high_up0_0 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up0_0 leg_half_high_up0 sense source_p_half_high_up0_0 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs_half_high_up0 stage_half_high trim_half_high_up0_b leg_half_high_up0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_half_high_up1_0 source_p_half_high_up1_0 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up1_0 leg_half_high_up1 sense source_p_half_high_up1_0 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up1_1 source_p_half_high_up1_1 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up1_1 leg_half_high_up1 sense source_p_half_high_up1_1 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs_half_high_up1 stage_half_high trim_half_high_up1_b leg_half_high_up1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_half_high_up2_0 source_p_half_high_up2_0 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up2_0 leg_half_high_up2 sense source_p_half_high_up2_0 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up2_1 source_p_half_high_up2_1 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up2_1 leg_half_high_up2 sense source_p_half_high_up2_1 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up2_2 source_p_half_high_up2_2 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up2_2 leg_half_high_up2 sense source_p_half_high_up2_2 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up2_3 source_p_half_high_up2_3 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up2_3 leg_half_high_up2 sense source_p_half_high_up2_3 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs_half_high_up2 stage_half_high trim_half_high_up2_b leg_half_high_up2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_half_high_up3_0 source_p_half_high_up3_0 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_0 leg_half_high_up3 sense source_p_half_high_up3_0 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_1 source_p_half_high_up3_1 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_1 leg_half_high_up3 sense source_p_half_high_up3_1 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_2 source_p_half_high_up3_2 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_2 leg_half_high_up3 sense source_p_half_high_up3_2 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_3 source_p_half_high_up3_3 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_3 leg_half_high_up3 sense source_p_half_high_up3_3 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_4 source_p_half_high_up3_4 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_4 leg_half_high_up3 sense source_p_half_high_up3_4 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_5 source_p_half_high_up3_5 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_5 leg_half_high_up3 sense source_p_half_high_up3_5 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_6 source_p_half_high_up3_6 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_6 leg_half_high_up3 sense source_p_half_high_up3_6 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrp_half_high_up3_7 source_p_half_high_up3_7 vss supply_half vin sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_half_high_up3_7 leg_half_high_up3 sense source_p_half_high_up3_7 vin sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4.4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs_half_high_up3 stage_half_high trim_half_high_up3_b leg_half_high_up3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_high pull-down legs, binary counts of the NMOS unit, minimum switch at the output
xs_half_high_down0 stage_half_high trim_half_high_down0 leg_half_high_down0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down0_0 leg_half_high_down0 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_high_down1 stage_half_high trim_half_high_down1 leg_half_high_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down1_0 leg_half_high_down1 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down1_1 leg_half_high_down1 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_high_down2 stage_half_high trim_half_high_down2 leg_half_high_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down2_0 leg_half_high_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down2_1 leg_half_high_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down2_2 leg_half_high_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down2_3 leg_half_high_down2 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_half_high_down3 stage_half_high trim_half_high_down3 leg_half_high_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_0 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_1 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_2 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_3 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_4 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_5 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_6 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_half_high_down3_7 leg_half_high_down3 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_high parked low while its pair is off, 0.42/0.15
xd_half_high stage_half_high mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half_high restoring inverter, NMOS 0.42/1.5 and PMOS 0.42/0.5, about 1 uA shoot-through only within 2 mV of the trip
xrp_half_high restored_half_high stage_half_high vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn_half_high restored_half_high stage_half_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third_low first stage
* lvt NMOS 9 x 3/8 in weak inversion at 0.505 V (gm/ID 17 /V, own sweep; 18.5 /V at L = 2, table gmid_nfet_01v8_lvt_27C)
* units 3 um wide because 0.42 um lvt units drift 10 mV more over temperature
* each NMOS unit on its own nfet_01v8 0.42/5 held on from vin, whose resistance rises with temperature and cancels the lvt's rising current
* PMOS 9 x pfet_01v8 0.84/11 in moderate inversion at 1.3 V source-gate (gm/ID 5.6 /V at L = 2, table gmid_pfet_01v8_27C)
* 9 units give a 5 to 5.5 mV step near code 0
xp_third_low_0 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_1 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_2 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_3 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_4 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_5 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_6 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_7 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_8 stage_third_low sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_third_low_0 stage_third_low sense source_n_third_low_0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_0 source_n_third_low_0 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_1 stage_third_low sense source_n_third_low_1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_1 source_n_third_low_1 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_2 stage_third_low sense source_n_third_low_2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_2 source_n_third_low_2 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_3 stage_third_low sense source_n_third_low_3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_3 source_n_third_low_3 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_4 stage_third_low sense source_n_third_low_4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_4 source_n_third_low_4 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_5 stage_third_low sense source_n_third_low_5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_5 source_n_third_low_5 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_6 stage_third_low sense source_n_third_low_6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_6 source_n_third_low_6 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_7 stage_third_low sense source_n_third_low_7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_7 source_n_third_low_7 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_8 stage_third_low sense source_n_third_low_8 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_8 source_n_third_low_8 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third_low pull-up legs, binary counts of the PMOS unit, minimum switch at the output
xp_third_low_up0_0 leg_third_low_up0 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs_third_low_up0 stage_third_low trim_third_low_up0_b leg_third_low_up0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_third_low_up1_0 leg_third_low_up1 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up1_1 leg_third_low_up1 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs_third_low_up1 stage_third_low trim_third_low_up1_b leg_third_low_up1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_third_low_up2_0 leg_third_low_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up2_1 leg_third_low_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up2_2 leg_third_low_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up2_3 leg_third_low_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs_third_low_up2 stage_third_low trim_third_low_up2_b leg_third_low_up2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_third_low_up3_0 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_1 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_2 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_3 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_4 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_5 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_6 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_third_low_up3_7 leg_third_low_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs_third_low_up3 stage_third_low trim_third_low_up3_b leg_third_low_up3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third_low pull-down legs, binary counts of the NMOS unit, minimum switch at the output
xs_third_low_down0 stage_third_low trim_third_low_down0 leg_third_low_down0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down0_0 leg_third_low_down0 sense source_n_third_low_down0_0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down0_0 source_n_third_low_down0_0 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_third_low_down1 stage_third_low trim_third_low_down1 leg_third_low_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down1_0 leg_third_low_down1 sense source_n_third_low_down1_0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down1_0 source_n_third_low_down1_0 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down1_1 leg_third_low_down1 sense source_n_third_low_down1_1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down1_1 source_n_third_low_down1_1 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_third_low_down2 stage_third_low trim_third_low_down2 leg_third_low_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down2_0 leg_third_low_down2 sense source_n_third_low_down2_0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down2_0 source_n_third_low_down2_0 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down2_1 leg_third_low_down2 sense source_n_third_low_down2_1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down2_1 source_n_third_low_down2_1 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down2_2 leg_third_low_down2 sense source_n_third_low_down2_2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down2_2 source_n_third_low_down2_2 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down2_3 leg_third_low_down2 sense source_n_third_low_down2_3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down2_3 source_n_third_low_down2_3 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_third_low_down3 stage_third_low trim_third_low_down3 leg_third_low_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_0 leg_third_low_down3 sense source_n_third_low_down3_0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_0 source_n_third_low_down3_0 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_1 leg_third_low_down3 sense source_n_third_low_down3_1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_1 source_n_third_low_down3_1 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_2 leg_third_low_down3 sense source_n_third_low_down3_2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_2 source_n_third_low_down3_2 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_3 leg_third_low_down3 sense source_n_third_low_down3_3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_3 source_n_third_low_down3_3 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_4 leg_third_low_down3 sense source_n_third_low_down3_4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_4 source_n_third_low_down3_4 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_5 leg_third_low_down3 sense source_n_third_low_down3_5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_5 source_n_third_low_down3_5 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_6 leg_third_low_down3 sense source_n_third_low_down3_6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_6 source_n_third_low_down3_6 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_low_down3_7 leg_third_low_down3 sense source_n_third_low_down3_7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_third_low_down3_7 source_n_third_low_down3_7 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third_low parked low while its pair is off, 0.42/0.15
xd_third_low stage_third_low mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third_low restoring inverter, NMOS 0.42/1.5 and PMOS 0.42/0.5, about 1 uA shoot-through only within 2 mV of the trip
xrp_third_low restored_third_low stage_third_low vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn_third_low restored_third_low stage_third_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third_high first stage
* lvt NMOS 8 x 1.5/4 (gm/ID 15 /V, own sweep) and PMOS 8 x pfet_01v8 1.72/8, ratio set for 0.535 V, 2 mV drift over 0 to 85 C
* 8 units give a 5 to 5.5 mV step and 45 mV at code 15
xp_third_high_0 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_1 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_2 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_3 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_4 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_5 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_6 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_7 stage_third_high sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xn_third_high_0 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_1 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_2 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_3 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_4 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_5 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_6 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_7 stage_third_high sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* third_high pull-up legs, binary counts of the PMOS unit, minimum switch at the output
xp_third_high_up0_0 leg_third_high_up0 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xs_third_high_up0 stage_third_high trim_third_high_up0_b leg_third_high_up0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_third_high_up1_0 leg_third_high_up1 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up1_1 leg_third_high_up1 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xs_third_high_up1 stage_third_high trim_third_high_up1_b leg_third_high_up1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_third_high_up2_0 leg_third_high_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up2_1 leg_third_high_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up2_2 leg_third_high_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up2_3 leg_third_high_up2 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xs_third_high_up2 stage_third_high trim_third_high_up2_b leg_third_high_up2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_third_high_up3_0 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_1 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_2 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_3 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_4 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_5 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_6 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xp_third_high_up3_7 leg_third_high_up3 sense supply_third vin sky130_fd_pr__pfet_01v8 w=1.72 l=8 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xs_third_high_up3 stage_third_high trim_third_high_up3_b leg_third_high_up3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third_high pull-down legs, binary counts of the NMOS unit, minimum switch at the output
xs_third_high_down0 stage_third_high trim_third_high_down0 leg_third_high_down0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_high_down0_0 leg_third_high_down0 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs_third_high_down1 stage_third_high trim_third_high_down1 leg_third_high_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_high_down1_0 leg_third_high_down1 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down1_1 leg_third_high_down1 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs_third_high_down2 stage_third_high trim_third_high_down2 leg_third_high_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_high_down2_0 leg_third_high_down2 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down2_1 leg_third_high_down2 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down2_2 leg_third_high_down2 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down2_3 leg_third_high_down2 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs_third_high_down3 stage_third_high trim_third_high_down3 leg_third_high_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_third_high_down3_0 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_1 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_2 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_3 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_4 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_5 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_6 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_third_high_down3_7 leg_third_high_down3 sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* third_high parked low while its pair is off, 0.42/0.15
xd_third_high stage_third_high mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third_high restoring inverter, NMOS 0.42/1.5 and PMOS 0.42/0.5, about 1 uA shoot-through only within 2 mV of the trip
xrp_third_high restored_third_high stage_third_high vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn_third_high restored_third_high stage_third_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair headers 4/0.15, about 950 ohm (3.8 kohm um, table ron_pfet_01v8_27C), 7 mV at the pair current
xh_half supply_half mode_b vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh_third supply_third mode vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair select and leg switch drive
xmode_inv mode vss vss vin vin mode_b sky130_fd_sc_hd__inv_1
xinv_half_low_up0 trim_half_low_up0 vss vss vin vin trim_half_low_up0_b sky130_fd_sc_hd__inv_1
xinv_half_low_up1 trim_half_low_up1 vss vss vin vin trim_half_low_up1_b sky130_fd_sc_hd__inv_1
xinv_half_low_up2 trim_half_low_up2 vss vss vin vin trim_half_low_up2_b sky130_fd_sc_hd__inv_1
xinv_half_low_up3 trim_half_low_up3 vss vss vin vin trim_half_low_up3_b sky130_fd_sc_hd__inv_1
xinv_half_high_up0 trim_half_high_up0 vss vss vin vin trim_half_high_up0_b sky130_fd_sc_hd__inv_1
xinv_half_high_up1 trim_half_high_up1 vss vss vin vin trim_half_high_up1_b sky130_fd_sc_hd__inv_1
xinv_half_high_up2 trim_half_high_up2 vss vss vin vin trim_half_high_up2_b sky130_fd_sc_hd__inv_1
xinv_half_high_up3 trim_half_high_up3 vss vss vin vin trim_half_high_up3_b sky130_fd_sc_hd__inv_1
xinv_third_low_up0 trim_third_low_up0 vss vss vin vin trim_third_low_up0_b sky130_fd_sc_hd__inv_1
xinv_third_low_up1 trim_third_low_up1 vss vss vin vin trim_third_low_up1_b sky130_fd_sc_hd__inv_1
xinv_third_low_up2 trim_third_low_up2 vss vss vin vin trim_third_low_up2_b sky130_fd_sc_hd__inv_1
xinv_third_low_up3 trim_third_low_up3 vss vss vin vin trim_third_low_up3_b sky130_fd_sc_hd__inv_1
xinv_third_high_up0 trim_third_high_up0 vss vss vin vin trim_third_high_up0_b sky130_fd_sc_hd__inv_1
xinv_third_high_up1 trim_third_high_up1 vss vss vin vin trim_third_high_up1_b sky130_fd_sc_hd__inv_1
xinv_third_high_up2 trim_third_high_up2 vss vss vin vin trim_third_high_up2_b sky130_fd_sc_hd__inv_1
xinv_third_high_up3 trim_third_high_up3 vss vss vin vin trim_third_high_up3_b sky130_fd_sc_hd__inv_1

* outputs of the selected pair
xmux_below restored_third_low restored_half_low mode vss vss vin vin below_mux sky130_fd_sc_hd__mux2i_1
xmux_above restored_third_high restored_half_high mode vss vss vin vin above_mux sky130_fd_sc_hd__mux2_1
xbuf_below below_mux vss vss vin vin below sky130_fd_sc_hd__buf_2
xbuf_above above_mux vss vss vin vin above sky130_fd_sc_hd__buf_2
.ends comparator_bank

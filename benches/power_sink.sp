power path output sink, on current, off leakage and the way down from 0.78 V

* supplies
vcell vin 0 {vdd}
vlogic vin_logic 0 {vdd}

* controller's sink_en through the kit buffer that drives the sink gate, with its wire load
ven sink_en 0 {vdd*sink_on}
xbuf_sink sink_en 0 0 vin_logic vin_logic sink sky130_fd_sc_hd__buf_1
cwire_sink sink 0 10f

* switch gates set by the ratio, open in the dc runs and resting in the 1/3 Ph2 for the transient
vph2 ph2 0 {vdd*rest_ph2}
vph2_n ph2_n 0 {vdd*(1 - rest_ph2)}
xcell vin 0 vout vin ph2 ph2_n ph2 ph2_n ph2 0 vin ph2 ph2_n ph2 ph2_n 0 vin ph2 0 vin sink power_cell

vforce force 0 0.78
sforce vout force control 0 switch_model
vcontrol control 0 {1 - rest_ph2}
.model switch_model sw vt=0.5 ron=1m roff=1e12

.param sink_on=1 rest_ph2=0
.ic v(vout)=0.78 v(xcell.a1)=0.78 v(xcell.b1)=0 v(xcell.a2)=0.78 v(xcell.b2)=0
.save v(vout) i(vforce)

.control
set num_threads=1

* on current from 0.50 to 0.86 V, every switch open
dc vforce 0.50 0.86 0.01
meas dc sink_052_ua find i(vforce) at=0.52
meas dc sink_078_ua find i(vforce) at=0.78
meas dc sink_080_ua find i(vforce) at=0.80
let sink_current_052_ua = abs(sink_052_ua)*1e6
let sink_current_078_ua = abs(sink_078_ua)*1e6
let sink_current_080_ua = abs(sink_080_ua)*1e6
print sink_current_052_ua sink_current_078_ua sink_current_080_ua

* off, every switch open
* The figure is all that leaves vout, the open switches' leakage included.
alterparam sink_on=0
reset
dc vforce 0.50 0.86 0.01
meas dc off_080 find i(vforce) at=0.80
meas dc off_052 find i(vforce) at=0.52
meas dc off_086 find i(vforce) at=0.86
let vout_leakage_off_080_pa = abs(off_080)*1e12
let vout_leakage_off_052_pa = abs(off_052)*1e12
* at 0.86 V, the top of the 1/2 ratio's output limits, in uA for the row sink_leakage_off
let vout_leakage_off_086_ua = abs(off_086)*1e6
print vout_leakage_off_080_pa vout_leakage_off_052_pa vout_leakage_off_086_ua

* way down after a change to 1/3 at no load, the cell resting in Ph2 with C1 and C2 across Cout
alterparam sink_on=1
alterparam rest_ph2=1
reset
* 20 us, so that a sink of a tenth of its current still gets there
tran 2n 20u uic
meas tran sink_enter_third_s when v(vout)=0.535 fall=1
let sink_enter_third_us = sink_enter_third_s*1e6
print sink_enter_third_us
.endc
.end

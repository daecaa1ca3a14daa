model fit: output sink on, every power switch open

* Template filled by python/jerrail/fit.py (the fields between at signs) and run at the bench's corner
* with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front. The figure is all that leaves vout, the open
* switches' leakage included.
vcell vin 0 {vdd}
vlogic vin_logic 0 {vdd}

* sink_en through the kit buffer that drives the sink gate, with its wire load
ven sink_en 0 {vdd}
xbuf_sink sink_en 0 0 vin_logic vin_logic sink sky130_fd_sc_hd__buf_1
cwire_sink sink 0 10f

* every switch open: NMOS gates low, PMOS gates high
vopen open 0 0
vopen_n open_n 0 {vdd}
xcell vin 0 vout vin open open_n open open_n open 0 vin open open_n open open_n 0 vin open 0 vin sink power_cell

vforce vout 0 0.78
.save v(vout) i(vforce)
.dc vforce @START@ @STOP@ 0.01
.end

# jerrail datasheet

jerrail is a SKY130 hard macro for one module of a battery-powered SoC: a step-down
switched-capacitor converter that turns a 1.75 to 1.85 V input into a regulated 0.78 V rail
(1/2 ratio) or 0.52 V rail (1/3 ratio) for loads from 0 to 300 uA. An eight-switch
series-parallel cell on MIM capacitors fires or skips each cycle of a 20 MHz clock. A window of
two threshold-modified inverter comparators a ratio, with no reference voltage, decides each
cycle, and a production trim sets each comparator's signed 4-bit code on a tester.

Every figure below names where it comes from: **schematic** (a transistor run in ngspice where
the comparator bank is its extraction and the other blocks are schematics with estimated wire
loads, which the sign-off labels "schematic"), **extracted** (the drawn bank alone), or **model**
(the real-number SystemVerilog model, `model/jerrail_model.sv`, with parameters fitted from block
runs at the same corner). Each names the run that made it.

## Block diagram

```
             mode, en, clk, rst_n
                    |
vout -> comparator_bank -> below, above -> controller -> ph1_req -> nocg -> p1, p2
          (trim pins)         |                                              |
                              +-> pins                  switch_drivers <-----+
                                                              |
                                          vin -> power_cell (Sw1..Sw8, C1, C2, Cout) -> vout
```

| Block | Contents |
|---|---|
| power_cell | Sw1 to Sw8, C1 and C2 (45.9 pF each) and Cout (1.20 nF) on MIM, the output sink |
| switch_drivers | a tapered chain a switch, with the ratio select |
| nocg | non-overlap clock generator, 2.4 ns at tt |
| comparator_bank | four threshold-modified inverter comparators with signed 4-bit trim legs, drawn |
| controller | SystemVerilog, synthesised on sky130_fd_sc_hd: samplers, density accumulator, clock gate |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | input, 1.75 to 1.85 V, also for the comparators and logic |
| vss | supply | ground |
| vout | output | regulated rail |
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | high runs the controller, low parks the cell in Ph2 for trim |
| mode | input | high selects 1/2 (0.78 V), low selects 1/3 (0.52 V) |
| trim_{half,third}_{low,high}_{up,down}[3:0] | input | trim legs; a signed code k sets up = k or down = -k |
| below, above | output | the selected comparator pair, for the tester and the SoC |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input vin | 1.75 | 1.8 | 1.85 | V |
| Temperature | 0 | 27 | 85 | C |
| Load current | 0 | | 300 | uA |
| Clock | | 20 | | MHz |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.75 V, 0 C, MIM and resistors at their
corner) and ff_hot (ff, 1.85 V, 85 C). The crossings of these ranges (ss at 0 C and 1.85 V, ff at
85 C and 1.75 V, the passives at their other corner) were run on the block benches only
(`make crossings`, 2026-12-22, README "Benches").

## Absolute limits

| Quantity | Limit | Worst figure | Run |
|---|---|---|---|
| Voltage across any power device | 1.95 V | see the start-up and ratio-change rows of the electrical table | the sign-off run named there |
| Switch nodes | -0.3 V to vin + 0.3 V | same | same |

The 1.8 V devices of the kit (`nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt`) set the device limit.

## Electrical characteristics

Least, typical (tt) and greatest figure of each row over the corners at which it runs, from one
sign-off run. "(missed)" marks a figure outside its limit, which then stands in
`signoff/pending`. Rows on 8 mismatch samples give the range over the samples.

<!-- electrical table: written by python -m jerrail.datasheet table; do not edit by hand -->
<!-- end of electrical table -->

The comparator noise row is an estimate from `.noise` of half_low at its trip point, over 1 kHz
to 10 MHz: ngspice has no periodic noise analysis and its devices are silent in a transient.

## Production trim

The trim talks to a tester through four calls: set the sense voltage on vout through the tester's
source impedance, set one comparator's signed code, select the pair, and read `below` and `above`.
With `rst_n` and `en` low the cell rests in Ph2 and the controller fires nothing. For each
comparator it binary-searches the code over -15 to +15, measures the trip at the code found and at
its neighbours, keeps the nearest, measures again the first comparator of a pair whose partner
ended at a code other than 0, and refuses a die with any trip more than 10 mV from its bound. It
runs at 27 C and 1.8 V.

Timing: a die takes about 80 to 140 reads (README "Trim"). Each read waits for vout to settle
through the source impedance: with 1 kohm into Cout (1.2 nF) the time constant is 1.2 us, and a
50 mV step settles to 0.1 mV in about 7.5 us (6.2 time constants), against a comparator answer of
under 0.2 us. A die then takes about 1 to 1.5 ms of settling (an estimate from the RC, not a run
on a tester). `make trim SAMPLE=3` runs the procedure on the simulation tester.

The untrimmed spread and the trip after trim at tt, ss_cold and ff_hot (8 samples each) and at the
kit's sf and fs corners are rows of the electrical table. At sf, both comparators of the 1/2 pair
need code +15 on every sample (`trim_range_skewed` in `signoff/pending`).

## Records on the model

`make model` runs these at tt in about half a minute, on the model with the parameters fitted at
tt: steady loads from 10 to 400 uA in each ratio, load steps from 0 to 300 uA and back, 300 uA
after 200 us of idle, and both ratio changes at 10 and 150 uA. Each window is 200 cycles after the
record's own settling; "FAIL" marks a ripple over 50 mV or a mean outside the ratio's limits.
settle_ns runs from the step until vout stays within 5 mV of the range of the segment's last 100
clock edges; window_ns until the first clock edge with vout inside the new window.

<!-- model records: written by python -m jerrail.datasheet model; do not edit by hand -->
<!-- end of model records -->

## Area

| Part | Area | Source |
|---|---|---|
| MIM capacitors (C1, C2, Cout) | see the capacitor area row of the electrical table | schematic, `signoff run` |
| Comparator bank, drawn | 310.4 x 57.3 um = 17,794 um2 | `make layout`, 2026-12-23 |
| Controller, placed and routed (206 cells on sky130_fd_sc_hd, 40% utilisation) | core 3,661 um2 | `signoff sim signoff/jerrail.toml flow`, 2026-12-23 at commit a83c009 |

## Curves

`make datasheet` writes these pictures from its own runs (`python/jerrail/datasheet.py`); each
picture's title names its run.

Trip points of the extracted bank against temperature and supply, tt, code 0. The bank's trips
follow vin (about 0.3 mV a mV), as an inverter's trip does; the 1 mV steps are the resolution of
the bench's DC sweep.

![comparator trips](datasheet_trips.png)

vout at 300 uA in the 1/2 ratio over the 200 measured cycles at tt (transistors, extracted bank):
mean 790.8 mV and 16.5 mV peak to peak in that run (`make datasheet` at commit 7ea5ccf).

![vout at 300 uA](datasheet_vout_300ua.png)

Efficiency against load in both ratios at tt, on the model with the parameters fitted at tt
(`model/params_fitted_tt.txt`, `make model-params`), and the transistor figure of the vout run
above at 300 uA in the 1/2 ratio. The model's mean at 300 uA matches the transistors within the
specification's 10 mV at every corner (row model_match in the electrical table).

![efficiency against load](datasheet_efficiency.png)

Load steps 0 to 300 uA and back in both ratios at tt, on the model. The overshoot after each step
and the limit cycle that the 1/2 ratio keeps at 300 uA come from the window's late answer and from
N walking one step a frame; they are the loop's open case M6 (records below).

![load steps](datasheet_load_step.png)

Layout of the comparator bank (`make layout`).

![comparator bank layout](comparator_bank_layout.png)

The controller as routed by the kit's stock OpenROAD flow (`make flow`, `flow/plot_layout.py`).

![controller layout](controller_layout.png)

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

## Control sequences

The controller samples `mode`, `en`, `below` and `above` at each rising clock edge.

- **Start-up.** From the release of `rst_n` every cycle fires while vout climbs to the window, and
  N holds its reset value of 48 until the pair first sees vout out from under the window; the same
  holds after `en` rises and after a ratio change. From there the loop regulates from N = 48 and
  walks N to the load (a start-up into 2.6 kohm in the 1/2 ratio is inside the ripple limit from
  4 us on, bench `startup_load`).
- **Ratio change.** The ratio select follows `mode` two clock edges after the pin moves. The cycle
  between those edges fires nothing, so the select moves while the cell rests in Ph2, at least half
  a period after the last Ph1 pulse and with none in the period it starts.
- **Entry to the 1/3 ratio.** On every way into the 1/3 ratio (the `mode` pin falling, `en` rising,
  `rst_n` released) the output sink is armed. It runs in each cycle after a sample of the 1/3 pair
  that says `above`, the first sample counted being the one taken five edges after the select moved
  (so the sink starts at the eighth edge after the pin at the earliest), and stops for good at the
  first counted sample that does not say `above`. At no load vout enters the 1/3 window in under 2 us (logic
  bench, 2026-12-23; transistor rows in the electrical table).
- **en low.** Nothing fires and the sink is off at once (the pin gates both without waiting for a
  clock edge); a Ph1 pulse already running finishes whole.
- **rst_n low.** As en low, and the controller's registers reset: N to 48, the mode sample to the
  1/2 ratio, so the select takes the 1/2 level (C2 floating) at the next clock edge, never inside a
  Ph1 pulse. After the release the select follows `mode` again two edges later.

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
Figures of clean-clone .ci/run at commit 4ff608a (2026-12-24).

| Parameter | Limit | Min | Typ (tt) | Max | Corners | Source |
|---|---|---|---|---|---|---|
| Mean output, 1/2 ratio, 300 uA, typical alone | 0.7 to 0.86 V | 0.7899 | 0.7899 | 0.7899 | tt | schematic |
| Mean output, 1/2 ratio, 300 uA | 0.7 to 0.86 V | 0.7499 | 0.7899 | 0.7981 | tt, ss_cold, ff_hot | schematic |
| Mean output, 1/3 ratio, 150 uA | 0.45 to 0.59 V | 0.5065 | 0.5318 | 0.551 | tt, ss_cold, ff_hot | schematic |
| Output ripple peak to peak, 1/2 ratio, 300 uA | at most 50 mV | 16.23 | 16.23 | 22.61 | tt, ss_cold, ff_hot | schematic |
| Efficiency, 1/2 ratio, 300 uA | at least 55 % | 60.25 | 65.94 | 66.12 | tt, ss_cold, ff_hot | schematic |
| Input current at no load, each ratio | at most 30 uA | 14.58 | 14.58 to 16.96 | 16.96 | tt | schematic |
| Trip point after trim, distance from its bound, each comparator | at most 10 mV | 0 | 0.083 to 2.997 | 2.997 | tt, ss_cold, ff_hot | schematic |
| Model mean output against transistors, 1/2 ratio, 300 uA | at most 10 mV | 0.2035 | 0.2035 | 3.605 | tt, ss_cold, ff_hot | schematic |
| Controller self-checking bench around the model, failures | at most 0 | 0 | 0 | 0 | tt | configured |
| Controller reset test in Icarus, unknown outputs | at most 0 | 0 | 0 | 0 | tt | configured |
| Controller setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.1993 | 0.1993 | 0.1993 | tt | configured |
| Controller hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.0613 | 0.0613 | 0.0613 | tt | configured |
| Controller routing violations | at most 0 | 0 | 0 | 0 | tt | configured |
| Output ripple peak to peak, 1/2 ratio, 300 uA, typical (stretch) | at most 25 mV (stretch) | 16.23 | 16.23 | 16.23 | tt | schematic |
| Efficiency, 1/2 ratio, 300 uA, typical (stretch) | at least 68 % (stretch) | 65.94 | 65.94 | 65.94 | tt | schematic |
| Comparator input-referred noise, an estimate from .noise | reported | 83.36 | 83.36 | 83.36 | tt | schematic |
| Trip point before trim, offset from its bound, each comparator | reported | -13.36 | -3.656 to 1.622 | 11.95 | tt, ss_cold, ff_hot | schematic |
| MIM capacitor area, flying and output | reported | 6.336e+05 | 6.336e+05 | 6.336e+05 | tt | schematic |
| Share of skipped cycles, 1/2 ratio, 300 uA, so that the loop is shown closed | at least 1 % | 21.5 | 21.5 | 21.5 | tt | schematic |
| Change of the density code N across the measured window, 1/2 ratio, 300 uA | at most 1 | 0 | 0 | 0 | tt | schematic |
| Mean output at no load, 1/2 ratio | 0.7 to 0.86 V | 0.8011 | 0.8219 | 0.8454 | tt, ss_cold, ff_hot | schematic |
| Mean output at no load, 1/3 ratio | 0.45 to 0.59 V | 0.5425 | 0.5542 | 0.5739 | tt, ss_cold, ff_hot | schematic |
| Lowest switch node during start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at least -0.3 V | -0.07758 | -0.07138 | -0.07138 | tt, ss_cold, ff_hot | schematic |
| Largest voltage across any two terminals of a power-path device (switches, sink, drivers) during start-up, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at most 1.95 V | 1.828 | 1.871 | 1.923 | tt, ss_cold, ff_hot | schematic |
| Highest switch node above vin during start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at most 0.3 V | 0.02045 | 0.02581 | 0.03462 | tt, ss_cold, ff_hot | schematic |
| Lowest switch node across a 1/3 to 1/2 ratio change, 2.6 kOhm load (300 uA at 0.78 V) | at least -0.3 V | -0.07793 | -0.07155 | -0.07155 | tt, ss_cold, ff_hot | schematic |
| Largest voltage across any two terminals of a power-path device (switches, sink, drivers) across a 1/3 to 1/2 ratio change, 2.6 kOhm load (300 uA at 0.78 V) | at most 1.95 V | 1.838 | 1.884 | 1.94 | tt, ss_cold, ff_hot | schematic |
| Highest switch node above vin across a 1/3 to 1/2 ratio change, 2.6 kOhm load (300 uA at 0.78 V) | at most 0.3 V | 0.07235 | 0.08422 | 0.08961 | tt, ss_cold, ff_hot | schematic |
| Ripple over cycles 80 to 280 after a start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at most 50 mV | 13.99 | 13.99 | 22.09 | tt, ss_cold, ff_hot | schematic |
| Mean output over cycles 80 to 280 after a start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | 0.7 to 0.86 V | 0.7504 | 0.7851 | 0.7957 | tt, ss_cold, ff_hot | schematic |
| Time from the last rise of ph1_req to the fall of rst_n, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load | 1 to 24 ns | 10.41 | 10.48 | 10.53 | tt, ss_cold, ff_hot | schematic |
| Changes of the ratio select while ph1_req is high, the edge that starts a pulse included, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load | 0 to 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot | schematic |
| Changes of the ratio select, either way, from the fall of rst_n inside Ph1 to the end of the case, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load | at least 1 | 2 | 2 | 2 | tt, ss_cold, ff_hot | schematic |
| Lowest switch node, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load (200 uA at 0.52 V) | at least -0.3 V | -0.06383 | -0.0581 | -0.0581 | tt, ss_cold, ff_hot | schematic |
| Largest voltage across any two terminals of a power-path device (switches, sink, drivers), start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load (200 uA at 0.52 V) | at most 1.95 V | 1.828 | 1.884 | 1.94 | tt, ss_cold, ff_hot | schematic |
| Highest switch node above vin, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load (200 uA at 0.52 V) | at most 0.3 V | 0.07513 | 0.08402 | 0.09005 | tt, ss_cold, ff_hot | schematic |
| Change of the density code N across the measured window, 1/3 ratio, 150 uA | at most 1 | 3 | 3 | 3 (missed) | tt | schematic |
| Mean output, 1/2 ratio, 30 uA | 0.7 to 0.86 V | 0.8027 | 0.8027 | 0.8027 | tt | schematic |
| Ripple, 1/2 ratio, 30 uA | at most 50 mV | 37.88 | 37.88 | 37.88 | tt | schematic |
| Mean output, 1/2 ratio, 100 uA | 0.7 to 0.86 V | 0.7904 | 0.7904 | 0.7904 | tt | schematic |
| Ripple, 1/2 ratio, 100 uA | at most 50 mV | 47.85 | 47.85 | 47.85 | tt | schematic |
| Mean output, 1/3 ratio, 50 uA | 0.45 to 0.59 V | 0.5356 | 0.5356 | 0.5356 | tt | schematic |
| Ripple, 1/3 ratio, 50 uA | at most 50 mV | 27.77 | 27.77 | 27.77 | tt | schematic |
| Mean output over the 200 cycles after 300 uA returns from idle, 1/2 ratio | 0.7 to 0.86 V | 0.7538 | 0.7832 | 0.7977 | tt, ss_cold, ff_hot | schematic |
| Ripple over the 200 cycles after 300 uA returns from idle, 1/2 ratio | at most 50 mV | 69.49 | 73.51 | 83.26 (missed) | tt, ss_cold, ff_hot | schematic |
| Time from a 1/2 to 1/3 change until the comparators see vout inside or under the 1/3 window, 0 uA | at most 5000 ns | 1750 | 1900 | 1900 | tt, ss_cold, ff_hot | schematic |
| Output at the end of a 1/2 to 1/3 change, 5.5 us after it, 0 uA | 0.45 to 0.59 V | 0.5403 | 0.5536 | 0.5708 | tt, ss_cold, ff_hot | schematic |
| Lowest switch node across a 1/2 to 1/3 change, 0 uA | at least -0.3 V | -0.08004 | -0.07285 | -0.07285 | tt, ss_cold, ff_hot | schematic |
| Highest switch node above vin across a 1/2 to 1/3 change, 0 uA | at most 0.3 V | 0.07216 | 0.0839 | 0.08943 | tt, ss_cold, ff_hot | schematic |
| Largest voltage across a power device across a 1/2 to 1/3 change, 0 uA | at most 1.95 V | 1.83 | 1.884 | 1.939 | tt, ss_cold, ff_hot | schematic |
| Time from a 1/2 to 1/3 change until the comparators see vout inside or under the 1/3 window, 10 uA | at most 5000 ns | 1700 | 1800 | 1800 | tt, ss_cold, ff_hot | schematic |
| Output at the end of a 1/2 to 1/3 change, 5.5 us after it, 10 uA | 0.45 to 0.59 V | 0.5332 | 0.5429 | 0.5629 | tt, ss_cold, ff_hot | schematic |
| Lowest switch node across a 1/2 to 1/3 change, 10 uA | at least -0.3 V | -0.08071 | -0.07226 | -0.07226 | tt, ss_cold, ff_hot | schematic |
| Highest switch node above vin across a 1/2 to 1/3 change, 10 uA | at most 0.3 V | 0.07243 | 0.08467 | 0.09013 | tt, ss_cold, ff_hot | schematic |
| Largest voltage across a power device across a 1/2 to 1/3 change, 10 uA | at most 1.95 V | 1.831 | 1.885 | 1.94 | tt, ss_cold, ff_hot | schematic |
| Time from a 1/2 to 1/3 change with en low across it (low a quarter period before the change to 1 us after it) until the comparators see vout inside or under the 1/3 window, 0 uA | at most 5000 ns | 2450 | 2600 | 2600 | tt, ss_cold, ff_hot | schematic |
| Output at the end of a 1/2 to 1/3 change with en low across it, 5.5 us after the change, 0 uA | 0.45 to 0.59 V | 0.5404 | 0.5536 | 0.5706 | tt, ss_cold, ff_hot | schematic |
| Lowest switch node across a 1/2 to 1/3 change with en low across it, 0 uA | at least -0.3 V | -0.08004 | -0.07285 | -0.07285 | tt, ss_cold, ff_hot | schematic |
| Highest switch node above vin across a 1/2 to 1/3 change with en low across it, 0 uA | at most 0.3 V | 0.07246 | 0.08365 | 0.08993 | tt, ss_cold, ff_hot | schematic |
| Largest voltage across a power device across a 1/2 to 1/3 change with en low across it, 0 uA | at most 1.95 V | 1.83 | 1.884 | 1.94 | tt, ss_cold, ff_hot | schematic |
| Share of the last 20 cycles (last 1 us) of a 1/2 to 1/3 change in which the output sink's gate was high at any time, 0 uA | at most 0 % | 0 | 0 | 0 | tt, ss_cold, ff_hot | schematic |
| Mean input current over the last 1 us of a 1/2 to 1/3 change, in which no cycle may fire (one there fails the measure, as its mean would read where it lands), blocks and controller, 0 uA, held to the specification's no-load limit | at most 30 uA | 10.63 | 14.64 | 28.38 | tt, ss_cold, ff_hot | schematic |
| Share of the last 20 cycles (last 1 us) of a 1/2 to 1/3 change in which the output sink's gate was high at any time, 10 uA | at most 0 % | 0 | 0 | 0 | tt, ss_cold, ff_hot | schematic |
| Mean input current over whole burst periods after a 1/2 to 1/3 change, 10 uA: from the start of the first burst after the landing on the 1/3 window to the start of the last burst of the 17.5 us run, at least 3 periods, blocks and controller, held to the specification's no-load limit | at most 30 uA | 18.29 | 21.52 | 36.05 (missed) | tt, ss_cold, ff_hot | schematic |
| Share of the last 20 cycles (last 1 us) of a 1/2 to 1/3 change in which the output sink's gate was high at any time, 0 uA, en low across the change | at most 0 % | 0 | 0 | 0 | tt, ss_cold, ff_hot | schematic |
| Mean input current over the last 1 us of a 1/2 to 1/3 change, in which no cycle may fire (one there fails the measure, as its mean would read where it lands), blocks and controller, 0 uA, en low across the change, held to the specification's no-load limit | at most 30 uA | 10.63 | 14.64 | 28.39 | tt, ss_cold, ff_hot | schematic |
| Model output firing every cycle, 1/2 ratio, 300 uA, from the fit of its block runs | at least 0.795 V | 0.8115 | 0.8115 | 0.8115 | tt | schematic |
| Cycles with sink_en high in the logic bench's measured windows and over the last 1 us of its 1/2 to 1/3 change | at most 0 | 0 | 0 | 0 | tt | configured |
| Worst ripple over the model's load sweep at tt: steady loads from 0 to 300 uA in each ratio from N at either end, and steps between idle, light and full load | at most 50 mV | 81.99 | 81.99 | 81.99 (missed) | tt | configured |
| Current out of vout at 0.86 V with sink_en low and every power switch open (the sink's leakage, the open switches' included) | at most 0.3 uA | 0.009054 |  | 0.009054 | ff_hot | schematic |
| Output sink current at 0.52 V with sink_en high, every power switch open | at least 150 uA | 204.1 | 232 | 235.4 | tt, ss_cold, ff_hot | schematic |
| Trip point after trim at the kit's sf corner, distance from its bound, each comparator | at most 10 mV | 0.237 | 0.237 to 8.73 | 8.73 | tt | schematic |
| Trip point after trim at the kit's fs corner, distance from its bound, each comparator | at most 10 mV | 0.469 | 0.469 to 4.043 | 4.043 | tt | schematic |
| Trip point before trim at the kit's sf corner, offset from its bound, each comparator | reported | -70.55 | -70.55 to -32.58 | -32.58 | tt | schematic |
| Trip point before trim at the kit's fs corner, offset from its bound, each comparator | reported | 31.17 | 31.17 to 64.45 | 64.45 | tt | schematic |
| Model comparators' answer to ramps of 0.025 to 0.25 mV/ns through each trip, largest distance from the bank's, each comparator and edge | at most 10 % | 3.939 | 6.045 | 8.662 | tt, ss_cold, ff_hot | schematic |
| Model ripple against transistors, 1/2 ratio, 300 uA (the model_match window) | at most 5 mV | 1.561 | 1.561 | 8.246 (missed) | tt, ss_cold, ff_hot | schematic |
| Model final density code N against transistors, 1/2 ratio, 300 uA (the model_match window) | at most 2 | 0 | 0 | 5 (missed) | tt, ss_cold, ff_hot | schematic |
| Model mean output against transistors over the 100 cycles after 300 uA returns from 60 cycles of idle, 1/2 ratio | at most 10 mV | 0.2575 | 0.2575 | 0.824 | tt, ss_cold, ff_hot | schematic |
| Model ripple against transistors after 300 uA returns from idle, in units of 10 mV or 20% of the transistors' ripple, whichever is larger | at most 1 | 0.01512 | 0.01512 | 0.791 | tt, ss_cold, ff_hot | schematic |
| Model share of forced samples against transistors after 300 uA returns from idle, points of percent | at most 10 | 1 | 1 | 4 | tt, ss_cold, ff_hot | schematic |
| Model mean output against transistors over the 150 cycles after a step from 300 to 30 uA, 1/2 ratio | at most 10 mV | 1.065 | 3.105 | 4.395 | tt, ss_cold, ff_hot | schematic |
| Model ripple against transistors after a step from 300 to 30 uA, in units of 10 mV or 20% of the transistors' ripple, whichever is larger | at most 1 | 0.1643 | 1.161 | 1.161 (missed) | tt, ss_cold, ff_hot | schematic |
| Model share of forced samples against transistors after a step from 300 to 30 uA, points of percent | at most 10 | 0.6667 | 0.6667 | 1.333 | tt, ss_cold, ff_hot | schematic |
| Largest difference of a parameter of the fit at tt from the committed model/params_fitted_tt.txt, which the logic bench and the load sweep run on | at most 2 % | 0 | 0 | 0 | tt | schematic |
<!-- end of electrical table -->

The Source column is the sign-off's label: "schematic" marks a transistor run in which the
comparator bank is its extraction and the other blocks are schematics (the model rows too, whose
bench fits the model from such block runs and runs the transistor converter beside it);
"configured" marks a command bench that simulates no netlist of the macro (the logic bench and
reset test in Icarus, the OpenROAD flow, which times the kit's slow and fast Liberty itself; both
are judged once, listed under tt). Rows under the model's own bench `model_fit` come from the
model. In the rows of input current and efficiency, the controller's share comes from a run of its
transistors alone at the same corner with each kit cell as the kit's plain netlist, with neither
junction areas nor the cells' own wiring, so that share reads low; no bench of the project takes
the cells as drawn.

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
Records of make datasheet at 4ff608a, from build/model/records.csv.

| record | ratio | load uA | vout_mean_v | vout_min_v | vout_max_v | ripple_mv | efficiency_pct | iin_ua | forced_pct | density_end | settle_ns | window_ns | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| load | half | 10 | 0.8064 | 0.7881 | 0.8278 | 39.74 | 20.37 | 24.59 | 94.75 | 39 |  |  | ok |
| load | half | 25 | 0.8031 | 0.784 | 0.823 | 38.97 | 34.39 | 33.39 | 85.5 | 27 |  |  | ok |
| load | half | 50 | 0.7935 | 0.7741 | 0.8143 | 40.24 | 46.31 | 47.61 | 55 | 9 |  |  | ok |
| load | half | 100 | 0.784 | 0.7751 | 0.7923 | 17.18 | 56.69 | 76.24 | 0 | 15 |  |  | ok |
| load | half | 150 | 0.7936 | 0.7858 | 0.8009 | 15.11 | 61.23 | 107.9 | 0 | 25 |  |  | ok |
| load | half | 200 | 0.7913 | 0.785 | 0.7999 | 14.9 | 63.67 | 138 | 0 | 33 |  |  | ok |
| load | half | 250 | 0.7918 | 0.7834 | 0.7981 | 14.75 | 65.07 | 168.8 | 0 | 42 |  |  | ok |
| load | half | 300 | 0.7897 | 0.7821 | 0.7967 | 14.63 | 66.02 | 199 | 0 | 50 |  |  | ok |
| load | half | 350 | 0.7719 | 0.7631 | 0.7802 | 17.07 | 66.94 | 224 | 0 | 50 |  |  | ok |
| load | half | 400 | 0.7704 | 0.7607 | 0.7778 | 17.13 | 67.38 | 253.8 | 0 | 57 |  |  | ok |
| load | third | 10 | 0.5425 | 0.5314 | 0.5548 | 23.43 | 13.95 | 21.71 | 91.75 | 34 |  |  | ok |
| load | third | 25 | 0.5366 | 0.5258 | 0.5501 | 24.31 | 23.99 | 29.83 | 63 | 8 |  |  | ok |
| load | third | 50 | 0.533 | 0.5278 | 0.5383 | 10.49 | 32.99 | 44.85 | 0 | 13 |  |  | ok |
| load | third | 100 | 0.5315 | 0.5273 | 0.5365 | 9.21 | 39.5 | 74.52 | 0 | 26 |  |  | ok |
| load | third | 150 | 0.5341 | 0.5296 | 0.5384 | 8.734 | 41.27 | 108 | 0 | 42 |  |  | ok |
| load | third | 200 | 0.5256 | 0.5206 | 0.5309 | 10.28 | 43.92 | 133.1 | 0 | 50 |  |  | ok |
| load | third | 250 | 0.5079 | 0.5017 | 0.5145 | 12.85 | 47.1 | 149.5 | 0 | 50 |  |  | ok |
| load | third | 300 | 0.5101 | 0.4988 | 0.5126 | 13.77 | 47.1 | 180.5 | 0 | 63 |  |  | ok |
| load | third | 350 | 0.4971 | 0.4956 | 0.4986 | 3.006 | 48.72 | 198.4 | 100 | 63 |  |  | ok |
| load | third | 400 | 0.483 | 0.4813 | 0.4847 | 3.435 | 49.84 | 215.4 | 100 | 63 |  |  | ok |
| load step | half | 0 -> 300 | 0.7832 | 0.7419 | 0.8238 | 81.99 | 66.13 | 195.4 | 2.75 | 47 | 550 |  | FAIL: ripple 82.0 mV over 50 mV |
| load step | half | 300 -> 0 | 0.8324 | 0.7805 | 0.8327 | 52.21 | 7.686 | 19.85 | 99 | 46 | 250 |  | FAIL: ripple 52.2 mV over 50 mV |
| load step | third | 0 -> 300 | 0.505 | 0.49 | 0.5555 | 65.58 | 47.72 | 174.2 | 6.5 | 59 | 450 |  | FAIL: ripple 65.6 mV over 50 mV |
| load step | third | 300 -> 0 | 0.5638 | 0.5029 | 0.5642 | 61.38 | 6.725 | 17.81 | 98.5 | 58 | 350 |  | FAIL: ripple 61.4 mV over 50 mV |
| after idle | half | 0 for 200 us -> 300 | 0.7832 | 0.7419 | 0.8238 | 81.99 | 66.13 | 195.4 | 2.75 | 47 | 550 |  | FAIL: ripple 82.0 mV over 50 mV |
| ratio change | third | 10, from half |  | 0.5041 | 0.7958 |  |  | 22.5 | 91.75 | 38 | 1950 | 1650 | ok |
| ratio change | third | 150, from half |  | 0.4901 | 0.7968 |  |  | 90.02 | 9.25 | 28 | 6800 | 1100 | ok |
| ratio change | half | 10, from third |  | 0.5452 | 0.8322 |  |  | 32.37 | 96.25 | 40 | 550 | 500 | ok |
| ratio change | half | 150, from third |  | 0.5258 | 0.8179 |  |  | 115.6 | 27 | 25 | 1.495e+04 | 600 | ok |
<!-- end of model records -->

## Load sweep on the model

`make sweep` runs the loop on the model with the parameters fitted at tt, ss_cold and ff_hot
(`model/params_fitted_CORNER.txt`, from `make model-params CORNER=...`), in each ratio: steady loads
from 0 to 300 uA with N started at either end of its range (0 and 63), and steps between idle
(0 uA), light (30 uA) and full load (300 uA) in both directions from N's reset value. A steady
point runs 800 cycles and is measured over the next 200; a step comes after 800 cycles at the first
load and is measured over the 200 cycles after it. density_settle_us runs from the start (the step)
until N stays within one step of where it ends, over 1000 cycles (the 800 after the step); "moving"
marks an N still outside that band within the last 200 cycles. The bench `sweep` runs the tt sweep
in CI and holds its worst ripple to 50 mV.

<!-- load sweep: written by python -m jerrail.datasheet sweep; do not edit by hand -->
Tables of make sweep at 4ff608a, from build/sweep/CORNER/sweep.csv.

### tt

| ratio | case | start | ripple_mv | vout_mean_v | forced_pct | density_end | density_settle_us |
|---|---|---|---|---|---|---|---|
| half | 0 uA | N = 0 | 0.0 | 0.7800 | 0.0 | 0 | 0.0 |
| half | 0 uA | N = 63 | 0.0 | 0.8344 | 100.0 | 62 | 0.0 |
| half | 10 uA | N = 0 | 37.1 | 0.7844 | 29.0 | 1 | 41.2 (moving) |
| half | 10 uA | N = 63 | 49.1 | 0.8085 | 96.0 | 55 | 38.4 |
| half | 30 uA | N = 0 | 18.2 | 0.7721 | 0.0 | 4 | 4.0 |
| half | 30 uA | N = 63 | 48.6 | 0.8046 | 88.5 | 41 | 47.6 (moving) |
| half | 50 uA | N = 0 | 18.2 | 0.7775 | 0.0 | 7 | 6.0 |
| half | 50 uA | N = 63 | 41.2 | 0.7980 | 74.5 | 29 | 46.8 (moving) |
| half | 100 uA | N = 0 | 19.5 | 0.7672 | 0.0 | 13 | 8.0 |
| half | 100 uA | N = 63 | 12.2 | 0.7909 | 0.0 | 16 | 32.8 |
| half | 150 uA | N = 0 | 18.2 | 0.7691 | 0.0 | 20 | 14.4 |
| half | 150 uA | N = 63 | 15.1 | 0.7936 | 0.0 | 25 | 30.8 |
| half | 200 uA | N = 0 | 19.1 | 0.7646 | 0.0 | 26 | 16.4 |
| half | 200 uA | N = 63 | 16.3 | 0.7849 | 0.0 | 31 | 31.2 |
| half | 250 uA | N = 0 | 18.6 | 0.7653 | 0.0 | 33 | 18.4 |
| half | 250 uA | N = 63 | 14.8 | 0.7918 | 0.0 | 42 | 15.2 |
| half | 300 uA | N = 0 | 16.9 | 0.7651 | 0.0 | 40 | 20.0 |
| half | 300 uA | N = 63 | 13.8 | 0.7934 | 0.0 | 52 | 7.2 |
| third | 0 uA | N = 0 | 0.0 | 0.5200 | 0.0 | 0 | 0.0 |
| third | 0 uA | N = 63 | 0.0 | 0.5614 | 100.0 | 63 | 0.0 |
| third | 10 uA | N = 0 | 12.3 | 0.5164 | 0.0 | 2 | 2.4 |
| third | 10 uA | N = 63 | 28.9 | 0.5446 | 94.0 | 52 | 40.8 (moving) |
| third | 30 uA | N = 0 | 12.1 | 0.5155 | 0.0 | 6 | 10.8 |
| third | 30 uA | N = 63 | 28.8 | 0.5401 | 78.0 | 32 | 48.0 (moving) |
| third | 50 uA | N = 0 | 13.7 | 0.5060 | 0.0 | 9 | 13.2 |
| third | 50 uA | N = 63 | 17.2 | 0.5298 | 2.0 | 12 | 42.4 (moving) |
| third | 100 uA | N = 0 | 13.4 | 0.5043 | 0.0 | 18 | 25.6 |
| third | 100 uA | N = 63 | 9.0 | 0.5337 | 0.0 | 27 | 22.4 |
| third | 150 uA | N = 0 | 12.5 | 0.5057 | 0.0 | 28 | 16.4 |
| third | 150 uA | N = 63 | 8.5 | 0.5355 | 0.0 | 43 | 13.2 |
| third | 200 uA | N = 0 | 12.9 | 0.5032 | 0.0 | 37 | 12.8 |
| third | 200 uA | N = 63 | 9.5 | 0.5334 | 0.0 | 57 | 6.0 |
| third | 250 uA | N = 0 | 13.4 | 0.5029 | 0.0 | 47 | 9.2 |
| third | 250 uA | N = 63 | 11.5 | 0.5244 | 0.0 | 63 | 0.0 |
| third | 300 uA | N = 0 | 13.8 | 0.5101 | 0.0 | 63 | 5.6 |
| third | 300 uA | N = 63 | 13.8 | 0.5100 | 0.0 | 63 | 0.0 |
| half | 0 -> 30 uA | reset | 48.6 | 0.8054 | 88.5 | 42 | 38.1 (moving) |
| half | 30 -> 0 uA | reset | 0.3 | 0.7951 | 100.0 | 28 | 0.0 |
| half | 0 -> 300 uA | reset | 82.0 | 0.7830 | 5.5 | 47 | 0.0 |
| half | 300 -> 0 uA | reset | 38.3 | 0.8265 | 98.5 | 49 | 0.0 |
| half | 30 -> 300 uA | reset | 59.3 | 0.7694 | 28.0 | 39 | 9.3 |
| half | 300 -> 30 uA | reset | 39.4 | 0.8046 | 88.5 | 45 | 37.7 (moving) |
| third | 0 -> 30 uA | reset | 28.1 | 0.5418 | 82.0 | 42 | 38.1 (moving) |
| third | 30 -> 0 uA | reset | 0.3 | 0.5391 | 100.0 | 20 | 0.0 |
| third | 0 -> 300 uA | reset | 65.6 | 0.5052 | 13.0 | 59 | 2.5 |
| third | 300 -> 0 uA | reset | 50.9 | 0.5615 | 97.5 | 62 | 0.0 |
| third | 30 -> 300 uA | reset | 75.6 | 0.5031 | 38.0 | 59 | 6.1 |
| third | 300 -> 30 uA | reset | 49.7 | 0.5440 | 82.5 | 57 | 37.7 (moving) |

### ss_cold

| ratio | case | start | ripple_mv | vout_mean_v | forced_pct | density_end | density_settle_us |
|---|---|---|---|---|---|---|---|
| half | 0 uA | N = 0 | 0.0 | 0.7800 | 100.0 | 0 | 0.0 |
| half | 0 uA | N = 63 | 0.0 | 0.7800 | 100.0 | 62 | 0.0 |
| half | 10 uA | N = 0 | 14.2 | 0.7663 | 0.0 | 2 | 4.0 |
| half | 10 uA | N = 63 | 46.2 | 0.7989 | 94.5 | 53 | 41.2 (moving) |
| half | 30 uA | N = 0 | 14.2 | 0.7656 | 0.0 | 6 | 9.6 |
| half | 30 uA | N = 63 | 38.4 | 0.7883 | 80.5 | 37 | 45.6 (moving) |
| half | 50 uA | N = 0 | 14.2 | 0.7650 | 0.0 | 10 | 16.0 |
| half | 50 uA | N = 63 | 41.4 | 0.7832 | 60.5 | 29 | 48.0 (moving) |
| half | 100 uA | N = 0 | 15.8 | 0.7523 | 0.0 | 18 | 34.4 |
| half | 100 uA | N = 63 | 11.4 | 0.7836 | 0.0 | 25 | 24.4 |
| half | 150 uA | N = 0 | 16.2 | 0.7465 | 0.0 | 26 | 13.6 |
| half | 150 uA | N = 63 | 11.4 | 0.7809 | 0.0 | 37 | 18.4 |
| half | 200 uA | N = 0 | 14.7 | 0.7552 | 0.0 | 38 | 9.2 |
| half | 200 uA | N = 63 | 11.0 | 0.7821 | 0.0 | 51 | 16.8 |
| half | 250 uA | N = 0 | 15.5 | 0.7478 | 0.0 | 45 | 12.0 |
| half | 250 uA | N = 63 | 11.5 | 0.7770 | 0.0 | 61 | 2.4 |
| half | 300 uA | N = 0 | 13.8 | 0.7588 | 0.0 | 61 | 8.4 |
| half | 300 uA | N = 63 | 13.7 | 0.7622 | 0.0 | 63 | 0.0 |
| third | 0 uA | N = 0 | 0.0 | 0.5200 | 0.0 | 0 | 0.0 |
| third | 0 uA | N = 63 | 0.0 | 0.5487 | 100.0 | 63 | 0.0 |
| third | 10 uA | N = 0 | 46.7 | 0.5122 | 23.5 | 4 | 44.0 (moving) |
| third | 10 uA | N = 63 | 28.7 | 0.5307 | 92.0 | 52 | 40.8 (moving) |
| third | 30 uA | N = 0 | 9.3 | 0.4980 | 0.0 | 8 | 11.6 |
| third | 30 uA | N = 63 | 26.5 | 0.5238 | 63.0 | 28 | 47.2 (moving) |
| third | 50 uA | N = 0 | 9.8 | 0.5009 | 0.0 | 14 | 17.6 |
| third | 50 uA | N = 63 | 22.1 | 0.5178 | 3.5 | 18 | 43.6 (moving) |
| third | 100 uA | N = 0 | 8.9 | 0.5062 | 0.0 | 31 | 15.2 |
| third | 100 uA | N = 63 | 6.5 | 0.5218 | 0.0 | 40 | 17.2 |
| third | 150 uA | N = 0 | 10.3 | 0.4968 | 0.0 | 42 | 7.6 |
| third | 150 uA | N = 63 | 8.1 | 0.5205 | 0.0 | 61 | 2.4 |
| third | 200 uA | N = 0 | 11.4 | 0.4933 | 0.0 | 55 | 6.4 |
| third | 200 uA | N = 63 | 10.8 | 0.5032 | 0.0 | 63 | 0.0 |
| third | 250 uA | N = 0 | 2.8 | 0.4855 | 100.0 | 63 | 3.6 |
| third | 250 uA | N = 63 | 2.8 | 0.4855 | 100.0 | 63 | 0.0 |
| third | 300 uA | N = 0 | 3.4 | 0.4668 | 100.0 | 63 | 3.6 |
| third | 300 uA | N = 63 | 3.4 | 0.4668 | 100.0 | 63 | 0.0 |
| half | 0 -> 30 uA | reset | 45.4 | 0.7904 | 80.0 | 43 | 36.1 (moving) |
| half | 30 -> 0 uA | reset | 0.3 | 0.7922 | 100.0 | 33 | 0.0 |
| half | 0 -> 300 uA | reset | 65.2 | 0.7511 | 14.0 | 57 | 2.1 |
| half | 300 -> 0 uA | reset | 71.9 | 0.8231 | 97.0 | 57 | 0.0 |
| half | 30 -> 300 uA | reset | 86.1 | 0.7462 | 29.5 | 54 | 4.5 |
| half | 300 -> 30 uA | reset | 67.6 | 0.7927 | 82.5 | 54 | 38.1 (moving) |
| third | 0 -> 30 uA | reset | 32.9 | 0.5264 | 75.0 | 43 | 37.3 (moving) |
| third | 30 -> 0 uA | reset | 0.3 | 0.5246 | 100.0 | 14 | 0.0 |
| third | 0 -> 300 uA | reset | 92.3 | 0.4675 | 97.5 | 63 | 1.7 |
| third | 300 -> 0 uA | reset | 82.0 | 0.5470 | 99.0 | 63 | 0.0 |
| third | 30 -> 300 uA | reset | 104.0 | 0.4653 | 97.5 | 63 | 3.3 |
| third | 300 -> 30 uA | reset | 77.4 | 0.5275 | 80.5 | 58 | 38.1 (moving) |

### ff_hot

| ratio | case | start | ripple_mv | vout_mean_v | forced_pct | density_end | density_settle_us |
|---|---|---|---|---|---|---|---|
| half | 0 uA | N = 0 | 0.0 | 0.8344 | 100.0 | 0 | 0.0 |
| half | 0 uA | N = 63 | 0.0 | 0.8474 | 100.0 | 63 | 0.0 |
| half | 10 uA | N = 0 | 54.0 | 0.8059 | 31.0 | 2 | 34.8 |
| half | 10 uA | N = 63 | 51.7 | 0.8325 | 96.0 | 54 | 44.4 (moving) |
| half | 30 uA | N = 0 | 41.7 | 0.7965 | 0.5 | 5 | 8.0 |
| half | 30 uA | N = 63 | 41.9 | 0.8241 | 86.5 | 38 | 47.6 (moving) |
| half | 50 uA | N = 0 | 20.6 | 0.7907 | 0.0 | 7 | 7.2 |
| half | 50 uA | N = 63 | 40.2 | 0.8189 | 69.0 | 28 | 46.8 (moving) |
| half | 100 uA | N = 0 | 19.1 | 0.7979 | 0.0 | 15 | 17.6 |
| half | 100 uA | N = 63 | 13.7 | 0.8054 | 0.0 | 16 | 28.4 |
| half | 150 uA | N = 0 | 20.6 | 0.7814 | 0.0 | 20 | 11.6 |
| half | 150 uA | N = 63 | 16.2 | 0.8125 | 0.0 | 26 | 18.4 |
| half | 200 uA | N = 0 | 21.0 | 0.7816 | 0.0 | 27 | 15.6 |
| half | 200 uA | N = 63 | 15.9 | 0.8120 | 0.0 | 35 | 17.6 |
| half | 250 uA | N = 0 | 20.4 | 0.7811 | 0.0 | 34 | 18.4 |
| half | 250 uA | N = 63 | 15.4 | 0.8134 | 0.0 | 45 | 12.0 |
| half | 300 uA | N = 0 | 20.4 | 0.7802 | 0.0 | 41 | 20.8 |
| half | 300 uA | N = 63 | 15.3 | 0.8119 | 0.0 | 54 | 5.6 |
| third | 0 uA | N = 0 | 0.0 | 0.5659 | 100.0 | 0 | 0.0 |
| third | 0 uA | N = 63 | 0.0 | 0.5733 | 100.0 | 63 | 0.0 |
| third | 10 uA | N = 0 | 14.8 | 0.5315 | 0.0 | 2 | 5.6 |
| third | 10 uA | N = 63 | 29.6 | 0.5642 | 91.5 | 48 | 46.8 (moving) |
| third | 30 uA | N = 0 | 13.6 | 0.5293 | 0.0 | 6 | 11.2 |
| third | 30 uA | N = 63 | 22.4 | 0.5558 | 68.5 | 22 | 48.8 (moving) |
| third | 50 uA | N = 0 | 13.6 | 0.5286 | 0.0 | 10 | 12.8 |
| third | 50 uA | N = 63 | 9.7 | 0.5518 | 0.0 | 14 | 30.4 |
| third | 100 uA | N = 0 | 13.2 | 0.5267 | 0.0 | 20 | 20.0 |
| third | 100 uA | N = 63 | 9.4 | 0.5499 | 0.0 | 28 | 21.2 |
| third | 150 uA | N = 0 | 14.1 | 0.5220 | 0.0 | 29 | 20.0 |
| third | 150 uA | N = 63 | 9.2 | 0.5519 | 0.0 | 45 | 14.8 |
| third | 200 uA | N = 0 | 13.7 | 0.5209 | 0.0 | 39 | 18.4 |
| third | 200 uA | N = 63 | 10.2 | 0.5526 | 0.0 | 63 | 0.0 |
| third | 250 uA | N = 0 | 14.5 | 0.5193 | 0.0 | 49 | 9.6 |
| third | 250 uA | N = 63 | 12.8 | 0.5378 | 0.0 | 63 | 0.0 |
| third | 300 uA | N = 0 | 2.8 | 0.5243 | 100.0 | 0 | 0.0 |
| third | 300 uA | N = 63 | 2.8 | 0.5243 | 100.0 | 63 | 0.0 |
| half | 0 -> 30 uA | reset | 43.0 | 0.8257 | 87.5 | 43 | 38.5 (moving) |
| half | 30 -> 0 uA | reset | 29.9 | 0.8376 | 98.0 | 22 | 0.0 |
| half | 0 -> 300 uA | reset | 78.9 | 0.7986 | 2.5 | 48 | 0.0 |
| half | 300 -> 0 uA | reset | 54.6 | 0.8560 | 98.0 | 47 | 0.0 |
| half | 30 -> 300 uA | reset | 65.5 | 0.7839 | 33.0 | 40 | 9.7 |
| half | 300 -> 30 uA | reset | 49.5 | 0.8262 | 87.0 | 42 | 38.5 (moving) |
| third | 0 -> 30 uA | reset | 27.8 | 0.5583 | 80.5 | 40 | 30.1 (moving) |
| third | 30 -> 0 uA | reset | 0.3 | 0.5541 | 98.5 | 7 | 0.0 |
| third | 0 -> 300 uA | reset | 73.1 | 0.5238 | 98.0 | 63 | 1.3 |
| third | 300 -> 0 uA | reset | 49.6 | 0.5732 | 99.0 | 48 | 0.0 |
| third | 30 -> 300 uA | reset | 89.5 | 0.5220 | 97.0 | 63 | 3.3 |
| third | 300 -> 30 uA | reset | 45.2 | 0.5579 | 79.5 | 40 | 28.9 |
<!-- end of load sweep -->

## Area

| Part | Area | Source |
|---|---|---|
| MIM capacitors (C1, C2, Cout) | see the capacitor area row of the electrical table | schematic, `signoff run` |
| Comparator bank, drawn | 310.4 x 57.3 um = 17,794 um2 | `make layout`, 2026-12-23 |
| Controller, placed and routed (281 cells on sky130_fd_sc_hd, 40% utilisation) | core 5,140 um2 | `sh flow/run.sh`, 2026-12-24 at commit a03bd87 |

## Curves

`make datasheet` writes these pictures from its own runs (`python/jerrail/datasheet.py`); each
picture's title names its run.

Trip points of the extracted bank against temperature and supply, tt, code 0. The bank's trips
follow vin (about 0.3 mV a mV), as an inverter's trip does; the 1 mV steps are the resolution of
the bench's DC sweep.

![comparator trips](datasheet_trips.png)

vout at 300 uA in the 1/2 ratio over the 200 measured cycles at tt (transistors, extracted bank):
mean 789.9 mV and 16.2 mV peak to peak in that run (`make datasheet` at commit 4ff608a).

![vout at 300 uA](datasheet_vout_300ua.png)

Efficiency against load in both ratios at tt, on the model with the parameters fitted at tt
(`model/params_fitted_tt.txt`, `make model-params`), and the transistor figure of the vout run
above at 300 uA in the 1/2 ratio. The model's mean at 300 uA matches the transistors within the
specification's 10 mV at every corner (row model_match in the electrical table), and the model is
held to the transistors where the window acts, after a return of 300 uA from idle and after a step
to 30 uA (rows model_wake_* and model_light_*).

![efficiency against load](datasheet_efficiency.png)

Load steps 0 to 300 uA and back in both ratios at tt, on the model. The swing after each step comes
from the window's late answer and from idle parking a packet over the window; they are the loop's
open cases M6 and N6 (records below).

![load steps](datasheet_load_step.png)

Layout of the comparator bank (`make layout`).

![comparator bank layout](comparator_bank_layout.png)

The controller as routed by the kit's stock OpenROAD flow (`make flow`, `flow/plot_layout.py`).

![controller layout](controller_layout.png)

# jerrail

jerrail is a SKY130 hard macro that turns a 1.75 to 1.85 V input into a regulated 0.78 V rail
(1/2 ratio) or 0.52 V rail (1/3 ratio) for one module of a battery-powered SoC. An eight-switch
series-parallel cell on MIM capacitors is regulated by skipping cycles of a 20 MHz clock. The window
that decides each cycle comes from threshold-modified inverter comparators, so the macro needs no
reference voltage. Because those trip points follow process, each comparator has signed 4-bit trim
legs on pins, and a production trim in Python finds the codes on a tester.

```
             mode, en, clk, rst_n
                    |
vout -> comparator_bank -> below, above -> controller -> ph1_req -> nocg -> p1, p2
          (trim pins)         |                                              |
                              +-> pins                  switch_drivers <-----+
                                                              |
                                          vin -> power_cell (Sw1..Sw8, C1, C2, Cout) -> vout
```

## Results

Every figure below comes from one `signoff run signoff/jerrail.toml` (named above the table), at
each corner of the specification, on transistors in ngspice. In every bench the comparator bank is
its capacitance-only extraction (the bank is drawn, see Layout) and the other blocks are schematics
with estimated wire loads; the sign-off labels such a figure "schematic", because some of its blocks
are, and the Netlist column gives that label. In the converter runs the controller is its gate
netlist as events, and its supply current, which the efficiency and the no-load current include,
comes from its transistors alone at the same corner (see Benches). That run takes each kit cell as
the kit's plain netlist, with neither junction areas nor the cells' own wiring, so the controller's
share of the no-load current and of the efficiency reads low; no bench of the project takes the
cells as drawn. Each converter figure is measured after the trim of its own process corner at 27 C
and 1.8 V. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.75 V, 0 C, MIM low) and ff_hot (ff,
1.85 V, 85 C, MIM low). A range is the least and
greatest of several figures (samples or cases); "(missed)" marks a figure outside its limit, which
then stands in `signoff/pending`. `build/venv/bin/python -m jerrail.results RUN` writes this table from the run's
`build/signoff/jerrail/spec/values.csv`.

<!-- results table: written by python -m jerrail.results; do not edit by hand -->
Figures of clean-clone .ci/run at commit 4ff608a (2026-12-24).

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Mean output, 1/2 ratio, 300 uA, typical alone | 0.7 to 0.86 V | 0.7899 |  |  | schematic |
| Mean output, 1/2 ratio, 300 uA | 0.7 to 0.86 V | 0.7899 | 0.7499 | 0.7981 | schematic |
| Mean output, 1/3 ratio, 150 uA | 0.45 to 0.59 V | 0.5318 | 0.5065 | 0.551 | schematic |
| Output ripple peak to peak, 1/2 ratio, 300 uA | at most 50 mV | 16.23 | 22.61 | 16.79 | schematic |
| Efficiency, 1/2 ratio, 300 uA | at least 55 % | 65.94 | 66.12 | 60.25 | schematic |
| Input current at no load, each ratio | at most 30 uA | 14.58 to 16.96 |  |  | schematic |
| Trip point after trim, distance from its bound, each comparator | at most 10 mV | 0.083 to 2.997 | 0.139 to 2.634 | 0 to 2.156 | schematic |
| Model mean output against transistors, 1/2 ratio, 300 uA | at most 10 mV | 0.2035 | 3.605 | 1.305 | schematic |
| Controller self-checking bench around the model, failures | at most 0 | 0 |  |  | configured |
| Controller reset test in Icarus, unknown outputs | at most 0 | 0 |  |  | configured |
| Controller setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.1993 |  |  | configured |
| Controller hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.0613 |  |  | configured |
| Controller routing violations | at most 0 | 0 |  |  | configured |
| Output ripple peak to peak, 1/2 ratio, 300 uA, typical (stretch) | at most 25 mV (stretch) | 16.23 |  |  | schematic |
| Efficiency, 1/2 ratio, 300 uA, typical (stretch) | at least 68 % (stretch) | 65.94 |  |  | schematic |
| Comparator input-referred noise, an estimate from .noise | reported | 83.36 |  |  | schematic |
| Trip point before trim, offset from its bound, each comparator | reported | -3.656 to 1.622 | -5.391 to 11.95 | -13.36 to 5.391 | schematic |
| MIM capacitor area, flying and output | reported | 6.336e+05 |  |  | schematic |
| Share of skipped cycles, 1/2 ratio, 300 uA, so that the loop is shown closed | at least 1 % | 21.5 |  |  | schematic |
| Change of the density code N across the measured window, 1/2 ratio, 300 uA | at most 1 | 0 |  |  | schematic |
| Mean output at no load, 1/2 ratio | 0.7 to 0.86 V | 0.8219 | 0.8011 | 0.8454 | schematic |
| Mean output at no load, 1/3 ratio | 0.45 to 0.59 V | 0.5542 | 0.5425 | 0.5739 | schematic |
| Lowest switch node during start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at least -0.3 V | -0.07138 | -0.07758 | -0.07314 | schematic |
| Largest voltage across any two terminals of a power-path device (switches, sink, drivers) during start-up, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at most 1.95 V | 1.871 | 1.828 | 1.923 | schematic |
| Highest switch node above vin during start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at most 0.3 V | 0.02581 | 0.02045 | 0.03462 | schematic |
| Lowest switch node across a 1/3 to 1/2 ratio change, 2.6 kOhm load (300 uA at 0.78 V) | at least -0.3 V | -0.07155 | -0.07793 | -0.07346 | schematic |
| Largest voltage across any two terminals of a power-path device (switches, sink, drivers) across a 1/3 to 1/2 ratio change, 2.6 kOhm load (300 uA at 0.78 V) | at most 1.95 V | 1.884 | 1.838 | 1.94 | schematic |
| Highest switch node above vin across a 1/3 to 1/2 ratio change, 2.6 kOhm load (300 uA at 0.78 V) | at most 0.3 V | 0.08422 | 0.07235 | 0.08961 | schematic |
| Ripple over cycles 80 to 280 after a start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | at most 50 mV | 13.99 | 22.09 | 16.92 | schematic |
| Mean output over cycles 80 to 280 after a start-up from an empty output, 1/2 ratio, 2.6 kOhm load (300 uA at 0.78 V) | 0.7 to 0.86 V | 0.7851 | 0.7504 | 0.7957 | schematic |
| Time from the last rise of ph1_req to the fall of rst_n, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load | 1 to 24 ns | 10.48 | 10.41 | 10.53 | schematic |
| Changes of the ratio select while ph1_req is high, the edge that starts a pulse included, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load | 0 to 0 | 0 | 0 | 0 | schematic |
| Changes of the ratio select, either way, from the fall of rst_n inside Ph1 to the end of the case, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load | at least 1 | 2 | 2 | 2 | schematic |
| Lowest switch node, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load (200 uA at 0.52 V) | at least -0.3 V | -0.0581 | -0.05838 | -0.06383 | schematic |
| Largest voltage across any two terminals of a power-path device (switches, sink, drivers), start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load (200 uA at 0.52 V) | at most 1.95 V | 1.884 | 1.828 | 1.94 | schematic |
| Highest switch node above vin, start-up with rst_n falling inside Ph1, 1/3 ratio, 2.6 kOhm load (200 uA at 0.52 V) | at most 0.3 V | 0.08402 | 0.07513 | 0.09005 | schematic |
| Change of the density code N across the measured window, 1/3 ratio, 150 uA | at most 1 | 3 (missed) |  |  | schematic |
| Mean output, 1/2 ratio, 30 uA | 0.7 to 0.86 V | 0.8027 |  |  | schematic |
| Ripple, 1/2 ratio, 30 uA | at most 50 mV | 37.88 |  |  | schematic |
| Mean output, 1/2 ratio, 100 uA | 0.7 to 0.86 V | 0.7904 |  |  | schematic |
| Ripple, 1/2 ratio, 100 uA | at most 50 mV | 47.85 |  |  | schematic |
| Mean output, 1/3 ratio, 50 uA | 0.45 to 0.59 V | 0.5356 |  |  | schematic |
| Ripple, 1/3 ratio, 50 uA | at most 50 mV | 27.77 |  |  | schematic |
| Mean output over the 200 cycles after 300 uA returns from idle, 1/2 ratio | 0.7 to 0.86 V | 0.7832 | 0.7538 | 0.7977 | schematic |
| Ripple over the 200 cycles after 300 uA returns from idle, 1/2 ratio | at most 50 mV | 73.51 (missed) | 83.26 (missed) | 69.49 (missed) | schematic |
| Time from a 1/2 to 1/3 change until the comparators see vout inside or under the 1/3 window, 0 uA | at most 5000 ns | 1900 | 1750 | 1850 | schematic |
| Output at the end of a 1/2 to 1/3 change, 5.5 us after it, 0 uA | 0.45 to 0.59 V | 0.5536 | 0.5403 | 0.5708 | schematic |
| Lowest switch node across a 1/2 to 1/3 change, 0 uA | at least -0.3 V | -0.07285 | -0.08004 | -0.07534 | schematic |
| Highest switch node above vin across a 1/2 to 1/3 change, 0 uA | at most 0.3 V | 0.0839 | 0.07216 | 0.08943 | schematic |
| Largest voltage across a power device across a 1/2 to 1/3 change, 0 uA | at most 1.95 V | 1.884 | 1.83 | 1.939 | schematic |
| Time from a 1/2 to 1/3 change until the comparators see vout inside or under the 1/3 window, 10 uA | at most 5000 ns | 1800 | 1700 | 1750 | schematic |
| Output at the end of a 1/2 to 1/3 change, 5.5 us after it, 10 uA | 0.45 to 0.59 V | 0.5429 | 0.5332 | 0.5629 | schematic |
| Lowest switch node across a 1/2 to 1/3 change, 10 uA | at least -0.3 V | -0.07226 | -0.08071 | -0.07519 | schematic |
| Highest switch node above vin across a 1/2 to 1/3 change, 10 uA | at most 0.3 V | 0.08467 | 0.07243 | 0.09013 | schematic |
| Largest voltage across a power device across a 1/2 to 1/3 change, 10 uA | at most 1.95 V | 1.885 | 1.831 | 1.94 | schematic |
| Time from a 1/2 to 1/3 change with en low across it (low a quarter period before the change to 1 us after it) until the comparators see vout inside or under the 1/3 window, 0 uA | at most 5000 ns | 2600 | 2450 | 2550 | schematic |
| Output at the end of a 1/2 to 1/3 change with en low across it, 5.5 us after the change, 0 uA | 0.45 to 0.59 V | 0.5536 | 0.5404 | 0.5706 | schematic |
| Lowest switch node across a 1/2 to 1/3 change with en low across it, 0 uA | at least -0.3 V | -0.07285 | -0.08004 | -0.07534 | schematic |
| Highest switch node above vin across a 1/2 to 1/3 change with en low across it, 0 uA | at most 0.3 V | 0.08365 | 0.07246 | 0.08993 | schematic |
| Largest voltage across a power device across a 1/2 to 1/3 change with en low across it, 0 uA | at most 1.95 V | 1.884 | 1.83 | 1.94 | schematic |
| Share of the last 20 cycles (last 1 us) of a 1/2 to 1/3 change in which the output sink's gate was high at any time, 0 uA | at most 0 % | 0 | 0 | 0 | schematic |
| Mean input current over the last 1 us of a 1/2 to 1/3 change, in which no cycle may fire (one there fails the measure, as its mean would read where it lands), blocks and controller, 0 uA, held to the specification's no-load limit | at most 30 uA | 14.64 | 10.63 | 28.38 | schematic |
| Share of the last 20 cycles (last 1 us) of a 1/2 to 1/3 change in which the output sink's gate was high at any time, 10 uA | at most 0 % | 0 | 0 | 0 | schematic |
| Mean input current over whole burst periods after a 1/2 to 1/3 change, 10 uA: from the start of the first burst after the landing on the 1/3 window to the start of the last burst of the 17.5 us run, at least 3 periods, blocks and controller, held to the specification's no-load limit | at most 30 uA | 21.52 | 18.29 | 36.05 (missed) | schematic |
| Share of the last 20 cycles (last 1 us) of a 1/2 to 1/3 change in which the output sink's gate was high at any time, 0 uA, en low across the change | at most 0 % | 0 | 0 | 0 | schematic |
| Mean input current over the last 1 us of a 1/2 to 1/3 change, in which no cycle may fire (one there fails the measure, as its mean would read where it lands), blocks and controller, 0 uA, en low across the change, held to the specification's no-load limit | at most 30 uA | 14.64 | 10.63 | 28.39 | schematic |
| Model output firing every cycle, 1/2 ratio, 300 uA, from the fit of its block runs | at least 0.795 V | 0.8115 |  |  | schematic |
| Cycles with sink_en high in the logic bench's measured windows and over the last 1 us of its 1/2 to 1/3 change | at most 0 | 0 |  |  | configured |
| Worst ripple over the model's load sweep at tt: steady loads from 0 to 300 uA in each ratio from N at either end, and steps between idle, light and full load | at most 50 mV | 81.99 (missed) |  |  | configured |
| Current out of vout at 0.86 V with sink_en low and every power switch open (the sink's leakage, the open switches' included) | at most 0.3 uA |  |  | 0.009054 | schematic |
| Output sink current at 0.52 V with sink_en high, every power switch open | at least 150 uA | 232 | 235.4 | 204.1 | schematic |
| Trip point after trim at the kit's sf corner, distance from its bound, each comparator | at most 10 mV | 0.237 to 8.73 |  |  | schematic |
| Trip point after trim at the kit's fs corner, distance from its bound, each comparator | at most 10 mV | 0.469 to 4.043 |  |  | schematic |
| Trip point before trim at the kit's sf corner, offset from its bound, each comparator | reported | -70.55 to -32.58 |  |  | schematic |
| Trip point before trim at the kit's fs corner, offset from its bound, each comparator | reported | 31.17 to 64.45 |  |  | schematic |
| Model comparators' answer to ramps of 0.025 to 0.25 mV/ns through each trip, largest distance from the bank's, each comparator and edge | at most 10 % | 6.045 | 8.662 | 3.939 | schematic |
| Model ripple against transistors, 1/2 ratio, 300 uA (the model_match window) | at most 5 mV | 1.561 | 8.246 (missed) | 2.89 | schematic |
| Model final density code N against transistors, 1/2 ratio, 300 uA (the model_match window) | at most 2 | 0 | 5 (missed) | 0 | schematic |
| Model mean output against transistors over the 100 cycles after 300 uA returns from 60 cycles of idle, 1/2 ratio | at most 10 mV | 0.2575 | 0.4398 | 0.824 | schematic |
| Model ripple against transistors after 300 uA returns from idle, in units of 10 mV or 20% of the transistors' ripple, whichever is larger | at most 1 | 0.01512 | 0.791 | 0.728 | schematic |
| Model share of forced samples against transistors after 300 uA returns from idle, points of percent | at most 10 | 1 | 4 | 3 | schematic |
| Model mean output against transistors over the 150 cycles after a step from 300 to 30 uA, 1/2 ratio | at most 10 mV | 3.105 | 1.065 | 4.395 | schematic |
| Model ripple against transistors after a step from 300 to 30 uA, in units of 10 mV or 20% of the transistors' ripple, whichever is larger | at most 1 | 1.161 (missed) | 0.1688 | 0.1643 | schematic |
| Model share of forced samples against transistors after a step from 300 to 30 uA, points of percent | at most 10 | 0.6667 | 1.333 | 0.6667 | schematic |
| Largest difference of a parameter of the fit at tt from the committed model/params_fitted_tt.txt, which the logic bench and the load sweep run on | at most 2 % | 0 |  |  | schematic |
<!-- end of results table -->

Every row missed in the table stands in `signoff/pending`, with every other open item. The
datasheet (`doc/datasheet.md`) gives the same run's figures as least, typical and greatest.

## Layout

The comparator bank is drawn by `layout/comparator_bank.py`, a gdstk script that places each
comparator's core and trim legs as rows of equal unit devices, interdigitated, with two dummies at
each row end, and the kit's own cells by reference. `make layout` writes
`build/gds/comparator_bank.gds`, extracts it (`signoff extract`, capacitance only), and draws the
picture below (`layout/plot_layout.py` generated it). `signoff run signoff/comparator_bank.toml`
checks it: DRC in KLayout and Magic, LVS in netgen, the extraction, and the trim of the extracted
bank alone at every corner over 8 samples. The kit's KLayout deck that it runs has no rule of the
implants' enclosure of diffusion and tap (nsd.5a and psd.5a of the kit's periphery rules, 0.125 um),
and Magic takes the implants from its device types, so every drawing of the bank is checked for
that rule by `python/jerrail/implants.py`, and the GDS is not kept on a violation. The bank is
310.4 by 57.3 um (17,794 um2).

![comparator bank layout](doc/comparator_bank_layout.png)

## Getting started

```
make typ      # the whole converter at tt, 1/2 ratio, 300 uA: mean output, ripple, efficiency
make check    # the test command: build, unit and RTL tests, both signoff runs, open items
```

Each command builds what it reads first, so either works as the first command on a fresh clone:
the project's Python packages (`python/requirements.txt`) go into a virtual environment in
`build/venv`, made by whichever `python3` comes first on PATH (Debian's own refuses `pip`, PEP 668,
and `make venv BOOT_PYTHON=...` picks another), then Yosys synthesises the controller and the
layout script draws the comparator bank. The first `make typ` spends about half a minute on these
before its run. `make trim SAMPLE=3` runs the production trim on mismatch sample 3 at 27 C and
1.8 V on the extracted bank, which it draws and extracts first as the converter benches' bank, and
prints the four signed codes and trip points with the netlist it trimmed. `make corners` runs the
converter benches at tt, ss_cold and ff_hot, `make layout` draws, extracts and pictures the
comparator bank, `make crossings` runs each block's shortest bench at the crossings of the
operating ranges (outside CI), and `make tables` writes the gm/ID, switch-resistance and
inverter-delay tables under `build/tables/` that the device sizes cite. `make model` runs the
records on the real-number model at tt in about half a minute (efficiency against load in both
ratios, load steps, a long idle, both ratio changes; see Model), `make model-params` fits the
model's parameter file again from block runs at tt (about 5 minutes; `CORNER=ss_cold` or
`CORNER=ff_hot` for those corners' files), `make sweep` runs the loop's load sweep on the model at
the three corners' files and writes its tables into the datasheet (about 5 minutes), `make flow` places and routes
the controller in the kit's stock OpenROAD flow and times it (about 4 minutes), and
`make datasheet` draws the datasheet's curves from its own runs (about 12 minutes).
`tests/test_fresh_clone.py` checks, in a copy of the tracked files, that each of these commands
builds what it reads before its run.

## Tools

The project needs these on the machine, and `.ci/run` checks for them:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and judges each row |
| ngspice 45 and libngspice | every simulation, and the trim's tester session |
| Yosys with `read_slang` | synthesis of the controller onto `sky130_fd_sc_hd` |
| Icarus Verilog 13 | the controller's RTL test, and its gate netlist run as events in the converter benches (ngspice's d_cosim with its Icarus bridge) |
| Python 3 with `venv` (3.11 and 3.13 run here), and the packages of `python/requirements.txt`, which `make venv` installs in `build/venv` | measurements, trim, benches and their tests |
| the SKY130 PDK (`sky130A`) under `$PDK_ROOT` | device models, standard cells and their GDS |
| gdstk (Python) | the comparator bank's layout script |
| Magic, netgen and KLayout | DRC, LVS and extraction of the bank, run by `signoff`; KLayout's Python module draws the layout pictures and checks the bank's implant enclosure |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd) | the controller's place and route and its timing at the slow and fast corners |
| matplotlib (Python) | the datasheet's curves |

`signoff` is not part of this repository. Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which `make check` prints, and `SIGNOFF FAIL` fails CI.

## How it works

The controller samples `below` and `above` at each rising clock edge. A `below` sample forces the
next cycle to fire and an `above` sample forces a skip. Between them a first-order accumulator fires
at a density of N/64, and N (6 bits, reset to 48) moves by one at the end of each 8-cycle frame
towards the side that held more counted forced samples. A forced run only counts as evidence of the
load where the accumulator's own drift ended in it: a run that answers a run of the other sign
within four free samples is the comparators' lag at work and does not count (unless the run before
it did not count either), nor does the rest of an `above` run that has filled a frame. Nothing counts
from a reset, a rise of `en` or a ratio change until vout first leaves the bottom of the window, so
a start-up leaves N where it was. A fired cycle is one Ph1 pulse in the high half of the
clock period, made by a kit clock-gate cell, and between fired cycles the cell rests in Ph2 with
the flying capacitors across the output.

| Port | Direction | Description |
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

The window bounds are 0.765 and 0.795 V in the 1/2 ratio and 0.505 and 0.535 V in the 1/3 ratio.
Each comparator is an inverter sized so that its trip point sits on its bound, followed by a
long-channel restoring inverter. The 1/3 pair uses `nfet_01v8_lvt`. Only the pair selected by `mode`
draws current.

## Trim

The trim talks to a tester through four calls: set the sense voltage (through a source impedance),
set one comparator's signed code, select the pair, and read `below` and `above`. For each comparator
it binary-searches the code over -15 to +15, measures the trip at the code found and at its
neighbours and keeps the nearest, then measures again the first comparator of a pair whose partner
ended at a code other than 0 (the pair shares a header), and refuses a die with any trip more than
10 mV from its bound. The simulation tester keeps one libngspice session of the macro
with `rst_n` and `en` low and the clock held, and takes each read as an operating point. Disabled,
the controller only holds its reset outputs, so the session parks it as kit cells holding those
levels (`spice/controller_parked.spice`): its transistors gave the same codes and trips for sample 3
at 5 to 20 times the cost, and at the sf corner no single operating point, because the master
latches of its flops have more than one state while the clock is held. The
code search reads the range ends only when it reaches them, one read at the mirror of the lower
code's trip tells whether the upper code is nearer, and a die takes about 80 to 140 reads. Every
converter bench first trims its own process corner at 27 C and 1.8 V, for the codes alone, and then
runs with those codes.

For example, `make trim SAMPLE=3` printed this on 2026-12-23 at commit 618c2a5 on the extracted
bank (typical process, mismatch sample 3, controller parked). Sample numbers follow the kit's
mismatch draws in ngspice's hs mode, which differ from its default mode's. On the bank's schematic
the same sample had needed code 0 on half_high (-2.44 mV):

```
trim at tt, sample 3, 27 C, 1.8 V (jerrail)
comparator bank: extracted layout, build/extracted/comparator_bank.spice
comparator    bound V  code   trip V  error mV  untrimmed mV
half_low        0.765    +0   0.7665     +1.54         +1.45
half_high       0.795    +1   0.7973     +2.34         -3.66
third_low       0.505    +0   0.5051     +0.08         +0.08
third_high      0.535    +0   0.5347     -0.28         -0.28
```

A die with any trip more than 10 mV from its bound is refused, and the command then exits with 1.

## Benches

Each converter case is a plain ngspice deck under `benches/converter/` (stimulus, load, preset,
saves and transient written out), which `python/jerrail/converter.py` fills only with the includes,
the trim codes and, in the stress cases, the power devices' nodes to save, then runs and measures.
The cases preset the output and flying capacitors, let the
loop settle for 100 cycles (40 in `half` and `noload`, where N settles within 30 cycles at every
corner) and measure the next 200. They print the mean output, ripple,
efficiency (with the change of stored energy in Cout, C1 and C2 counted), the skipped share of
cycles, the share of samples that a comparator forced (`forced_pct`), the `below` and `above`
counts, and N at both ends of the window. The load is a current sink, and clock and control inputs
come through a source resistance with 1 ns edges. The cases:

| Bench | Case |
|---|---|
| `half`, `third` | 300 uA in 1/2, 150 uA in 1/3, from reset (N = 48) |
| `light_half_30`, `light_half_100`, `light_third_50` | light loads, where the loop must walk N away from 48 |
| `noload` | no load in each ratio, with the controller's and the bank's current |
| `wake` | no load for 60 cycles (the idle state that the product reaches: vout above the window, N held), then 300 uA for the 200 measured cycles |
| `startup` | start-up from 0 V in the 1/2 ratio, a 1/3 to 1/2 change at cycle 20, and start-up in the 1/3 ratio with `rst_n` falling inside the Ph1 pulse of edge 20 (the reset moves the ratio select to 1/2 and back), into 2.6 kohm, 60 cycles each |
| `startup_load` | start-up from 0 V in the 1/2 ratio into 2.6 kohm with vin ramped from 0 in 50 ns and `rst_n` released at 0.5 us, measured over cycles 80 to 280 (4 to 14 us), with N's least and greatest value there |
| `ratio_down` | a 1/2 to 1/3 change at cycle 20 at 0 uA (130 cycles), at 10 uA (350 cycles), and at 0 uA with `en` low from a quarter period before the change to 1 us after it (130 cycles), with the time to reach the 1/3 window and, over the last 1 us (20 cycles), the share of cycles in which the sink gate was high; the input current with the controller's over the last 1 us at 0 uA, and at 10 uA over whole periods of the loop's fire bursts after the sink has stopped (from the start of the second burst to the start of the last) |

Every analog block is transistors in these runs. The controller is its own gate netlist run as
events in Icarus through ngspice's d_cosim (`spice/controller_cosim.spice`), with a kit `buf_1` at
each pin so that the blocks around it see real gates: its 1285 transistors made 85% of the cost of
a run, which took about 75 minutes on one core with them and takes about 11 without. Its supply
current comes from a run of its transistors alone at the same corner, a free-running window and a
skipping window, placed on the line through both at the run's share of forced samples (a forced
sample moves the frame balance, which costs more than a free cycle); `half`, `noload` and
`ratio_down` (its measured stretches) add it to the input current, and `third`, which no efficiency row reads, prints the blocks' current
alone (`iin_blocks_ua`). Over its first 20 cycles the co-simulated `half` stayed within 0.5 mV of
an all-transistor run at tt and fired the same cycles.

The block benches below are our own and gate nothing. Their figures come from runs of those
benches on 2026-12-21 (the `startup` rows from the clean-clone run of 2026-12-22), and the last
column says how each was run; "open loop" means `ph1_req` from a source, not from the controller.

| Bench | Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| `benches/comparator_delay.sp` | worst delay, 15 mV step or 0.5 mV/ns ramp, 1/2 pair, ns | 65.8 | 83.0 | 55.4 | ngspice on the bank with flop loads, code 0 |
| `benches/comparator_delay.sp` | worst delay, third_low, ns | 141.4 | 176.9 | 117.4 | same |
| `benches/power_packet.sp` | one fired cycle from rest, mV | 18.7 | 15.4 | 22.8 | open loop, 1/2, 300 uA |
| `benches/power_packet.sp` | one skipped cycle, mV | 12.1 | 13.7 | 13.7 | same |
| `benches/power_open_loop.sp` | output firing every cycle, 1/2, 300 uA, V | 0.813 | 0.766 | 0.829 | open loop |
| `benches/power_open_loop.sp` | output firing every cycle, 1/3, 150 uA, V | 0.557 | 0.529 | 0.572 | open loop |
| `startup` (signoff run of 2026-12-22) | time to reach the window from 0 V, 2.6 kohm load, ns | 971 | | | whole converter, controller as events |
| `startup` (signoff run of 2026-12-22) | time to reach the new window after a 1/3 to 1/2 change, ns | 644 | | | same |
| `benches/power_startup.sp` | largest device voltage, worst of start-up in each ratio and both ratio changes, V | 1.875 | 1.831 | 1.932 | open loop (power path commit f1954fa) |

The comparator delay figures above are the bank's schematic at code 0 (2026-12-21). On the
extracted bank, which every bench now takes, the same bench at tt (`signoff sim
signoff/jerrail.toml comparator_delay --corner tt`, 2026-12-23 at commit 222a249) answers the
0.5 mV/ns ramp in 97.7 to 106.9 ns and 7.5 mV steps from its measured trips in 142.7 to 163.7 ns
on the 1/2 pair, and in 75.0 to 172.9 ns and 108.6 to 217.5 ns on the 1/3 pair (third_low the
slowest): the extraction's wires load the first stages' outputs.

The same benches ran once outside CI at the crossings of the ranges (`make crossings`, 2026-12-22,
schematic bank, power path at commit f1954fa): ss at 0 C and 1.85 V, ff at 85 C and 1.75 V, and
ss_cold and ff_hot with the MIM and resistors at their other corner. No block stopped working; the
comparator delay misses its 50 ns budget there as it does at tt (listed in `signoff/pending`).

| Bench | Figure | tt | ss, 0 C, 1.85 V | ff, 85 C, 1.75 V | ss_cold, MIM high, res low | ff_hot, MIM high, res high |
|---|---|---|---|---|---|---|
| `benches/comparator_delay.sp` | worst delay, 1/2 pair, ns | 65.8 | 73.8 | 59.3 | 83.0 | 55.3 |
| `benches/comparator_delay.sp` | worst delay, third_low, ns | 141.4 | 150.7 | 133.5 | 181.7 | 118.7 |
| `benches/comparator_delay.sp` | trips at code 0, 1/2 pair, low and high, V | 0.7664, 0.7921 | 0.7761, 0.8081 | 0.7566, 0.7739 | 0.7446, 0.7754 | 0.7886, 0.8051 |
| `benches/comparator_delay.sp` | trips at code 0, 1/3 pair, low and high, V | 0.5054, 0.5346 | 0.5316, 0.5611 | 0.4809, 0.5096 | 0.5029, 0.5289 | 0.5084, 0.5389 |
| `benches/power_nocg.sp` | non-overlap, ns | 2.38 | 2.43 | 2.36 | 2.80 | 2.12 |
| `benches/power_packet.sp` | one fired cycle, one skipped cycle, mV | 18.6, 12.2 | 22.9, 13.7 | 15.7, 13.7 | 13.3, 10.8 | 21.4, 10.8 |
| `benches/power_startup.sp` | lowest node, highest above vin, largest device voltage (worst of start-up in each ratio and both changes), V | -0.068, 0.076, 1.875 | -0.072, 0.081, 1.929 | -0.074, 0.083, 1.831 | -0.086, 0.083, 1.846 | -0.087, 0.090, 1.940 |

The kit's resistor and MIM corners reach only the power cell's MIM: `power_nocg` gave the same
figures at ss_cold and ff_hot as at their swapped-passive crossings.

Solver settings and CI time. Every run takes one thread. The converter transient runs with KLU,
bypass and a relative tolerance of 2e-3, because three quarters of a run is device evaluation: this
took `half` at tt from 1352 to 561 s of ngspice with the same cycles fired and the mean output and
ripple within 0.05 mV. The co-simulated runs without stress rows set trtol to 3 (`xtrtol`) where
XSPICE would force 1, and the runs with stress rows keep trtol 1 with `xmu=0.4`, because these rows
judge peaks, which the larger steps and the trapezoidal rule's ringing overstate. The drawn bank's
parallel unit devices run merged (no mismatch in these runs), `half` and `noload` settle 40 cycles,
and the benches' own trims read the codes alone. Each setting was kept on a recorded comparison
(`python/jerrail/converter.py`; design notes, Benches). The clean-clone `.ci/run` at e0bcd54
(2026-12-25, the machine otherwise idle) was green in 59 minutes on 8 cores and 350.5 CPU-minutes,
past both bounds of the budget (`ci_budget` in `signoff/pending`). The machine of the run at
fba4344 (61 minutes, 365.1 CPU-minutes) ran `half` at tt in 621 s of ngspice on the commit before
the start-up fix, against 345 s on the machine of the earlier runs, and 669 s on fba4344. `.ci/run`
prints its wall and CPU time at its end, against the budget of 30 minutes on 8 cores and 150 CPU-minutes; the CI
times of earlier commits are in the design notes (Benches, "CI time over the commits").

## Model

`model/jerrail_model.sv` is a real-number SystemVerilog converter, run in Icarus under the
controller's own RTL (`model/model_run.sv`, `sh model/run.sh +params=FILE +mode=half +load_ua=300`).
Firing every cycle the cell is a Thevenin source, v_open - I R_out with
R_out = sqrt(R_SSL^2 + R_FSL^2); a fired cycle delivers (v_open - vout) / (R_out f) to the output,
part in Ph1 and the rest in the following Ph2, the flying capacitors sit across the output in Ph2
and in skipped cycles, the sink draws g vout while it is on, and the input current counts the
packets, the gate drive of each fired cycle and the bank's and controller's static currents. Each
comparator is a trip point with a delayed integrator of its overdrive to a fitted power p (the pin
answers t0 after the integral of |v - trip|^p from the crossing reaches the area), so that a step
and a ramp each answer in their own time, and a pair just selected by the mode pin starts from its
parked levels (`below` 0, `above` 1) and answers by constants of its own, as the bank does.
`python/jerrail/fit.py` fits every parameter from block runs at the bench's corner: the power path
open loop at no load and the rated load in each ratio and one fired cycle; the extracted bank after
its trim, with the controller's samplers as load, stepped 5 and 15 mV through each trip and ramped
through it at 0.025, 0.08 and 0.25 mV/ns, and switched from one pair to the other; the sink; the
controller. The bench `model` does this at every corner and runs the transistor converter beside
the model from the same trim, preset and reset through one load profile of 450 cycles in the 1/2
ratio (300 uA, 60 cycles of idle, 300 uA again, then 30 uA), and rows hold the model to it: the
mean at 300 uA (row model_match), the ripple and final N there, the mean, ripple and forced share
after the return of 300 uA and after the step to 30 uA, where the window acts, and the fitted
comparators' ramp answers to the bank's (design review, case N1 and N4). `model_fit` does the fit
at tt alone (row model_full_rate_half, which the planted `flying_units` fault fails) and compares
it with the committed `model/params_fitted_tt.txt` (row model_params_held, which the planted
`fit_c_out_half` fault fails). `make model` runs the records of the datasheet on that file, which
`make model-params` writes from a `model_fit` run.

The logic bench (`model/logic_tb.sv`, bench `logic`, `sh model/logic.sh`) runs the controller's RTL
around the model with the fitted parameters through loads, steps, ratio changes and en and rst_n
toggled, and checks the output's mean
and ripple once settled, the forced fire and skip one sample at a time, N's frame rule, nothing
fired with en or rst_n low, the ratio select (it takes the mode sample one edge later and never
moves inside or at the start of a Ph1 pulse, a reset inside a pulse included: review case M2), the
way down into the 1/3 window on each entry (the mode pin, the release of rst_n, the rise of en, and
a reset after the mode pin: M1; plain second entries by the mode pin alone, and a pulse of the
mode pin inside the 1/3 window, which the controller's pair guard must ride out: N3), and the sink
off in every settled window and over the last 1 us of the ratio change (`sink_cycles_settled`, row
logic_sink_settled: M3). The planted `sink_term_dropped` fault fails it.
Checks that fail with the present controller stay in as known misses (`model/logic_misses.txt`,
listed in `signoff/pending`). The reset test (`model/reset_tb.sv`) starts the controller from all
unknowns and counts unknown outputs after reset.

The load sweep (`python/jerrail/model_sweep.py`, `make sweep`, bench `sweep`) runs the loop on the
model at 9 loads from 0 to 300 uA in each ratio, with N deposited at 0 and at 63 after the reset
(`+density_preset`), and through steps between 0, 30 and 300 uA in both directions. `make sweep`
takes the parameters fitted at tt, ss_cold and ff_hot (`model/params_fitted_CORNER.txt`) and writes
the datasheet's tables, and the bench runs the tt sweep in CI against the ripple limit (row
model_sweep_ripple). On the present model and controller (make sweep at 4ff608a, 2026-12-24) 15, 17
and 14 of the 48 points a corner fail, the worst ripple 82.0, 104.0 and 89.5 mV at tt, ss_cold and
ff_hot, after the steps up to full load, and at light loads where N still walks down from 63 (review
case M6, still open in `signoff/pending`); 300 uA from either end of N's range ripples 13.7 to
20.4 mV in the 1/2 ratio. With every comparator's time halved the tt sweep's worst is 70.2 mV, and
with near-ideal comparators 57.7 mV after 0 to 300 uA in the 1/2 ratio, where idle parks a packet
over the window (design notes, Controller).

## The controller's place and route

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) on
`rtl/controller.sv` with `flow/config.mk` and `flow/controller.sdc` (20 MHz, the clock gate's
enable timed, a 5% derate, `CORNERS = slow fast`), in `build/flow`, then times the routed block
alone at the slow and at the fast Liberty corner and counts the final layout's routing violations.
The bench `flow` prints the worst setup and hold slack and the violations. The routed controller
is 281 cells in a core of 5,140 um2 (`sh flow/run.sh` and `flow/plot_layout.py`, 2026-12-24 at commit a03bd87, with the forced runs' clock gate):

![controller layout](doc/controller_layout.png)

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `jerrail` |
| `rtl/` | the controller in SystemVerilog, its synthesis script and cell list |
| `python/jerrail/` | measurements, converter benches, trim, device tables, gate-netlist converter, the model's fit and records, the datasheet's generator |
| `model/` | the real-number model, its run top, the logic bench, reset test and unit test, the fitted parameter file |
| `flow/` | the controller's OpenROAD flow: configuration, constraints, run script and picture |
| `benches/` | plain ngspice decks of the blocks, and of each converter case (`benches/converter/`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, RTL test, and their cases |
| `doc/` | datasheet, design review and design notes |

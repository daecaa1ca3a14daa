Design notes
============

Each entry is a design failure met while building jerrail, with its cause and the fix that went in.
Open items stay in ``signoff/pending`` until a run shows them closed.

Comparator bank
---------------

**Step delay of 174 ns.** The first-stage output carried about 70 fF from a wide L = 1 um PMOS, a
long restoring-inverter gate and leg switches sized by bit weight. A short-channel PMOS and a smaller
restoring inverter brought it to about 25 ns at tt.

**Step delay of 58.8 ns at ss_cold.** The leg switches were still scaled by weight and loaded the
output. Every leg switch is now minimum size and the weight sits only in the unit devices, which
gives 44.6 ns against the 50 ns budget.

**third_low could not meet step and range together.** With 6 NMOS units the step was 6.5 mV, and with
7 the range at code -15 was only 44 mV. A half-width seventh unit gives a 5.5 mV step and 46 mV of
range.

**Header drop.** A 2/0.15 um header dropped about 12 mV and moved the half-pair trips. It is now
4/0.15 um.

**Benches that measured the wrong crossing.** At ss_cold the untrimmed half trips lie only 14.5 mV
apart and at ff_hot outside the first DC sweep, so every measure now has a time window and the sweep
is wider. Note that ngspice's ``.param ln=...`` fails with a formula error, because ``ln`` is a
built-in function.

**Trip drift of 62 to 83 mV on the 1/2 pair.** A ``pfet_01v8`` near threshold at about 1.0 V
source-gate made its current rise 5.8 times from 0 to 85 C, and with supply the trips spread 117 to
145 mV over 0 to 85 C and 1.75 to 1.85 V. The 1/2 pair's pull-up is now a long ``pfet_01v8_lvt``
in strong inversion against a moderate-inversion NMOS, so the trip follows mostly the NMOS. Per-unit
source resistors on half_high (a long ``pfet_01v8`` held on) and per-unit NMOS source devices on
third_low cancel the rest. The spread over that box is now 29 to 34.5 mV at tt, ss and ff, nearly
all of it supply sensitivity (about 0.3 of a vin change). One resistor shared by core and legs
squeezed the leg current and cut the pull-up range to 22 mV, so every unit has its own. Stacked short
NMOS units and a regular PMOS with heavy source resistance were tried and dropped.

**Comparator delay over budget after the drift fix.** The long channels put about 300 fF of
triode channel charge on the first-stage output of half_low, and their low gm/ID cuts gm per uA.
The delay for a 15 mV step is now 35 to 66 ns on the 1/2 pair and up to 141 ns on third_low at tt
(177 ns at ss_cold), against 50 ns. About twice the stage current would recover it and break the
pair-current budget. This stays open.

**Faster third_low, not kept (2026-12-23).** Two sizings of third_low, on the schematic bank in
block runs, spent the 1/3 pair's spare current or cut its gate area. With nfet_01v8_lvt 9 x 3/1.8
on 0.42/8 source devices and PMOS 9 x 0.42/4.7 (pair 7.63 uA at tt) the 15 mV step took 52/48 ns
at tt, 66/63 ns at ss_cold and 47/38 ns at ff_hot, against 141/94, 203/106 and 120/72 ns, with a
6.5 mV trim step; its trip drift over 0 to 85 C and 1.75 to 1.85 V at tt was 35.0 mV, on the budget
with no margin, and drift at ss and ff and range at sf and fs were not run, so it was not taken.
With 9 x 1.5/1.8 at the same current the drift was 37 mV. The 1/2 pair, which gives the wake
row's ``above``, draws 8.3 of its 9 uA; its output node carries 16 to 28 fF inside the window and
94 to 135 fF within 7.5 mV of a trip, where one long device is fully on, so moving the restoring
inverter's trip only trades time between the two edges.

**Skewed corners need more trim range on the 1/2 pair.** ``pfet_01v8_lvt`` moves 105 to 120 mV at
sf and fs, so the 1/2 pair's untrimmed offsets reach -69 mV at sf and +64 mV at fs. Taking one PMOS
unit out of each half-pair core lets code +15 reach -7.3 mV at sf, just inside 10 mV. A step of
6 mV and a range of 70 mV cannot both hold with four bits.

**Kit model bins that stop ngspice.** ``pfet_01v8`` 0.54/8 um and both PMOS types at W = 0.55 um
get a negative Pclm at ff, and ``pfet_01v8`` 0.42/20 um does at ss. The sizes were moved off those
bins, with a warning beside them in the netlist.

**Trim session load.** A whole-macro trim spent about two minutes loading the deck and 1.5 s on
each operating point, 2.4 to 7 CPU-minutes a trim. Each kit MOSFET is a subcircuit that holds all
its size bins as models, and ngspice copies every bin for every instance, so the load grows with the
square of the device count. ``set ngbehavior=hs`` drops the unused bins after flattening: the load
takes 9 s and an operating point 0.4 to 0.7 s. The converter decks set it too, in a ``.spiceinit`` of
their run folder. In hs mode a dc sweep starts every point afresh, so sweeps lost their edge and the
search reads single operating points by bisection; with the code search reading the range ends only
when it gets there and one read deciding which neighbour code is nearer, a die takes 90 to 120 reads
and about 85 s under signoff. Without mismatch both modes give the same trips. With mismatch a
sample's draws differ between the modes (the third_high trip of sample 3 moved 1.4 mV), so a sample
number names another die than before.

**Trim session stuck at sf.** In the clean-clone run of 2026-12-22 two trims at the kit's sf corner
passed their 6-minute limit. Every other operating point there needed dynamic gmin stepping (2 to
4 s), and 400 plain Newton iterations did not settle it. The cause was the controller's transistors:
with the clock held, the master latches of its flops are not reached by the reset, so the operating
point has more than one answer, and without the controller each point took 0.06 to 0.08 s with no
stepping. Disabled, the controller only holds its reset outputs, so the session now parks it as kit
cells holding those levels (``spice/controller_parked.spice``). Sample 3 at tt gave the same codes
and trip points to the 0.2 mV resolution as with the transistors (``make trim SAMPLE=3``), and a
trim takes 20 s at tt and 42 s for sf sample 1.

**A garbled tester answer was read past.** The narrow-interval trip measure retried over the whole
span on any trim error, a tester failure included. Only a trip outside the interval falls back now,
and a test puts a garbled answer at positions across a whole trim.

Comparator bank layout
----------------------

**Dummies stayed in LVS.** Dummies with drain and source tied but their gate on the shared poly bar
were kept as devices by netgen, which drops a device only when drain, gate and source share one
net. The dummies now have all three terminals on ``sense``, with the bar's contact at each end
strapped to their drains.

**Contacts off the 5 nm grid.** Contact rows centred on a device gave cuts of 0.165 and 0.175 um
(licon.2 and .3, ct.1). Each row's first centre is now snapped to the grid.

**Latch-up distance.** Small NMOS devices and drain ends were over 15 um from a tap (Magic LU.2 and
LU.3). Tap strips now run along the kit cell row wherever no kit cell stands, with the tap cell's
implant pattern.

**Header li spacing.** Two contact rows either side of a 0.15 um gate were 0.11 um apart in li
(li.3). The li of a contact row now extends 0.08 um past its end contacts and is flush at its sides.

**Implants flush with the end taps.** The tap strips along the kit cell row stop 0.3 um short of a
kit cell, and their implants run on to it. At the bank's left end the taps ran to the strip's end,
and nsdm and psdm ended there too, flush with the taps (nsd.5a and psd.5a, 0.125 um). Neither DRC
that signoff runs caught it. The implants there now reach 0.125 um past the taps, and
``python/jerrail/implants.py`` checks the rule on every drawing.

Controller
----------

**Converter runs too long for CI.** The controller's 1285 kit transistors made 85% of the cost of a
Newton iteration in a converter run (8.7 ms against 1.2 ms without them), and their flops needed the
0.25 ns step cap below, so a 300-cycle run took about 75 minutes on one core and the sign-off run
timed out on the 2-core CI machine. The long runs now take the same gate netlist as events in Icarus
through d_cosim (``spice/controller_cosim.spice``), with a kit ``buf_1`` at each pin and ngspice's
own step control with a 1 ns largest step: 43 s a microsecond, 11 minutes a run. The controller's
supply current comes from its transistors alone at the same corner, over a free-running and a
skipping window, on the line through both at the run's share of forced samples. A first cut took
the run's fired share instead, but a forced skip cost more than a free cycle that fires three times
in four (476 against 363 fC at tt, each over one 8-cycle frame), because forced samples move the
frame balance. Its 4-cycle skipping window also held a whole frame end, which made 518 fC; both
windows are now one frame long. Over the first 20 cycles of
``half`` at tt the co-simulated run stayed within 0.5 mV of an all-transistor run and fired the same
cycles; over the whole run it gave 0.7891 V, 16.5 mV, 67.7% and 23.5% skipped (``signoff sim half``
at tt, 2026-12-22) against 0.789 V, 16.7 mV, 67.0% and 23.5% with the transistors (sign-off run of
2026-12-21). Icarus cannot step back when ngspice rejects a time point that the logic has already
reached; the bench counts these reversals and fails on one longer than 0.5 ns, 1% of the clock
period. A first bound of 0.1 ns, set without a reason, stopped the no-load run at 108 ps. Icarus also cannot run twice in one session, so the trim
session cannot take this stand-in (see the trim session entries).


**Simulator runs outliving their bench.** When signoff stopped a converter bench at its time
limit, the ngspice process that the bench had started kept running and held a core (seen here on a
transistor-level ``half`` run). Each run now asks Linux to kill it when its bench dies
(``PR_SET_PDEATHSIG``); killing a parent in a check run here took its child with it.

**Flops losing state in ngspice.** With default tolerances and a 0.5 ns step, the frame counter
jumped from 7 to 4 or 2 at tt and froze at ff_hot, because the master latch of a kit ``dfrtp_1``
collapsed at a clock edge. The charge on a flop's internal node is below the default ``chgtol`` of
10 fC, so the step control never watched it. Runs with the controller's transistors set
``chgtol=1e-16`` and cap the step at 0.25 ns, which agreed with a 20 ps reference run. A 0.5 ns cap
with the tight ``chgtol`` still gave 25% skipped cycles against 16.7% in a 24-cycle comparison, so
the cap stays there.

**Cell list ignored by synthesis.** The pattern for cell names in the synthesis script missed the
indented Liberty lines, so abc picked cells such as ``lpflow_inputiso1p``. The pattern now matches
them, and the converter to SPICE refuses any cell that is not in ``rtl/cells.txt``.

**Unknown-output check in Icarus 13.** ``$isunknown`` flagged known vectors, so the reset test failed
on a good design. The testbench compares a reduction XOR with ``1'bx`` instead.

**Wake from idle.** N stepped down on every frame with more ``above`` than ``below``, so a no-load
idle wound it from 48 to 0 in about 19 us, and a returning 300 uA load swung vout 57 mV while N
climbed one step a frame (design review, L1). In the RTL test's plant (12 mV packet, a lag of one
period) that reproduced as 58.1 mV. N now holds through frames of only ``above`` and rises by eight
after a frame of only ``below``: 31.6 mV in the same plant. Moving N by the whole frame balance
pushed N up to 63 at 300 uA with a lag of three or four periods, and was dropped. In the converter
runs the ripple after wake is still 69.8 to 75.6 mV: idle sits at 0.822 V (tt), 27 mV above the
window, because the comparator's lag lets two fires through after vout crosses the top, and on wake
vout falls to 0.749 V before the lagging ``above`` releases. Both come from the comparator delay.

**Lag-driven swing.** With a 21.6 mV packet and a comparator lag of four periods, late forced
samples carry vout across the window, and at 300 uA it swings about 105 mV between the bounds
whatever N is (at three periods it depends on the start). This stays open with the comparator delay.

**N slow to settle in the window.** Inside the window N moves only on forced samples, so in
``third`` (1% of samples forced) N went from 42 to 39 across the 200 measured cycles and missed
the settled-N row, while the output held inside the window (0.531 V, ripple 20.2 mV at tt).

**Ratio-down row never met at ff_hot.** The first ``ratio_down`` row timed vout down to 0.535 V.
At ff_hot the 1/3 comparators, trimmed at 27 C and 1.8 V, see the window's top near 0.55 V, so the
sink stopped there and vout settled at 0.569 V (0 uA) and 0.552 V (10 uA), inside the 1/3 output
limits but never under 0.535 V. The row now times the moment the comparators see vout inside or
under their window (1.35 to 1.55 us at every corner), and a second row holds the output at the end
of the change inside the 1/3 output limits.

**Sink lost on an entry to the 1/3 ratio** (design review, M1). The sink started only at the edge
where the registered select fell while the registered en was high, so a change made with en low, or
a reset after it (which cleared the select), started no sink, and at no load vout stayed at the 1/2
ratio's idle level (logic bench: 0.814 to 0.832 V 10 us after each such entry). The mode pin is now
sampled, and a pending flag is set while the select is at 1/2, while en is low and under reset, so
every way into the 1/3 ratio finds it set; it clears only on the first sample of the 1/3 pair that
does not say ``above``, and the sink runs only on that pair's ``above`` samples. A sample counts as
the 1/3 pair's from the fifth edge after the select moved (the pair follows the mode pin at once,
and its outputs answer one to four periods later), so the sink now starts eight edges after the
pin in place of two. With the same rule the sink never takes a raw comparator output, which two
registers could have read differently at one edge. Logic bench and RTL test (2026-12-23): each
entry enters the 1/3 window in 1.60 to 1.90 us at no load.

**Ratio select moving inside Ph1** (design review, M2). The select's flop had an asynchronous reset
to the 1/3 ratio while the clock gate kept a running Ph1 pulse whole, so a reset inside a pulse
moved Sw4, Sw6 and Sw8's select in the middle of it (5 such moves in the logic bench before the
change). The select now has no reset and takes the mode sample one edge later, and a change of the
mode sample forces a skip, so the select moves at an edge that starts no pulse, half a period after
the last pulse ended. The reset sets the mode sample to the 1/2 ratio at once, so under reset the
select takes the 1/2 level at the next edge (C2 floats), and it is known from the first edge. The
skip also overrides a ``below`` sample in that one cycle. In Icarus the select is unknown until the
first edge; the co-simulation bridge and the model's harness give it the 1/2 level there, the value
that the first edge sets. The change costs three flops (29 in place of 26): the controller's current
in the model's fit at tt rose from 7.70 to 9.49 uA (``make model-params``, 2026-12-23), most of it
their clock pins, which toggle every cycle.
**Reset inside Ph1.** ``rst_n`` clears the ratio select at once, while the clock gate's latch keeps
a Ph1 pulse whole, so a reset that falls inside a pulse changes ``half_sel`` inside Ph1 with no
order against the phase paths (design review, case M2). The ``startup`` bench's ``reset_ph1`` case
(the start-up deck with ``rst_n`` falling 11 ns after the clock edge at 1.025 us, low across two
edges, released a quarter period after the second) shows it at every corner (``signoff sim
startup``, 2026-12-23, the RTL of this branch): ``rst_n`` fell 10.43, 10.66 and 10.78 ns after
``ph1_req`` rose at tt, ss_cold and ff_hot, and ``half_sel`` changed once inside Ph1, at 1036.7 to
1036.9 ns. The power-cell switches read 1.872, 1.826 and 1.9285 V across their terminals, against
1.868, 1.824 and 1.922 V in ``startup`` without the reset, and the highest switch node rose 72, 65
and 78.5 mV over vin, against 20, 21 and 31 mV. The fix goes into the RTL on main, not in these runs: the select changes only at a
clock edge that starts no Ph1 pulse. The row ``reset_ph1_select_in_ph1`` (no change inside Ph1, the
edge that starts a pulse included) holds it at every corner, and ``reset_ph1_into_pulse`` holds the
case to a fall inside the pulse.

**No second entry to the 1/3 ratio by the mode pin alone** (design review, Review of the model, the
logic bench and the sequences, case N3). With the ``half_sel |`` term dropped from
``sink_pending``, the logic bench printed failures = 0 and the RTL test failed only its listed
misses: every first entry to the 1/3 ratio in the benches followed a reset and every later one came
with ``rst_n`` or ``en`` low, and each of those sets the sink pending by itself. The logic bench now
runs 1/2, 1/3, 1/2, 1/3 by the mode pin alone with ``en`` and ``rst_n`` high, at no load (300 cycles
in each ratio, as the review ran it) and at 30 uA with each change made while vout stands inside
the 1/2 window, and keeps the ratio_down checks on every entry; the RTL test follows each of its
ratio_down cases with a return to 1/2 and a second entry (``ratio_down_again_*``), at 0, 10 and
30 uA, the 30 uA changes again from inside the 1/2 window. The dropped term is the planted fault
``sink_term_dropped`` on row ``logic_bench``. On a patched copy at commit b7d79a7 (2026-12-24),
``sh model/logic.sh`` printed failures = 10, nine of them the plain entries' (no sink, the 1/3
window not entered in 10 us, the rail at 0.8304 V after the second entry at no load) and one a
listed miss that passed there, and ``sh
tests/rtl/run.sh`` failed every ``ratio_down_again`` case at every lag and packet, and its reference
model.

**The pair guard's premise.** The controller's comment and the RTL test's plant had the bank's
pins still on the old pair's answers for one to four periods after a change of the mode pin. The
bank runs of the model's fit (The model's fit, the bank across a change of the mode pin) show the
pins on the new pair within 0.7 ns at every corner, through the mux on the raw mode pin, and the
new pair's parked levels (``below`` 0, ``above`` 1) until it answers. The old pair's answers never
reach a sample, so the guard matters only where the 1/3 pair's parked ``above`` is wrong: an entry
with vout inside or under the 1/3 window. No bench made one. Where vout stands over the window, as
in every ratio_down case and every plain entry, the parked ``above`` is the answer, and with
``PAIR_SETTLE`` = 0 every check there still passed. Without the guard the first sample that can
count comes about 50 ns after the pin, so an entry exposes it where the parked ``above`` lasts
longer, under about 25 mV below the trip at tt. The logic bench now pulses the mode pin to 1/2 for
one period at 130 uA, from vout 12 to 20 mV under the 1/3 pair's upper trip, so that a packet fired
at the next edge still leaves it under the trip, and asks that the sink not run
(``mode_pulse_third_130ua``). With ``PAIR_SETTLE`` = 0 in a scratch copy at commit b7d79a7 (``sh
model/logic.sh``, 2026-12-24) the sink ran one cycle after the pulse, from vout 0.5150 V (19.5 mV
under the trip, where the fitted parked answer is 77 ns and the bank's, interpolated between its
85.3 ns at 15 mV and 48.2 ns at 34 mV, about 71 ns), and the same bench image with the ss_cold and ff_hot parameter files
ran it two cycles and one; with 1, 2 or 3 the case passed at tt. With 5 a sample counts from 300 to
350 ns after the pin, past the 1/3 pair's parked answer down to about 2 mV under its trip at tt and
3.4 mV at ss_cold (by the fitted constants). Two first forms of the case did not hold. At 50 uA,
where the loop holds vout at the upper trip, the pulse began in a period whose edge then fired a
packet, which lifted vout over the trip, where the sink's start is right. At 150 uA, where the loop
holds vout 22 to 35 mV under the trip, the case failed with ``PAIR_SETTLE`` = 0 only because the
fit, exact at 5 and 15 mV, holds the parked ``above`` about 14 ns longer than the bank at 28 mV
(69 ns against about 55 ns, interpolated), past the sample at 55 ns. The comment, the plant (a new pair starts
parked and answers after its lag) and the model (The real-number model) now say what the runs
showed, and the guard stays at 5.

**The 1/3 ratio limit-cycles at light load after the plain entries.** After the 30 uA entries N sat
at 0 to 3 in the 1/3 ratio (it had walked down to 3 over the 1/2 ratio's 30 uA cases, where the
load's density is about 5) and vout swung across the 1/3 window: 57.6 mV at 30 uA and 57.1 mV at
50 uA (``sh model/logic.sh`` at commit b7d79a7, 2026-12-24, parameters fitted at tt), against
9.4 mV at 50 uA from N 28 after 150 uA earlier in the bench. third_low answers in 180 to 300 ns, so each run of ``below``
samples fires three or four 14 mV packets, and the frames after it hold more ``above`` than
``below``, so N does not rise to the 5 or 6 that the load needs. The model before the parked
constants (commit 28f6c67) gives the same figures, so the cause is the loop with the slow third_low,
not the pair change. Both checks stayed in as listed misses of the logic bench until the density
rule of the next entry, with which they pass at 15.2 and 13.7 mV (``sh model/logic.sh`` at a03bd87,
2026-12-24).

**A start-up parks the loop in a limit cycle at 300 uA.** A start-up from an empty output into
2.6 kohm in the 1/2 ratio left vout swinging from 0.741 to 0.803 V at tt with N at 57 to 58 for as
long as it ran, where the ``half`` bench, which starts from the preset at N = 48, settles the same
load at N 49 to 50 with 16 mV. The climb to the window is a frame of nothing but ``below``, which
raised N by eight. At N = 57 the accumulator carries vout up through the window, ``above`` answers
about two periods late, and its forced skips take vout out under the bottom, where the lagging
``below`` forces fires that lift it back. Forced skips and fires came in equal numbers, so the frame
balance held N there. The bench ``startup_load`` (vin ramped in 50 ns, the reset released at
0.5 us, 200 cycles measured from 4 us) read 63.28 mV at tt (``signoff sim`` at 18adcaf); the model
showed it as well, 61.9 mV at tt and 69.5 mV at ff_hot with a current load, and the load sweep
showed the same cycle from N = 0 at most steady loads in both ratios. The controller now counts a
forced run only where the accumulator's own drift ended in it. A run that answers a run of the other
sign within four free samples does not count, unless the run before it did not count either, and
nothing counts from a reset, a rise of ``en`` or a ratio change until vout first leaves the bottom
of the window. Three forms fell short on the way. Ignoring every such answer left N at 0 at 300 uA
in the RTL test's plant (88 mV), because the loop then rings with short gaps on both sides. A gap of
three samples was too short at ss_cold, where the bank answers about three periods late. And with
those two fixed, the logic bench's walk down from N 40 at 30 uA after ``en`` went one step under the
load's density, because a run of forced skips at light load outlasts a frame and stepped N at both
of its ends; the fall out of the window's bottom that followed, with its whole-packet forced fires,
read 60.1 mV. The rest of an ``above`` run that has filled a frame now counts no more. One step
down per ``above`` run was tried first and slowed the walk so much that the plant's 21.6 mV packet
with a three-period lag limit-cycled at 300 uA from N 48. The run state costs seven flops behind a
fourth kit clock gate.
On the model (``make sweep`` at 4ff608a, 2026-12-24) 15, 17 and 14 of the 48 points fail at tt,
ss_cold and ff_hot, against 24, 19 and 17 before, and 300 uA from N = 0 and from N = 63 ripples 13.7
to 20.4 mV in the 1/2 ratio at every corner. What fails is the steps up from idle and light load
(82.0, 104.0 and 89.5 mV worst) and light loads where N is still walking down from 63. The tt sweep
on scratch parameter files with every comparator's t0 and area times a half, a quarter and a
fiftieth (as in the entry on comparator speed below) reads 70.2, 69.8 and 57.7 mV worst, with 13, 10
and 6 points failing, each worst after a step to 300 uA in the 1/2 ratio. Faster comparators alone
do not bring those steps under 50 mV, because idle parks a packet over the window (review case N6),
so the comparators are left as drawn here. On transistors (clean-clone ``.ci/run`` at 4ff608a)
``startup_load`` reads 13.99, 22.09 and 16.92 mV at tt, ss_cold and ff_hot, with N at 48, 50 to 51
and 48 over the window, and every row that held before still holds; the extra flops raise the
controller's share of the 1/3 ratio's no-load draw at ff_hot by 0.9 uA (ratio_down_0, 28.38 uA).

Power path
----------

**b1 pulled to -0.49 V at start-up.** At tt the main Sw2 device (55 um) closed about 6 ns after its
5 um leading finger, while C1 still held about 1.3 V above an empty output. With vout near 0 V the
Sw2 NMOS is far stronger than at 0.78 V, so it won against Sw3 and the largest device voltage reached
2.29 V. The main Sw2 and Sw5 gates now rise through a weak PMOS (0.42/1 um) gated by a delayed p2, so
they turn on over several ns and still turn off fast. The leading finger went to 10 um and Sw3 and Sw7
to 50 um. b1 now stays above -0.08 V at tt.

**Full-rate output at ss_cold only 0.705 V.** Firing every cycle in the 1/2 ratio at 300 uA gave
0.793 V at tt but 0.705 V at ss_cold, against 0.775 V in the plan. The Sw2 and Sw8 NMOS halves near
0.78 V conduct at 7.7 kohm um at ss_cold against 3.6 kohm um at tt, and the slow main-device ramp of
the previous fix costs another 20 mV.
The main Sw2 device came on about 7 ns into Ph2 and ramped for another 10 ns, so a1 was still 0.14 V
above vout when Ph2 ended. Its enable delay went from L = 4 to L = 2 stages (about 2 ns at tt) with a
stronger soft pull-up (0.42/0.7 um). Full rate at ss_cold is now 0.766 V. A main device with no delay
reached 0.773 V but pulled b1 to -0.48 V at ff_hot start-up, so the delay stays. Closing the rest would
need a turn-on that follows vout, and every such sensor draws standing current. The loop therefore
fires every cycle at 300 uA at ss_cold and holds the output just under the window.

**nfet_01v8_lvt rejected for the mid-rail switches.** At L = 0.35 um it conducts no better than
nfet_01v8 at 0.775 V and 27 C (4.2 kohm um), only about 25% better at ss_cold, and carries 2.3 times
the gate capacitance.

**b1 dips at every Ph2 exit.** Sw3 and Sw2 opened together and left their gate charge on the floating
C1 plates, so b1 dipped to -0.10 V at ff_hot and a PMOS gate at vin saw 1.96 V. The leading finger
now opens last and takes up that charge, which holds the dip near -0.05 V.

**1/3 start-up at ff_hot.** Once Sw5 came on earlier, b2 fell to -0.118 V and a device saw 1.968 V
with Sw7 at 50 um. Sw7 went to 100 um, like Sw3.

**1/3 headroom at ss_cold.** Firing every cycle at 150 uA gives 0.529 V at ss_cold. At the low MIM
corner (C1 = C2 = 40.2 pF) the slow-switching limit alone is 276 ohm, so 45.9 pF flying capacitors
cap the output near 0.542 V. Regulating inside the 1/3 window there would take C2 of at least 57 pF.
The output row (0.52 V within 70 mV) holds without it.

**Gate drive over budget.** The drivers draw 55.6 uW at tt firing every cycle, about 44 uW at a
density of 0.8, and the C1 bottom plate adds an estimated 4.6 uW, against 30 uW in the plan. The wider
Sw3, Sw7 and leading finger cost part of it.

**Sw7's charge left on a floating b2 at a ratio change.** The controller moves half_sel on the
clock edge of a Ph1 request, so a 1/3 to 1/2 change lands late in Ph2. The select opened Sw7, the
main Sw5 device and the Sw5 lead within 0.05 ns, and Sw7's channel charge landed on b2 with both C2
plates floating (b2 at -0.111 V, 1.961 V on Sw6's PMOS at ff_hot). The select now reaches the Sw5
lead about 0.8 ns late on either edge, and the main Sw5 device closes about 2.3 ns after it and
opens with it, the order of the Ph2 path. With the 5 um lead b2 still fell to -0.070 V at ff_hot,
because Sw7's gate falls in 0.1 ns and the lead could not hold a2 that fast. The lead went to 15 um.

**Start-up stress at ff_hot.** The first Ph2 from an empty output draws about 12 mA through the
Sw2 lead and then the ramping main device, and Sw3's 8 ohm put b1 at -0.093 V, 1.943 V on the
Sw4 and Sw8 PMOS gates. A 15 um lead made it worse (1.948 V), because the main device then found
a1 higher, and a slower main ramp left it at 1.944 V. Sw3 went to 130 um (1.923 V), which costs
4 uW of gate drive at tt firing every cycle.

**Output held at 0.78 V after a change to 1/3.** Only the load discharges Cout after a 1/2 to 1/3
change, so at no load vout stays in the 1/2 window. A 2.4/1 um NMOS from vout to vss, gated by the
controller's sink_en through a kit buffer, takes 204 to 288 uA from 0.52 to 0.80 V at every corner
and brings vout from 0.78 V to 0.535 V in 1.05 to 1.19 us with C1 and C2 across Cout.

**Driver delay stages over their rails.** Found when the stress search first reached the switch
drivers (Benches, "Stress search short of the power path"). The L = 1 and 2 um inverters that delay
p2 (``lead_a``, ``main_a``, ``main_b``) and the select (``sel_lead_a``, ``sel_late_a``), and the nodes
they drive (``p2_lead``, ``sel_late``, ``third_lead``, ``nand2_s0``), swing up to 0.41 V under ground
and 0.39 V over vin (``startup`` at tt), so ``xmain1`` to ``xmain3`` carry 2.21 V drain to source
at tt, 2.19 V at ss_cold and 2.29 V at ff_hot, and 26 driver devices pass 1.95 V at tt
(``signoff sim startup``, 2026-12-23). The drivers alone at ff_hot, p2 from the non-overlap cell and
the switches' gates as capacitors, put ``main_a`` at -0.35 and 2.14 V with the converter's solver
settings and at -0.45 and 2.31 V with a 10 ps step and reltol 1e-4 (runs in /tmp), so this is the
models' answer and not a step error. Cause: a long device in its linear region couples about half of
its channel capacitance from a fast input edge onto its own output, whose load is the next long
stage's gate, while the opposite device, long and narrow, turns on slowly.
Fix (attempt 1, branch drivers): each delay is now a current-starved inverter and a squaring
inverter. Short 0.42/0.15 um switches take the fast edge; between each switch and its rail a long
device with its gate tied to the other rail sets the current (0.42/2 and 0.42/4 um nfets, 0.84/0.7
and 0.84/1 um pfets), and an nfet and a pfet MOS capacitor (1/1 to 1.6/1.6 um) load the delay node.
With the long devices at the delay node instead of the rails their channel charge still threw the
node 0.1 to 0.3 V past the rails (stage sweeps, 2026-12-23). The drivers alone (non-overlap cell,
drivers, power cell, 10 ps step, reltol 1e-4, runs in /tmp) keep the delay nodes within 26 mV of
their rails and the stages' inner nodes within 41 mV, at tt and ff_hot, with p2 to the lead enable
0.70 ns (0.82 before), to the main enable 2.03 ns (2.06), third_sel to the Sw5 lead 0.78 and 0.88 ns
on its two edges (0.75 and 0.93) and to the Sw5 main select 2.34 ns (2.25), all at tt; 0.89, 2.52,
0.99 and 2.88 ns at ss_cold, 0.63, 1.90, 0.72 and 2.19 ns at ff_hot, in the same order. The drivers
and non-overlap cell draw 46.9 uA over two fired cycles at tt against 45.9 uA before.
The fix exposed three smaller kicks that the long stages' slow edges had hidden, each fixed: a NAND's
stack node cut off from both rails when its lower gate fell (``nand2_s0``, ``nand5_s0``,
``sel_main_s0``: 0.14 to 0.21 V under vss), so the input that falls last is now the top device, and
the Ph1 NANDs, whose select can fall while p1 is low in either order, and ``nand5_s1`` carry a 1/1 um
pfet capacitor on the stack node (``nand8_s0`` from -0.205 to -0.071 V at tt); the top gates so
driven (``p2_lead``, ``p2_main``, ``sel_late``) were pulled up to 0.16 V over vin by the stack under
them, and their squaring inverters went to 1.68/0.84 um (0.083 V); and the sharper lead enable's NAND
output kicked ``drv2_lead_1`` and ``drv5_lead_1`` 75 and 83 mV over vin at tt, so the stages they
drive doubled (60 and 70 mV). ``signoff sim startup`` at tt (2026-12-23) then reads the largest
device voltage at 1.8886 V at start-up, 1.9146 V across the ratio change and 1.8748 V in
``reset_ph1`` (2.0310, 2.0259 and 2.0361 V with the new delay stages alone, ``xnand2_n0`` over its
cut-off stack node), the switches 1.8703 to 1.8844 V. At ff_hot it reads 1.9565, 1.9768 and 1.9534 V,
still over 1.95 V, on ``xdrv2_1_p`` and ``xdrv5_1_p`` drain to gate: ``drv5_1`` rose to 1.948 V
(vin 1.85 V) as the main NAND's output fell when ``p2_main`` rose, with 0.1 ns between the solver's
points across a 0.25 ns edge. The drivers-alone run at ff_hot keeps ``drv5_1`` and ``drv2_1`` within
40 mV of vin and their NAND outputs within 7 mV of ground, so this may be the converter's step
(trtol 1, reltol 2e-3) more than the models; that is not yet shown by a reference run of the same
deck at a tighter step, nor tried against a larger first driver stage. At ss_cold (b259675) the
three cases read 1.8403, 1.8556 and 1.8414 V. In ``ratio_down`` at ff_hot (b259675) the 0 and 10 uA
cases read 2.0291 and 2.0304 V on ``xnand5_p2`` drain to gate at 1127.7 ns, 2.5 ns after the select
moved to 1/3, when the Sw5 main NAND's third input (``third_main``) rises, and the case with en low
across the change 1.9407 V; 1.914 and 1.910 V at tt and 1.850 and 1.862 V at ss_cold. Both stay open
(``signoff/pending``) after this first attempt.

**Driver peaks at ff_hot, a step error and one real kick.** Attempt 2 ran the worst spans of the
ff_hot cases again at a 20 ps largest step and reltol 1e-4 (the first 1.57, 0.47 and 1.2 us of
``startup``, ``ratio_change`` and ``ratio_down_0``, decks copied to /tmp, 2026-12-23). The peaks on
``xdrv2_1_p`` and ``xdrv5_1_p`` were the trapezoidal rule ringing on NAND outputs whose 50 ps edges
fell between two solver points (1.954 V at the bench's step, 1.914 V in the reference). The one in
``ratio_down`` was real: when ``third_main`` rose in 60 ps, the Sw5 main NAND's three pfets were all
off before its nfet stack conducted, and the last pfet's channel charge put ``on5_n`` 0.12 V over
vin (1.981 V across ``xnand5_n0`` in the reference, 2.029 V at the bench's step). Fix: 1/1 um MOS
capacitors on ``third_main`` slow its edge, and a 1/1 um nfet capacitor on ``on5_n`` takes the
charge. The stress cases now run with ``xmu=0.4``, which damps the ringing at the same cost
(``converter.stress_transient`` has the comparison). ``signoff sim startup`` and ``ratio_down`` at
every corner (2026-12-23) then read the largest device voltage at 1.9315 to 1.9399 V at ff_hot,
1.871 to 1.884 V at tt and 1.830 to 1.838 V at ss_cold. At the bench's step the 1/3 to 1/2 change
reads Sw2's lead 7.6 mV lower than the reference (1.9379 against 1.9455 V over the first 0.47 us),
an edge that the step does not resolve, so that row's margin at ff_hot is about 4 mV.

**Input current after a ratio change at 10 uA.** The row holds the input over the last 1 us of
``ratio_down_10`` to the specification's no-load 30 uA. In the 1/3 ratio a 10 uA load needs at least
3.3 uA from vin through an ideal converter, and the 1/3 ratio's own draw at no load is 27.47 uA at
ff_hot (``ratio_down_0`` over the same microsecond, after the accumulator's clock gate), so the row
can be met there only if that draw falls under 26.7 uA. At light load a fired cycle in the 1/3 ratio
takes about 6.8 pC from vin over the no-load draw and lifts vout by about 7.4 mV, 8.7 pC into the
1.19 nF output, where an ideal 1/3 cell would deliver three times what it takes (the split of the
rest between gate drive, the bottom plates of C1 and C2 and the switches was not measured). The loop fires the cycles in pairs about 0.55 us apart at ff_hot,
and the microsecond holds two or three of them: 43.11 uA at ff_hot, 34.72 uA at tt and 27.57 uA at
ss_cold (clean-clone ``.ci/run`` at bb45a41, 2026-12-23). Three attempts are recorded: the
controller of review cases M1 and M2, N's flops behind a clock gate, and the accumulator behind a
clock gate (each in ``signoff/pending``). The row stays open with these figures. Over whole burst
periods (Benches, "Input current over whole bursts") it reads 21.27 uA at tt, 17.90 uA at ss_cold
and 35.50 uA at ff_hot (``signoff sim ratio_down`` at each corner, 2026-12-24, commit d228aac): met
at tt and ss_cold and still missed at ff_hot, where 11 cycles fired over the 11.35 us averaged.

**Bottom plates from an estimate.** The kit's ``cap_mim_m3_1`` model is a capacitor between the two
plates (area and perimeter terms) in series with the metal3 and via3 resistance, and has no
capacitance from either plate to the substrate, so the schematic carries the bottom plates of C1
and C2 as ``cbottom1`` and ``cbottom2``: 0.45 pF each, 20 aF/um2 over 22,500 um2. The kit's Magic
extraction rules (technology file, ngspice extraction style, taken from the kit's capacitance
models) give metal3 over the substrate 12.37 aF/um2 and 40.99 aF/um of edge at nominal, 10.2 and
36.05 at the minimum corner and 16.3 and 47.38 at the maximum. C1 as 25 separate 30 um plates (3,000
um of edge) then has 0.40 pF nominal and 0.51 pF at the maximum corner, and as one 150 um plate
(600 um of edge) 0.30 and 0.39 pF; metal2 or metal1 under the plates would add 86.19 or 34.54
aF/um2 of overlap, which the layout keeps out or counts. The estimate therefore lies between the
nominal and the maximum figure of separate plates with nothing routed under them, until the drawn
cell's extraction replaces it. The ``ratio_change`` case at ff_hot (vin 1.85 V), with the stress
search over every terminal pair of the switches (2026-12-23, runs of this branch's bench), read
1.9402 V with 0.45 pF and 1.9284 V with 0.585 pF (30% larger, a copy in /tmp), both a1 to ground on
the Sw2 lead in the 1/3 ratio before the change (854.7 and 504.7 ns), and 1.9398 and 1.9280 V over
the change itself; a1 rose at most 90 and 78 mV over vin and b1 fell to -0.070 and -0.065 V. The
larger bottom plate damps the plates' swing and lowers the peak by 12 mV, so the 1.94 V does not
rest on the estimate being low.

Benches
-------

**Converter runs past CI's time.** A 300-cycle converter run took 12 to 41 minutes of ngspice, and
the added light-load, wake, ratio-down and corner runs would have taken CI past its budget. Three
quarters of a run was device evaluation. KLU, bypass and a relative tolerance of 2e-3 cut ``half``
at tt from 1352 to 561 s with the same 300 cycles fired and the mean output and ripple within
0.05 mV (python/jerrail/converter.py, ``transient``). A larger transient tolerance (trtol 20 or 1)
and a higher iteration limit changed nothing, and gear integration was slower.

**A tolerance that the deck did not hold.** The trtol trial above changed nothing because ngspice
sets trtol to 1 in any deck with XSPICE devices (its log says "Reducing trtol to 1 for xspice 'A'
devices"), and the co-simulated controller is one; only the control variable ``xtrtol`` overrides it.
At trtol 1 a quarter of the time points were rejected. The converter runs now set ``xtrtol=3``:
``half`` at tt kept its mean within 0.11 mV, its ripple within 0.11 mV and the same 234 fired
cycles against the clean-clone run of 1d9ff35, while trtol 7, faster again, moved the mean by
1.04 mV and was not kept. The drawn bank's unit devices, which the extraction lists one by one, run
merged into one device a group in these runs, which hold no mismatch (757 devices become 599).
The comparisons are in python/jerrail/converter.py.

**Peaks that the larger steps made.** The first clean-clone run at trtol 3 (commit 3713459,
2026-12-23) failed the device-voltage rows of ``startup`` and ``ratio_down`` at ff_hot: 1.971 to
1.987 V against 1.95 V, where the run before had 1.922 to 1.938 V. Sw3's gate node g3 read 1.967 V
for one time point with vin at 1.85 V; at trtol 1, and in a reference run at trtol 1, reltol 1e-3
and a 0.1 ns largest step, it stayed at 1.850 V and the largest device voltage of start-up was
1.922 V in both, with the same 52 cycles fired. A driver node over its own supply is a step error,
and these rows judge peaks, so the benches with stress rows run at trtol 1; the rest keep trtol 3,
whose rows (means and ripples of vout, a 1.2 nF node) moved by at most 0.11 mV.

**Trim reads slow at the skewed corners.** At sf an operating point of the trim session took
0.58 s (152 reads, 97 s a die), against 0.22 s at tt. The flying capacitors' plates are held only
by off switches in an operating point, and Newton crept on them. ``rshunt=1e12`` (1 pS from each
node to ground, at most 1.8 pA) took a read to 0.35 s with the same codes and trips to the printed
0.01 mV (sf, sample 1). The converter benches, which need only the codes, leave out the untrimmed
trips and the final measure, which change no code. The final measure of a whole trim now reads
again only the first comparator of a pair, and only when its partner ended at a code other than 0:
the partner's own trip was measured with the first one's code in place. At sf, sample 1, a die took
138 reads in place of 152 with the same codes and every trip within 0.1 mV.

**Converter decks written out.** The converter cases were decks that Python assembled line by line,
so no deck could be read without running the code. Each case is now a plain deck under
``benches/converter/`` (and the controller and the bank alone, and the model bench's transistor
run), which ``converter.fill`` completes with the includes, the trim pins and the stress saves
only. Before the generator went, every case's filled deck was compared card by card with the one it
had made (numbers by value, the two ``.save`` lines of a stress case as one set): all twelve cases
and both block decks agreed (2026-12-23). ``noload`` at tt then gave 0.82214 and 0.55434 V, as the
clean-clone run of 618c2a5 had (822.13 and 554.34 mV). ``tests/test_converter.py`` holds each deck's
preset, load, ratio, trim pins, saves and transient to its case.

**Figures that moved with the way a time is written.** The first clean-clone run with the plain
decks (commit 4413a0a, 2026-12-23) read ``light_half_100``'s ripple at 47.51 mV, where three runs
with the generated decks had read 50.24 mV, and the no-load input current at 15.70 to 18.08 uA
against 15.31 to 17.70 uA. Nothing in the circuits had changed; the decks write their times as
``24.5n`` where the generator wrote ``2.45e-08``, and the two parse to doubles a last digit apart.
The light-load case limit-cycles while N walks, so its trajectory moves with any such change. The
no-load change came from the controller-alone run: at its 0.5 ns step cap it read 506.0 fC a
skipping cycle with the new deck and 486.9 fC with the old, at a 0.1 ns cap both read 468.6 fC,
and at 0.05 ns 465.3 fC (398.5, 393.9, 382.8 and 378.9 fC free-running). The 0.5 ns cap therefore
reads the controller's charge 3 to 9% high rather than within the 0.5% recorded before; the error is on the side of more input
current. It stays, for CI's time, and is listed (controller_charge_step).


**A sink that no row saw, and a change down that en hides.** No row ran after a 1/2 to 1/3 change
for long enough to see the output sink stay on (design review, Review of the corners and the drawn
bank, case M3). ``ratio_down`` now reads, over each case's last 1 us (20 cycles), the share of
cycles in which the sink's gate ``xdut.sink_en`` was high at any time (at most 0%) and the input
current with the controller's at that stretch's share of forced samples (at most the
specification's no-load 30 uA, at every corner); a sink left on would take about 230 uA at 0.52 V.
A third case, ``ratio_down_en``, holds ``en`` low from a quarter period before the change to 1 us
after it (case M1). Its first runs (``signoff sim ratio_down`` at tt, ff_hot and ss_cold,
2026-12-23, the controller of commit 748ff94) showed M1: the sink never started, vout stayed at
0.8208, 0.8435 and 0.7800 V to the end, and neither the enter time nor the end row was met; the fix
is the controller's (a sink start on every entry to the 1/3 ratio). At ss_cold that case fired no
cycle, so no plate reached vin and its highest node over vin read -0.936 V, a right value that the
bench lists as printed (``as_printed``).

**Input current of a light load after a change down.** In the run at tt ``ratio_down_10`` read 35.75
uA over its last 1 us against the 30 uA row: 26.06 uA of blocks and 9.69 uA of controller. At 10 uA
in the 1/3 ratio the loop fires in bursts (vout falls about 7.7 mV a microsecond on the 1.29 nF of
Cout, C1 and C2 between them), and three fired cycles fell in that microsecond; each drew about 6.7
pC from vin beyond the blocks' 6 uA of standing current, while 10 uA for 1 us is 10 pC at the
output (3.3 pC from the input in an ideal 1/3 cell). The 20-cycle windows from cycles 70 and 90
read 5.9 and 6.2 uA of blocks with none fired. At ff_hot (same bench, same day) no cycle fired in
the last 1 us and the standing current alone read 30.70 uA (17.10 uA of blocks, 13.60 uA of
controller), where ``noload`` reads 29.33 and 29.67 uA, and ``ratio_down_0`` met the row at 29.83
uA; at ss_cold the three cases read 11.26, 28.05 and 8.67 uA. The row holds the specification's
no-load limit, which it states at typical, on a loaded case at every corner, so a window that
catches a burst, or the hot corner's standing current, misses it; it is listed as open
(ratio_down_10_input_current). The controller-alone run reads its charge 3 to 9% high
(controller_charge_step), up to about 1 uA of these figures at ff_hot.

**Input current over whole bursts.** The 1 us mean of ``ratio_down_10`` read where a burst landed
(design review, Review of the model, the logic bench and the sequences, case N2): on the model a
20-cycle window read 14.6 uA without a burst and 34.6 to 40.4 uA with one, so the three recorded
attempts moved a figure that steps 6.8 uA a packet. The case now runs 350 cycles, and its input
current is averaged from the start of the second burst after the sink stops (the first is the
landing on the 1/3 window) to the start of the last burst of the run: a whole number of burst
periods, at least 3, each end a quarter period before the fire that starts its burst. A burst ends
where a frame of 8 cycles passes without a fire, and the landing counts from a period before the
sink's last high sample, because at tt the loop fired at the edge of the cycle in which the sink's
gate fell. Where fewer bursts follow, or the sink never ran or stays on, the measure fails.
The 0 uA cases keep the plain mean over the last 1 us, which is phase-free because no cycle fires
there at any corner; a cycle fired there now fails the measure. A first run of 450 cycles
(``signoff sim ratio_down`` at each corner, 2026-12-24, uncommitted on 28f6c67, whose measure took
the landing from the sink's last high sample and so left one burst more out) had the landing at
cycles 55 to 57 and the bursts after it at 115 to 120, then every 44 (tt, after one of 62), 46 to
47 (ss_cold) and 41 to 60 cycles (ff_hot). Its waveforms cut to any length from 270 to 450 cycles
and read by the measure of d228aac gave 21.27 to 21.28, 17.89 to 17.92 and 35.48 to 35.50 uA,
where the blocks' plain mean over the last 1 us ranged 6.1 to 20.3, 3.1 to 20.2 and 16.7 to 31.6
uA. The model's trains at 10 uA (``model/run.sh`` with the fitted parameters, the 1/2 to 1/3
change at edge 20, 3000 cycles) run slower, a burst every 63 to 79 (tt), 59 to 76 (ss_cold) and 55
to 59 (ff_hot) cycles over the first 800 cycles, so 350 cycles hold 3 whole periods on the model
too and held 4 to 5 on transistors. The 220 cycles more cost 57 to 65 s of ngspice a corner on this
machine (the whole bench 298 to 323 CPU-seconds a corner with two others beside it, 2026-12-24),
about 8 to 11 CPU-minutes over the three corners of a CI at its 0.7 to 1 s a cycle.

**Reset inside Ph1 in the 1/3 ratio.** ``reset_ph1`` ran in the 1/2 ratio, where the reset sets
the mode sample to the ratio that it already holds, so its row that the select never moves inside
Ph1 read 0 by construction (case N5). The case now starts up in the 1/3 ratio from an empty output
into the same 2.6 kohm (200 uA at 0.52 V), and a row of ours asks that the select moves at least
once from the fall of ``rst_n`` to the end. The count starts at that fall because the select pin
sits at 0 V until the first clock edge, where the start-up reset gives it the 1/2 level in either
ratio: over the whole case the 1/3 run counted 4 changes (25.5, 125.3, 1075.4 and 1225.3 ns at tt),
of which the last two are the reset's, one edge after rst_n fell and one edge after its release.
The same filled deck with ``mode`` tied high (the old 1/2 case, ngspice on a copy at tt,
2026-12-24, 75 s) changed the select once, at 25.6 ns, and not after the reset, so a count over the
whole case would have met the new row in the 1/2 ratio too, and the count from the fall reads 0
there. ``signoff sim startup`` at tt, ss_cold and ff_hot (2026-12-24, commit 7b83ee9) met all
twelve rows at each corner; reset_ph1 in the 1/3 ratio read: rst_n 10.76, 10.41 and 10.79 ns into
the Ph1 pulse of edge 20 (every cycle fired from edge 16 to 20 at each corner), 2 changes of the
select after the fall and none inside Ph1, lowest node -0.058, -0.058 and -0.064 V, highest over
vin 0.084, 0.076 and 0.090 V, and largest device voltage 1.8842, 1.8312 and 1.9400 V against
1.95 V. At ff_hot that peak is Sw2's lead, drain to bulk, at 2.20 us, a microsecond after the
reset's moves, the same device that peaks at 1.9381 V in ``ratio_change`` and 1.9399 V in
``ratio_down``; the reset adds nothing of its own there.

The stress rows read drain, gate and source of the
power cell's MOSFETs only (design review, case M5): not the bulk, where a node of an nfet with its
bulk on ground or a pfet with its bulk on vin meets the largest voltage, nor the switch drivers,
nor the output sink's gate at vin. ``converter.stress`` now reads every pair of drain, gate, source
and bulk of every device of the power cell (switches and sink) and of the switch drivers, and
prints one figure, since every one of them is a 1.8 V device under the same 1.95 V limit; the log
names, for the switches, the sink and the drivers apart, the device, the terminals and the time of
the largest voltage. In the first runs (``signoff sim startup``, 2026-12-23) the bulk raised the
switches' figure by at most 2 mV (a1 to ground on the Sw2 lead, 1.9402 V in ``ratio_change`` at
ff_hot against 1.9382 V between drain, gate and source), the sink read at most 0.82 V, and the
drivers failed (Power path, "Driver delay stages over their rails").

**CI time over the commits.** The clean-clone ``.ci/run`` at commit 1d9ff35 (2026-12-22) took 72 minutes and 293.6
CPU-minutes, the one at fea7438 (2026-12-23) 35 minutes on 8 cores and 205.0 CPU-minutes with
block runs on two more cores beside it, and the one at 618c2a5 (2026-12-23, the machine
otherwise idle) 30 minutes and 182.6 CPU-minutes. With the model benches, the logic bench and the
OpenROAD flow added, the one at 4413a0a (2026-12-23, Debian's Python first on PATH, the machine
otherwise idle) took 29 minutes on 8 cores and 189.3 CPU-minutes, and the one at 1bf421e (the
usual PATH, its Python 3.11 first, with one ngspice run of 20 minutes beside it) 36 minutes and
232.1 CPU-minutes; both gave the same figures to the last digit. With the sequences' cases added
(ratio_down_en and the controller's own run in ratio_down, reset_ph1 in startup, noload at every
corner) and the stress search over every device, the one at bd309c4 (2026-12-23, usual PATH, the
machine otherwise idle) took 51 minutes on 8 cores and 339.4 CPU-minutes. The benches ran
alone about 2.3 times faster on the machine of the next runs (``half`` at tt 4.3 minutes at 638f252,
10 to 12 minutes in the session of bd309c4): the one at 638f252 (2026-12-23, the switch drivers' fix and the stress cases'
damped solver, the machine otherwise idle) took 18 minutes on 8 cores and 109.4 CPU-minutes, and
the one at bb45a41 (the accumulator's clock gate added) 19 minutes and 117.2 CPU-minutes, and
the one at a0087fa (the model's load sweep added) 18 minutes and 113.2 CPU-minutes.
``.ci/run`` prints its wall and CPU time at its end, against the budget of 30 minutes on 8 cores and
150 CPU-minutes; on a machine as slow as that of bd309c4 the same work would take about 2.3 times as
long, past both. The clean-clone run of 28f6c67 (2026-12-24, the load sweep's ripple figure
checked before the worst is picked) was green in 18 minutes on 8 cores and 112.3 CPU-minutes. The
one at df67b56 (2026-12-24, the model held to the transistors: the model bench's 450-cycle run and
its fit over ramps and across a change of the mode pin, 350 cycles for ratio_down_10, the fit's
planted fault on model_fit) took 29 minutes and 177.2 CPU-minutes, and a clean clone of 28f6c67 run
right after it on the same machine, nothing else running, 24 minutes and 153.3 CPU-minutes: that
machine was 1.37 times slower than the one of the 112.3-minute run (``half`` at tt alone took 345 s
there, against 4.3 minutes at 638f252), and this work added about 24 CPU-minutes and 5 minutes of
wall time. On the faster machine the same work would take about 130 CPU-minutes. The run at
e45f92a (docs and open items only since df67b56) took 29 minutes and 171.7 CPU-minutes with the
same figures. No run was made on a 2-core machine. The clean-clone run at fba4344 (2026-12-24, the start-up fix: the ``startup_load`` bench at every corner, seven flops and a clock
gate more in the controller, model_fit given 25 minutes) was green in 61 minutes on 8 cores and
365.1 CPU-minutes with nothing else running. On that machine ``half`` at tt alone took 621 s of
ngspice on 50405f4, the commit before, and 669 s on fba4344 (both ``signoff sim half`` at tt, run
side by side the same night), so the machine was about 1.8 times slower than the one of the
345 s run, the controller's larger netlist costs about 8% a converter run, and ``startup_load``
adds about 420 s of ngspice a corner. The run at e0bcd54 (2026-12-25, documents only since fba4344,
nothing else running) was green in 59 minutes and 350.5 CPU-minutes.

Crossings of the operating ranges
---------------------------------

**Comparator delay at the crossings.** ``make crossings`` ran the block benches at ss with 0 C and
1.85 V, at ff with 85 C and 1.75 V, and at ss_cold and ff_hot with the MIM and resistors at their
other corner (2026-12-22). The power cell, drivers and non-overlap generator held every limit there.
Only the comparator delay missed its 50 ns budget, as it does at tt. The slowest case is ss at 0 C
and 1.75 V, where the 1/2 pair takes 83.0 ns and third_low 181.7 ns for a 15 mV step. The bank has
no kit resistor or MIM, so the passive corners leave it at the ss_cold figure. The cause is the
long-channel first stage of the drift fix (see the bank's delay note above), and it is still open.


The project's commands on a fresh clone
---------------------------------------

**make typ found no bank.** On a fresh clone of commit 5ecbce2 (2026-12-23) ``make typ`` stopped
after two seconds: the converter benches read the bank's GDS for its extraction, and ``typ`` and
``corners`` depended on ``build`` but not on ``build/gds/comparator_bank.gds``, which only
``make layout``, ``make gds`` and ``make check`` wrote. The GDS and the extraction are now file
targets, every simulating target depends on what it reads (``trim`` on the extraction, so a fresh
``make trim`` trims the extracted bank as the converter benches do), and
``tests/test_fresh_clone.py`` reads ``make -n`` of each README command in a copy of the tracked files.

**Debian's Python refused pip.** ``.ci/run`` with an empty HOME and ``/usr/bin/python3`` first on
PATH stopped at its ``pip install``: Debian marks its Python externally managed (PEP 668). It passed
only where a user-installed Python came first. The packages now go into ``build/venv``, made by
whichever ``python3`` comes first with ``--system-site-packages`` (KLayout's module comes from the
system), and the Makefile, the benches of both sign-off configurations and ``.ci/run`` run through
it. ``make test`` ran green in a venv of Debian's Python 3.13 (2026-12-23, commit 631aaa6 and the
test above).

**Debian's Python first, and Debian's Icarus with it.** A clean-clone ``.ci/run`` of 292f4c3 with
``/usr/bin`` put first on PATH (2026-12-23) took Debian's Icarus 12 from ``/usr/bin`` before the Icarus
13 that the project builds with: ``model/model_run.sv`` failed to compile (a syntax error at a
``continue`` in a loop), the co-simulated converter runs stopped, and the sign-off failed. With only
``python3`` put first (a folder holding a link to ``/usr/bin/python3``) the same commit passed: exit
0, SIGNOFF OPEN with the same figures as the usual PATH's run at a0087fa, 17 minutes on 8 cores and
106.1 CPU-minutes. The project needs Icarus 13 first on PATH, and ``.ci/run`` now stops with a
message where ``iverilog -V`` names an older version.


The real-number model
---------------------

``model/jerrail_model.sv`` is the converter as the controller's RTL sees it: the power cell as a
Thevenin source that fires charge packets, the output node, the sink, and the comparator pair that
the ``mode`` pin powers. ``model/model_run.sv`` runs it under the RTL with the transistor benches'
clock, reset and window (``sh model/run.sh +params=FILE ...``), and ``model/logic.sh`` runs the
logic bench, the reset test and the model's unit test. The parameters come from a text file, one
``name value`` a line. A hand-made starting set served until the fit from block runs replaced it
(``model/params_fitted_tt.txt``, see the model's fit below).

Equations, per ratio (M = 1/2 or 1/3):

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - Equation
     - Source
   * - Output impedance
     - R_out = sqrt(r_ssl^2 + r_fsl^2)
     - the usual combination of the slow- and fast-switching limits in switched-capacitor analysis;
       the reference paper names the fast-switching limit (Section IV) but gives no formula for it
   * - Charge of a fired cycle
     - q = (v_open - vout) / (R_out f_clk), vout at the start of Ph1; ph1_share of it in Ph1, the
       rest in the Ph2 that follows, each spread evenly over its half period
     - firing every cycle, q f_clk = I gives vout = v_open - I R_out
   * - Output node
     - C dvout/dt = i_cell - i_load - g_sink vout (sink_en), C = c_out in Ph1 and
       c_out + c_fly_rest otherwise
     - the cell's Ph2 configuration (Architecture, Blocks); a packet's step is q / C, as in the
       paper's ripple equation (Section III, Eq. 6)
   * - Input current
     - M q + q_drive over each Ph1, plus i_bank of the pair the mode pin selects and i_controller
     - an ideal ratio M, with the gate drive, bottom plate and static currents measured apart
   * - Comparator
     - integral of abs(vout - trip) from the crossing, restarted if vout crosses back; the pin
       moves t0 after the integral reaches area (step V: t0 + area/V; ramp S: t0 + sqrt(2 area/S)),
       with its own t0 and area for a rise and a fall
     - a delayed integrator fitted to the bank's transients
   * - Comparator out of its parked state
     - the first answer of a pair that the mode pin has just selected, for a pin that must leave its
       parked level: the same integral from the selection, with parked_area and parked_t0 (step V:
       parked_t0 + parked_area/V); a comparator whose vout stands on its parked side has left the
       parked state; the pins switch pairs at once
     - the bank's runs across a change of the mode pin (the model's fit)
   * - Efficiency
     - load energy plus the rise of the energy on c_out + c_fly_rest over the window, over
       vin times the input charge
     - as the transistor benches count it, with the flying capacitors' energy folded into the node

The node is integrated with a fixed step of 0.5 ns, on a grid a quarter step off the clock edges.
The comparators integrate their overdrive along vout, so an event-wise solution would have to solve
for each crossing and each integral's end; with a fixed step the packets stay exact (each phase's
charge is handed out in equal slices) and the node's fastest time constant, c_out / g_sink = 2.7 us
with the starting set, is thousands of steps. The grid's offset keeps every comparator pin change
away from the edges at which the controller samples it. A pair that the mode pin switches off is
parked (its first stages are pulled low in the comparator bank schematic, which reads as below 0 and
above 1), and a pair that it switches on answers from there, by its own parked constants.

With the starting set at tt the model gave, on 2026-12-23 (``sh model/run.sh`` at the transistor
benches' loads and windows), against the clean-clone transistor run at 618c2a5 in the README:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Model, starting set
     - Transistors
   * - 1/2 ratio, 300 uA
     - 0.7788 V, 14.6 mV, 22% skipped, 67.2%
     - 0.7908 V, 16.3 mV, 21.5% skipped, 66.4%
   * - 1/3 ratio, 150 uA
     - 0.5329 V, N 42 to 40
     - 0.5322 V, N moved by 2
   * - no load, 1/2 and 1/3
     - 0.8201 and 0.5578 V, 16.3 and 13.9 uA
     - 0.8221 and 0.5543 V, 17.7 and 15.3 uA
   * - 1/2 ratio, 30 and 100 uA
     - 0.8049 V with 34.9 mV, 0.7921 V with 42.6 mV
     - 0.8024 V with 38.7 mV, 0.7913 V with 50.2 mV
   * - 300 uA after idle
     - 0.7745 V, 69.3 mV
     - 0.786 V, 73.6 mV

The fit closes the 12 mV at 300 uA, where the open voltage of the starting set is low (firing every
cycle it gives 0.803 V, the open-loop bench 0.813 V).

**The logic bench.** ``model/logic_tb.sv`` runs the RTL around the model with the starting set for
13,400 cycles: loads of 0, 30, 100 and 300 uA in the 1/2 ratio and 0, 50 and 150 uA in the 1/3
ratio, steps between them, a change of ratio each way, en low for 100 cycles, rst_n low for 20, and
en low for 5 cycles while the sink runs.
Every settled window (600 cycles, then 200 measured) must hold its mean inside the specification's
limits and its ripple at 50 mV or less; a load step's window is held to the mean, and the return
of 300 uA from idle to 50 mV as row wake_ripple holds the transistors. Over the whole run, a
``below`` sample must fire the cycle after the next edge and an ``above`` sample alone must skip it,
nothing may fire and the sink must be off with en or rst_n low, and ``half_sel`` must take ``mode``
at each edge. N may change only at a frame's end, every eighth edge after the reset. There it moves
by one towards the side that held more samples (not past 0 or 63), by eight up to 63 after a frame
of eight ``below`` samples, and not at all after a frame of eight ``above`` samples, with en low or
with an even frame. A check that fails with the present controller stays in as a known miss in
``model/logic_misses.txt``, printed and not counted. The planted ``below_polarity`` fails 12 checks
(2026-12-23), and its sign-off entry now reads row logic_bench.

**Known misses of the controller.** Four checks fail with the present controller. A release of
rst_n into the 1/3 ratio and a rise of en after a change to it at no load both leave vout at the
1/2 ratio's idle level, because the sink starts only where the registered ratio select falls with
en high, and the architecture's case M1 asks for the way down on every entry. A reset that lands
inside a Ph1 pulse clears ``half_sel`` while the clock gate keeps the pulse whole, which case M2
rules out. The return of 300 uA from idle ripples 60.2 mV in the bench (69.3 mV in the transistor
window of ``model_run``), as on transistors: idle sits 29 mV over the window because fired cycles
pass while the comparators still answer the last crossing.

**Packets that did not add up to v_open - I R_out.** The unit test's first Thevenin check missed
by 0.6 mV at 100 uA with a Ph1 share of 0.25. The load comes off c_out alone in Ph1 and off
c_out + c_fly_rest in Ph2, so with a share other than 0.5 the cell's charge and the load's charge
split between the two capacitances in other proportions, and the level settles where
R_out I (c1 + c2) / (2 (s c2 + (1 - s) c1)) is dropped (c1 = c_out, c2 = c_out + c_fly_rest,
s = ph1_share): 1.2% more than R_out I in that case. This follows from the equations as written,
so the unit test checks that exact level at uneven shares and v_open - I R_out at a share of 0.5,
where the two agree. The starting set's share is 0.5.

**Window figures taken half a period late.** The first ``model_run`` at no load printed a mean of
0.8222 V over a flat 0.8201 V, because the mean and the input current were read from the model's
running integrals after the extra half period that lets the last trace line out. Both are now read
at the window's end, and the unit test holds a run with en low to its hand-worked mean (0.682706 V),
ripple, input current and an efficiency of 0 (the load's energy then all comes off the node).

**A slow model.** With all four comparators stepped, 400 cycles took 2.8 s of Icarus, about 70 us a
step. The unselected pair now stays parked and is set once when ``mode`` moves, which brought it to
1.1 s; the rest is Icarus's cost of a real-valued statement. The logic bench takes 31 to 36 s of CPU
alone (2026-12-23).

**Icarus 13 and strings.** ``"\r"`` in a string literal is not an escape in Icarus 13, so stripping
line ends cut every parameter name at its first ``r`` (``c_fly_rest_half`` read as ``c_fly_``); the
line ends are now compared as byte codes. A character of an element of a string array and a
conditional between two formatted strings failed to compile or came out empty, so both are written
with a plain string variable and an ``if``.

**The loop's load sweep.** ``make sweep`` (``python/jerrail/model_sweep.py``) runs the loop on the
model with each corner's fitted parameters: 9 loads from 0 to 300 uA in each ratio with N deposited
at 0 and at 63 after the reset, and six steps between 0, 30 and 300 uA in each ratio, 48 points a
corner (the datasheet's tables). With the present controller (2026-12-23, parameters fitted at
cfd1707 for tt and at f8ce4c0 and c6a8296 for ff_hot and ss_cold) 23, 19 and 23 points fail at tt,
ss_cold and ff_hot, the worst ripple 95.9, 106.7 and 82.2 mV. Two causes show. After a step up
from idle or light load vout falls through the window before ``above`` lets go, the comparators'
lag of review case M6, so every step to 300 uA ripples 71 to 107 mV. At steady light loads N stays
where it started: from N = 0 at 10 to 150 uA in the 1/2 ratio a forced fire lifts vout over the
window and the many ``above`` samples that follow outweigh the ``below`` ones, so N steps down or
holds and the window's forced fires carry the load at 62 to 79 mV; from N = 63 it walks down one
step a frame and is still moving 40 us later. Three density rules were tried on the model alone
(``model/run.sh`` with the RTL changed in a scratch tree, 2026-12-23), none of them in the
controller yet:

- Correction counting: a ``below`` sample counts only where the accumulator would not have fired,
  an ``above`` sample only where it would have. N = 0 starts now settle at light load (18 to 21 mV),
  but the accumulator's phase is frozen through forced cycles, so the counterfactual repeats one
  answer for a whole forced run, and the 1/2 ratio at 150 uA from N = 0 still limit-cycles at 79 mV
  with N at 8. 19 of 48 points fail at tt.
- N follows eight times the frame's fire count, a quarter of the distance a frame: from either end
  N finds 100 to 300 uA in 4 to 9 us and steady ripple is 8 to 25 mV at most loads (worst 51.6 mV),
  but a change of one fire in a frame's count moves N by two steps, against the one step that the
  density rows of ``half`` and ``third`` allow. 18 of 48 fail at tt.
- The same beyond one fire of the count, an eighth of the distance, and the one-step balance rule
  within it: worst steady ripple 59.1, 22.9 and 54.5 mV at tt, ss_cold and ff_hot, 10, 14 and 14
  points failing, every step up still 76 to 104 mV.

The density rule therefore mends the steady points, and the steps need the faster comparators of
case M6 first.

**The sweep on the refitted model, and comparator speed.** With the comparators fitted over steps
and ramps and the pair change (``make sweep`` at eb87859, 2026-12-24, on the parameter files
fitted at ba48484), 24, 19 and 17 of the 48 points fail at tt, ss_cold and ff_hot, the worst ripple
91.1, 105.2 and 89.5 mV, each after 30 to 300 uA in the 1/3 ratio; 0 to 300 uA in the 1/2 ratio
reads 82.0 mV at tt (95.9 mV with the step fit). To size the comparators for the loop, the tt sweep
ran again on scratch copies of ``model/params_fitted_tt.txt`` with every comparator's t0 and area
(the step and ramp constants and the parked ones) times a half, a quarter and a fiftieth, the
exponents kept (``python -m jerrail.model_sweep --params build/speed/params_K.txt`` at eb87859, same
day).
With the exponent p a ramp's answer scales by K^(1/(p+1)), about K^0.67, and a step's by K.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - t0 and area
     - worst ripple (mV)
     - worst steady (mV)
     - worst step (mV)
     - points failing (of 48; ripple, mean or N still moving)
   * - as fitted
     - 91.1 (1/3, 30 to 300 uA)
     - 76.9
     - 91.1
     - 24
   * - times 1/2
     - 69.8 (1/2, 0 to 300 uA)
     - 56.7
     - 69.8
     - 13
   * - times 1/4
     - 69.8 (1/2, 0 to 300 uA)
     - 54.1
     - 69.8
     - 13
   * - times 1/50
     - 57.7 (1/2, 0 to 300 uA)
     - 36.5
     - 57.7
     - 6

The review's runs with the step fit read 95.9, 90.9, 69.8 and 57.7 mV worst. Halving the
comparators' time takes the worst point from the 1/3 ratio's step to the 1/2 ratio's step from
idle and half the failing points; a quarter adds nothing beyond it, and near-ideal comparators
still leave 57.7 mV after 0 to 300 uA in the 1/2 ratio, where idle parks a packet over the window:
that part is the packet's (review case N6), and the steady points left (36.5 mV worst) are the
density rule's.

**A worst point that could be no number.** The sweep's pick of the worst ripple checked each point
after the first for a number, so a first point without one would have been taken as the worst and
every comparison with it would have failed quietly. Every point is now checked before the pick, and
the test puts such a point first and last.


The controller's place and route
--------------------------------

``flow/run.sh`` (``make flow``, the bench ``flow``) runs the stock OpenROAD flow scripts on
``rtl/controller.sv`` with ``flow/config.mk`` and ``flow/controller.sdc``, in ``build/flow``, emptied
first. It then reads the final layout in one openroad session for each corner (``flow/sta.tcl``):
the corner's Liberty, the flow's extracted SPEF and the committed SDC with the tree built. The final
layout's routing is checked again by the detailed router's own rule engine (``flow/drc.tcl``).

What was chosen, and why:

- Corners: the kit's ``ss_100C_1v60`` and ``ff_n40C_1v95`` Liberty. They lie outside the
  specification's 1.75 to 1.85 V and 0 to 85 C on both sides. The flow repairs both corners, and
  synthesis keeps the platform's typical Liberty. Both corners read the same SPEF, the flow's single
  OpenRCX extraction with the platform's nominal rules. No minimum or maximum RC corner is timed.
- Synthesis: the slang front end, as ``rtl/synth.tcl`` uses, and abc for area. At 50 ns the logic has
  tens of ns to spare. The ORFS netlist is separate from the ngspice one, which ``rtl/synth.tcl``
  still makes on its own list of cells.
- Floorplan: 40% utilisation in a square core with a 2 um margin. Synthesis gives 181 cells (25
  flip-flops) and 1,534 um2. The core is 61.2 x 59.8 um, inside a 65.9 um square die. That leaves
  room for the taps and the port and hold buffers, and for two met4 and two met5 straps of the
  platform's grid (27 um pitch).
- Repair: ``SKIP_CTS_REPAIR_TIMING = 1``. ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads
  the SDC again, repairs and legalises. The SDC's port budgets then count from the mean clock arrival
  at the registers (``at_mean_arrival``). Hold is repaired to ``HOLD_SLACK_MARGIN = 0.1`` ns.
- One thread (``NUM_CORES = 1``), so the routed result is the same on every machine. A run with two
  threads gave the same database hashes at every step.
- Constraints: 50 ns on ``clk``, with 0.25 ns setup and 0.05 ns hold uncertainty, and the 5% derate
  early and late on cells and nets. Drivers and loads follow the blocks around the controller:
  ``below`` and ``above`` come from the bank's ``buf_2`` cells, the SoC pins are taken as driven by a
  ``buf_4``, and every output carries 20 fF.
- Input and output delays: the comparators' outputs may arrive up to 40 ns (80% of the period)
  after the edge, or at once. ``rst_n``, ``en`` and ``mode`` get 20% of the period, and so do
  ``half_sel``, ``sink_en`` and ``density``.
- ``ph1_req`` is timed as the clock it is. Each of its edges must follow the same edge of ``clk`` at
  the pin within 2.5 ns, so that Ph1 keeps its place in the high half: the rise against the rising
  edge, and the fall against the falling edge.
- The clock gate: OpenSTA times ``ph1_gate/GATE`` against ``CLK`` through the Liberty's
  ``setup_rising`` and ``hold_rising`` arcs, and reports it as a "clock gating-check end-point".
  ``flow/sta.tcl`` requires one kit clock gate in the layout, with one setup and one hold check on
  its GATE pin. It prints both paths in full to its log.
- ``flow/sta.tcl`` also stops when ``check_setup`` reports anything, such as an unconstrained
  endpoint or a port without a delay. It stops as well when a net that drives a load has no
  parasitics.
- Figures: ``jerrail.flow_figures`` takes the least slack of the two corners. It takes the greater
  violation count of two sources: the detailed router's report, and the check of the final layout.

The run of 2026-12-23 at commit fd09a5e printed these figures (ns). Later commits change the flow's
files only in comments. The run was ``signoff sim signoff/jerrail.toml flow --corner tt``, with the
machine otherwise idle: 213 s wall, 3.6 CPU-minutes.

=========  ===========  ==========  ====================  ===================
corner     setup slack  hold slack  clock gate setup      clock gate hold
=========  ===========  ==========  ====================  ===================
slow       0.961        0.408       37.379                1.173
fast       1.775        0.112       38.938                0.369
=========  ===========  ==========  ====================  ===================

The worst setup path is ``ph1_req``'s fall at the slow corner, 1.3 ns after ``clk``'s fall
against the 2.5 ns budget. The worst hold path runs from ``en`` to the ``enabled`` register at the
fast corner. The flow's own final report, with both corners in one session, gave 0.961 ns of
setup and 0.1105 ns of hold slack.

The detailed router went from 39 violations after its first iteration to 0 after the fourth, and the final layout's check
found none. The run has 206 logic cells, no slew or load violation and a core of 3,661 um2.

**Planted bar counting a clock net.** After the controller change for review cases M1 and M2 (212
cells, core 4,086 um2) the clock tree ran a met4 wire through the band where the bar is planted,
and the check found five shorts against the four power stripes it crosses, so the bench stopped.
The flow's figures now count only the bar's shorts with VDD and VSS against the stripes, and the
check's report must hold as many violations as the markers counted; the rerun
(``signoff sim signoff/jerrail.toml flow``, 2026-12-23) found 4 of 4, with setup slack 0.944 ns,
hold slack 0.213 ns and no routing violation.

**N's flops behind their own clock gate.** The three flops of the M1 and M2 change cost 1.79 uA at
tt, their clock pins toggling every cycle. N changes at most once a frame, so its six flops now
take the clock through a second kit clock gate enabled by the frame's step: the controller's
current in the model's fit at tt went from 9.49 to 8.37 uA (``make model-params``, 2026-12-23).
The clock tree's latency balancing then put nine delay buffers ahead of ``ph1_gate`` to match N's
gated branch, and ph1_req's fall at the slow Liberty corner (ss, 100 C, 1.60 V) came 2.40 ns after
``clk``'s, 0.10 ns inside its 2.5 ns budget (``signoff sim signoff/jerrail.toml flow``: setup 0.100
ns, hold 0.153 ns, no routing violation, 232 cells). ``-delay_buffer_derate 0`` in the tree's
arguments left the nine buffers in place; the slack is met, and thin.

**The accumulator's flops behind a third clock gate.** At no load every sample is ``above``, so the
accumulator's step is zero and its six flops hold their value, yet they took the clock every cycle.
They now take it through a third kit clock gate, enabled after a cycle whose step is not zero; the
phase they hold is the same at every edge (RTL test 600 passed with the same 24 listed misses, and
the logic bench unchanged but for the figure of one listed miss). The controller alone on its
transistors (2026-12-23, ``signoff sim noload`` and ``ratio_down``) draws 437.5 fC a cycle with every
sample forced at tt, against 477.7 fC before, and 584.4 against 668.2 fC at ff_hot; free-running at
N = 48 it draws 418.9 against 401.6 fC at tt, the gate's own clock pin. The no-load input went from
17.52 to 16.72 uA at tt and from 29.67 to 27.88 uA at ff_hot, and the efficiency of ``half`` at tt
from 66.21 to 66.09%. The flow (``sh flow/run.sh``) met timing with 244 cells: setup 0.141 ns (0.100
before) and hold 0.142 ns; the model's fitted controller current, free-running, is now 8.72 uA
(``make model-params`` at cfd1707).
``doc/controller_layout.png`` is drawn from that run's ``6_final.gds`` by ``flow/plot_layout.py``.
About one CPU-minute of the run goes to each of the router's two pin-access passes, in global and
in detailed routing. A profile showed the time in allocation inside the router's rule checker, and
no flow setting reaches it.

Failures met on the way, with their cause and fix:

**The router's report of a clean route is an empty file.** ``5_route_drc.rpt`` is empty both when
the route is clean and when the report was never filled, so a zero read from it alone proves little.
``flow/drc.tcl`` therefore checks the final layout with the router's engine as well. It then plants
a met4 bar on a net of its own across the core. The same check must report a short at each met4
stripe of the grid that the bar crosses: 4 of 4 in the run above. The bar is never written back.

**check_drc was no command.** This OpenROAD build has the router's layout check only as
``drt::check_drc``. The script calls it by that name.

**A crash in the fanout count.** ``sta::max_fanout_violation_count`` crashed openroad with a
segmentation fault (in ``CheckFanouts::check``) on the routed controller. The script counts slew
and capacitance violations only, and does not count fanout.

**Unconnected outputs looked like unannotated nets.** ``report_parasitic_annotation`` lists the
unused adder outputs and the clock tree's dummy load, which drive no net. ``get_nets`` returns the
string ``NULL`` for such a pin. The check now skips pins on no net and pins whose net has no load.
It fails on any other unannotated driver.


The model's fit
---------------

The model's parameters come from block runs at the corner of the bench that uses them, and nothing
is read from another bench's run. ``python/jerrail/fit.py`` fills the deck templates
``benches/fit_*.sp`` (header and netlist of the bench first, the fields between at signs filled)
and runs them in ngspice one after the other. The comparator bank is its capacitance-only
extraction with the parallel unit devices merged, as in the converter runs, and its trim codes come
from the trim at 27 C and 1.8 V on the corner's process. The parameter file's first line names the
bench, the corner and the codes. Two benches use it: ``model`` fits, runs the model and the
transistor converter from the same codes, preset (0.78 V) and reset at 300 uA in the 1/2 ratio, 40
cycles of settling and 100 measured, and prints both means (row ``model_match``); ``model_fit``
fits and runs the model alone, at tt (row ``model_full_rate_half``). ``make model`` runs the
records on ``model/params_fitted_tt.txt``, which ``make model-params`` writes from a ``model_fit``
run at tt. The logic bench reads the same fitted file. With it the check ``half_300ua_end_ripple``
fails (73.2 mV, N at 61 after the steps before it, ``sh model/logic.sh`` on 2026-12-23), because
the extracted bank's comparators answer later than the hand-made starting set had them (t0 of 53
to 63 ns and an area of 645 to 735 mV ns for the 1/2 pair at tt, against 40 ns and 300 mV ns), and
N is held through frames of only ``above``. It stays in as a known miss of the logic bench
(``model/logic_misses.txt``), the loop's case M6, and the hand-made set was removed.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Block run and reading
   * - vin, f_clk
     - the corner's supply, and the 20 MHz clock of the converter benches
   * - v_open, R_out
     - the power path as the top level wires it (non-overlap generator, drivers, cell, wire loads),
       Ph1 requests every cycle through kit buffers, 20 cycles at no load and at the rated load
       (300 uA in the 1/2 ratio, 150 uA in the 1/3 ratio) from a preset; the cycle means are
       fitted to a geometric approach, and a run that ends more than 2 mV from its answer runs
       again from it. v_open is the output at no load, R_out the fall to the rated load over it.
   * - r_ssl, r_fsl
     - r_ssl is the slow-switching limit: the cell with ideal switches that settle at once in each
       phase, connected as the switch table has them (the reference paper's Table I, Section II),
       with C1, C2 and Cout read from the netlist (their drawn values at every corner), solved for
       its periodic steady state. With a far larger Cout this is the charge-multiplier result,
       1/(4 C1 f) and 2/(9 C f); the drawn Cout takes 3.7% off. r_fsl = sqrt(R_out^2 - r_ssl^2),
       and the fit stops with an error where R_out is under r_ssl. At ss_cold and ff_hot the MIM
       capacitors sit 11.5% under their drawn values, and r_fsl there takes what that adds.
   * - c_out, c_fly_rest
     - one fired cycle from rest at the rated load: the rest capacitance is the load over the
       slope of vout before the fire. c_out is the 1/2 ratio's rest capacitance split as the drawn
       Cout and C1 are (every MIM device is the same unit, so the split holds at every corner),
       and c_fly_rest is each ratio's rest capacitance less c_out.
   * - ph1_share
     - the same run: the Ph1 charge is c_out times the rise of vout from p1 rising to p2 rising,
       plus the load's charge meanwhile, and the Ph2 charge the rest capacitance times the rise
       over the next 40 ns, plus the load's charge
   * - q_drive
     - the open-loop runs: the charge of the cell's and the drivers' supplies over the last 10
       cycles less M q, with q the load's charge plus the change of charge on the resting output;
       the mean of both loads
   * - trips
     - DC sweeps of sense on the bank alone at the corner's supply and temperature, its outputs
       loaded by the controller's samplers (kit dfrtp_1, clocked at 20 MHz, in the transients;
       kit buf_1 in the DC sweeps), 2 mV steps over both bounds and 50 mV
       either side, then 0.1 mV steps within 2 mV of each trip; the output's crossing of half the
       supply
   * - t0, area, exponent
     - steps of sense of 5 and 15 mV either side of each trip, through 1 kohm with 1 ns edges,
       held 600 ns, then ramps down and up through each trip at 0.025, 0.08 and 0.25 mV/ns; the
       answer runs from the trip's crossing to the output's crossing of half the supply. The
       integrator t0 + (integral of ``|v - trip|^p`` reaching the area) is fitted to the five answers
       of each edge together by least squares of their relative errors, t0 held at 0 or more
       (The model's fit, "Comparators fitted on steps").
   * - i_bank
     - the bank's supply current over the coarse sweep's points between the pair's two trips
   * - i_controller
     - the controller's transistors alone, free running at its reset density with neither
       comparator high, averaged over one period of its accumulator (four cycles from edge 2,
       three of them fired)
   * - g_sink
     - a DC sweep of vout from 0.52 to 0.80 V with sink_en high and every switch open; the
       conductance through the origin by least squares
   * - parked_t0, parked_area
     - the bank alone with sense held through 1 kohm and the mode pin moved once through 1 kohm
       with a 1 ns edge, from the pair that the operating point selects to the other, parked since
       (``benches/fit_bank_switch.sp``), 1.2 us after the move with a 0.5 ns largest step; the answer
       runs from the mode pin's crossing of half the supply to the pin's crossing of it. The 1/3
       pair at 5 and 15 mV under each trip, the 1/2 pair 15 mV under each trip and at 0.52 V; each
       comparator's two answers give parked_t0 and parked_area as the steps do. The fit stops where
       a pin holds the old pair's answer more than 2 ns after the mode pin, or crosses half the
       supply any other way than old answer, parked level, new answer.

Each bench runs four open-loop runs, two packets, six DC sweeps, two bank transients, eight bank
runs across a change of the mode pin, a sink sweep and the controller, about three minutes of
ngspice at tt (``model_fit``: 141 s of CPU at tt, 194 s at ss_cold and 152 s at ff_hot on
2026-12-24, of which the eight pair-change runs took about 40 s at tt).

The ``model`` bench at each corner gave, on 2026-12-23 at commit dc25a40 (``signoff sim
signoff/jerrail.toml model --corner ...``, the bank extracted, each run alone on one core):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trim codes (half_low, half_high, third_low, third_high)
     - 0, 0, 0, 0
     - +1, +1, -2, -2
     - -1, +1, +2, +2
   * - v_open, R_out, 1/2 ratio
     - 0.8959 V, 281.9 ohm
     - 0.8671 V, 342.9 ohm
     - 0.9207 V, 309.7 ohm
   * - r_ssl, r_fsl, 1/2 ratio
     - 264.9, 96.4 ohm
     - 264.9, 217.7 ohm
     - 264.9, 160.4 ohm
   * - v_open, R_out, 1/3 ratio
     - 0.5959 V, 274.0 ohm
     - 0.5792 V, 363.9 ohm
     - 0.6116 V, 283.0 ohm
   * - c_out, c_fly_rest (1/2), ph1_share (1/2)
     - 1189.4 pF, 45.5 pF, 0.485
     - 1052.3 pF, 40.2 pF, 0.473
     - 1052.8 pF, 40.2 pF, 0.488
   * - one fired cycle from rest against the Thevenin charge, 1/2 ratio
     - 1.009
     - 1.102
     - 0.987
   * - trips of the 1/2 pair
     - 0.7663, 0.7922 V
     - 0.7492, 0.7800 V
     - 0.7810, 0.8132 V
   * - half_high release on a 0.25 mV/ns ramp, bank and fit
     - 112.0, 124.8 ns
     - 138.0, 149.4 ns
     - 92.0, 108.0 ns
   * - q_drive (1/2), i_bank (1/2), i_controller, g_sink
     - 2.06 pC, 8.30 uA, 7.70 uA, 397 uS
     - 1.90 pC, 4.78 uA, 6.75 uA, 397 uS
     - 2.38 pC, 13.89 uA, 10.75 uA, 355 uS
   * - mean output at 300 uA, model and transistors
     - 0.7895, 0.7908 V
     - 0.7539, 0.7578 V
     - 0.8018, 0.8016 V
   * - vout_error_mv (row model_match, at most 10)
     - 1.31
     - 3.90
     - 0.21
   * - ripple, model and transistors
     - 14.7, 16.3 mV
     - 14.4, 15.7 mV
     - 16.9, 20.2 mV
   * - skipped share and final N, both
     - 22%, 50
     - 9%, 58
     - 23%, 49
   * - CPU time of the bench (fit, then the transistor run)
     - 351 s (162 s, 174 s of ngspice)
     - 385 s (177 s, 196 s)
     - 271 s (120 s, 130 s)

At ss_cold the cell fires 91% of the cycles, under the window, and an isolated fired cycle delivers
10% more than the line from no load says. We take it that a cycle fired from rest starts from a
Ph2 that has settled longer than the 25 ns between fired cycles, where the fast-switching share is
largest; no run has separated it. The model, whose every fired cycle follows the line, sits 3.9 mV
low there. The delayed integrator fitted to steps answers a 0.25 mV/ns ramp 6 to 16 ns later than
the bank (4 to 17%), so on the skip ramps the model's comparators are slightly slow.
``model_fit`` took 128 s of CPU at tt for ``make model-params`` on the same day.

**An output impedance under the slow-switching limit.** The first fit took v_open and R_out from
loads of 200 and 400 uA and r_ssl from the charge-multiplier formula, 1/(4 C1 f) = 275.0 ohm with
C1 = 45.45 pF. At tt it stopped: R_out was 268.8 ohm, so r_fsl had no value. The cell's output is
not a straight line (at tt 895.95, 866.11, 838.29, 811.34 and 784.54 mV at 0, 100, 200, 300 and
400 uA firing every cycle): its slope is 310 ohm near no load and 269 ohm over 200 to 400 uA. The
formula holds for an output capacitor far larger than the flying one. The cell with ideal switches
and the drawn Cout (26 times C1), solved exactly, gives 264.9 ohm, Cout/(Cout + C1) of the formula,
because in Ph1 the load also draws on C1 through vin. The fit now takes r_ssl from that ideal cell, and v_open and R_out
from no load and the rated load: v_open is the cell's own output at no load and the line is exact
at the compared load, where the model's fired cycles happen. At tt R_out is 281.9 ohm and r_fsl
96.4 ohm.

**The planted fault stopped the fit.** With C1 built from 15 units (tests/faults/flying_units.patch)
the open-loop run at 300 uA, preset from a 300 ohm guess, ended 7.1 mV from its answer, and the fit
refused it; then R_out came to 452.6 ohm against the formula's 458.4 ohm. A run that ends far from
its answer now runs again from its own extrapolated answer, and the ideal cell gives 448.1 ohm, so
the patched fit completes and the row fails on its figure (0.758 V) rather than on a crash.

**Block runs that took six minutes.** The first fit took 340 s at tt. The bank's DC sweeps at
0.2 mV steps took 29 and 42 s a pair, and now take 2 to 3 s coarse and about 1 s fine; the bank's
transients with a 0.5 ns largest step took 46 and 56 s, and a 2 ns step gave every answer within
1.2 ns of them at tt (2026-12-23) in 16 s; the controller's frame of eight cycles took 65 s, and
one accumulator period of four takes 37 s (7.70 against 7.81 uA, 0.05% of the input current at
300 uA). 30 cycles of open loop became 20, which moved the extrapolated outputs by at most 0.12 mV.

**Holds too short at ss_cold.** third_low took 460 ns to assert on a 5 mV step at ss_cold, where
the holds were 500 ns, so its release step came while the first stage was still moving, and the
release answered in 200 ns at 5 mV and 198 ns at 15 mV, which gives no area. With 600 ns holds it
answers in 252 and 200 ns. An answer must now leave 100 ns of its hold, and two answers within the
transient's step of each other give area 0 rather than a fit that fails on its rounding.

**Comparators fitted on steps answered ramps late** (design review, Review of the model, the logic
bench and the sequences, case N4). t0 and area came from two steps alone, and the model then
answered the 0.25 mV/ns ramp 12 to 19% after the bank (135.7 against 122 ns on half_low's assert at
tt) and every slower ramp as late, which made the model's ``wake`` 95.9 mV against 73.5 mV on
transistors. Fitted to the steps and to ramps of 0.025, 0.08 and 0.25 mV/ns together, with the
controller's samplers as the load, the plain integrator (p = 1) still missed a ramp by 9.2 to
13.8% on seven of the eight edges at tt (``signoff sim model`` at 1034e1c, first form, 2026-12-24):
the bank answers small overdrives sooner than an integrator of the overdrive does, so the two steps
asked a larger area than the ramps. With the exponent p fitted too (0.36 to 0.94 over the three
corners, most near 0.5) every ramp lies within 6.0, 8.7 and 3.9% of the bank at tt, ss_cold and ff_hot (row
model_ramp_answer, at most 10%), and every step within 6.6, 8.5 and 5.7% (make model-params at ba48484); the 0.25 mV/ns ramp reads 123.1, 120.2,
117.3 and 112.1 ns on the 1/2 pair at tt against 118.8, 116.2, 115.8 and 108.9 ns from the fit
(``signoff sim model`` at 1034e1c, 2026-12-24). t0 falls to 0 on most edges, because the answer of
a small overdrive carries nearly all the time: the fit is held to what the converter meets, from
5 mV to 15 mV and on ramps up to 0.25 mV/ns, and the parked constants cover a pair just selected.
One case it does not hold: a packet that lifts vout from just under the upper trip to 20 mV over
it in one cycle. In the model bench's light window at tt ``above`` answered such a packet 74 ns
after the crossing on transistors, where the fitted integrator, which starts every answer from the
crossing as though the first stage sat at its rail, gives about 95 to 115 ns. The first stage
sits nearer its threshold when vout has stood only a few millivolts from the trip, and the
integrator has no state for it. This is the cause we read for row model_light_ripple (below).

**The model compared where no comparator acts** (design review, case N1). In the compared window
of 300 uA neither the model nor the transistors take a ``below`` or ``above`` sample at tt, so the
mean compared the accumulator's open-loop level. The model bench's transistor run now goes on
through 60 cycles of idle, 100 cycles of 300 uA again and 150 cycles after a step to 30 uA (450
cycles, a load profile that the model runs too, from the same trim, preset and reset), and rows
hold the model to it at every corner: ripple (5 mV) and final N (2) in the compared window, and
mean (10 mV), ripple (10 mV or 20% of the transistors', whichever is larger) and forced share (10
points) after the return of 300 uA and after the step to 30 uA. The bench costs what it did (381
to 402 CPU-seconds at the three corners against 351 to 385 s before, ``signoff sim model`` at
1034e1c): the idle and light cycles are cheap. The same runs gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, model against transistors
     - tt
     - ss_cold
     - ff_hot
   * - 300 uA: mean, ripple (mV), final N
     - 0.20 mV; 14.7, 16.2; 50, 50
     - 3.61 mV; 8.2 apart; N 5 apart
     - 1.17 mV; 2.9 apart; 0 apart
   * - return of 300 uA after idle: ripple (mV), forced share (%)
     - 94.1, 94.4; 11, 12
     - 92.7, 79.9; 20, 16
     - 83.7, 92.8; 10, 8
   * - after the step to 30 uA: ripple (mV), forced share (%)
     - 49.8, 37.3; 88, 87.3
     - 52.9, 58.2; 86, 81.3
     - 45.0, 49.9; 86.7, 86.7

Three rows miss: the ripple after the step to 30 uA at tt (12.5 mV apart, 1.25 of its allowance),
and the ripple and final N at 300 uA at ss_cold (8.2 mV and 5 apart). In the light window both
runs limit-cycle from the window's top to its bottom at the accumulator's density, and the model's
worst excursion came from two unforced fires in a row before ``above`` answered the packet (above).
At ss_cold the cell fires 91% of cycles under the window, and a fired cycle from rest delivers 10%
more than the Thevenin line (the fit's packet_charge_ratio_half), so the model needs more fires
(N 58 against 53) and ripples less. Both are listed in ``signoff/pending``; a comparator state
that remembers how far the first stage sits from its threshold, and a packet that follows the rest
before it, are the model changes they ask for.

**A committed parameter file that nothing held** (case N8). The logic bench and the load sweep run
on ``model/params_fitted_tt.txt``, and a circuit change without ``make model-params`` would have
left both judging the old circuit. ``model_fit`` at tt now compares its fresh fit with the
committed file and prints the largest difference of any parameter (row model_params_held, at most
2%), and exits 1 where the file cannot be compared (a missing or garbled parameter), after its other
figures, so that ``make model-params`` still takes the fresh file. The fit's planted slip
(``tests/faults/fit_c_out_half.patch``, c_out written at half the value found, the rest capacitance
kept) reads 50% there. On the same patched copy of e0f5312 (``signoff sim model --corner tt``,
2026-12-24) the model ripples 26.8 mV at 300 uA against 16.2 mV on transistors, so
model_ripple_match (10.6 mV apart), model_wake_ripple (2.13 of its allowance), model_light_ripple
(3.30) and model_light_mean (11.5 mV) fail, while model_match still passes at 1.26 mV: the mean
alone does not see it. A first form of the slip halved c_out before the rest capacitance was split
off, so that only Ph1 saw it, and moved the model's ripple at 300 uA by under 2 mV; the model_fit
row caught that one too (92.9% on c_fly_rest_half).

**The bank across a change of the mode pin** (design review, Review of the model, the logic bench
and the sequences, case N3). The controller's pair guard was sized on the belief that the bank's
pins hold the old pair's answers for one to four periods after the mode pin moves, and the model
switched pairs at once with the new pair answering from its parked state by its step constants.
The bank's pins come through a mux on the raw mode pin, and an unselected pair's first stages are
parked low. The runs of ``signoff sim signoff/jerrail.toml model_fit --corner CORNER --out
build/signoff/pf_CORNER`` on 2026-12-24, at tt, ss_cold and ff_hot, with the fit of commit 50a2de2
less one later change (a switch time was then clamped at zero, so the ff_hot switch times below
are read again from the runs' raw files), gave:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pins on the new pair after the mode pin, every move from an old answer
     - 0.28 to 0.42 ns
     - 0.49 to 0.66 ns
     - -0.03 to 0.28 ns
   * - 1/2 to 1/3 at 0.78 V: ``above`` rises (the parked level is the answer)
     - 0.28 ns
     - none (the 1/2 pair's upper trip, 0.780 V, already says ``above``)
     - 0.28 ns (``below`` falls too: the 1/2 pair's lower trip is 0.781 V)
   * - 1/3 to 1/2 at 0.52 V: ``below`` rises; ``above`` rises at once and falls
     - 21.1; 0.29, 49.1 ns
     - 30.5; 0.49, 62.7 ns
     - 17.0; 0.25, 41.6 ns
   * - half_low and half_high out of parked, 15 mV under their trips
     - 117.3, 157.8 ns
     - 165.1, 195.9 ns
     - 97.5, 130.0 ns
   * - third_low out of parked, 5 and 15 mV under its trip
     - 361.2, 199.8 ns
     - 541.2, 281.7 ns
     - 272.7, 162.2 ns
   * - third_high out of parked, 5 and 15 mV under its trip
     - 153.8, 85.3 ns
     - 222.2, 116.2 ns
     - 112.2, 71.7 ns
   * - parked_t0, parked_area: half_low
     - 14.9 ns, 1535 mV ns
     - 21.1 ns, 2161 mV ns
     - 12.1 ns, 1281 mV ns
   * - half_high
     - 42.8 ns, 1725 mV ns
     - 54.5 ns, 2120 mV ns
     - 36.9 ns, 1398 mV ns
   * - third_low
     - 119.0 ns, 1211 mV ns
     - 152.0 ns, 1946 mV ns
     - 107.0 ns, 829 mV ns
   * - third_high
     - 51.0 ns, 514 mV ns
     - 63.3 ns, 795 mV ns
     - 51.5 ns, 304 mV ns

No pin holds the old pair's answer: every sample after a change is the new pair's, parked or
answering. Out of the parked state a pair answers later than from a step at the same overdrive
(third_high 85.3 ns at 15 mV at tt against 76 ns for its step release; half_high 157.8 ns against
96 ns), since its first stage starts at ground and its supply node recharges. The model keeps the
pair change at once and gives each comparator's first answer after it its own t0 and area. The
answer out of parked falls more slowly than 1/V over the range (half_high at tt: 157.8, 99.3 and
49.1 ns at 15, 41 and 272 mV, and 270.8 ns at 5 mV in a first form of the runs at tt that day with
the 1/2 pair also at 5 mV and a 0.2 ns largest step), so no one pair of constants holds from 5 to
270 mV, and
each pair's two points sit where the converter meets it: the 1/3 pair just under its trips, as an
entry with vout inside its window finds it, and the 1/2 pair at 15 mV and at 0.52 V, as a 1/3 to
1/2 change finds it. The fit prints the other answers against its constants: at tt half_high
answers in 99.3 ns at 40.9 mV where they give 85.0 ns, and third_high in 48.2 and 40.7 ns at 34
and 44 mV where they give 66.1 and 62.7 ns, so over 15 mV the model's 1/3 pair holds its parked
``above`` up to 22 ns longer than the bank. The controller's guard is judged where the constants
are close (see the pair guard's premise under Controller).

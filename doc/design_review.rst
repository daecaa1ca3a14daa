Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation. Each row below is
a case that broke the plan, the fix that is now in the design, and the run or test that covers it.
Status says what the clean-clone sign-off runs of 2026-12-22, for the cases L1 to L4 those of 2026-12-23 at commit 618c2a5, for the cases M1 to M5 the runs named in each row, and the block benches named in the README showed. A case that is not covered yet is also listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With Cout = 600 pF one fired cycle lifts vout 31 to 38 mV, wider than the 30 mV window, and the
       fire pattern gives 42 to 62 mV of ripple.
     - critical
     - Cout = 1.2 nF, so a packet is 17 to 21 mV and a skip 12 to 14 mV.
     - ``half`` (ripple_half) at every corner; ``benches/power_packet.sp``
     - Met. Packet 18.7 mV at tt and 22.8 mV at ff_hot (open loop). Ripple 16.1 to 19.7 mV at every corner in ``half``.
   * - R2
     - With N stepped after every event, both ``above`` events fell in the hold-off, N ran to full density
       and the loop went bang-bang at 52 mV.
     - critical
     - N moves once per 8-cycle frame by the sign of the frame's below count minus its above count;
       forced fire and skip act one sample at a time.
     - ``tests/rtl/controller_tb.sv`` from N = 0 and 63; ``half`` density_change
     - Met. The RTL test settles N within one step from 0 and 63. N did not move in the ``half`` window at any corner.
   * - R3
     - 1.5 to 2 uA per first stage and 40 to 80 fF of load gave 55 to 120 ns of comparator delay, so one
       extra skip costs 51 to 59 mV.
     - critical
     - 3 to 4 uA per first stage, off legs kept off the output node, small restoring inverter, kit buffers
       on the pins, sampling after both charge bursts.
     - ``benches/comparator_delay.sp`` at each corner; ``half`` with the pins loaded
     - Open. The drift fix lengthened the channels, so a 15 mV step now takes 35 to 66 ns on the 1/2 pair and up to 141 ns on third_low at tt. ``half`` met its ripple row at every corner with no window exit.
   * - R4
     - Firing every cycle lands inside every output row, so a comparator of the wrong polarity passes.
     - major
     - Benches print the skipped share and the below and above counts. Own rows require 1% skipped at
       300 uA at tt and a no-load output inside the output limits.
     - rows half_skips_cycles, noload_vout_half, noload_vout_third
     - Met. 23.5% skipped at tt. The planted fault ``below_polarity`` fires every cycle at 0.81 V with 0% skipped, and of the converter rows only half_skips_cycles catches it. Its sign-off entry now reads row logic_bench: the logic bench around the model fails 12 of its checks on it (model/logic.sh, 2026-12-23), and the controller's Icarus test, whose reference model fails on it, catches it too.
   * - R5
     - 50 settling cycles leave N unsettled, and 4-bit N levels are 10 to 15 mV apart.
     - major
     - 6-bit N from 48, 100 settling cycles (40 in ``half``, where N settles within 30 at every
       corner), 200 measured, N printed at both ends.
     - row half_density_settled
     - Met. N changed by 0 across the window at every corner in ``half``.
   * - R6
     - At start-up the first Ph2 puts 1.55 V across Sw2 and Sw3 in series and pulls b1 to -0.77 V.
     - major
     - Sw3 and Sw7 close first and are stronger, and Sw2 and Sw5 close through a small leading finger.
     - ``startup`` bench rows at tt; ``benches/power_startup.sp`` at each corner
     - Met at tt in the whole converter (lowest node -0.098 V, largest device voltage 1.898 V). Open loop at every corner and at ff, 85 C, 1.75 V, largest 1.945 V. Corner rows are open.
   * - R7
     - Trim reads taken as transients of the running macro cost 30 to 170 us each, 170 to 2,800 CPU-minutes
       a CI run.
     - major
     - The pair header follows the ``mode`` pin, and each trim read is an operating point of one
       libngspice session with the controller held.
     - CPU time of ``half`` and of the whole sign-off run, recorded in the README
     - Built, with the controller parked in the trim session and run as events in the converter runs (design notes). A trim takes 16 to 50 s and one ``half`` run about 14 CPU-minutes; see the README for the whole run.
   * - R8
     - Steps shrink toward the code ends, so a 75 mV range needs a 7 to 11 mV step near code 0 and a
       one-sided search leaves a whole step of error.
     - major
     - Range 45 mV each way, step 4 to 6 mV near code 0, and a search that keeps the nearer neighbour.
     - ``trim`` at 8 samples and 3 corners; ``tests/test_trim*.py`` with trips 0.4 and 0.6 of a step away
     - Met. Step 5 to 6 mV near code 0, range -46 to +69 mV. Worst trip after trim 3.0 mV over 8 samples and 3 corners. Trim tests pass with trips 0.4 and 0.6 of a step away.
   * - R9
     - 14 flops, the clock gate and an adding accumulator draw about 11 uA at 20 MHz, not 6 uA.
     - minor
     - Budget 11 uA, no-load 21 uA, accumulator held when N is 0.
     - ``noload`` prints the controller's share
     - Met. Controller 9.5 uA (from its transistors, every sample forcing a skip) and comparator bank 8.3 uA at tt. No-load input 17.5 uA (1/2) and 15.4 uA (1/3).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The trim runs only at tt, ss and ff. Skewed corners move an inverter trip by the full threshold
       shift (about 60 mV with mismatch against 20 mV at ss), beyond a 45 mV trim range.
     - major
     - Trim rows at the kit's sf and fs corners with mismatch samples, and the trim range sized from the
       worst of the five corners.
     - rows trip_after_trim_sf and trip_after_trim_fs (benches trim_sf and trim_fs)
     - Met. After trim the worst trip is 9.2 mV at sf and 4.2 mV at fs over 8 samples each. Untrimmed offsets reach -70.5 mV at sf, so the 1/2 pair has little range left there (listed as trim_range_skewed).

Review of the first cut
-----------------------

The landed first cut was reviewed against its netlists, RTL, benches and results. Each case now has
a converter bench and rows of ours, and the RTL test's plant has cases for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - At no load every sample is ``above`` and N wound from 48 to 0 in about 19 us; when 300 uA
       returned, vout swung 57 mV for about 20 us while N climbed one step a frame.
     - critical
     - N holds through frames of nothing but ``above`` (the accumulator did not act in them) and
       rises by eight after a frame of nothing but ``below``.
     - ``wake`` bench at every corner (rows wake_vout, wake_ripple); RTL test plant wake cases at
       comparator lags of 1 to 4 periods, from N = 0, 48 and 63
     - Open. N now stays at 47 over idle and the mean holds (0.751 to 0.801 V), but the ripple over
       the 200 cycles after the load returns is 69.6 to 73.6 mV (clean-clone run of 2026-12-23 at
       commit 618c2a5). At tt idle sits at 0.822 V, 27 mV above the window, because the comparator's
       lag lets fires through after vout crosses its top; on wake ``above`` is still sampled high
       two cycles after vout falls under 0.795 V, releases at 0.762 V, and the cycle fired on that
       sample takes vout to 0.749 V. The cause left is the 1/2 pair's delay (``signoff/pending``,
       comparator_delay, with a second attempt on the bank that was not kept).
   * - L2
     - ``half`` starts on its answer (N = 48) at one load, so no row depends on how fast N moves or
       the comparators answer; ``third`` does not reach its answer in 100 cycles.
     - major
     - Light-load benches (30 and 100 uA in 1/2, 50 uA in 1/3), the forced share printed in every
       converter case, and the RTL plant given the bank's lag and a packet that depends on vout.
     - rows light_half_30_vout and _ripple, light_half_100_*, light_third_50_*, third_density_settled,
       at tt
     - In the clean-clone run of 2026-12-23 at commit 618c2a5: 30 uA mean 0.802 V, ripple 38.6 mV;
       50 uA in 1/3 mean 0.535 V, ripple 27.0 mV; 100 uA mean 0.791 V but ripple 50.24 mV, missed
       while N walked from 39 to 19; third_density_settled missed (N moved by 2). Both misses are in
       ``signoff/pending``. The RTL plant's misses at long lag are listed in ``tests/rtl/misses.txt``.
   * - L3
     - On a 1/3 to 1/2 change ``third_sel`` opened Sw7, Sw5 and the Sw5 lead together before the Ph2
       path moved; b2 fell to -0.111 V and Sw6 saw 1.961 V at ff_hot.
     - major
     - Sw5's lead and main device follow delayed copies of the ratio select, so Sw7 and the Sw5 main
       device open first and the lead last, as on the Ph2 path.
     - ``startup`` rows (start-up and 1/3 to 1/2 change) at every corner; ``benches/power_startup.sp``
     - Met at every corner (clean-clone run of 2026-12-23 at commit 618c2a5): largest device voltage
       1.939 V across the change and 1.922 V at start-up, both at ff_hot, with these benches at
       trtol 1 (at trtol 3 a step error put a driver node over vin; design notes, Benches). The block bench at the
       crossings reached 1.940 V at ff_hot with the MIM high (README).
   * - L4
     - A 1/2 to 1/3 change at light load left the rail at 0.78 V: only the load takes charge off
       vout, 32 us at 10 uA and never at 0 uA.
     - major
     - A gated NMOS sink (2.4/1 um, about 250 uA) in the power cell, enabled by the controller's
       ``sink_en`` from the 1/2 to 1/3 change until a sample is no longer ``above``.
     - ``ratio_down`` bench at 0 and 10 uA at every corner (enter, node and device rows); RTL test
       sink cases; ``benches/power_sink.sp``
     - Met at every corner (clean-clone run of 2026-12-23 at commit 618c2a5): the comparators see vout
       inside or under the 1/3 window 1.30 to 1.55 us after the change, the output ends at 0.530 to
       0.569 V, and no device sees more than 1.939 V. At ff_hot their window sits above 0.535 V, so vout stops there short of that bound.

Review of the corners and the drawn bank
----------------------------------------

The review of commit 5ecbce2 found sequences that no row covered. Status gives the runs of
2026-12-23 named in each row; the clean-clone run that closes these cases is named in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - The sink started only at the edge where the registered select fell with the registered en
       high, so a change to the 1/3 ratio made with en low, or a reset after it, started no sink,
       and at no load vout stayed near 0.78 V in the 1/3 ratio.
     - major
     - ``mode`` is sampled, and the select takes the sample one edge later; a sink-pending flag is
       set while the select is at 1/2, while en is low and under reset, and cleared only by the
       first sample of the 1/3 pair that does not say ``above``; the sink runs only on that pair's
       ``above`` samples, counted from five edges after the select moved.
     - logic bench cases third_entry_by_reset, third_entry_by_en, third_entry_by_mode_then_reset and
       ratio_down_10ua; RTL test cases sink_restarts_after_en, sink_restarts_after_reset,
       sink_starts_after_en_change; ``ratio_down_en`` rows at every corner
     - Met. Logic bench: each entry reaches the 1/3 window in 1.60 to 1.90 us at no load (0.81 to
       0.83 V after 10 us with the old controller). ``signoff sim ratio_down`` at tt, ss_cold and
       ff_hot with the controller of 56427a8: ``ratio_down_en`` enters in 2.35 to 2.60 us and ends
       at 0.542 to 0.571 V.
   * - M2
     - The select's asynchronous reset moved it inside a Ph1 pulse that the clock gate kept whole.
     - minor
     - The select has no reset and moves one edge after the mode sample, at an edge whose cycle a
       pending change forces to skip, so never inside or at the start of a pulse; the reset sets
       the mode sample to 1/2 at once and the select follows at the next edge.
     - logic bench check ratio_select_in_ph2 (with a reset inside a pulse in each ratio); RTL test
       case reset_in_ph1_select_after_pulse; ``startup`` case ``reset_ph1`` at every corner (rows
       reset_ph1_into_pulse, reset_ph1_select_in_ph1, node and device rows)
     - Met in the logic bench (0 moves inside a pulse; 5 with the old controller) and the RTL test.
       ``signoff sim startup`` at tt (2026-12-23, a302f84): rst_n fell 10.5 ns into the pulse, the
       select moved 0 times inside Ph1 (1 at every corner with the old controller), nodes -0.066 to
       +0.024 V over vin; its device row: M5.
   * - M3
     - Every row passed with the sink stuck on: the 1/3 cell holds 0.50 to 0.52 V against 232 uA.
     - major
     - Rows over the last 1 us of each ``ratio_down`` case on the share of cycles with the sink gate
       high and on the input current with the controller's; the sink's leakage with sink_en low;
       the logic bench counts sink cycles where the sink must be off.
     - rows ratio_down_{0,10,en}_sink_share and _input_current at every corner; sink_leakage_off at
       ff_hot (``power_sink``); logic_sink_settled; planted fault sink_held_on
     - Sink share 0 in every case at every corner (``signoff sim ratio_down``, 56427a8, and the
       clean-clone run at bb45a41). Leakage out of vout at 0.86 V with the sink off 0.009 uA at
       ff_hot. The fault is caught by logic_sink_settled (2020 sink cycles on a patched copy, 0
       clean). Input current over the last 1 us at no load, after the accumulator's clock gate
       (bb45a41): 14.39, 10.29 and 27.47 uA at tt, ss_cold and ff_hot, met. The 10 uA case reads
       34.72, 27.57 and 43.11 uA: at ff_hot the no-load draw and an ideal conversion of the load
       already pass 30 uA, and three attempts are recorded (``signoff/pending``, design notes).
   * - M4
     - The no-load output rows ran at tt only; at ff_hot idle parks 14 to 16 mV inside the limits.
     - minor
     - ``noload`` at every corner, its input current printed at each.
     - rows noload_vout_half and noload_vout_third at every corner; noload_current (tt)
     - Met in the clean-clone run at bb45a41: 0.8219 and 0.5542 V at tt with 16.72 and 14.33 uA,
       0.8011 and 0.5425 V at ss_cold with 12.20 and 10.23 uA, and 0.8454 and 0.5739 V at ff_hot
       with 27.88 and 27.49 uA (29.67 and 29.33 uA before the accumulator's clock gate); the
       specification's 30 uA binds at typical.
   * - M5
     - Stress rows named a 300 uA load that is a 2.6 kOhm resistor, read no bulk, drivers or sink,
       and rested on an estimated 0.45 pF bottom plate.
     - minor
     - Rows name the load as built; the stress search reads every terminal pair of every device of
       the power cell, the sink and the switch drivers; the bottom plate's source is in the design
       notes, with a run at 30% more.
     - every node and device row of ``startup`` and ``ratio_down``
     - The wider search found the switch drivers' long-channel delay stages at 2.19 to 2.29 V
       (startup, every corner), over the 1.95 V limit; the power switches stay at or under 1.940 V
       and the sink under 0.82 V. With current-starved delay stages (attempt 1, design notes) the
       startup cases read 1.875 to 1.915 V at tt and 1.953 to 1.977 V at ff_hot (``signoff sim
       startup``, 2026-12-23), the worst now the first inverter after the Sw2 and Sw5 main NANDs.
       A 20 ps reference run showed those as the solver's ringing, and one real kick on the Sw5 main
       NAND's output; with that NAND's select edge slowed and its output loaded, and the stress
       cases' solver damped (attempt 2, design notes), ``signoff sim startup`` and ``ratio_down``
       at 638f252 read 1.9315 to 1.9399 V at ff_hot, 1.871 to 1.884 V at tt and 1.830 to 1.838 V
       at ss_cold, and the clean-clone run at bb45a41 the same: met at every corner. The kit's MIM model has no bottom plate; Magic's metal3 figures
       give 0.40 to 0.51 pF, and the change at ff_hot with 0.585 pF read 1.928 V against 1.940 V.

Review of the model, the logic bench and the sequences
------------------------------------------------------

The review of commit 28f6c67 ran the model, the logic bench and copies of the fit's bank decks with
single parameters or lines changed, and found where the model was not held to the transistors and
which sequences no bench made. Status gives the runs of 2026-12-24 named in each row; the
clean-clone run that closes these cases is named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - model_match compared a window of 300 uA in which neither comparator acts, so halving c_out
       still passed it (8.5 mV) with 85 mV of ripple.
     - major
     - The model bench's transistor run goes on through idle, 300 uA again and a step to 30 uA,
       and the model runs the same profile from the same trim, preset and reset; rows on ripple and
       final N at 300 uA, and on mean, ripple and forced share where the window acts.
     - rows model_ripple_match, model_density_match, model_wake_mean, model_wake_ripple,
       model_wake_forced, model_light_mean, model_light_ripple, model_light_forced at every corner;
       planted fault fit_c_out_half
     - Met at ff_hot, and at tt and ss_cold but for three rows (``signoff sim model`` at 1034e1c):
       the ripple after the step to 30 uA at tt (1.25 of its allowance), and the ripple (8.2 mV
       apart) and final N (5 apart) at 300 uA at ss_cold, listed in ``signoff/pending`` with
       their causes (design notes, The model's fit). The fault (c_out written at half) fails
       model_params_held (N8), the shortest bench that shows it, and on a patched copy of e0f5312
       the model bench's model_ripple_match (10.6 mV apart), wake and light ripple and light mean
       rows, while model_match still passes (1.26 mV).
   * - N2
     - The input current after a change at 10 uA averaged the last 1 us, where a burst of fires
       lands or not: 14.6 uA without one, 34.6 to 40.4 uA with one.
     - major
     - The 10 uA case runs 350 cycles, and its input current is averaged from the start of one burst
       to the start of a later one, after the landing, over whole burst periods.
     - row ratio_down_10_input_current at every corner; the measure's test at every phase of a
       synthetic burst train
     - ``signoff sim ratio_down`` at d228aac: 21.27 uA at tt and 17.90 uA at ss_cold, met; 35.50 uA
       at ff_hot, where the 1/3 ratio's own no-load draw is 27.47 uA, listed in ``signoff/pending``.
       The test reads 20.48 uA within 1 uA at every phase, where the 1 us mean swings from 14.0 to
       34.4 uA.
   * - N3
     - No bench entered the 1/3 ratio by the mode pin alone a second time, so dropping the 1/2
       ratio's term of the sink's pending flag passed every check; the model switched pairs at once.
     - major
     - The logic bench and the RTL test make plain second entries (1/2, 1/3, 1/2, 1/3 with en and
       rst_n high) at no load and at 30 uA, and a one-period pulse of the mode pin inside the 1/3
       window. Bank runs across a change of the mode pin show the pins on the new pair within
       0.7 ns and the new pair answering from its parked state, which the model now fits
       (parked constants).
     - row logic_bench; RTL test cases ratio_down_again_*; planted fault sink_term_dropped
     - The dropped term fails the logic bench (10 failures on a patched copy at b7d79a7) and every
       ``ratio_down_again`` case of the RTL test. PAIR_SETTLE = 0 fails mode_pulse_third_130ua
       with the parameter files of all three corners. After the plain entries at 30 and 50 uA the
       1/3 ratio limit-cycles (listed misses of the logic bench, the loop's case).
   * - N4
     - The comparators were fitted on two steps and answered ramps 12 to 19% late.
     - major
     - t0, area and an exponent of the integrator fitted to steps and to ramps of 0.025, 0.08 and
       0.25 mV/ns together, with the controller's samplers as the bank's load.
     - row model_ramp_answer at every corner
     - Met: every ramp within 6.0, 8.7 and 3.9% of the bank at tt, ss_cold and ff_hot
       (``signoff sim model`` at 1034e1c).
   * - N5
     - reset_ph1 ran in the 1/2 ratio, where the reset leaves the ratio select where it is, so its
       row read 0 by construction.
     - minor
     - The case runs in the 1/3 ratio, where the reset moves the select to 1/2 and back.
     - rows reset_ph1_select_moves and reset_ph1_select_in_ph1, with the case's stress rows, at
       every corner
     - Met (``signoff sim startup`` at 7b83ee9): the select moves twice after the reset and never
       inside Ph1 at every corner; rst_n falls 10.4 to 10.8 ns into the pulse; the largest device
       voltage is 1.884, 1.831 and 1.940 V at tt, ss_cold and ff_hot.
   * - N6
     - With ideal comparators the step from idle to 300 uA still ripples 57.7 mV, because idle parks
       a packet over the window.
     - major
     - Soft charging of the non-overlap period, a smaller packet near idle and at light load.
     - the model's load sweep with the soft setting; ``wake`` and the light-load rows
     - Open. On the refitted model with every comparator time at a fiftieth the step still reads
       57.7 mV (design notes, The real-number model); row model_sweep_ripple in ``signoff/pending``.
   * - N7
     - The 1/3 ratio's efficiency is 42% at 150 uA, its gate drive about equal to the load's input.
     - major
     - The power stage sized for efficiency over both ratios and the load range.
     - rows on efficiency at 150 uA in the 1/3 ratio and at 50 uA in the 1/2 ratio
     - Open; not built yet (``gate_drive`` and ``efficiency_stretch`` in ``signoff/pending``).
   * - N8
     - The logic bench and the load sweep ran on a committed parameter file that nothing held to
       the circuits.
     - minor
     - ``model_fit`` at tt compares its fresh fit with the committed file.
     - row model_params_held
     - Met: 0% at tt (``signoff sim model_fit`` at eb87859); the fit's c_out slip reads 50% (a
       patched copy of e0f5312).

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - A start-up into 2.6 kohm parked N at 57: a 61.5 mV limit cycle at 300 uA.
     - critical
     - Lag-driven forced runs and start-ups move N no more.
     - ``startup_load`` at every corner
     - Met at tt, ss_cold and ff_hot: 14.0, 22.1 and 16.9 mV (clean clone at 4ff608a).
   * - U2
     - No-load current and efficiency take the controller's share from plain kit cells.
     - minor
     - README and datasheet say that share reads low.
     - words only
     - Stated; no bench takes the cells as drawn.
   * - U3
     - The tap strips at the bank's left end had nsdm and psdm flush with the tap (nsd.5a and psd.5a
       of the kit's periphery rules); the kit's KLayout deck that signoff runs has neither rule.
     - major
     - The implants reach 0.125 um past those taps; each drawing is checked for the rule
       (``python/jerrail/implants.py``, in the Makefile's GDS rule).
     - ``tests/test_implants.py``
     - Met: no violation on the bank as drawn (``make layout``, 2026-12-26).

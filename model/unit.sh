#!/bin/sh
# Unit test of the real-number model: hand-worked answers (model_unit_tb.sv), the parameter
# file's refusals, model_run's refusals of bad plusargs and one model_run with known figures.
# Prints PASS or FAIL a check and "N passed, N failed"; exits 1 on any failure.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/model/unit
cases=$root/tests/cases/model
params=$cases/unit_params.txt
mkdir -p "$work"

passed=0
failed=0
check() {
    if [ "$2" -eq 0 ]; then
        echo "PASS $1 $3"
        passed=$((passed + 1))
    else
        echo "FAIL $1 $3"
        failed=$((failed + 1))
    fi
}

# Hand-worked answers
image=$work/model_unit_tb.vvp
log=$work/model_unit_tb.log
if iverilog -g2012 -Wno-timescale -s model_unit_tb -o "$image" "$root/model/model_unit_tb.sv" \
        "$root/model/jerrail_model.sv" >"$log" 2>&1 && vvp -n "$image" +params="$params" >>"$log" 2>&1; then
    status=0
else
    status=1
fi
tally() {
    grep -E '^(PASS|FAIL) ' "$2"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$2" | tail -n 1)
    if [ "$1" -ne 0 ] || [ -z "$summary" ]; then
        check "$3" 1 "(the run did not finish, see $2)"
    else
        passed=$((passed + $(echo "$summary" | cut -d' ' -f1)))
        failed=$((failed + $(echo "$summary" | cut -d' ' -f3)))
    fi
}
tally "$status" "$log" model_unit_tb

# Firing every cycle with an even Ph1 share, where the cell is exactly v_open - I R_out
even=$work/even_share.txt
sed 's/^ph1_share_\(half\|third\) .*/ph1_share_\1 0.5/' "$params" >"$even"
log=$work/model_unit_tb_even.log
vvp -n "$image" +params="$even" +even_share >"$log" 2>&1
tally $? "$log" model_unit_tb_even

# A bad parameter file ends the run with a message that names the fault
refused() {
    name=$1
    expected=$2
    shift 2
    vvp -n "$image" "$@" >"$work/$name.log" 2>&1
    code=$?
    if [ "$code" -ne 0 ] && grep -qF -- "$expected" "$work/$name.log"; then
        check "$name" 0 "(exit $code: $expected)"
    else
        check "$name" 1 "(exit $code, expected a refusal naming '$expected', see $work/$name.log)"
    fi
}

variant() {
    sed "$1" "$params" >"$work/$2.txt"
    echo "$work/$2.txt"
}

refused params_required "+params=FILE is required"
refused params_missing_file "cannot open the parameter file" +params="$work/no_such_file.txt"
refused params_missing_name "lacks g_sink" +params="$(variant '/^g_sink /d' missing_name)"
refused params_missing_names "lacks c_out third_high_trip_v" \
    +params="$(variant '/^c_out /d; /^third_high_trip_v /d' missing_names)"
refused params_unknown_name "unknown name g_snk" +params="$(variant 's/^g_sink /g_snk /' unknown_name)"
refused params_trailing_text "line 6 is not one 'name value' pair" \
    +params="$(variant 's/^c_out 1.0e-9$/c_out 1.0e-9 F/' trailing_text)"
refused params_not_a_number "line 6 is not one 'name value' pair" \
    +params="$(variant 's/^c_out 1.0e-9$/c_out one/' not_a_number)"
refused params_twice "vin given twice" +params="$(variant '$a vin 1.8' twice)"
refused params_not_finite "c_out is not a finite number" +params="$(variant 's/^c_out 1.0e-9$/c_out 1e999/' not_finite)"
refused params_range "ph1_share_half is 1.5" +params="$(variant 's/^ph1_share_half .*/ph1_share_half 1.5/' range)"
refused params_missing_parked "lacks third_high_parked_area_vs" \
    +params="$(variant '/^third_high_parked_area_vs /d' missing_parked)"
refused params_parked_range "half_low_parked_t0_s is -1e-08, but it must be 0 or more" \
    +params="$(variant 's/^half_low_parked_t0_s .*/half_low_parked_t0_s -10e-9/' parked_range)"

# model_run: bad plusargs end the run; a run with en low has figures known by hand
run=$root/model/run.sh
if ! sh "$run" +params="$params" +cycles=1 +settle=0 >"$work/model_run_build.log" 2>&1; then
    check model_run_builds 1 "(see $work/model_run_build.log)"
fi
refused_run() {
    name=$1
    expected=$2
    shift 2
    sh "$run" "$@" >"$work/$name.log" 2>&1
    code=$?
    if [ "$code" -ne 0 ] && grep -qF -- "$expected" "$work/$name.log"; then
        check "$name" 0 "(exit $code: $expected)"
    else
        check "$name" 1 "(exit $code, expected a refusal naming '$expected', see $work/$name.log)"
    fi
}
refused_run run_params_required "+params=FILE is required"
refused_run run_bad_load "+load_ua=abc is not a number" +params="$params" +load_ua=abc
refused_run run_bad_mode "mode quarter is neither half nor third" +params="$params" +mode=quarter
refused_run run_bad_cycles "+cycles must be 1 or more" +params="$params" +cycles=0
refused_run run_bad_settle "+settle=-1 is not a count" +params="$params" +settle=-1
printf '0 100 half 0 1\n5 100 half 1\n' >"$work/short_line.txt"
refused_run run_bad_profile "line 2 is not 'cycle load_ua mode en rst_n'" +params="$params" +profile="$work/short_line.txt"
printf '5 100 half 1 1\n5 0 half 1 1\n' >"$work/same_cycle.txt"
refused_run run_profile_order "cycle 5 does not come after" +params="$params" +profile="$work/same_cycle.txt"
refused_run run_missing_profile "cannot open the profile" +params="$params" +profile="$work/no_such_profile.txt"

# en low from the start at 100 uA, window of 20 cycles from cycle 10: nothing fires and every
# sample is below. The select is at 1/2 from the start (the reset sets the mode sample to 1/2 and
# the select takes it at the first edge), so vout falls from 0.78 V on 1.05 nF by 4.7619 mV a
# cycle: it is 0.78 - 100 uA x 525 ns / 1.05 nF = 0.730000 V at the window's start (525 ns) and
# its mean is 0.730000 - 10 x 4.7619 mV = 0.682381 V, its ripple 95.238 mV. The input is the static 16 uA, and the load's energy all comes from the output
# node, so the efficiency is 0.
log=$work/model_run_disabled.log
sh "$run" +params="$params" +profile="$cases/profile_disabled.txt" +preset_v=0.78 +settle=10 +cycles=20 >"$log" 2>&1
code=$?
expect() {
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$log" | tail -n 1)
    if [ "$code" -ne 0 ] || [ -z "$value" ]; then
        check "run_disabled_$1" 1 "(no figure, exit $code, see $log)"
        return
    fi
    awk -v value="$value" -v expected="$2" -v tolerance="$3" \
        'BEGIN { difference = value - expected; if (difference < 0) difference = -difference; exit !(difference <= tolerance) }'
    check "run_disabled_$1" $? "($value, expected $2 within $3)"
}
expect skipped_pct 100 0
expect forced_pct 100 0
expect below_count 20 0
expect above_count 0 0
expect iin_ua 16 0.001
expect ripple_mv 95.238 0.01
expect vout_mean_v 0.682381 0.000002
expect efficiency_pct 0 0.01
expect density_start 48 0
expect density_change 0 0

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

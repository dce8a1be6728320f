#!/usr/bin/env bash
# ======================================================================
# tests.sh : known-answer cases of the measurement tools
# ======================================================================
# A figure given without a tolerance must match exactly. An error case
# passes only when the tool fails, names the text on stderr and prints
# no figure.

set -u
cd "$(dirname "$0")/../.."

bin=build/bin
cases=tests/cases/measure

expect() {
    local error_text="" expected=()
    while [ $# -gt 0 ] && [ "$1" != "--" ]; do
        if [ "$1" = "--error" ]; then
            error_text=$2
            shift 2
        else
            expected+=("$1")
            shift
        fi
    done
    shift

    local stdout stderr status
    stdout=$(mktemp)
    stderr=$(mktemp)
    "$@" >"$stdout" 2>"$stderr"
    status=$?
    echo "$*"
    cat "$stdout" "$stderr"

    # Error cases
    if [ -n "$error_text" ]; then
        local verdict=""
        if [ "$status" -eq 0 ]; then
            verdict="exit 0, an error naming '$error_text' was expected"
        elif ! grep -qiF -- "$error_text" "$stderr"; then
            verdict="exit $status without '$error_text' on stderr"
        elif grep -qE '^[A-Za-z_][A-Za-z0-9_]* = ' "$stdout"; then
            verdict="figures printed by a failing run"
        fi
        rm -f "$stdout" "$stderr"
        if [ -n "$verdict" ]; then
            echo "FAIL: $verdict"
            return 1
        fi
        return 0
    fi

    # Figures
    if [ "$status" -ne 0 ]; then
        rm -f "$stdout" "$stderr"
        echo "FAIL: exit $status"
        return 1
    fi
    local failed=0 item name target value tolerance lines got
    for item in "${expected[@]}"; do
        name=${item%%=*}
        target=${item#*=}
        value=${target%%:*}
        tolerance=0
        if [ "$target" != "$value" ]; then
            tolerance=${target#*:}
        fi

        lines=$(grep -c "^$name = " "$stdout")
        if [ "$lines" -ne 1 ]; then
            echo "FAIL: $name printed $lines times"
            failed=1
            continue
        fi
        got=$(sed -n "s/^$name = //p" "$stdout")
        if awk -v got="$got" -v want="$value" -v tolerance="$tolerance" 'BEGIN {
                if (got !~ /^[-+0-9.eE]+$/) exit 1
                difference = got - want
                if (difference < 0) difference = -difference
                exit !(difference <= tolerance) }'; then
            echo "ok    $name = $got, expected $value within $tolerance"
        else
            echo "FAIL: $name = $got, expected $value within $tolerance"
            failed=1
        fi
    done
    rm -f "$stdout" "$stderr"
    return $failed
}

# ----------------------------------------------------------------------
# Shared arguments
# ----------------------------------------------------------------------

clocked=(--clock "v(clk)" --data "v(q)" --capture 60e-12 --threshold 0.35)
full=("$bin/bitcmp" --wave "$cases/bitcmp_full.txt" "${clocked[@]}" --bits "$cases/prbs7.bits")
quarter=("$bin/bitcmp" --wave "$cases/bitcmp_quarter.txt" --capture 50e-12 --threshold 0.35
         --bits "$cases/long.bits")
in_turn=(--clock "v(ph0)" --data "v(q0)" --clock "v(ph1)" --data "v(q1)"
         --clock "v(ph2)" --data "v(q2)" --clock "v(ph3)" --data "v(q3)")
mixed=(--clock "v(ph2)" --data "v(q2)" --clock "v(ph0)" --data "v(q0)"
       --clock "v(ph3)" --data "v(q3)" --clock "v(ph1)" --data "v(q1)")
word=("$bin/bitcmp" --wave "$cases/bitcmp_word.txt" --threshold 0.35 --bits "$cases/long.bits"
      --from 0 --to 1.23e-8)
word_in_turn=(--clock "v(clk)" --data "v(r0)" --clock "v(clk)" --data "v(r1)"
              --clock "v(clk)" --data "v(r2)" --clock "v(clk)" --data "v(r3)")
reader=("$bin/bitcmp" "${clocked[@]}" --bits "$cases/prbs7.bits" --from 0 --to 2e-9)

eye=("$bin/eye" --signal "v(pad)" --ui 125e-12 --t-bit0 100e-12 --from 2.6e-9)
trapezoid=("${eye[@]}" --wave "$cases/eye_trapezoid.txt" --bits "$cases/eye.bits")

energy=("$bin/energy" --wave "$cases/energy.txt" --vdd 0.7 --bits 64 --from 1e-9)

impedance=("$bin/impedance" --voltage "v(pad)" --current "i(vdrv)")

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

case ${1:-} in

# Generator and tree agree
case_files)
    "$bin/measure_cases" --check "$cases" ;;

# bitcmp
bitcmp_planted)
    expect bits_checked=160 bit_errors=1 latency_bits=40 first_bit_time_s=2.6e-10:1e-15 \
        -- "${full[@]}" --from 0 --to 2.02e-8 ;;
bitcmp_falling_edge)
    expect bits_checked=100 bit_errors=0 latency_bits=5 first_bit_time_s=2.3e-10:1e-15 \
        -- "$bin/bitcmp" --wave "$cases/bitcmp_falling.txt" --clock "v(clk)" --data "v(q)" \
        --capture 30e-12 --threshold 0.35 --bits "$cases/prbs7.bits" --from 0 --to 1.28e-8 ;;
bitcmp_quarter)
    expect bits_checked=95 bit_errors=0 latency_bits=100 first_bit_time_s=3.5e-10:1e-15 \
        -- "${quarter[@]}" "${in_turn[@]}" --from 0 --to 1.222e-8 ;;
bitcmp_quarter_mixed)
    expect bits_checked=95 bit_errors=0 latency_bits=100 first_bit_time_s=3.5e-10:1e-15 \
        -- "${quarter[@]}" "${mixed[@]}" --from 0 --to 1.222e-8 ;;
bitcmp_window)
    expect bits_checked=64 bit_errors=0 latency_bits=108 first_bit_time_s=1.35e-9:1e-15 \
        -- "${quarter[@]}" "${mixed[@]}" --from 1.25e-9 --to 9.185e-9 ;;
# Retimed word on one clock: pairs read on the same crossing keep their
# order, so two swapped pairs cost 26 errors
bitcmp_word)
    expect bits_checked=96 bit_errors=0 latency_bits=200 first_bit_time_s=5.5e-10:1e-15 \
        -- "${word[@]}" "${word_in_turn[@]}" --capture 0 ;;
bitcmp_word_early)
    expect bits_checked=96 bit_errors=0 latency_bits=200 first_bit_time_s=4.25e-10:1e-15 \
        -- "${word[@]}" "${word_in_turn[@]}" --capture -125e-12 ;;
bitcmp_word_next)
    expect bits_checked=92 bit_errors=0 latency_bits=204 first_bit_time_s=8.5e-10:1e-15 \
        -- "${word[@]}" "${word_in_turn[@]}" --capture 300e-12 ;;
bitcmp_word_swapped)
    expect bits_checked=96 bit_errors=26 latency_bits=200 \
        -- "${word[@]}" --clock "v(clk)" --data "v(r1)" --clock "v(clk)" --data "v(r0)" \
        --clock "v(clk)" --data "v(r2)" --clock "v(clk)" --data "v(r3)" --capture 0 ;;
bitcmp_pick_late)
    expect bits_checked=64 bit_errors=1 latency_bits=180 \
        -- "$bin/bitcmp" --wave "$cases/bitcmp_pick.txt" "${clocked[@]}" \
        --bits "$cases/pick_a.bits" --from 0 --to 8.3e-9 ;;
bitcmp_pick_early)
    expect bits_checked=64 bit_errors=1 latency_bits=50 \
        -- "$bin/bitcmp" --wave "$cases/bitcmp_pick.txt" "${clocked[@]}" \
        --bits "$cases/pick_b.bits" --from 0 --to 8.3e-9 ;;
bitcmp_stop_rounded)
    expect bits_checked=160 bit_errors=1 latency_bits=40 \
        -- "${full[@]}" --from 0 --to 2.02001e-8 ;;
bitcmp_past_stop)
    expect --error "outside the data" -- "${full[@]}" --from 0 --to 2.021e-8 ;;
bitcmp_too_few)
    expect --error "at least 16" -- "${full[@]}" --from 0 --to 1.9e-9 ;;
bitcmp_outside)
    expect --error "outside the data" -- "${full[@]}" --from 0 --to 1e-6 ;;
bitcmp_empty_window)
    expect --error "is empty" -- "${full[@]}" --from 2e-9 --to 1e-9 ;;
bitcmp_no_column)
    expect --error "no column 'v(clock)'" -- "$bin/bitcmp" --wave "$cases/bitcmp_full.txt" \
        --clock "v(clock)" --data "v(q)" --capture 60e-12 --threshold 0.35 \
        --bits "$cases/prbs7.bits" --from 0 --to 2e-8 ;;
bitcmp_unpaired)
    expect --error "2 --clock options but 1 --data" -- "${full[@]}" --clock "v(clk)" \
        --from 0 --to 2e-8 ;;
bitcmp_garbled_bits)
    expect --error "is not a bit" -- "$bin/bitcmp" --wave "$cases/bitcmp_full.txt" \
        "${clocked[@]}" --bits "$cases/garbled.bits" --from 0 --to 2e-8 ;;
bitcmp_no_bits)
    expect --error "cannot open" -- "$bin/bitcmp" --wave "$cases/bitcmp_full.txt" \
        "${clocked[@]}" --bits "$cases/absent.bits" --from 0 --to 2e-8 ;;
bitcmp_no_capture)
    expect --error "--capture is required" -- "$bin/bitcmp" --wave "$cases/bitcmp_full.txt" \
        --clock "v(clk)" --data "v(q)" --threshold 0.35 --bits "$cases/prbs7.bits" \
        --from 0 --to 2e-8 ;;
bitcmp_bad_number)
    expect --error "is not a number" -- "$bin/bitcmp" --wave "$cases/bitcmp_full.txt" \
        --clock "v(clk)" --data "v(q)" --capture 60e-12 --threshold 0.35V \
        --bits "$cases/prbs7.bits" --from 0 --to 2e-8 ;;
bitcmp_unknown_option)
    expect --error "unknown option --edge" -- "${full[@]}" --edge fall --from 0 --to 2e-8 ;;

# wrdata reader, shared by every tool
reader_missing)
    expect --error "cannot open" -- "${reader[@]}" --wave "$cases/absent.txt" ;;
reader_garbled_row)
    expect --error "garbled_row.txt:51: '0.00000000x+00' is not a number" \
        -- "${reader[@]}" --wave "$cases/garbled_row.txt" ;;
reader_short_row)
    expect --error "short_row.txt:61: 2 fields, the header has 3" \
        -- "${reader[@]}" --wave "$cases/short_row.txt" ;;
reader_blank_row)
    expect --error "empty row" -- "${reader[@]}" --wave "$cases/blank_row.txt" ;;
reader_backwards)
    expect --error "goes backwards" -- "${reader[@]}" --wave "$cases/backwards.txt" ;;
reader_header_only)
    expect --error "no data rows" -- "${reader[@]}" --wave "$cases/header_only.txt" ;;
reader_no_header)
    expect --error "not column names" -- "${reader[@]}" --wave "$cases/no_header.txt" ;;

# eye
eye_trapezoid)
    expect eye_height_mv=250:0.1 eye_phase_ui=5.55:0.01 eye_threshold_mv=575:0.1 \
        eye_width_ui=0.70:0.01 eye_bits=120 -- "${trapezoid[@]}" --to 1.76e-8 ;;
eye_straddle)
    expect eye_height_mv=250:0.1 eye_phase_ui=6.30:0.01 eye_threshold_mv=575:0.1 \
        eye_width_ui=0.70:0.01 eye_bits=120 \
        -- "${eye[@]}" --wave "$cases/eye_straddle.txt" --bits "$cases/eye.bits" --to 1.76e-8 ;;
eye_ones_isi)
    expect eye_height_mv=210:0.1 eye_phase_ui=5.55:0.01 eye_threshold_mv=555:0.1 \
        eye_width_ui=0.70:0.01 \
        -- "${eye[@]}" --wave "$cases/eye_ones_isi.txt" --bits "$cases/eye.bits" --to 1.76e-8 ;;
eye_zeros_isi)
    expect eye_height_mv=190:0.1 eye_phase_ui=5.55:0.01 eye_threshold_mv=605:0.1 \
        eye_width_ui=0.664:0.01 \
        -- "${eye[@]}" --wave "$cases/eye_zeros_isi.txt" --bits "$cases/eye.bits" --to 1.76e-8 ;;
eye_late)
    expect eye_height_mv=250:0.1 eye_phase_ui=5.65:0.01 eye_width_ui=0.70:0.01 \
        -- "${eye[@]}" --wave "$cases/eye_late.txt" --bits "$cases/eye.bits" --to 1.76e-8 ;;
eye_early)
    expect eye_height_mv=250:0.1 eye_phase_ui=5.45:0.01 eye_width_ui=0.70:0.01 \
        -- "${eye[@]}" --wave "$cases/eye_early.txt" --bits "$cases/eye.bits" --to 1.76e-8 ;;
eye_inverted)
    expect eye_height_mv=-250:0.1 eye_width_ui=0 \
        -- "${eye[@]}" --wave "$cases/eye_inverted.txt" --bits "$cases/eye.bits" --to 1.76e-8 ;;
eye_coarse_steps)
    expect eye_height_mv=250:0.1 eye_phase_ui=5.55:0.04 eye_width_ui=0.70:0.01 \
        -- "${trapezoid[@]}" --to 1.76e-8 --steps 16 ;;
eye_period_narrowed)
    expect eye_height_mv=250:0.1 eye_phase_ui=5.55:0.01 eye_width_ui=0.70:0.01 \
        -- "${eye[@]}" --wave "$cases/eye_period4.txt" --bits "$cases/period4.bits" \
        --to 1.76e-8 --lag-min 3 --lag-max 6 ;;
eye_period_ambiguous)
    expect --error "cannot decide" \
        -- "${eye[@]}" --wave "$cases/eye_period4.txt" --bits "$cases/period4.bits" --to 1.76e-8 ;;
eye_too_few)
    expect --error "16 bits" -- "${trapezoid[@]}" --to 3.8e-9 ;;
eye_outside)
    expect --error "outside the data" -- "${trapezoid[@]}" --to 1e-6 ;;
eye_lags_swapped)
    expect --error "above --lag-max" -- "${trapezoid[@]}" --to 1.76e-8 --lag-min 9 --lag-max 3 ;;
eye_no_column)
    expect --error "no column 'v(slicer)'" -- "$bin/eye" --signal "v(slicer)" --ui 125e-12 \
        --t-bit0 100e-12 --from 2.6e-9 --to 1.76e-8 --wave "$cases/eye_trapezoid.txt" \
        --bits "$cases/eye.bits" ;;
eye_garbled_bits)
    expect --error "is not a bit" \
        -- "${eye[@]}" --wave "$cases/eye_trapezoid.txt" --bits "$cases/garbled.bits" --to 1.76e-8 ;;

# energy
energy_known)
    expect energy_vdrv_pj_per_bit=0.175:1e-6 energy_vpre_pj_per_bit=0.14:1e-6 \
        energy_vstrobe_pj_per_bit=0.04375:1e-6 energy_pj_per_bit=0.35875:1e-6 \
        -- "${energy[@]}" --to 9e-9 --supply "i(vdrv):1" --supply "i(vpre):1" \
        --supply "i(vstrobe):0.125" ;;
energy_reordered)
    expect energy_vdrv_pj_per_bit=0.175:1e-6 energy_vpre_pj_per_bit=0.14:1e-6 \
        energy_vstrobe_pj_per_bit=0.04375:1e-6 energy_pj_per_bit=0.35875:1e-6 \
        -- "${energy[@]}" --to 9e-9 --supply "vstrobe#branch:0.125" --supply "i(vpre):1" \
        --supply "i(vdrv):1" ;;
energy_reversed)
    expect --error "i(vrev) absorbs 16 pC" -- "${energy[@]}" --to 9e-9 --supply "i(vrev):1" ;;
energy_no_column)
    expect --error "no column 'i(vddq)'" -- "${energy[@]}" --to 9e-9 --supply "i(vddq):1" ;;
energy_no_weight)
    expect --error "is not COL:WEIGHT" -- "${energy[@]}" --to 9e-9 --supply "i(vdrv)" ;;
energy_negative_weight)
    expect --error "must be positive" -- "${energy[@]}" --to 9e-9 --supply "i(vdrv):-1" ;;
energy_same_name)
    expect --error "two supplies are named vdrv" \
        -- "${energy[@]}" --to 9e-9 --supply "i(vdrv):1" --supply "vdrv#branch:1" ;;
energy_no_bits)
    expect --error "--bits must be at least 1" -- "$bin/energy" --wave "$cases/energy.txt" \
        --vdd 0.7 --bits 0 --from 1e-9 --to 9e-9 --supply "i(vdrv):1" ;;
energy_outside)
    expect --error "outside the data" -- "${energy[@]}" --to 11e-9 --supply "i(vdrv):1" ;;
energy_garbled_row)
    expect --error "is not a number" -- "$bin/energy" --wave "$cases/garbled_row.txt" \
        --vdd 0.7 --bits 64 --from 0 --to 1e-9 --supply "v(q):1" ;;

# impedance
impedance_pullup_45)
    expect z_ohm=45:0.5 points=15 -- "${impedance[@]}" --wave "$cases/z45_pullup.txt" ;;
impedance_pulldown_55)
    expect z_ohm=55:0.5 points=17 -- "${impedance[@]}" --wave "$cases/z55_pulldown.txt" ;;
impedance_pullup_55)
    expect z_ohm=55:0.5 points=17 -- "${impedance[@]}" --wave "$cases/z55_pullup.txt" ;;
impedance_pulldown_45)
    expect z_ohm=45:0.5 points=15 -- "${impedance[@]}" --wave "$cases/z45_pulldown.txt" ;;
impedance_falling_sweep)
    expect z_ohm=45:0.5 points=15 -- "${impedance[@]}" --wave "$cases/z45_falling_sweep.txt" ;;
impedance_bent)
    expect z_ohm=45:0.5 points=7 -- "${impedance[@]}" --wave "$cases/z45_bent.txt" ;;
impedance_no_current)
    expect --error "no column 'i(vdrv)'" -- "${impedance[@]}" --wave "$cases/z_no_current.txt" ;;
impedance_reversed)
    expect --error "check the sign" -- "${impedance[@]}" --wave "$cases/z45_reversed.txt" ;;
impedance_coarse)
    expect --error "at least 3" -- "${impedance[@]}" --wave "$cases/z_coarse.txt" ;;
impedance_narrow)
    expect --error "under the 1 mA span" -- "${impedance[@]}" --wave "$cases/z_narrow.txt" ;;
impedance_pad_current)
    expect --error "sweep variable" -- "$bin/impedance" --voltage "v(pad)" --current i-sweep \
        --wave "$cases/z45_pullup.txt" ;;
impedance_transient)
    expect --error "DC sweep is expected" -- "${impedance[@]}" --wave "$cases/energy.txt" ;;
impedance_bad_span)
    expect --error "is not a number" \
        -- "${impedance[@]}" --wave "$cases/z45_pullup.txt" --span 1mA ;;

*)
    echo "tests.sh: no case '${1:-}'" >&2
    exit 1 ;;
esac

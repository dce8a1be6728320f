#!/usr/bin/env bash
# ======================================================================
# test.sh : channel generator and checker tests
# ======================================================================

set -euo pipefail
cd "$(dirname "$0")/../.."

GEN=build/bin/channel_gen
CHECK=build/bin/channel_check
PARAMS=model/channel/board.params
CASES=tests/cases/channel

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# Runs a command that must fail
expect_fail() {
    if "$@" >/dev/null 2>&1; then
        fail "passed but should fail: $*"
    fi
    echo "failed as expected: $*"
}

# ngspice exits 0 after some errors, so the log is read as well
run_ngspice() {
    local deck=$1 log=${1%.sp}.log
    (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")") >"$log" 2>&1 \
        || fail "ngspice exit code, see $log"
    if grep -Eiq '^\s*error|fatal|aborted|singular matrix|timestep too small|no such vector' "$log"; then
        fail "ngspice reported an error, see $log"
    fi
}

generate() {
    local loss=$1 dir=$2
    rm -rf "$dir"
    mkdir -p "$dir"
    $GEN --params $PARAMS --loss-db "$loss" --out "$dir" | tee "$dir/stdout.txt"
    for name in channel.sp channel_s21.txt channel.info; do
        [ -s "$dir/$name" ] || fail "$dir/$name was not written"
    done
    cmp -s "$dir/stdout.txt" "$dir/channel.info" || fail "stdout differs from channel.info"
    if grep -Eiq '^[optuy]' "$dir/channel.sp"; then
        fail "$dir/channel.sp holds a transmission line element"
    fi
}

# ----------------------------------------------------------------------
# Ladder runs
# ----------------------------------------------------------------------
# The source is 2 V open circuit, so v(out) into 50 ohm equals S21.

run_ac() {
    local dir=$1
    cat >"$dir/ac.sp" <<DECK
* channel ladder ac response
.include channel.sp
Vsrc src 0 dc 0 ac 2
Rsrc src in 50
Xchannel in out channel
Rload out 0 50
.options num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10e6 12e9
let s21_db = db(v(out))
wrdata ac.txt s21_db
.endc
.end
DECK
    run_ngspice "$dir/ac.sp"
}

run_pulse() {
    local dir=$1
    cat >"$dir/pulse.sp" <<DECK
* channel ladder pulse response
.include channel.sp
Vsrc src 0 pulse(0 1 1n 20p 20p 105p 100n)
Rsrc src in 50
Xchannel in out channel
Rload out 0 50
.options num_threads=1
.save v(out)
.tran 1p 8n 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pulse.txt v(out)
.endc
.end
DECK
    run_ngspice "$dir/pulse.sp"
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

# Known answers of the analytic board: the DC row is the divider of the
# series resistances, and the flight time is close to the lossless delay.
check_analytic() {
    local dir=$1
    awk -v params=$PARAMS -v info="$dir/channel.info" '
        BEGIN {
            while ((getline line < params) > 0) {
                sub(/#.*/, "", line)
                if (split(line, field, "=") == 2) { gsub(/ /, "", field[1]); value[field[1]] = field[2] + 0 }
            }
            while ((getline line < info) > 0) { split(line, field, " = "); value[field[1]] = field[2] + 0 }
            length_m = value["length_mm"] / 1e3
            r = value["ctrl_pkg_r_ohm"] + value["dram_pkg_r_ohm"] + value["line_rdc_ohm_per_m"] * length_m
            dc_db = 20 * log(2 * value["z0_ohm"] / (2 * value["z0_ohm"] + r)) / log(10)
            delay = length_m * sqrt(value["line_l_nh_per_m"] * 1e-9 * value["line_c_pf_per_m"] * 1e-12) \
                  + sqrt(value["ctrl_pkg_l_ph"] * value["ctrl_pkg_c_ff"]) * sqrt(1e-27) \
                  + sqrt(value["dram_pkg_l_ph"] * value["dram_pkg_c_ff"]) * sqrt(1e-27)
        }
        !/^#/ && !done { row_db = $2; done = 1 }
        END {
            printf "dc_db = %.6f (expected %.6f), flight_time_s = %.4e (lossless %.4e)\n",
                   row_db, dc_db, value["flight_time_s"], delay
            if (row_db - dc_db > 0.001 || dc_db - row_db > 0.001) exit 1
            ratio = value["flight_time_s"] / delay
            if (ratio < 0.98 || ratio > 1.02) exit 1
        }' "$dir/channel_s21.txt" || fail "analytic board misses its known answers"
}

case_loss() {
    local loss=$1 dir=build/tests/channel/loss_$1
    generate "$loss" "$dir"
    check_analytic "$dir"
    run_ac "$dir"
    $CHECK loss --s21 "$dir/channel_s21.txt" --sim "$dir/ac.txt" --expect "$loss" --tol-db 0.1
}

case_ac() {
    local loss=$1 dir=build/tests/channel/ac_$1
    generate "$loss" "$dir"
    run_ac "$dir"
    $CHECK ac --s21 "$dir/channel_s21.txt" --sim "$dir/ac.txt" --from 10e6 --to 12e9 --max-db 0.5
}

case_pulse() {
    local loss=$1 dir=build/tests/channel/pulse_$1
    generate "$loss" "$dir"
    run_pulse "$dir"
    $CHECK pulse --s21 "$dir/channel_s21.txt" --sim "$dir/pulse.txt" \
        --delay 1e-9 --width 125e-12 --edge 20e-12 --rms-max 0.02 --peak-max 0.03
}

case_params() {
    local dir=build/tests/channel/params
    generate 9.0 "$dir/good" >/dev/null
    for file in $CASES/bad_*.params; do
        local expect
        expect=$(sed -n '1s/^# expect //p' "$file")
        [ -n "$expect" ] || fail "$file has no '# expect' line"
        if $GEN --params "$file" --loss-db 9.0 --out "$dir/bad" 2>"$dir/stderr.txt"; then
            fail "$file was accepted"
        fi
        grep -qF "$file$expect" "$dir/stderr.txt" || fail "$file: message '$(cat "$dir/stderr.txt")' lacks '$file$expect'"
        echo "rejected: $(cat "$dir/stderr.txt")"
    done
    expect_fail $GEN --params $CASES/no_such.params --loss-db 9.0 --out "$dir/bad"
    expect_fail $GEN --params $PARAMS --loss-db 9dB --out "$dir/bad"
    expect_fail $GEN --params $PARAMS --loss-db 0.1 --out "$dir/bad"
    expect_fail $GEN --params $PARAMS --loss-db -3 --out "$dir/bad"
    expect_fail $GEN --params $PARAMS --out "$dir/bad"
}

# The checker against known answers: a pure 2 ns delay at half amplitude
case_checker() {
    local dir=build/tests/channel/checker s21=$CASES/delay_2ns_s21.txt
    rm -rf "$dir"
    mkdir -p "$dir"

    # Trapezoid of 0.25 V centred 2 ns after the source pulse (1.0725 ns)
    $CHECK reference --s21 $s21 --out "$dir/ref.txt" --tstop 8e-9 --tstep 1e-12 \
        --delay 1e-9 --width 125e-12 --edge 20e-12
    awk 'NR > 1 && $1 > 3.0715e-9 && $1 < 3.0735e-9 { v = $2 } END {
             if (v < 0.2475 || v > 0.2525) { print "centre " v; exit 1 } }' "$dir/ref.txt" \
        || fail "delayed pulse centre is not 0.25 V"
    awk 'NR > 1 && (($1 > 1.0715e-9 && $1 < 1.0735e-9) || ($1 > 2.8995e-9 && $1 < 2.9015e-9)) {
             if ($2 > 0.01 || $2 < -0.01) { print $1, $2; exit 1 } }' "$dir/ref.txt" \
        || fail "delayed pulse is not zero outside its window"

    local pulse=(--s21 $s21 --delay 1e-9 --width 125e-12 --edge 20e-12)
    $CHECK pulse "${pulse[@]}" --sim "$dir/ref.txt"
    awk 'NR == 1 { print; next } { print $1, $2 * 0.5 }' "$dir/ref.txt" >"$dir/half.txt"
    awk 'NR == 1 { print; next } { print $1, $2 * 2 }' "$dir/ref.txt" >"$dir/double.txt"
    awk 'NR == 1 { print; next } { print $1, -$2 }' "$dir/ref.txt" >"$dir/negated.txt"
    awk 'NR == 1 { print; next } { printf "%.8e %s\n", $1 + 125e-12, $2 }' "$dir/ref.txt" >"$dir/late.txt"
    awk 'NR == 1 { print; next } $1 < 3.5e-9' "$dir/ref.txt" >"$dir/short.txt"
    awk 'NR == 1 { print; next } NR == 3000 { print $1, "nan"; next } { print }' "$dir/ref.txt" >"$dir/garbled.txt"
    for name in half double negated late short garbled missing; do
        expect_fail $CHECK pulse "${pulse[@]}" --sim "$dir/$name.txt"
    done
    expect_fail $CHECK pulse "${pulse[@]}" --sim "$dir/ref.txt" --rms-mx 0.02

    # Flat -6.02 dB from 10 MHz to 12 GHz
    awk 'BEGIN { print "frequency s21_db"
                 for (k = 0; k < 154; k++) printf "%.8e -6.0206\n", 10 ^ (7 + k / 50)
                 print "1.2e10 -6.0206" }' >"$dir/ac.txt"
    $CHECK ac --s21 $s21 --sim "$dir/ac.txt" --max-db 0.001
    $CHECK loss --s21 $s21 --sim "$dir/ac.txt" --expect 6.0206 --tol-db 0.001
    awk 'NR == 1 { print; next } { print $1, $2 + 1 }' "$dir/ac.txt" >"$dir/ac_offset.txt"
    awk 'NR == 1 { print; next } { print $1, -$2 }' "$dir/ac.txt" >"$dir/ac_sign.txt"
    awk 'NR == 1 || $1 <= 6e9' "$dir/ac.txt" >"$dir/ac_short.txt"
    # Worst of two unequal errors, in both orders
    local order
    for order in "0.3 -0.6 7.9433e+09" "0.6 -0.3 1.0000e+09"; do
        set -- $order
        awk -v a="$1" -v b="$2" 'NR == 1 { print; next }
                                 NR == 102 { print $1, $2 + a; next }
                                 NR == 147 { print $1, $2 + b; next } { print }' \
            "$dir/ac.txt" >"$dir/ac_bumps.txt"
        $CHECK ac --s21 $s21 --sim "$dir/ac_bumps.txt" --max-db 1 >"$dir/ac_bumps.out"
        awk -v f="$3" '/^ac_error_db/ { e = $3 } /^ac_error_at_hz/ { at = $3 } END {
                 if (e < 0.5999 || e > 0.6001 || at / f < 0.999 || at / f > 1.001) exit 1 }' \
            "$dir/ac_bumps.out" || fail "worst .ac error for bumps $order: $(tr '\n' ' ' <"$dir/ac_bumps.out")"
    done

    for name in ac_offset ac_sign ac_short missing; do
        expect_fail $CHECK ac --s21 $s21 --sim "$dir/$name.txt" --max-db 0.5
    done
    expect_fail $CHECK loss --s21 $s21 --sim "$dir/ac.txt" --expect 3.0103 --tol-db 0.1
    expect_fail $CHECK loss --s21 $s21 --sim "$dir/ac_sign.txt" --expect 6.0206 --tol-db 0.1
    expect_fail $CHECK loss --s21 $CASES/bad_zero.params --expect 6.0206
}

case "${1:-}" in
    loss)    case_loss "${2:?loss in dB}" ;;
    ac)      case_ac "${2:?loss in dB}" ;;
    pulse)   case_pulse "${2:?loss in dB}" ;;
    params)  case_params ;;
    checker) case_checker ;;
    *)       fail "usage: test.sh loss|ac|pulse DB, or params|checker" ;;
esac
echo PASS

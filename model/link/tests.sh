#!/usr/bin/env bash
# ======================================================================
# tests.sh : known-answer cases of the link model
# ======================================================================

set -u
cd "$(dirname "$0")/../.."

bin=build/bin
cases=tests/cases/link
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
# figures FILE NAME=VALUE[:TOLERANCE] ... checks each figure in FILE,
# which must be printed exactly once.

figures() {
    local file=$1 failed=0 item name target value tolerance got
    shift
    for item in "$@"; do
        name=${item%%=*}
        target=${item#*=}
        value=${target%%:*}
        tolerance=0
        [ "$target" != "$value" ] && tolerance=${target#*:}
        if [ "$(grep -c "^$name = " "$file")" -ne 1 ]; then
            echo "FAIL: $name not printed exactly once"
            failed=1
            continue
        fi
        got=$(sed -n "s/^$name = //p" "$file")
        if ! awk -v got="$got" -v want="$value" -v tolerance="$tolerance" \
                'BEGIN { d = got - want; if (d < 0) d = -d; exit !(got ~ /^[-+0-9.eE]+$/ && d <= tolerance) }'; then
            echo "FAIL: $name = $got, expected $value within $tolerance"
            failed=1
        fi
    done
    return $failed
}

# run OUTPUT COMMAND... runs a command that must succeed
run() {
    local output=$1
    shift
    echo "$*"
    if ! "$@" >"$output" 2>"$scratch/stderr"; then
        cat "$output" "$scratch/stderr"
        echo "FAIL: exit status not 0"
        return 1
    fi
    cat "$output"
}

# refused TEXT COMMAND... runs a command that must fail, naming TEXT
refused() {
    local text=$1
    shift
    echo "$*"
    if "$@" >"$scratch/stdout" 2>"$scratch/stderr"; then
        echo "FAIL: exit status 0"
        return 1
    fi
    cat "$scratch/stderr"
    if ! grep -qF -- "$text" "$scratch/stderr"; then
        echo "FAIL: no '$text' on stderr"
        return 1
    fi
    if grep -qE '^[a-z_0-9]+ = ' "$scratch/stdout"; then
        echo "FAIL: figures printed by a failing run"
        return 1
    fi
}

margins() {
    run "$scratch/out" "$bin/link_check" margins --blocks "$cases/$1" --dl "${dl:-0}" --vref "${vref:-50}" "${@:2}"
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------
# Eye tables: a single 200 mV cursor with 0.5 UI edges, sampled at the
# centre (vref code 50) unless a slicer's instant is moved. A slicer d
# off centre sees 1 - |d| / 200 mV UI and the full 200 mV. DQ 1 has a
# slicer 0.15 UI late and one 40 mV low and 0.10 UI early, so its
# window is (0.5 - 0.15) + (0.4 - 0.10) = 0.65 UI and 160 mV, and its
# nearer edges 0.30 UI early and 60 mV low give margins of 0.60 UI and
# 120 mV. Q^-1(2e-12) = 6.937, so 2 mV of noise takes 27.75 mV and 2 ps
# of jitter 27.75 ps (0.222 UI) off a window and off a margin.

case "${1:-}" in
case_files)
    python3 model/link/cases.py "$scratch/cases" && diff -r "$scratch/cases" "$cases" \
        || { echo "FAIL: rerun make link-cases"; exit 1; }
    ;;

# Hand sum for bits 1011, sample at 7.5 UI (flat cursors 3.5..8.5 UI:
# -4, 150, 40, 12, -6, 2 mV, low 450 mV, swing 194 mV). dm 0 is
# 450 - 6 + 40 + 150 = 634 mV. dm 2 adds 194 * 2/12 = 32.333 to the
# base and, with q = (10/12) p(t) - (2/12) p(t - UI), gives
# -7 + 8.3333 + 125.6667 = 127 mV: 609.333 mV.
superposition)
    run "$scratch/out" "$bin/link_check" level --blocks "$cases/known" --dm 2 --bits 1011 --time 9.375e-10 &&
        figures "$scratch/out" level_v=0.6093333:1e-6 &&
    run "$scratch/out" "$bin/link_check" level --blocks "$cases/known" --dm 0 --bits 1011 --time 9.375e-10 &&
        figures "$scratch/out" level_v=0.634:1e-6
    ;;

# 500 to 600 mV with tau 5.4 ns: 563.212 mV after tau, 586.466 after
# 2 tau. A step to 550 mV at tau gives 550 + 13.212 / e = 554.860 at
# 2 tau. tau 0 is an instant DAC.
dac_settling)
    run "$scratch/out" "$bin/link_check" dac --tau 5.4e-9 --from 0.5 --to 0.6 --time 5.4e-9 &&
        figures "$scratch/out" level_v=0.5632121:1e-6 &&
    run "$scratch/out" "$bin/link_check" dac --tau 5.4e-9 --from 0.5 --to 0.6 --time 10.8e-9 &&
        figures "$scratch/out" level_v=0.5864665:1e-6 &&
    run "$scratch/out" "$bin/link_check" dac --tau 5.4e-9 --from 0.5 --to 0.6 --time 10.8e-9 \
        --again 5.4e-9 --to-again 0.55 &&
        figures "$scratch/out" level_v=0.5548604:1e-6 &&
    run "$scratch/out" "$bin/link_check" dac --tau 0 --from 0.5 --to 0.6 --time 1e-12 &&
        figures "$scratch/out" level_v=0.6:1e-9
    ;;

eye_noiseless)
    margins eye_a && figures "$scratch/out" \
        window_ui_dq0_s0=0.90:0.01 window_ui_dq0_s1=0.95:0.01 window_ui_dq0_s3=0.975:0.01 \
        window_ui_dq1_s3=0.80:0.01 window_ui_dq0=0.90:0.01 window_ui_dq1=0.65:0.01 \
        window_mv_dq0_s0=200:0.5 window_mv_dq1_s3=200:0.5 \
        window_mv_dq0=170:0.5 window_mv_dq1=160:0.5 window_mv_dq2=200:0.5
    ;;
# Vref 10 mV above centre: offsets of +20, -10, +5 and -40 mV put the
# thresholds 30, 0, 15 and -30 mV off centre
eye_offset_sign)
    vref=55 margins eye_a && figures "$scratch/out" \
        threshold_mv_dq0_s0=580:0.01 threshold_mv_dq1_s3=520:0.01 \
        window_ui_dq0_s0=0.85:0.01 window_ui_dq0_s1=1.0:0.01 window_ui_dq0_s3=0.925:0.01 \
        window_ui_dq1_s3=0.85:0.01 window_mv_dq0_s0=200:0.5
    ;;
eye_noise)
    margins eye_a --noise-rms 2e-3 && figures "$scratch/out" \
        window_mv_dq0_s0=172.25:0.5 window_mv_dq2=172.25:0.5 window_mv=132.25:0.5 margin_mv=92.25:0.5
    ;;
eye_jitter)
    margins eye_a --jitter-rms 2e-12 && figures "$scratch/out" \
        window_ui_dq2_s0=0.778:0.01 window_ui_dq0_s0=0.678:0.01 window_ui=0.428:0.01 \
        margin_ui=0.378:0.01 window_mv_dq2=200:0.5
    ;;

# 20 mV of noise: a slicer d off centre errs at (Q((100 + d)/20) +
# Q((100 - d)/20)) / 2. DQ 1 averages three of Q(5) and one of
# (Q(3) + Q(7)) / 2: 1.6895e-4.
eye_ber)
    margins eye_a --noise-rms 20e-3 && figures "$scratch/out" ber_log10=-3.7722:0.005 worst_dq_ber=1
    ;;

# The same DQ in the other place must give the same margins
worst_order_a)
    margins eye_a && figures "$scratch/out" \
        margin_ui=0.60:0.01 margin_mv=120:0.5 window_ui=0.65:0.01 window_mv=160:0.5 \
        worst_dq_time=1 worst_dq_voltage=1
    ;;
worst_order_b)
    margins eye_b && figures "$scratch/out" \
        margin_ui=0.60:0.01 margin_mv=120:0.5 window_ui=0.65:0.01 window_mv=160:0.5 \
        worst_dq_time=0 worst_dq_voltage=0
    ;;

# Plain tables: every slicer at the centre of a 1 UI, 200 mV window and
# 0.5 ps a delay code. Code 50 puts the point 0.2 UI late, at 0.3 of the
# window, and code 123 puts it 61.5 ps late, 1 ps inside the edge. The
# eye is interpolated on a grid of 1/256 UI, so an edge reads up to two
# grid steps (1 ps) inside its true place.
margin_centre)
    margins eye_plain && figures "$scratch/out" \
        margin_ui=1.0:0.01 window_ui=1.0:0.01 margin_mv=200:0.5 window_mv=200:0.5
    ;;
margin_off_centre)
    dl=50 margins eye_plain && figures "$scratch/out" \
        margin_ui=0.6:0.015 window_ui=1.0:0.01 margin_ui_dq5_s2=0.6:0.015
    ;;
margin_near_edge)
    dl=123 margins eye_plain && figures "$scratch/out" \
        margin_ui=0.016:0.005 window_ui=1.0:0.01
    ;;
# Vref 26 mV above centre leaves 74 mV to the upper edge
margin_voltage_off_centre)
    vref=63 margins eye_plain && figures "$scratch/out" \
        margin_mv=148:0.5 window_mv=200:0.5 margin_ui=0.87:0.01
    ;;
# On the edge, and under 20 mV of noise, the point itself fails
margin_outside)
    dl=125 margins eye_plain && figures "$scratch/out" \
        margin_ui=0 margin_mv=0 window_ui=0 window_mv=0 &&
    margins eye_plain --noise-rms 20e-3 && figures "$scratch/out" \
        margin_ui=0 margin_mv=0 window_ui=0 window_mv=0
    ;;

# DQ 1's nearer edges early and low on slicer 3, then late and high on
# slicer 0, with the wider slicer on the other side
slicer_order_a)
    margins eye_a && figures "$scratch/out" \
        margin_ui_dq1_s3=0.60:0.01 margin_ui_dq1_s1=0.70:0.01 margin_mv_dq1_s3=120:0.5 \
        margin_ui=0.60:0.01 margin_mv=120:0.5 worst_dq_time=1 worst_dq_voltage=1
    ;;
slicer_order_b)
    margins eye_mirrored && figures "$scratch/out" \
        margin_ui_dq1_s0=0.60:0.01 margin_ui_dq1_s2=0.70:0.01 margin_mv_dq1_s0=120:0.5 \
        margin_ui=0.60:0.01 margin_mv=120:0.5 window_ui=0.65:0.01 window_mv=160:0.5 \
        worst_dq_time=1 worst_dq_voltage=1
    ;;

margin_refused)
    refused "summary.txt: cannot be read" "$bin/link_check" margins --blocks "$cases/none" --dl 0 --vref 50 &&
    refused "'0.5x3' is not a finite number" "$bin/link_check" margins --blocks "$cases/bad_garbled" \
        --dl 0 --vref 50 &&
    refused "--dl '5o' is not a number" "$bin/link_check" margins --blocks "$cases/eye_plain" --dl 5o --vref 50 &&
    refused "--vref is required" "$bin/link_check" margins --blocks "$cases/eye_plain" --dl 0 &&
    refused "delay code 128 out of range" "$bin/link_check" margins --blocks "$cases/eye_plain" --dl 128 --vref 50 &&
    refused "Vref code -1 out of range" "$bin/link_check" margins --blocks "$cases/eye_plain" --dl 0 --vref -1
    ;;

# The bit-by-bit run must err at the rate of the statistical eye, with
# noise alone (about 5,000 errors) and with jitter alone (about 1,700)
crosscheck_noise)
    run "$scratch/out" "$bin/link_check" crosscheck --blocks "$cases/known" --clocks 2000 --noise-rms 0.03 &&
        figures "$scratch/out" rate_ratio=1.0:0.1
    ;;
crosscheck_jitter)
    run "$scratch/out" "$bin/link_check" crosscheck --blocks "$cases/eye_a" --clocks 4000 --jitter-rms 20e-12 &&
        figures "$scratch/out" rate_ratio=1.0:0.15
    ;;

# Known tables: phase edges 40 ps ahead of DQ 0's instants, ph3 1 ps
# less than 2 UI after ph1. The word read on clk_rx is the one retimed on
# the last ph1 edge, decided 5 to 2 UI before it, whatever the latency.
capture_timing)
    for latency in 0:1.992 125e-12:2.992 -125e-12:0.992 312.5e-12:0.492; do
        run "$scratch/out" "$bin/link_check" capture --blocks "$cases/known" --latency "${latency%%:*}" &&
            figures "$scratch/out" train_done=1 train_flags=0 word_errors=0 \
                read_after_retime_ui="${latency#*:}":0.001 \
                decision_ui_s0=-4.692:0.001 decision_ui_s1=-3.680:0.001 \
                decision_ui_s2=-2.708:0.001 decision_ui_s3=-1.688:0.001 || exit 1
    done
    ;;

# ph1 and ph3, with slicers 1 and 3, 70 ps (0.56 UI) late against ph0
# and ph2. Slicer 0's capture edge (ph2) then sits 3.56 UI before the
# retiming ph1 edge, and slicers 0 and 2 decide 0.56 UI earlier against
# it, so the four decisions stay in slicer order.
capture_timing_odd_late)
    run "$scratch/out" "$bin/link_check" capture --blocks "$cases/known" --odd-late 70e-12 &&
        figures "$scratch/out" train_done=1 train_flags=0 word_errors=0 \
            read_after_retime_ui=1.992:0.001 \
            decision_ui_s0=-5.252:0.001 decision_ui_s1=-3.680:0.001 \
            decision_ui_s2=-3.268:0.001 decision_ui_s3=-1.688:0.001
    ;;

table_missing)
    refused "zq.txt: cannot be read" "$bin/huadq_model" --blocks "$cases/bad_missing"
    ;;
table_garbled)
    refused "'0.5x3' is not a finite number" "$bin/huadq_model" --blocks "$cases/bad_garbled"
    ;;
table_short)
    refused "delay.txt: 127 rows, 128 expected" "$bin/huadq_model" --blocks "$cases/bad_short"
    ;;
table_order)
    refused "slicer 1 out of order" "$bin/huadq_model" --blocks "$cases/bad_order"
    ;;
table_no_summary_value)
    refused "no value of dac_tau_s" "$bin/huadq_model" --blocks "$cases/bad_summary"
    ;;
table_no_phase)
    refused "no value of phase1_s" "$bin/huadq_model" --blocks "$cases/bad_phase"
    ;;
table_no_tree_delay)
    refused "no value of phase_tree_delay_s" "$bin/huadq_model" --blocks "$cases/bad_tree"
    ;;
table_no_step)
    refused "the pulse's step never reaches half the swing" "$bin/huadq_model" --blocks "$cases/bad_step"
    ;;
table_no_folder)
    refused "summary.txt: cannot be read" "$bin/huadq_model" --blocks "$cases/none"
    ;;

# Staircase step: -0.004 + 0.385 (x - 3.8) - 0.020 (x - 4.0) reaches half
# of the 194 mV swing at x = 4.06575 UI (508.22 ps). With the 72 ps lag
# and the 80 ps tree that is 660.22 ps, and ph0 at 335 ps unfolds in
# steps of 2 UI to 835 ps, which leaves 174.78 ps to receiver and divider.
strobe_latency_known)
    run "$scratch/out" "$bin/link_check" latency --blocks "$cases/known" &&
        figures "$scratch/out" strobe_latency_ps=835.0:0.05
    ;;

# Training through the Verilated logic on the staircase tables
model_run)
    run "$scratch/out" "$bin/huadq_model" --blocks "$cases/known" --noise-rms 2e-3 --jitter-rms 1e-12 &&
        figures "$scratch/out" train_done=1 train_flags=0 trained_point=1 &&
        for name in training_clocks margin_ui margin_mv window_ui window_mv ber_log10 pu_code pd_code dm_code dl_code \
                    vref_code_dq0 vref_code_dq7 offset_mv_dq7_s3 threshold_mv_dq7_s3 \
                    window_ui_dq7_s3 window_mv_dq7_s3 bits_per_cpu_s; do
            [ "$(grep -c "^$name = " "$scratch/out")" -eq 1 ] || { echo "FAIL: no $name"; exit 1; }
        done &&
        awk '/^margin_ui = / { exit !($3 > 0.3) }' "$scratch/out" || { echo "FAIL: margin_ui"; exit 1; }
    ;;

# Bits 1011 at dm 0: 634 mV on the flat part of bit 3's main cursor
# (7.2 to 7.8 UI), 2501 rows of 1 ps to the end of the last pulse
wave_writer)
    run "$scratch/out" "$bin/huadq_model" --blocks "$cases/known" --dm 0 \
        --wave-bits "$cases/wave.bits" --wave-out "$scratch/wave.txt" &&
        [ "$(head -n 1 "$scratch/wave.txt")" = "time v(dq_rx)" ] &&
        [ "$(tail -n +2 "$scratch/wave.txt" | wc -l)" -eq 2501 ] &&
        awk 'NR > 1 && $1 > 9.379e-10 && $1 < 9.381e-10 { found = 1; d = $2 - 0.634; if (d < 0) d = -d; exit !(d < 1e-6) }
             END { if (!found) exit 1 }' "$scratch/wave.txt" || { echo "FAIL: waveform"; exit 1; }
    ;;

# Drift tables: the trapezoid eye at -40 C, and at 105 C with the strobe
# 10 ps later on slicers 0 to 2 and 25 ps on slicer 3 (slicer 0 in the
# b copy) while the pulse moves 2 ps. Relative shifts of 8 and 23 ps over
# 145 K are 0.0552 and 0.1586 ps/K, 0.0810 ps/K on the mean.
drift_known)
    run "$scratch/out" "$bin/link_check" drift --from "$cases/drift_cold" --to "$cases/drift_hot_a" --dl 0 &&
        figures "$scratch/out" dq_shift_ps=2:0.01 strobe_shift_ps_s0=10:0.01 strobe_shift_ps_s3=25:0.01 \
            relative_shift_ps=11.75:0.01 drift_ps_per_k=0.08103:0.0001 \
            drift_least_ps_per_k=0.05517:0.0001 drift_most_ps_per_k=0.15862:0.0001
    ;;
drift_order)
    run "$scratch/out" "$bin/link_check" drift --from "$cases/drift_hot_b" --to "$cases/drift_cold" --dl 0 &&
        figures "$scratch/out" dq_shift_ps=-2:0.01 strobe_shift_ps_s0=-25:0.01 strobe_shift_ps_s3=-10:0.01 \
            drift_ps_per_k=0.08103:0.0001 drift_least_ps_per_k=0.05517:0.0001 drift_most_ps_per_k=0.15862:0.0001
    ;;

# The same 105 C tables with the divider's other state, two UI away
drift_divider)
    run "$scratch/out" "$bin/link_check" drift --from "$cases/drift_cold" --to "$cases/drift_hot_turned" --dl 0 &&
        figures "$scratch/out" strobe_shift_ps_s0=10:0.01 strobe_shift_ps_s3=25:0.01 drift_ps_per_k=0.08103:0.0001
    ;;
drift_refused)
    refused "summary.txt: cannot be read" "$bin/link_check" drift --from "$cases/drift_cold" --to "$cases/none" --dl 0 &&
    refused "'0.5x3' is not a finite number" "$bin/link_check" drift --from "$cases/drift_cold" --to "$cases/bad_garbled" --dl 0 &&
    refused "are at the same temperature" "$bin/link_check" drift --from "$cases/drift_cold" --to "$cases/drift_cold" --dl 0 &&
    refused "summary.txt: cannot be read" "$bin/huadq_drift" --train "$cases/drift_cold" --judge "$cases/none" &&
    refused "are at the same temperature" "$bin/huadq_drift" --train "$cases/eye_a" --judge "$cases/eye_b"
    ;;

# The strobe 85 ps later at 105 C. Noiseless, DQ 1 leaves its window
# 0.35 UI (43.75 ps) later or 0.30 UI (37.5 ps) earlier, so the point
# survives 74.6 K of warming from -40 C, and at code 20 of the 105 C
# tables (the same place in the next bit) 64.0 K of cooling. The eye's
# grid of 1/256 UI is 0.83 K here.
swing_known)
    run "$scratch/out" "$bin/link_check" swing --from "$cases/drift_cold" --to "$cases/drift_hot" --dl 0 --vref 50 &&
        figures "$scratch/out" swing_k=74.63:1.0 swing_reached=1
    ;;
swing_order)
    run "$scratch/out" "$bin/link_check" swing --from "$cases/drift_hot" --to "$cases/drift_cold" --dl 20 --vref 50 &&
        figures "$scratch/out" swing_k=63.97:1.0 swing_reached=1
    ;;

# Staircase captures N edges apart, moved with their read by S and by a
# number of whole bits more
framing_known)
    for point in 3:40e-12:0:0 3:40e-12:1:1 3:-40e-12:-1:-1 100:0:0:0; do
        IFS=: read -r edges move bits expected <<< "$point"
        run "$scratch/out" "$bin/link_check" framing --blocks "$cases/known" --edges "$edges" --move "$move" \
            --bits "$bits" && figures "$scratch/out" framing_shift_bits="$expected" || exit 1
    done
    refused "moved by different bits" "$bin/link_check" framing --blocks "$cases/known" --edges 3 --move 0 \
        --bits 0 --slicer-bits 1
    ;;

# Slip and word delay that make up a framing shift, a wrap of the slip
# into the word delay, a shift of one whole word, and lanes that differ
delivered_known)
    same=0x08,0x08,0x08,0x08,0x08,0x08,0x08,0x08
    for point in "1:0x07:0" "-1:0x09:0" "1:0x09:2" "0:0x18:-16" "2:0x06:0"; do
        IFS=: read -r framing slip expected <<< "$point"
        after=$(printf '%s,' $slip $slip $slip $slip $slip $slip $slip $slip)
        run "$scratch/out" "$bin/link_check" delivered --framing "$framing" --before "$same" \
            --after "${after%,}" && figures "$scratch/out" word_shift_bits="$expected" || exit 1
    done
    run "$scratch/out" "$bin/link_check" delivered --framing 1 --before 0x00,0,0,0,0,0,0,0 \
        --after 0x1F,0x1F,0x1F,0x1F,0x1F,0x1F,0x1F,0x1F && figures "$scratch/out" word_shift_bits=0 || exit 1
    refused "different bits" "$bin/link_check" delivered --framing 1 --before "$same" \
        --after 0x07,0x07,0x07,0x07,0x07,0x07,0x07,0x08 || exit 1
    refused "different bits" "$bin/link_check" delivered --framing 1 --before "$same" \
        --after 0x08,0x07,0x07,0x07,0x07,0x07,0x07,0x07 || exit 1
    refused "needs 8 values" "$bin/link_check" delivered --framing 0 --before "$same" --after 0x08,0x08 || exit 1
    refused "no ALIGN register" "$bin/link_check" delivered --framing 0 --before "$same" \
        --after 0x08,0x08,0x08,0x08,0x08,0x08,0x08,0x48
    ;;

# Trained at -40 C and re-centred on the 105 C tables: within half a UI
# the command keeps the words framed, and at 0.68 UI the nearest window
# is the one a UI away, whose words the command finds moved, so it
# sweeps again for the window nearest the mirrored code.
drift_run)
    run "$scratch/out" "$bin/huadq_drift" --train "$cases/drift_cold" --judge "$cases/drift_hot_a" \
            --noise-rms 2e-3 --jitter-rms 1e-12 &&
        figures "$scratch/out" train_flags=0 recentre_flags=0 alignment_kept=1 framing_shift_bits=0 \
            word_shift_bits=0 word_errors_after=0 drift_ps_per_k=0.08103:0.0001 \
            train_done_fresh=1 train_flags_fresh=0 &&
        awk '/^margin_ui_(after|fresh) = / { found++; if ($3 <= 0.3) exit 1 } END { exit found != 2 }' \
            "$scratch/out" || { echo "FAIL: margin_ui_after or margin_ui_fresh"; exit 1; }
    ;;
# The 105 C tables with the divider's other state must be run in the
# state already running, or every word moves by two bits
drift_run_turned)
    run "$scratch/out" "$bin/huadq_drift" --train "$cases/drift_cold" --judge "$cases/drift_hot_turned" \
            --noise-rms 2e-3 --jitter-rms 1e-12 &&
        figures "$scratch/out" recentre_flags=0 framing_shift_bits=0 word_shift_bits=0 word_errors_after=0
    ;;
drift_run_far)
    run "$scratch/out" "$bin/huadq_drift" --train "$cases/drift_cold" --judge "$cases/drift_hot" \
            --noise-rms 2e-3 --jitter-rms 1e-12 &&
        figures "$scratch/out" recentre_flags=0 alignment_kept=1 framing_shift_bits=0 word_shift_bits=0 \
            word_errors_after=0
    ;;

*)
    echo "unknown case '${1:-}'"
    exit 1
    ;;
esac

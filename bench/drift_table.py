#!/usr/bin/env python3
# ======================================================================
# drift_table.py : margins before and after the re-centre command
# ======================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from wire_table import TableError, parse_number, read_lines

RUN_KEYS = ["corner", "end", "temp_c", "commit", "command", "exit", "user_s", "system_s"]
HEADER_KEYS = ["command", "commit"]

FIGURES = ["train_temp_c", "judge_temp_c", "dm_code", "margin_ui_trained", "margin_mv_trained",
           "window_ui_trained", "window_mv_trained", "dl_code_before", "margin_ui_before",
           "margin_mv_before", "word_errors_before", "recentre_flags", "recentre_clocks",
           "dl_code_after", "alignment_kept", "framing_shift_bits", "word_shift_bits",
           "margin_ui_after", "margin_mv_after", "window_ui_after", "window_mv_after",
           "word_errors_after", "train_done_fresh", "train_flags_fresh", "dl_code_fresh",
           "margin_ui_fresh", "margin_mv_fresh", "window_ui_fresh", "window_mv_fresh",
           "checked_words", "dq_shift_ps", "strobe_shift_ps", "relative_shift_ps",
           "drift_ps_per_k", "drift_least_ps_per_k", "drift_most_ps_per_k", "swing_k",
           "swing_reached"]


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def read_pairs(path, lines, keys=None):
    pairs = {}
    for number, line in enumerate(lines, 1):
        key, equals, value = line.partition(" = ")
        if not equals or (keys is not None and key not in keys) or key in pairs:
            raise TableError(f"{path}:{number}: unexpected line '{line}'")
        pairs[key] = value.strip()
    return pairs


def read_run(runs, name, corner, end):
    path = os.path.join(runs, name, "run.txt")
    info = read_pairs(path, read_lines(path), RUN_KEYS)
    missing = [key for key in RUN_KEYS if key not in info]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    if info["corner"] != corner or info["end"] != end:
        raise TableError(f"{path}: run of {info['corner']} {info['end']}, not {corner} {end}")
    if parse_number(info["exit"], f"{path} exit") != 0:
        raise TableError(f"{path}: the model bench failed (exit {info['exit']}), "
                         f"see {os.path.join(runs, name, 'console.log')}")
    return info


# A way's file holds its command and commit as comments, then the
# figures of huadq_drift, each exactly once
def read_way(runs, way):
    path = os.path.join(runs, f"{way}.txt")
    lines = read_lines(path)
    comments = [line[2:] for line in lines if line.startswith("# ")]
    header = read_pairs(path, comments, HEADER_KEYS)
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} comment")
    body = [line for line in lines if line and not line.startswith("#")]
    pairs = read_pairs(path, body)
    missing = [name for name in FIGURES if name not in pairs]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    figures = {name: parse_number(pairs[name], f"{path} {name}") for name in FIGURES}
    return header, figures


# Noise and jitter as the command gave them
def noise_of(path, command):
    words = command.split()
    found = {}
    for option in ("--noise-rms", "--jitter-rms"):
        if words.count(option) != 1 or words.index(option) + 1 >= len(words):
            raise TableError(f"{path}: the command gives no single {option}")
        found[option] = parse_number(words[words.index(option) + 1], f"{path} {option}")
    return found["--noise-rms"], found["--jitter-rms"]


def parse_ways(text):
    ways = []
    for way in text.split():
        parts = way.split("-")
        ends = [part.split("_") for part in parts]
        if len(parts) != 2 or any(len(end) != 2 for end in ends) or ends[0][0] != ends[1][0]:
            raise TableError(f"way '{way}' is not CORNER_END-CORNER_END of one corner")
        ways.append((way, ends[0][0], ends[0][1], ends[1][1]))
    if not ways:
        raise TableError("no way given")
    return ways


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def joined(values, digits):
    return ", ".join(f"{value:.{digits}f}" for value in values)


# A fresh training that ends with a flag is shown with it, at the best
# point the model found
def fresh_code(values):
    code = f"{values['dl_code_fresh']:.0f}"
    if values["train_done_fresh"] != 1 or values["train_flags_fresh"] != 0:
        code += f" (not trained, flags {values['train_flags_fresh']:.0f})"
    return code


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def render(runs, ways):
    margins, windows, drifts, summary = [], [], [], []
    run_commits, run_commands, tool_commits, noises = set(), [], set(), set()
    for way, corner, train_end, judge_end in ways:
        for end in (train_end, judge_end):
            info = read_run(runs, f"{corner}_{end}", corner, end)
            run_commits.add(info["commit"])
            if info["command"] not in run_commands:
                run_commands.append(info["command"])
        header, values = read_way(runs, way)
        tool_commits.add(header["commit"])
        noises.add(noise_of(os.path.join(runs, f"{way}.txt"), header["command"]))

        trained = f"{values['train_temp_c']:.0f}"
        judged = f"{values['judge_temp_c']:.0f}"
        margins.append([corner, trained, judged, f"{values['dm_code']:.0f}",
                        f"{values['dl_code_before']:.0f}, {values['dl_code_after']:.0f}, {fresh_code(values)}",
                        f"{values['margin_ui_trained']:.3f}",
                        joined([values[f"margin_ui_{when}"] for when in ("before", "after", "fresh")], 3),
                        joined([values[f"margin_mv_{when}"] for when in ("before", "after", "fresh")], 1),
                        f"{values['recentre_flags']:.0f}, {values['recentre_clocks']:.0f}",
                        f"{values['framing_shift_bits']:.0f}, {values['word_shift_bits']:.0f}",
                        f"{values['word_errors_before']:.0f}, {values['word_errors_after']:.0f}"])
        windows.append([corner, trained, judged,
                        joined([values[f"window_ui_{when}"] for when in ("trained", "after", "fresh")], 3),
                        joined([values[f"window_mv_{when}"] for when in ("trained", "after", "fresh")], 1)])
        swing = f"{values['swing_k']:.1f}" if values["swing_reached"] else f"more than {values['swing_k']:.0f}"
        drifts.append([corner, trained, judged, f"{values['dl_code_before']:.0f}",
                       f"{values['strobe_shift_ps']:.1f}", f"{values['dq_shift_ps']:.1f}",
                       f"{values['relative_shift_ps']:.1f}",
                       f"{values['drift_ps_per_k']:.3f} ({values['drift_least_ps_per_k']:.3f} to "
                       f"{values['drift_most_ps_per_k']:.3f})", swing])
        summary.append(f"{corner} trained at {trained} C, judged at {judged} C: "
                       f"margin_ui {values['margin_ui_before']:.3f} -> {values['margin_ui_after']:.3f} "
                       f"(fresh {values['margin_ui_fresh']:.3f}), "
                       f"margin_mv {values['margin_mv_before']:.1f} -> {values['margin_mv_after']:.1f} "
                       f"(fresh {values['margin_mv_fresh']:.1f}), "
                       f"dl_code {values['dl_code_before']:.0f} -> {values['dl_code_after']:.0f} "
                       f"(fresh {fresh_code(values)}), "
                       f"flags {values['recentre_flags']:.0f}, words moved {values['framing_shift_bits']:.0f} bits "
                       f"at the slicers and {values['word_shift_bits']:.0f} as delivered")

    lines = [f".. generated by make drift (bench/drift_table.py) from the runs in {runs}", ""]
    lines += ["The block tables come from transistor block runs of the model bench at commit "
              f"{', '.join(sorted(run_commits))}, one for each corner and temperature end:", ""]
    lines += [f"- ``{command}``" for command in run_commands]
    if len(noises) != 1:
        raise TableError("the ways ran with different noise or jitter")
    noise, jitter = noises.pop()
    lines += ["",
              "Training, the judgement at 1e-12 and the re-centre command ran on the link model "
              f"(``huadq_drift``) at commit {', '.join(sorted(tool_commits))}, with {noise * 1e3:g} mV "
              f"rms of noise and {jitter * 1e12:g} ps rms of jitter. Each margin is twice the distance "
              "from the point to the nearer 1e-12 edge of its window, for the worst DQ. The margins at "
              "the trained point on the tables of the other end (before), after the command, and after "
              "a fresh training on the tables of the other end at the same de-emphasis (fresh) are "
              "given in the following table.", ""]
    lines += list_table([7, 8, 8, 5, 10, 9, 12, 12, 9, 8, 10],
                        ["Corner", "Trained at (°C)", "Judged at (°C)", "dm", "dl before, after, fresh",
                         "Timing margin trained (UI)", "Timing margin before, after, fresh (UI)",
                         "Voltage margin before, after, fresh (mV)", "Command flags, clocks",
                         "Words moved at the slicers, as delivered (bits)", "Word errors before, after"], margins)
    lines += ["", "The windows through the same points, the narrowest DQ's width along the Vref and "
              "height along the delay, are given in the following table.", ""]
    lines += list_table([7, 8, 8, 14, 14],
                        ["Corner", "Trained at (°C)", "Judged at (°C)", "Timing window trained, after, fresh (UI)",
                         "Voltage window trained, after, fresh (mV)"], windows)
    lines += ["", "The shifts from the trained end to the other end at the trained code, the drift "
              "of the strobe path against the DQ path (mean of the 32 slicers, with the least and "
              "the most) and the swing that the trained point survives at 1e-12 are given in the "
              "following table.", ""]
    lines += list_table([7, 8, 8, 6, 9, 9, 9, 18, 10],
                        ["Corner", "Trained at (°C)", "Judged at (°C)", "dl", "Strobe shift (ps)",
                         "DQ shift (ps)", "Relative shift (ps)", "Drift (ps/K)",
                         "Swing survived (K)"], drifts)
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--ways", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        text, summary = render(arguments.runs, parse_ways(arguments.ways))
    except TableError as error:
        print(f"drift_table: error: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ======================================================================
# training.py : pass and fail map of the training of DQ 0
# ======================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PHASES = {
    "strobe":   ("o", "strobe sweep", 22),
    "vref":     ("s", "Vref sweep", 10),
    "recentre": ("D", "re-centre", 18),
}
PASS_COLOUR = "tab:green"
FAIL_COLOUR = "tab:red"


def read_trace(path):
    """Run values from the `# name = value` lines, and the table rows."""
    values, rows, header = {}, [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                name, equals, value = text[1:].partition("=")
                if equals:
                    values[name.strip()] = value.strip()
                continue
            fields = text.split()
            if header is None:
                header = fields
                if header != ["phase", "dl_code", "vref_code", "pass"]:
                    sys.exit(f"{path}:{number}: unexpected header {text!r}")
                continue
            if len(fields) != 4 or fields[3] not in ("0", "1"):
                sys.exit(f"{path}:{number}: bad row {text!r}")
            try:
                rows.append((fields[0], int(fields[1]), int(fields[2]), fields[3] == "1"))
            except ValueError:
                sys.exit(f"{path}:{number}: bad row {text!r}")
    if not rows:
        sys.exit(f"{path}: no checked pair")
    for name in ("blocks", "seed", "noise_rms_v", "jitter_rms_s", "dm_code", "temp_c", "vdd_v"):
        if name not in values:
            sys.exit(f"{path}: no '{name}' line")
    return values, rows


def run_note(values):
    corner = os.path.basename(os.path.normpath(values["blocks"]))
    return (f"huadq_model on the {corner} block tables ({float(values['temp_c']):g} °C, "
            f"{float(values['vdd_v']):g} V), seed {values['seed']}, "
            f"noise {float(values['noise_rms_v']) * 1e3:g} mV rms, "
            f"jitter {float(values['jitter_rms_s']) * 1e12:g} ps rms, "
            f"de-emphasis {values['dm_code']}"), corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", help="trace file written by huadq_model --trace")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "training_ss.png"))
    parser.add_argument("--run", required=True, help="label of the run, printed under the plot")
    options = parser.parse_args()

    values, rows = read_trace(options.trace)
    note, corner = run_note(values)
    trained = [row for row in rows if row[0] == "trained"]
    if len(trained) != 1:
        sys.exit(f"{options.trace}: expected one trained row")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)

    # Checked pairs
    for phase, (marker, _, size) in PHASES.items():
        for passed, colour in ((True, PASS_COLOUR), (False, FAIL_COLOUR)):
            points = [(row[1], row[2]) for row in rows if row[0] == phase and row[3] == passed]
            if points:
                axes.scatter([p[0] for p in points], [p[1] for p in points], marker=marker,
                             s=size, color=colour, edgecolors="none", zorder=3)

    # Trained point
    _, delay, vref, _ = trained[0]
    axes.scatter([delay], [vref], marker="*", s=260, color="gold", edgecolors="black",
                 linewidths=0.8, zorder=4)
    axes.annotate(f"trained: delay {delay}, Vref {vref}", (delay, vref), xytext=(14, -24),
                  textcoords="offset points", fontsize=9,
                  bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "lightgray"})

    handles = [Line2D([], [], marker=marker, linestyle="", color="grey", label=label)
               for marker, label, _ in PHASES.values()]
    handles += [Line2D([], [], marker="o", linestyle="", color=PASS_COLOUR, label="pass"),
                Line2D([], [], marker="o", linestyle="", color=FAIL_COLOUR, label="fail"),
                Line2D([], [], marker="*", linestyle="", markersize=12, color="gold",
                       markeredgecolor="black", label="trained point")]
    axes.legend(handles=handles, loc="upper right", fontsize=8, ncol=2)

    axes.set_xlim(-2, 129)
    axes.set_ylim(-1, 64)
    axes.set_xlabel("strobe delay code (dl_code)")
    axes.set_ylabel("Vref code of DQ 0")
    axes.set_title(f"Training trace of DQ 0, {corner}")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, note + ".\nStrobe sweeps are judged on all eight DQ, "
                f"the Vref sweep on DQ 0 alone.\n{options.run}", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(options.out)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ======================================================================
# bathtub.py : time and voltage bathtub curves at the trained point
# ======================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TARGET_LOG10 = -12
LOWEST_LOG10 = -18
TIME_SPAN_UI = 1.0
VOLTAGE_SPAN_MV = 100.0


def read_bathtub(path):
    """Run values, and for each scan its own values and columns."""
    run, scans, scan = {}, [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                name, equals, value = text[1:].partition("=")
                if equals:
                    (scan["values"] if scan and not scan["rows"] else run)[name.strip()] = value.strip()
                if "scan" in text and not equals:
                    scan = {"values": {}, "header": None, "rows": []}
                    scans.append(scan)
                continue
            fields = text.split()
            if scan is None:
                sys.exit(f"{path}:{number}: table before its scan line")
            if scan["header"] is None:
                scan["header"] = fields
                continue
            if len(fields) != len(scan["header"]):
                sys.exit(f"{path}:{number}: bad row {text!r}")
            try:
                scan["rows"].append([float(field) for field in fields])
            except ValueError:
                sys.exit(f"{path}:{number}: bad row {text!r}")

    if len(scans) != 2:
        sys.exit(f"{path}: expected a time and a voltage scan, found {len(scans)}")
    time, voltage = scans
    if time["header"] != ["offset_ui", "log10_worst", "log10_mean"] or \
       voltage["header"] != ["offset_mv", "log10_worst", "log10_mean"]:
        sys.exit(f"{path}: unexpected table headers")
    for scan, names in ((time, ("dq", "vref_code", "left_ui", "right_ui", "window_ui", "margin_ui")),
                        (voltage, ("dq", "dl_code", "left_mv", "right_mv", "window_mv", "margin_mv"))):
        missing = [name for name in names if name not in scan["values"]]
        if missing or not scan["rows"]:
            sys.exit(f"{path}: scan without {', '.join(missing) or 'rows'}")
    for name in ("blocks", "seed", "noise_rms_v", "jitter_rms_s", "dm_code", "temp_c", "vdd_v"):
        if name not in run:
            sys.exit(f"{path}: no '{name}' line")
    return run, time, voltage


def draw(axes, scan, unit, span, title):
    offsets = [row[0] for row in scan["rows"] if abs(row[0]) <= span]
    worst = [row[1] for row in scan["rows"] if abs(row[0]) <= span]
    mean = [row[2] for row in scan["rows"] if abs(row[0]) <= span]
    axes.plot(offsets, worst, color="tab:blue", linewidth=1.4, label="worst slicer")
    axes.plot(offsets, mean, color="tab:blue", linewidth=0.9, linestyle="--", alpha=0.6,
              label="mean of four")
    axes.axhline(TARGET_LOG10, color="black", linewidth=0.8, linestyle=":")

    # Window at 1e-12, and the margin about the point
    left = float(scan["values"][f"left_{unit}"])
    right = float(scan["values"][f"right_{unit}"])
    window = float(scan["values"][f"window_{unit}"])
    margin = float(scan["values"][f"margin_{unit}"])
    for edge in (left, right):
        axes.axvline(edge, color="tab:red", linewidth=0.8)
    axes.axvline(0.0, color="black", linewidth=0.6, linestyle="--")
    axes.annotate("", xy=(left, TARGET_LOG10 + 1.2), xytext=(right, TARGET_LOG10 + 1.2),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes.annotate("", xy=(-margin / 2, TARGET_LOG10 - 1.2), xytext=(margin / 2, TARGET_LOG10 - 1.2),
                  arrowprops={"arrowstyle": "<->", "color": "tab:green"})
    digits, name = (3, "UI") if unit == "ui" else (1, "mV")
    axes.text(0.0, TARGET_LOG10 + 2.0, f"window {window:.{digits}f} {name}", color="tab:red",
              ha="center", va="center", fontsize=9, backgroundcolor="white")
    axes.text(0.0, TARGET_LOG10 - 2.0, f"margin {margin:.{digits}f} {name}", color="tab:green",
              ha="center", va="center", fontsize=9, backgroundcolor="white")

    axes.set_xlim(-span, span)
    axes.set_ylim(LOWEST_LOG10, 0.5)
    axes.set_yticks(range(LOWEST_LOG10, 1, 3))
    axes.set_ylabel("log10 error rate")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bathtub", help="bathtub file written by huadq_model --bathtub")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "bathtub_ss.png"))
    parser.add_argument("--run", required=True, help="label of the run, printed under the plot")
    options = parser.parse_args()

    run, time, voltage = read_bathtub(options.bathtub)
    corner = os.path.basename(os.path.normpath(run["blocks"]))

    figure, (time_axes, voltage_axes) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    draw(time_axes, time, "ui", TIME_SPAN_UI,
         f"Time, DQ {time['values']['dq']} at Vref code {time['values']['vref_code']}")
    time_axes.set_xlabel("sampling instant offset (UI)")
    draw(voltage_axes, voltage, "mv", VOLTAGE_SPAN_MV,
         f"Voltage, DQ {voltage['values']['dq']} at delay code {voltage['values']['dl_code']}")
    voltage_axes.set_xlabel("threshold offset (mV)")
    time_axes.legend(loc="upper center", fontsize=8)

    figure.suptitle(f"Bathtub curves at the trained point, {corner}")
    note = (f"huadq_model on the {corner} block tables ({float(run['temp_c']):g} °C, "
            f"{float(run['vdd_v']):g} V), seed {run['seed']}, "
            f"noise {float(run['noise_rms_v']) * 1e3:g} mV rms, "
            f"jitter {float(run['jitter_rms_s']) * 1e12:g} ps rms, "
            f"de-emphasis {run['dm_code']}.\nStatistical eye, windows at 1e-12 (dotted line) "
            f"and margins about the trained point (dashed) for the worst DQ.\n{options.run}")
    figure.text(0.01, 0.01, note, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(options.out)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ======================================================================
# eye.py : eye diagram at the slicer input of a lane run
# ======================================================================

import argparse
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import lane  # noqa: E402
import sim   # noqa: E402


def flight_time(folder):
    with open(os.path.join(folder, "channel", "channel.info")) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "flight_time_s":
                return float(value)
    raise SystemExit("channel.info holds no flight_time_s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder of a lane run (its SIGNOFF_DIR)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "eye_ss.png"))
    parser.add_argument("--title", default="Slicer input, ss 105 °C, PRBS-7, trained codes")
    parser.add_argument("--run", required=True, help="label of the run, printed under the plot")
    options = parser.parse_args()

    wave = os.path.join(options.folder, "lane.txt")
    bits = os.path.join(options.folder, "lane_bits.txt")
    flight = flight_time(options.folder)
    window = (lane.arrival_time(flight) + lane.LEAD_BITS * lane.UI,
              lane.arrival_time(flight) + (lane.LEAD_BITS + lane.COMPARED_BITS) * lane.UI)
    figures = lane.eye(wave, "v(dq_rx)", bits, window, lane.lag_range(flight))
    columns = sim.read_columns(wave)
    time, values = columns["time"], columns["v(dq_rx)"]

    # Traces two UI long, centred on each best sampling instant
    ui = lane.UI
    start = lane.launch_time()
    first = int((window[0] - start) / ui - figures["eye_phase_ui"]) + 1
    last = int((window[1] - start) / ui - figures["eye_phase_ui"]) - 1
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for bit in range(first, last):
        centre = start + (bit + figures["eye_phase_ui"]) * ui
        span = [(t - centre) / ui for t in time if abs(t - centre) <= ui]
        level = [v * 1e3 for t, v in zip(time, values) if abs(t - centre) <= ui]
        axes.plot(span, level, color="tab:blue", linewidth=0.5, alpha=0.4)

    axes.axhline(figures["eye_threshold_mv"], color="black", linewidth=0.8)
    axes.set_xlabel("time from the best sampling instant (UI)")
    axes.set_ylabel("v(dq_rx) (mV)")
    axes.set_title(f"{options.title}: height {figures['eye_height_mv']:.1f} mV, "
                   f"width {figures['eye_width_ui']:.2f} UI, {int(figures['eye_bits'])} bits")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, options.run, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # The overlaid traces give thousands of shades, so a palette of 64
    # colours is used to keep the PNG small.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    picture = Image.open(buffer).convert("RGB").quantize(colors=64)
    picture.save(options.out, optimize=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ======================================================================
# channel_loss.py : analytic and ladder channel loss plot
# ======================================================================

import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

AC_DECK = """* channel ladder ac response for the loss plot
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
ac dec 50 10e6 20e9
let s21_db = db(v(out))
wrdata plot_ac.txt s21_db
.endc
.end
"""


def fail(message):
    print(f"channel_loss: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows(path, skip_header):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("#") or not line.strip() or (skip_header and number == 1):
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                fail(f"{path}:{number}: not a row of numbers")
    if not rows:
        fail(f"{path}: no data rows")
    return rows


# ----------------------------------------------------------------------
# Ladder .ac run
# ----------------------------------------------------------------------

def ladder_loss(folder):
    deck = os.path.join(folder, "plot_ac.sp")
    with open(deck, "w") as handle:
        handle.write(AC_DECK)
    result = subprocess.run(["ngspice", "-b", "plot_ac.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "plot_ac.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or "error" in result.stdout.lower():
        fail(f"ngspice failed, see {folder}/plot_ac.log")
    rows = read_rows(os.path.join(folder, "plot_ac.txt"), skip_header=True)
    return [row[0] for row in rows], [row[1] for row in rows]


def read_info(folder):
    info = {}
    with open(os.path.join(folder, "channel.info")) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            info[name.strip()] = float(value)
    return info


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Plot the channel's analytic and ladder |S21|.")
    parser.add_argument("folder", help="output folder of channel_gen")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "channel_loss.png"))
    parser.add_argument("--run", required=True, help="label of the run, printed under the plot")
    args = parser.parse_args()

    for name in ("channel.sp", "channel_s21.txt", "channel.info"):
        if not os.path.isfile(os.path.join(args.folder, name)):
            fail(f"{args.folder}/{name} is missing")

    analytic = [row for row in read_rows(os.path.join(args.folder, "channel_s21.txt"), False)
                if 10e6 <= row[0] <= 20e9]
    ladder_f, ladder_db = ladder_loss(args.folder)
    info = read_info(args.folder)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx([row[0] / 1e9 for row in analytic], [row[1] for row in analytic],
                  color="black", linewidth=2.0, label="analytic RLGC line and packages")
    axes.semilogx([f / 1e9 for f in ladder_f], ladder_db, color="tab:orange", linestyle="--",
                  linewidth=1.5, label=f"ladder, ngspice .ac ({int(info['segments'])} segments)")
    axes.axvline(4.0, color="grey", linewidth=0.8)
    axes.axvline(12.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(f"Channel between 50 ohm ports, stripline {info['length_mm']:.0f} mm, "
                   f"flight time {info['flight_time_s'] * 1e9:.2f} ns")
    axes.set_xlim(0.01, 20)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.text(0.01, 0.01, args.run, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

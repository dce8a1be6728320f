#!/usr/bin/env python3
# ======================================================================
# link.py : link model and transistor lane at one corner
# ======================================================================

import os
import resource
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks
import lane
import prbs
import sim

UI    = sim.UI
MODEL = os.path.join(sim.ROOT, "build", "bin", "huadq_model")
SEED  = 7

MODEL_FIGURES = ("training_clocks", "margin_ui", "margin_mv", "window_ui", "window_mv", "ber_log10", "pu_code",
                 "pd_code", "dm_code", "dl_code", "vref_code_dq0", "train_done",
                 "train_flags", "bits_per_cpu_s")


# ----------------------------------------------------------------------
# Link model
# ----------------------------------------------------------------------

def model(corner, tables, wave_bits=None, wave_out=None):
    command = [MODEL, "--blocks", tables,
               "--noise-rms", f"{corner.param('noise_rms'):g}",
               "--jitter-rms", f"{corner.param('jitter_rms'):g}",
               "--seed", str(SEED), "--dm", "auto"]
    if wave_bits:
        command += ["--wave-bits", wave_bits, "--wave-out", wave_out]
    figures = lane.tool(command, MODEL_FIGURES)
    if wave_out and not os.path.isfile(wave_out):
        raise sim.SimError(f"huadq_model wrote no {wave_out}")
    return figures


def codes_of(figures):
    codes = {"pu": figures["pu_code"], "pd": figures["pd_code"], "dm": figures["dm_code"],
             "dl": figures["dl_code"], "v": figures["vref_code_dq0"]}
    for name, width in (("pu", 6), ("pd", 6), ("dm", 2), ("dl", 7), ("v", 6)):
        value = codes[name]
        if value != int(value) or not 0 <= value < (1 << width):
            raise sim.SimError(f"model gave {name} code {value:g}, not a {width}-bit code")
        codes[name] = int(value)
    return codes


# A training that ends with a flag still prints its clocks, which could
# meet the training row on their own, so the bench fails once its figures
# are out.
def training_fault(figures):
    if figures["train_done"] != 1 or figures["train_flags"] != 0:
        return (f"training ended with train_done {figures['train_done']:g} and "
                f"train_flags {figures['train_flags']:g}")
    return None


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------
# Agreement of model and transistors
# ----------------------------------------------------------------------

def fold(phase):
    return (phase + 0.5) % 1.0 - 0.5


def error_pct(model_value, lane_value):
    if lane_value <= 0:
        raise sim.SimError(f"transistor eye figure {lane_value:g} leaves no base for a ratio")
    return abs(model_value - lane_value) / lane_value * 100


# The block run gives each slicer's instant as its phase crossing plus its
# own aperture, so the aperture is the difference of the two.
def apertures(tables, summary):
    rows = {}
    with open(os.path.join(tables, "slicers.txt")) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 4:
                raise sim.SimError(f"slicers.txt: unreadable row '{line.strip()}'")
            if int(fields[0]) == 0:
                rows[int(fields[1])] = float(fields[3])
    if sorted(rows) != [0, 1, 2, 3]:
        raise sim.SimError("slicers.txt holds no four rows for DQ 0")
    return [fold((rows[phase] - summary[f"phase{phase}_s"]) / UI) for phase in range(4)]


def phase_error(instants, apertures, centre):
    """Distance in UI of the mean sampling instant from the eye centre, and the worst slicer's."""
    errors = [fold(instant + aperture - centre) for instant, aperture in zip(instants, apertures)]
    if len(errors) != 4:
        raise sim.SimError(f"{len(errors)} slicer instants, expected 4")
    reference = errors[0]
    mean = sum(reference + fold(error - reference) for error in errors) / 4
    return abs(fold(mean)), max(abs(error) for error in errors)


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def print_model(figures):
    for name in sorted(figures):
        sim.figure(name, figures[name])


def block_runs(corner, tables):
    """blocks.run, with its wall seconds added to the summary."""
    start = time.monotonic()
    summary = blocks.run(corner, tables)
    summary["wall_s"] = time.monotonic() - start
    return summary


def print_tree(summary):
    sim.figure("phase_tree_delay_ps", summary["phase_tree_delay_s"] * 1e12)
    sim.figure("phase_tree_edge_ps", summary["phase_tree_edge_s"] * 1e12)


def run_model(corner):
    tables = corner.path("blocks")
    summary = block_runs(corner, tables)
    figures = model(corner, tables)
    print_model(figures)
    print_tree(summary)
    sim.figure("blocks_cpu_s", summary["cpu_s"])
    sim.figure("blocks_wall_s", summary["wall_s"])
    sim.figure("bench_cpu_s", child_cpu())
    sim.figure("bench_wall_s", sim.bench_wall())
    fault = training_fault(figures)
    if fault:
        raise sim.SimError(fault)


def run_lane(corner):
    tables = corner.path("blocks")
    summary = block_runs(corner, tables)

    bits = lane.lane_bits()
    bits_file = corner.path("model_bits.txt")
    prbs.write_bits(bits_file, bits)
    model_wave = corner.path("model_wave.txt")
    figures = model(corner, tables, bits_file, model_wave)
    codes = codes_of(figures)

    slicers, receiver = lane.offsets(corner)
    result = lane.run_lane(corner, codes, slicers, receiver)

    # Model eye over the same bits, launched at t = 0
    window = [edge - lane.launch_time() for edge in result["window"]]
    model_eye = lane.eye(model_wave, "v(dq_rx)", bits_file, window, result["lags"], t_bit0=0.0)
    height = error_pct(model_eye["eye_height_mv"], result["eye_height_mv"])
    width = error_pct(model_eye["eye_width_ui"], result["eye_width_ui"])

    instants = [result[f"phase_instant_ui_s{phase}"] for phase in range(4)]
    phase, worst = phase_error(instants, apertures(tables, summary), result["eye_phase_ui"])

    for name in sorted(result):
        if isinstance(result[name], (int, float)):
            sim.figure(name, result[name])
    sim.figure("model_eye_height_mv", model_eye["eye_height_mv"])
    sim.figure("model_eye_width_ui", model_eye["eye_width_ui"])
    sim.figure("model_height_error_pct", height)
    sim.figure("model_width_error_pct", width)
    sim.figure("model_phase_error_ui", phase)
    sim.figure("model_phase_error_worst_ui", worst)
    for name, value in sorted(codes.items()):
        sim.figure(f"{name}_code", value)
    sim.figure("training_clocks", figures["training_clocks"])
    sim.figure("train_flags", figures["train_flags"])
    print_tree(summary)
    sim.figure("blocks_cpu_s", summary["cpu_s"])
    sim.figure("blocks_wall_s", summary["wall_s"])
    sim.figure("bench_cpu_s", child_cpu())
    sim.figure("bench_wall_s", sim.bench_wall())
    fault = training_fault(figures)
    if fault:
        raise sim.SimError(fault)


def main():
    benches = {"model": run_model, "lane": run_lane}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sim.fail("usage: link.py model|lane")
    try:
        benches[sys.argv[1]](sim.Corner())
    except (sim.SimError, OSError, ValueError, KeyError, IndexError) as error:
        sim.fail(str(error))


if __name__ == "__main__":
    main()

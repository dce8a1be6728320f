# ======================================================================
# driver.py : driver impedance, swing and de-emphasis after ZQ
# ======================================================================

import math
import os
import subprocess
import sys

import sim
import zq

IMPEDANCE = os.path.join(sim.ROOT, "build", "bin", "impedance")
INCLUDES = ["spice/drv.sp", "spice/odt.sp"]
OPTIONS = ".options abstol=1e-10\n"

FORCE_LIMIT = 2e-3
CHECK_OFFSET = 0.030


def bus(prefix, width=6):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def code_sources(prefix, code, vdd, width=6):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0}"
            for bit in range(width)]


# ----------------------------------------------------------------------
# Driver into the ODT
# ----------------------------------------------------------------------
# Codes and data are static rail levels here, so they are held by DC
# sources. The operating point of driver and ODT takes minutes of gmin
# stepping, so each state is a short transient from zero instead (uic).
# The level is read once the pad has settled with no forced current.
# The forced current then ramps slowly from -2 mA to +2 mA, and the
# driver's own current is read through Vsense. Along a linear ramp the
# pad capacitance adds a constant current, which leaves the slope alone.
# A state whose pad still moves by more than 1 mV between the two reads
# is run once more with the settle time doubled and the ramp moved with
# it. At ss 105 C with doubled wire loads the pad is 1.3 mV short of its
# level 100 ps after the uic start.

SETTLE = 150e-12
SETTLE_TRIES = 2
SETTLED = 1e-3
RAMP_START = 250e-12
RAMP_STOP = 450e-12
MAX_STEP = 2e-12


def driver_deck(corner, pu, pd, dm, main, post, wave=None, settle=SETTLE):
    vdd = corner.vdd
    shift = settle - SETTLE
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vmain main 0 {vdd * main}",
             f"Vpost post 0 {vdd * post}"]
    lines += code_sources("dm", dm, vdd, 2)
    lines += code_sources("pu", pu, vdd) + code_sources("pd", pd, vdd)
    lines += [f"Xdrv main post dm0 dm1 {bus('pu')} {bus('pd')} drvpad vdd 0 drv",
              "Vsense drvpad pad 0",
              f"Xodt {bus('pu')} pad vdd 0 odt",
              "Vforce force pad 0"]
    stop = settle + 10e-12
    if wave:
        stop = RAMP_STOP + shift
        lines.append(f"Iforce 0 force PWL(0 0 {settle:g} 0 {settle + 50e-12:g} {-FORCE_LIMIT:g} "
                     f"{RAMP_START + shift:g} {-FORCE_LIMIT:g} {RAMP_STOP + shift:g} {FORCE_LIMIT:g})")
    else:
        lines.append("Iforce 0 force 0")
    lines += [".options klu",
              f".tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g} uic"]
    measures = [f"meas tran level FIND v(pad) AT={settle:g}",
                f"meas tran settled FIND v(pad) AT={settle - 50e-12:g}"]

    # A deck with .meas lines and a run in .control is simulated twice in
    # batch mode, so the wave decks measure from .control.
    if wave:
        lines += [".control", "run", *measures, "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {wave} i(vforce) v(pad) i(vsense)", "rusage all", ".endc"]
    else:
        lines += ["." + measure for measure in measures]
    lines += [".end"]
    title = f"driver dm={dm} main={main} post={post}"
    return sim.preamble(corner, title, INCLUDES) + OPTIONS + "\n".join(lines) + "\n"


def sweep_table(wave, table, start=RAMP_START):
    """The ramp alone, with the forced current as the first column."""
    columns = sim.read_columns(wave)
    rows = [index for index, time in enumerate(columns["time"]) if time >= start]
    if len(rows) < 10:
        raise sim.SimError(f"{wave}: {len(rows)} points on the ramp")
    with open(table, "w") as handle:
        handle.write("i(vforce) v(pad) i(vsense)\n")
        for index in rows:
            handle.write(f"{columns['i(vforce)'][index]:.9e} {columns['v(pad)'][index]:.9e} "
                         f"{columns['i(vsense)'][index]:.9e}\n")


def impedance(table):
    if not os.path.exists(IMPEDANCE):
        raise sim.SimError(f"{IMPEDANCE} is missing, run make tools")
    result = subprocess.run([IMPEDANCE, "--wave", table, "--voltage", "v(pad)",
                             "--current", "i(vsense)"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise sim.SimError(f"impedance {table}: {result.stderr.strip()}")
    return sim.measures(result.stdout, ["z_ohm"])["z_ohm"]


def driver_states(corner, pu, pd):
    """DC level of every (dm, main, post), and the impedance where main = post."""
    levels = {}
    impedances = {}
    for dm in range(4):
        for main in (1, 0):
            for post in (1, 0):
                name = f"drv_dm{dm}_{main}{post}"
                settle = SETTLE
                for attempt in range(SETTLE_TRIES):
                    wave = corner.path(name + ".txt") if main == post else None
                    deck = driver_deck(corner, pu, pd, dm, main, post, wave, settle)
                    values = sim.measures(sim.run(corner, name, deck), ["level", "settled"])
                    moving = values["level"] - values["settled"]
                    if abs(moving) <= SETTLED:
                        break
                    message = f"{name}: pad still moving ({1e3 * moving:.2f} mV) at {settle:g} s"
                    if attempt + 1 == SETTLE_TRIES:
                        raise sim.SimError(message)
                    settle *= 2
                    name = f"drv_dm{dm}_{main}{post}_settle{1e12 * settle:.0f}ps"
                    print(f"{message}, run again as {name}", file=sys.stderr)
                levels[dm, main, post] = values["level"]
                if wave:
                    table = corner.path(name + ".sweep")
                    sweep_table(wave, table, RAMP_START + settle - SETTLE)
                    impedances[dm, main] = impedance(table)
    return levels, impedances


# ----------------------------------------------------------------------
# Swing and de-emphasis
# ----------------------------------------------------------------------
# A transition bit (main != post) has every leg on one side, a repeated
# bit (main = post) has k legs on the other side.

def deemphasis_db(levels, dm):
    full = levels[dm, 1, 0] - levels[dm, 0, 1]
    repeated = levels[dm, 1, 1] - levels[dm, 0, 0]
    if not (full > 0 and repeated > 0):
        raise sim.SimError(f"dm={dm}: swings {full:.4g} V and {repeated:.4g} V, both must be positive")
    return 20 * math.log10(full / repeated)


def largest_step(settings):
    ordered = sorted(settings)
    return max(high - low for low, high in zip([0.0] + ordered, ordered))


# ----------------------------------------------------------------------
# One leg at the calibration point and the operating point
# ----------------------------------------------------------------------
# The chord V/I at VDDQ/2 is what ZQ calibrates. The slope at the
# driver's own level is what the line sees. ngspice has no DERIV in a DC
# measure, so the slope is taken over +-5 mV. The pull-up's operating point
# at the low end of the sweep fell back to source stepping at ff 105 °C,
# which the log check rejects, so a sweep whose operating point fails is
# run once more from the other end.

SLOPE_STEP = 5e-3


def leg_deck(corner, pu, pd, side, level, downward=False):
    vdd = corner.vdd
    data = vdd if side == "pullup" else 0.0
    low, high = sorted((vdd / 2, level))
    start, stop, step = low - 0.05, high + 0.05, 0.005
    if downward:
        start, stop, step = stop, start, -step
    lines = [f"Vdd vdd 0 {vdd}", f"Vdata data 0 {data}"]
    lines += code_sources("pu", pu, vdd) + code_sources("pd", pd, vdd)
    lines += [f"Xleg data 0 0 {bus('pu')} {bus('pd')} pad vdd 0 drv_leg",
              f"Vpad pad 0 {vdd / 2}",
              f".dc Vpad {start:.4f} {stop:.4f} {step:.4f}",
              f".meas dc chord_current FIND i(vpad) AT={vdd / 2:.5f}",
              f".meas dc slope_below FIND i(vpad) AT={level - SLOPE_STEP:.5f}",
              f".meas dc slope_above FIND i(vpad) AT={level + SLOPE_STEP:.5f}",
              ".end"]
    return sim.preamble(corner, f"leg {side}") + OPTIONS + "\n".join(lines) + "\n"


def leg_resistance(corner, pu, pd, side, level):
    try:
        log = sim.run(corner, f"leg_{side}", leg_deck(corner, pu, pd, side, level))
    except sim.SimError as error:
        if "gmin stepping failed" not in str(error):
            raise
        log = sim.run(corner, f"leg_{side}_down",
                      leg_deck(corner, pu, pd, side, level, downward=True))
    values = sim.measures(log, ["chord_current", "slope_below", "slope_above"])
    chord = (corner.vdd / 2) / abs(values["chord_current"])
    slope = 2 * SLOPE_STEP / abs(values["slope_above"] - values["slope_below"])
    return chord, slope


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    try:
        corner = sim.Corner()
        # The range check runs at every point, because signoff sim judges
        # both range rows at whatever corner and point it runs the bench.
        vos = zq.comparator_offset(corner)
        offsets = [CHECK_OFFSET, -CHECK_OFFSET]
        (pu, pd, pu_trips, pd_trips), outside, messages = zq.calibrate_checked(corner, vos, offsets)
        for message in messages:
            print(f"note: {message}", file=sys.stderr)

        levels, impedances = driver_states(corner, pu, pd)
        settings = [deemphasis_db(levels, dm) for dm in range(4)]
        high, low = levels[0, 1, 1], levels[0, 0, 0]
        pullup = leg_resistance(corner, pu, pd, "pullup", high)
        pulldown = leg_resistance(corner, pu, pd, "pulldown", low)
    except sim.SimError as error:
        sim.fail(str(error))

    for dm in range(4):
        sim.figure("zout_pullup_ohm", impedances[dm, 1])
    for dm in range(4):
        sim.figure("zout_pulldown_ohm", impedances[dm, 0])
    sim.figure("swing_mv", 1e3 * (high - low))
    sim.figure("deemph_max_db", max(settings))
    sim.figure("deemph_step_db", largest_step(settings))

    for dm in range(1, 4):
        sim.figure(f"deemph_dm{dm}_db", settings[dm])
    sim.figure("level_high_v", high)
    sim.figure("level_low_v", low)
    sim.figure("zq_comparator_offset_mv", 1e3 * vos)
    sim.figure("zq_pu_code", pu)
    sim.figure("zq_pd_code", pd)
    sim.figure("zq_pu_trip_normal", pu_trips[0])
    sim.figure("zq_pu_trip_swapped", pu_trips[1])
    sim.figure("zq_pd_trip_normal", pd_trips[0])
    sim.figure("zq_pd_trip_swapped", pd_trips[1])
    sim.figure("leg_pullup_chord_ohm", pullup[0])
    sim.figure("leg_pullup_slope_ohm", pullup[1])
    sim.figure("leg_pulldown_chord_ohm", pulldown[0])
    sim.figure("leg_pulldown_slope_ohm", pulldown[1])
    sim.figure("zq_trips_outside_range", outside)
    sim.figure("bench_cpu_s", sim.child_cpu())
    sim.figure("bench_wall_s", sim.bench_wall())


if __name__ == "__main__":
    main()

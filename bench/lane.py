# ======================================================================
# lane.py : transistor lane carrying PRBS-7 through the channel
# ======================================================================

import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import prbs
import sim


# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

UI           = sim.UI
CYCLE        = 4 * UI
EDGE         = 20e-12
CLOCK_START  = 250e-12
RAMP         = 50e-12
MAX_STEP     = 3e-12
FAST_STEP    = 2e-12

# The compared window opens 24 UI after the first bit arrives, 0.5 ns
# after the channel's start-up waves (back at twice the flight time)
# have left the eye at tt. The strobe phases settle by 16 UI. The Vref
# DAC settles slowest and is still within 2.1 mV of its level at tt.
LEAD_BITS     = 24
COMPARED_BITS = 132

SEED     = 20261

CODE_WIDTHS = {"pu": 6, "pd": 6, "dm": 2, "dl": 7, "v": 6}

TOOLS    = os.path.join(sim.ROOT, "build", "bin")
INCLUDES = ("spice/drv.sp", "spice/odt.sp", "spice/lane.sp")
SUPPLIES = (("vser", 1.0), ("vdrv", 1.0), ("vodt", 1.0), ("vrx", 1.0),
            ("vstb", 0.125))


# ----------------------------------------------------------------------
# Offsets and channel
# ----------------------------------------------------------------------

def offsets(corner):
    sigma = corner.param("offset_sigma")
    draw = random.Random(SEED)
    slicers = [draw.gauss(0.0, sigma) for _ in range(4)]
    receiver = draw.gauss(0.0, sigma)
    return slicers, receiver


def channel(corner):
    folder = corner.path("channel")
    figures = tool([os.path.join(TOOLS, "channel_gen"),
                    "--params", os.path.join(sim.ROOT, "model", "channel", "board.params"),
                    "--loss-db", f"{corner.param('channel_loss_db'):g}",
                    "--out", folder], ("flight_time_s",))
    flight = figures["flight_time_s"]
    if not 0 < flight < 10e-9:
        raise sim.SimError(f"channel flight time {flight:g} s is out of range")
    path = os.path.join(folder, "channel.sp")
    if not os.path.isfile(path):
        raise sim.SimError(f"channel_gen wrote no {path}")
    return path, flight


# ----------------------------------------------------------------------
# Measurement tools
# ----------------------------------------------------------------------

_figure = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def tool(command, expected):
    name = os.path.basename(command[0])
    if not os.path.isfile(command[0]):
        raise sim.SimError(f"{command[0]} is missing, run make tools")
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)
    if result.returncode != 0:
        raise sim.SimError(f"{name} exit {result.returncode}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = _figure.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise sim.SimError(f"{name}: unreadable figure '{line.strip()}'")
    missing = [key for key in expected if key not in figures]
    if missing:
        raise sim.SimError(f"{name} printed no " + ", ".join(missing))
    return figures


def eye(wave, column, bits_file, window, lags, t_bit0=None):
    start = launch_time() if t_bit0 is None else t_bit0
    return tool([os.path.join(TOOLS, "eye"), "--wave", wave, "--signal", column,
                 "--bits", bits_file, "--ui", f"{UI:g}",
                 "--t-bit0", f"{start:.6g}",
                 "--from", f"{window[0]:.9g}", "--to", f"{window[1]:.9g}",
                 "--lag-min", str(lags[0]), "--lag-max", str(lags[1])],
                ("eye_height_mv", "eye_width_ui", "eye_phase_ui", "eye_threshold_mv",
                 "eye_bits"))


# bitcmp takes its bits file as one repeating period, so it gets the
# 127-bit PRBS-7 period, while eye gets the whole sent sequence. The
# retimed bits are read on every clk_rx (ph3) edge, slicer 0 first, and
# again a UI either side of it to show that they stand still there.
def compare(corner, period_file, wave, window, capture=0.0):
    command = [os.path.join(TOOLS, "bitcmp"), "--wave", wave]
    for slicer in range(4):
        command += ["--clock", "v(ph3)", "--data", f"v(rx{slicer})"]
    command += ["--capture", f"{capture:g}", "--threshold", f"{corner.vdd / 2:g}",
                "--bits", period_file,
                "--from", f"{window[0]:.9g}", "--to", f"{window[1]:.9g}"]
    return tool(command, ("bits_checked", "bit_errors", "latency_bits", "first_bit_time_s"))


def energy(corner, wave, window):
    bits = round((window[1] - window[0]) / UI)
    command = [os.path.join(TOOLS, "energy"), "--wave", wave, "--vdd", f"{corner.vdd:g}",
               "--from", f"{window[0]:.9g}", "--to", f"{window[1]:.9g}",
               "--bits", str(bits)]
    for name, weight in SUPPLIES:
        command += ["--supply", f"i({name}):{weight:g}"]
    return tool(command, ["energy_pj_per_bit"] +
                [f"energy_{name}_pj_per_bit" for name, _ in SUPPLIES])


# ----------------------------------------------------------------------
# Timing of the pattern
# ----------------------------------------------------------------------
# Bits 4j to 4j+3 are launched by the PRBS flip-flops on ck0 edge j and
# leave the serialiser one cycle later, bit n in the UI from
# launch_time() + n UI. The eye tool finds the path delay itself.

def launch_time():
    return CLOCK_START + CYCLE


def arrival_time(flight):
    return launch_time() + flight + 2 * UI


def lag_range(flight):
    lag = round(flight / UI)
    return lag - 2, lag + 8


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def bus(name, code, width):
    if not 0 <= code < (1 << width):
        raise sim.SimError(f"{name} code {code} is out of range")
    return ["vdd_bench" if code >> bit & 1 else "0" for bit in range(width)]


def sources(corner, bits):
    vdd = corner.vdd
    ramp = f"PWL(0 0 {RAMP:g} {vdd})"
    lines = ["* Supplies, ramped from zero",
             f"Vser    vdd_ser   0 {ramp}",
             f"Vdrv    vdd_drv   0 {ramp}",
             f"Vodt    vdd_odt   0 {ramp}",
             f"Vrx     vdd_rx    0 {ramp}",
             f"Vstb    vdd_stb   0 {ramp}",
             f"Vbench  vdd_bench 0 {ramp}",
             "",
             "* Quarter-rate clocks"]
    for phase in range(4):
        delay = CLOCK_START + phase * UI
        lines.append(f"Vck{phase}    ck{phase} 0 PULSE(0 {vdd} {delay:.6g} {EDGE:g} {EDGE:g} "
                     f"{CYCLE / 2 - EDGE:.6g} {CYCLE:.6g})")

    lines += ["", "* PRBS flip-flops, fed inverted because only QN is out",
              "Xckf    0 vdd_bench ck0 ckf BUFx4_ASAP7_75t_L",
              "Cckf    ckf 0 {wire_cap}"]
    padded = bits + [0] * (-len(bits) % 4)
    for way, stream in enumerate(prbs.lanes(padded)):
        wave = prbs.pwl([1 - bit for bit in stream], CLOCK_START - CYCLE / 2, CYCLE, EDGE, vdd)
        lines.append(f"Vdn{way}    dn{way} 0 PWL({wave})")
        lines.append(f"Xffd{way}   0 vdd_bench ckf dn{way} d{way} DFFHQNx1_ASAP7_75t_L")

    # The strobe words never change, so inverters hold them in place of
    # flip-flops, which would cost 24 devices each for a static level.
    lines += ["", "* Strobe word, 1010"]
    for way in range(4):
        level = "0" if way % 2 == 0 else "vdd_bench"
        lines.append(f"Xinvs{way}  0 vdd_bench {level} s{way} INVx2_ASAP7_75t_L")

    lines += ["", "* Reference current into the strobe receiver",
              f"Iref    0 iref PWL(0 0 {RAMP:g} 20u)",
              "Rref    0 iref 100Meg"]
    return lines


def lane_line(codes, slicers, receiver):
    nets = ["d0", "d1", "d2", "d3", "s0", "s1", "s2", "s3",
            "ck0", "ck1", "ck2", "ck3", "iref"]
    for name in ("pu", "pd", "dm", "dl", "v"):
        nets += bus(name, codes[name], CODE_WIDTHS[name])
    nets += ["dq_tx", "dq_rx", "vref", "ph0", "ph1", "ph2", "ph3",
             "q0", "q1", "q2", "q3", "rx0", "rx1", "rx2", "rx3", "dqs_t_rx", "dqs_c_rx",
             "vdd_ser", "vdd_drv", "vdd_odt", "vdd_rx", "vdd_stb", "0", "lane"]
    words = ["Xlane"] + nets
    words += [f"vos{index}={value:.6g}" for index, value in enumerate(slicers)]
    words.append(f"vos_strobe={receiver:.6g}")
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > 76:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


# The lane's operating point fails (gmin and source stepping both give
# up), so the run starts from zero with uic while the supplies ramp up,
# long before the first clock edge. KLU is set because Sparse 1.3 is
# several times slower on this matrix. abstol is raised to 1e-10 because
# the kit flip-flops otherwise take many Newton iterations a time point.
# The step is capped at 3 ps, and at 2 ps at the fast corner. At 3 ps the
# fast corner at -40 C stopped with "timestep too small" within 0.3 ns of
# the start, after a run of rejected steps, while 2 ps takes no rejected
# step there. 3 ps runs 1.3 times faster and starts cleanly at typical.
#
# vntol of 1 mV ends the Newton loop an iteration sooner where a node
# settles near ground. The iteration converges quadratically, so the
# last one moved each node by far less than the tolerance, and no
# truncation check uses vntol.
#
# minbreak as long as the step drops the breakpoints of the bench
# sources. Each one cut the next step to a tenth and restarted it at
# first order, which took a sixth of the time points. The ramps they
# mark end at kit cell inputs. Without those short steps the strobe
# phases come about 0.5 ps later at the 3 ps step.
def deck(corner, title, channel_file, body, stop, wave, vectors):
    step = FAST_STEP if corner.process == "ff" else MAX_STEP
    text = sim.preamble(corner, title, INCLUDES)
    text += f".include {channel_file}\n"
    text += f".options klu abstol=1e-10 vntol=1e-3 minbreak={step:g}\n"
    text += f".temp {corner.temp:g}\n\n"
    text += "\n".join(body) + "\n\n"
    text += ".save " + " ".join(vectors) + "\n"
    text += f".tran {step:g} {stop:.6g} 0 {step:g} uic\n"
    text += ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    text += f"wrdata {wave} " + " ".join(vectors) + "\n"
    text += "rusage all\n.endc\n.end\n"
    return text


_cpu = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def cpu_seconds(log):
    match = _cpu.search(log)
    if not match:
        raise sim.SimError("ngspice reported no analysis time")
    return float(match.group(1))


# The Vref DAC's decoupling capacitor would take tens of nanoseconds to
# charge from zero, so it starts at the level of its code.
def simulate(corner, name, title, channel_file, bits, codes, slicers, receiver, stop,
             vectors):
    body = sources(corner, bits) + [""] + lane_line(codes, slicers, receiver)
    body += ["", f".ic v(vref)={vref_level(corner.vdd, codes['v']):.6g}"]
    wave = corner.path(name + ".txt")
    log = sim.run(corner, name, deck(corner, title, channel_file, body, stop, wave, vectors))
    return wave, cpu_seconds(log)


def fold(phase):
    return (phase + 0.5) % 1.0 - 0.5


def vref_level(vdd, code):
    return vdd * (0.70 + 0.25 * code / 63)


# ----------------------------------------------------------------------
# Slicer clock instants
# ----------------------------------------------------------------------
# Each phase's rising crossings at VDD/2 in the compared window, taken
# from launch_time() and folded into one UI. The mean is circular so
# that instants on both sides of a UI boundary average correctly.

def phase_instants(columns, vdd, window):
    instants = []
    for phase in range(4):
        name = f"v(ph{phase})"
        if name not in columns:
            raise sim.SimError(f"no {name} in the lane waveform")
        edges = [edge for edge in sim.crossings(columns["time"], columns[name], vdd / 2, True)
                 if window[0] <= edge <= window[1]]
        if len(edges) < 2:
            raise sim.SimError(f"ph{phase} rose {len(edges)} times in the compared window")
        folded = [((edge - launch_time()) / UI) % 1.0 for edge in edges]
        reference = folded[0]
        mean = sum(reference + fold(value - reference) for value in folded) / len(folded)
        instants.append(mean % 1.0)
    return instants


# ----------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------

def lane_bits():
    return prbs.prbs7(LEAD_BITS + COMPARED_BITS + 8)


def run_lane(corner, codes, slicers, receiver):
    """Main lane run at the given codes: its figures, waveform, window and lags."""
    if sorted(codes) != sorted(CODE_WIDTHS):
        raise sim.SimError("lane codes must be exactly " + ", ".join(sorted(CODE_WIDTHS)))
    if not all(isinstance(code, int) for code in codes.values()):
        raise sim.SimError("lane codes must be whole numbers")
    if len(slicers) != 4:
        raise sim.SimError(f"{len(slicers)} slicer offsets, expected 4")
    channel_file, flight = channel(corner)

    bits = lane_bits()
    bits_file = corner.path("lane_bits.txt")
    period_file = corner.path("prbs7.txt")
    prbs.write_bits(bits_file, bits)
    prbs.write_bits(period_file, prbs.prbs7(prbs.PERIOD))
    window = (arrival_time(flight) + LEAD_BITS * UI,
              arrival_time(flight) + (LEAD_BITS + COMPARED_BITS) * UI)
    stop = window[1] + 3 * UI
    vectors = ["v(dq_tx)", "v(dq_rx)", "v(vref)", "v(dqs_t_rx)", "v(dqs_c_rx)"]
    vectors += [f"v(ph{phase})" for phase in range(4)]
    vectors += [f"v(q{phase})" for phase in range(4)]
    vectors += [f"v(rx{slicer})" for slicer in range(4)]
    vectors += [f"i({name})" for name, _ in SUPPLIES]
    wave, cpu = simulate(corner, "lane", "huadq lane", channel_file, bits, codes, slicers,
                         receiver, stop, vectors)

    lags = lag_range(flight)
    compared = compare(corner, period_file, wave, window)
    early = compare(corner, period_file, wave, window, -UI)
    late = compare(corner, period_file, wave, window, UI)
    final = eye(wave, "v(dq_rx)", bits_file, window, lags)
    power = energy(corner, wave, window)
    instants = phase_instants(sim.read_columns(wave), corner.vdd, window)

    result = {name: compared[name] for name in
              ("bit_errors", "bits_checked", "latency_bits", "first_bit_time_s")}
    result.update({name: final[name] for name in
                   ("eye_height_mv", "eye_width_ui", "eye_phase_ui", "eye_threshold_mv")})
    result.update(power)
    result["bit_errors_clk_rx_early"] = early["bit_errors"]
    result["bit_errors_clk_rx_late"] = late["bit_errors"]
    for phase, instant in enumerate(instants):
        result[f"phase_instant_ui_s{phase}"] = instant
    result["sim_cpu_s"] = cpu
    result["sim_ui"] = stop / UI
    result.update(wave=wave, window=window, lags=lags)
    return result

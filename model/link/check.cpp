// ======================================================================
// check.cpp : link_check, known-answer probes of the model library
// ======================================================================

#include "drift.h"
#include "link.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

using namespace huadq;

namespace {

const char* usage =
    "usage: link_check level   --blocks DIR --dm K --bits 0101 --time T\n"
    "       link_check dac     --tau S --from V --to V --time T [--again T --to-again V]\n"
    "       link_check margins --blocks DIR --dl N --vref N [--dm K]\n"
    "                          [--noise-rms V] [--jitter-rms S]\n"
    "       link_check crosscheck --blocks DIR --clocks N [--dm K]\n"
    "                          [--noise-rms V] [--jitter-rms S]\n"
    "       link_check capture --blocks DIR [--latency S] [--divider 0|1] [--odd-late S]\n"
    "       link_check tables  --blocks DIR\n"
    "       link_check latency --blocks DIR\n"
    "       link_check drift   --from DIR --to DIR --dl N\n"
    "       link_check swing   --from DIR --to DIR --dl N --vref N\n"
    "       link_check framing --blocks DIR --edges N --move S --bits N [--slicer-bits N]\n"
    "       link_check delivered --framing N --before A,A,... --after A,A,...\n";

class Arguments {
public:
    Arguments(int argc, char** argv)
    {
        for (int i = 2; i < argc; i++) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0 || i + 1 >= argc)
                throw Error("option '" + word + "' without a value");
            values_[word.substr(2)] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw Error("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(result))
            throw Error("--" + name + " '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
};

void figure(const std::string& name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
}

// ----------------------------------------------------------------------
// Probes
// ----------------------------------------------------------------------

void level(const Arguments& arguments)
{
    Tables tables = Tables::read(arguments.text("blocks"));
    Pulse pulse(tables);
    std::vector<uint8_t> bits;
    for (char symbol : arguments.text("bits"))
        bits.push_back(symbol == '1');
    int dm = static_cast<int>(arguments.number("dm"));
    figure("level_v", pulse.level(dm, bits, arguments.number("time")));
}

void dac(const Arguments& arguments)
{
    VrefDac dac(arguments.number("tau"), arguments.number("from"));
    dac.set(0.0, arguments.number("to"));
    if (arguments.has("again"))
        dac.set(arguments.number("again"), arguments.number("to-again"));
    figure("level_v", dac.level(arguments.number("time")));
}

void margins(const Arguments& arguments)
{
    Tables tables = Tables::read(arguments.text("blocks"));
    Knobs knobs;
    knobs.noise_rms_v = arguments.number("noise-rms", 0.0);
    knobs.jitter_rms_s = arguments.number("jitter-rms", 0.0);

    Point point;
    point.dm = static_cast<int>(arguments.number("dm", 0.0));
    point.dl = static_cast<int>(arguments.number("dl"));
    point.vref.fill(static_cast<int>(arguments.number("vref")));
    Margins result = estimate_margins(tables, knobs, point);

    figure("margin_ui", result.margin_ui);
    figure("margin_mv", result.margin_v * 1e3);
    figure("window_ui", result.window_ui);
    figure("window_mv", result.window_v * 1e3);
    figure("ber_log10", result.ber_log10);
    figure("worst_dq_time", result.worst_dq_time);
    figure("worst_dq_voltage", result.worst_dq_voltage);
    figure("worst_dq_ber", result.worst_dq_ber);
    for (int dq = 0; dq < dq_count; dq++) {
        std::string suffix = "_dq" + std::to_string(dq);
        figure("margin_ui" + suffix, result.dq_margin_ui[dq]);
        figure("margin_mv" + suffix, result.dq_margin_v[dq] * 1e3);
        figure("window_ui" + suffix, result.dq_window_ui[dq]);
        figure("window_mv" + suffix, result.dq_window_v[dq] * 1e3);
        for (int s = 0; s < slicer_count; s++) {
            const SlicerFigures& slicer = result.slicers[dq][s];
            std::string name = suffix + "_s" + std::to_string(s);
            figure("threshold_mv" + name, slicer.threshold_v * 1e3);
            figure("margin_ui" + name, slicer.margin_ui);
            figure("margin_mv" + name, slicer.margin_v * 1e3);
            figure("window_ui" + name, slicer.window_ui);
            figure("window_mv" + name, slicer.window_v * 1e3);
        }
    }
}

// Bit errors of the bit-by-bit run beside the statistical eye's rate at
// the same trained point, after a training without noise
void crosscheck(const Arguments& arguments)
{
    Tables tables = Tables::read(arguments.text("blocks"));
    Knobs knobs;
    knobs.dm_code = static_cast<int>(arguments.number("dm", 0.0));
    knobs.divider_state = 0;
    Link link(tables, knobs);
    TrainResult result = link.train();
    if (!result.done || result.flags)
        throw Error("training did not complete");

    knobs.noise_rms_v = arguments.number("noise-rms", 0.0);
    knobs.jitter_rms_s = arguments.number("jitter-rms", 0.0);
    link.set_noise(knobs.noise_rms_v, knobs.jitter_rms_s);
    link.clock(8);
    link.clear_bit_errors();
    link.clock(static_cast<long>(arguments.number("clocks")));

    Point point;
    point.dm = result.codes.dm;
    point.dl = result.codes.dl;
    point.vref = result.codes.vref;
    Margins margins = estimate_margins(tables, knobs, point);
    double expected = 0.0;
    for (int dq = 0; dq < dq_count; dq++)
        expected += margins.ber[dq] / dq_count;

    double measured = static_cast<double>(link.bit_errors()) / link.decided_bits();
    figure("decided_bits", link.decided_bits());
    figure("bit_errors", link.bit_errors());
    figure("error_rate", measured);
    figure("statistical_rate", expected);
    figure("rate_ratio", measured / expected);
}

// Receive boundary after a quiet training: the last word's clk_rx and
// decision instants against the ph1 edge that retimed it, and the words
// in error over 64 clocks. --odd-late moves ph1 and ph3, and with them
// the instants of slicers 1 and 3, later against ph0 and ph2.
void capture(const Arguments& arguments)
{
    Tables tables = Tables::read(arguments.text("blocks"));
    double late = arguments.number("odd-late", 0.0);
    double cycle = 4.0 * tables.summary.ui_s;
    for (int phase : {1, 3}) {
        tables.summary.phase_s[phase] = std::fmod(tables.summary.phase_s[phase] + late + cycle, cycle);
        for (auto& dq : tables.slicers)
            dq[phase].instant_s = std::fmod(dq[phase].instant_s + late + cycle, cycle);
    }
    Knobs knobs;
    knobs.rx_latency_s = arguments.number("latency", 0.0);
    knobs.divider_state = static_cast<int>(arguments.number("divider", 0.0));
    Link link(tables, knobs);
    TrainResult result = link.train();

    constexpr int control_clear_errors = 0x0002;
    link.clock(16);
    link.write_register(0x00, control_clear_errors);
    link.clock(64);
    int word_errors = 0;
    for (int dq = 0; dq < dq_count; dq++)
        word_errors += link.error_count(dq);

    double ui = tables.summary.ui_s;
    CaptureTiming timing = link.last_capture();
    figure("train_done", result.done);
    figure("train_flags", result.flags);
    figure("word_errors", word_errors);
    figure("read_after_retime_ui", (timing.read_s - timing.retime_s) / ui);
    for (int s = 0; s < slicer_count; s++)
        figure("decision_ui_s" + std::to_string(s), (timing.decision_s[s] - timing.retime_s) / ui);
}

void latency(const Arguments& arguments)
{
    figure("strobe_latency_ps", 1e12 * strobe_latency(Tables::read(arguments.text("blocks"))));
}

void tables(const Arguments& arguments)
{
    Tables tables = Tables::read(arguments.text("blocks"));
    figure("pulse_points", tables.pulse_time_s.size());
    figure("delay_range_s", tables.delay_shift(delay_codes - 1));
}

// Drift between two tables at one delay code, in the frame of the first
void drift(const Arguments& arguments)
{
    Tables from = Tables::read(arguments.text("from"));
    Tables to = in_divider_frame(Tables::read(arguments.text("to")), from);
    Drift result = measure_drift(from, to, static_cast<int>(arguments.number("dl")));
    double kelvin = result.kelvin();
    double ends[2] = {result.least_relative_s() / kelvin, result.most_relative_s() / kelvin};
    figure("dq_shift_ps", result.dq_shift_s * 1e12);
    for (int s = 0; s < slicer_count; s++)
        figure("strobe_shift_ps_s" + std::to_string(s), result.strobe_shift_s[0][s] * 1e12);
    figure("relative_shift_ps", result.mean_relative_s() * 1e12);
    figure("drift_ps_per_k", result.mean_relative_s() / kelvin * 1e12);
    figure("drift_least_ps_per_k", std::min(ends[0], ends[1]) * 1e12);
    figure("drift_most_ps_per_k", std::max(ends[0], ends[1]) * 1e12);
}

// Swing that a point of the first tables survives, noiseless
void swing(const Arguments& arguments)
{
    Tables from = Tables::read(arguments.text("from"));
    Tables to = in_divider_frame(Tables::read(arguments.text("to")), from);
    Point point;
    point.dl = static_cast<int>(arguments.number("dl"));
    point.vref.fill(static_cast<int>(arguments.number("vref")));
    Knobs knobs;
    Swing result = surviving_swing(from, knobs, point, measure_drift(from, to, point.dl));
    figure("swing_k", result.kelvin);
    figure("swing_reached", result.reached);
}

// Two captures of DQ 0's slicers on the staircase, deciding bits 10 to
// 13 and then, `edges` clk_rx edges later, moved by `move` with their
// read and by `bits` UI more. One slicer can be given bits of its own.
void framing(const Arguments& arguments)
{
    Tables tables = Tables::read(arguments.text("blocks"));
    const double ui = tables.summary.ui_s;
    long edges = static_cast<long>(arguments.number("edges"));
    double move = arguments.number("move");
    double bits = arguments.number("bits");

    CaptureTiming before, after;
    before.read_s = 16.0 * ui;
    after.read_s = before.read_s + 4.0 * ui * edges + move;
    for (int s = 0; s < slicer_count; s++) {
        before.decision_s[s] = (10.0 + s + 4.5) * ui;
        after.decision_s[s] = before.decision_s[s] + 4.0 * ui * edges + move + bits * ui;
    }
    after.decision_s[1] += (arguments.number("slicer-bits", bits) - bits) * ui;

    StatisticalEye eye(Pulse(tables), 0, 0.0, 0.0);
    figure("framing_shift_bits", framing_shift(ui, eye, before, eye, after));
}

// Eight ALIGN register values, separated by commas
std::array<int, dq_count> align_list(const Arguments& arguments, const std::string& name)
{
    std::array<int, dq_count> values{};
    std::string text = arguments.text(name) + ",";
    size_t start = 0;
    for (int dq = 0; dq < dq_count; dq++) {
        size_t comma = text.find(',', start);
        if (comma == std::string::npos)
            throw Error("--" + name + " needs " + std::to_string(dq_count) + " values");
        std::string item = text.substr(start, comma - start);
        char* end = nullptr;
        long value = std::strtol(item.c_str(), &end, 0);
        if (item.empty() || *end != '\0' || value < 0 || value > 0x3F)
            throw Error("--" + name + " value '" + item + "' is no ALIGN register");
        values[dq] = static_cast<int>(value);
        start = comma + 1;
    }
    if (start != text.size())
        throw Error("--" + name + " has more than " + std::to_string(dq_count) + " values");
    return values;
}

void delivered(const Arguments& arguments)
{
    int framing = static_cast<int>(arguments.number("framing"));
    figure("word_shift_bits", delivered_shift(framing, align_list(arguments, "before"),
                                              align_list(arguments, "after")));
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw Error("no probe given");
        std::string probe = argv[1];
        Arguments arguments(argc, argv);
        if (probe == "level")
            level(arguments);
        else if (probe == "dac")
            dac(arguments);
        else if (probe == "margins")
            margins(arguments);
        else if (probe == "crosscheck")
            crosscheck(arguments);
        else if (probe == "capture")
            capture(arguments);
        else if (probe == "tables")
            tables(arguments);
        else if (probe == "latency")
            latency(arguments);
        else if (probe == "drift")
            drift(arguments);
        else if (probe == "swing")
            swing(arguments);
        else if (probe == "framing")
            framing(arguments);
        else if (probe == "delivered")
            delivered(arguments);
        else
            throw Error("unknown probe '" + probe + "'");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "link_check: error: %s\n%s", error.what(), usage);
        return 1;
    }
    return 0;
}

// ======================================================================
// check.cpp : link_check, known-answer probes of the model library
// ======================================================================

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
    "       link_check latency --blocks DIR\n";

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
    figure("ber_log10", result.ber_log10);
    figure("worst_dq_time", result.worst_dq_time);
    figure("worst_dq_voltage", result.worst_dq_voltage);
    figure("worst_dq_ber", result.worst_dq_ber);
    for (int dq = 0; dq < dq_count; dq++) {
        std::string suffix = "_dq" + std::to_string(dq);
        figure("window_ui" + suffix, result.window_ui[dq]);
        figure("window_mv" + suffix, result.window_v[dq] * 1e3);
        for (int s = 0; s < slicer_count; s++) {
            std::string name = suffix + "_s" + std::to_string(s);
            figure("threshold_mv" + name, result.slicers[dq][s].threshold_v * 1e3);
            figure("window_ui" + name, result.slicers[dq][s].window_ui);
            figure("window_mv" + name, result.slicers[dq][s].window_v * 1e3);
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
        else
            throw Error("unknown probe '" + probe + "'");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "link_check: error: %s\n%s", error.what(), usage);
        return 1;
    }
    return 0;
}

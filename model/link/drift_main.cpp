// ======================================================================
// drift_main.cpp : huadq_drift, training at one temperature end
// ======================================================================

#include "drift.h"
#include "options.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <memory>
#include <string>
#include <vector>

using namespace huadq;

namespace {

const char* usage =
    "usage: huadq_drift --train DIR --judge DIR [--noise-rms V] [--jitter-rms S] [--seed N]\n"
    "                   [--dm auto|0|1|2|3]\n";

// Registers of the logic
constexpr int register_control         = 0x00;
constexpr int register_training_clocks = 0x03;
constexpr int register_align           = 0x18;
constexpr int control_clear_errors     = 0x0002;
constexpr int control_recentre         = 0x0004;

// The de-emphasis is chosen as huadq_model chooses it
constexpr double margin_limit_ui = 0.25;
constexpr double margin_limit_v  = 12e-3;

constexpr long training_limit = 16384;
constexpr long command_limit  = 2048;
constexpr long settle_clocks  = 64;
constexpr long count_start    = 32;
constexpr long check_clocks   = 1024;

std::map<std::string, std::string> parse(int argc, char** argv)
{
    static const std::vector<std::string> known = {
        "train", "judge", "noise-rms", "jitter-rms", "seed", "dm"};
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; i++) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw Error("unexpected '" + word + "'");
        std::string name = word.substr(2);
        bool listed = false;
        for (const std::string& option : known)
            listed = listed || option == name;
        if (!listed)
            throw Error("unknown option --" + name);
        if (i + 1 >= argc)
            throw Error("--" + name + " needs a value");
        if (options.count(name))
            throw Error("--" + name + " given twice");
        options[name] = argv[++i];
    }
    if (!options.count("train") || !options.count("judge"))
        throw Error("--train and --judge are required");
    return options;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

struct Run {
    std::unique_ptr<Link> link;
    TrainResult training;
    Point point;
    Margins margins;
    double score = 0.0;
};

std::array<int, dq_count> alignment(Link& link)
{
    std::array<int, dq_count> words{};
    for (int dq = 0; dq < dq_count; dq++)
        words[dq] = link.read_register(register_align + dq);
    return words;
}

long word_errors(Link& link)
{
    long errors = 0;
    for (int dq = 0; dq < dq_count; dq++)
        errors += link.error_count(dq);
    return errors;
}

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    Knobs knobs;
    std::vector<int> settings;
    try {
        options = parse(argc, argv);
        noise_options(options, knobs);
        settings = dm_options(options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "huadq_drift: error: %s\n%s", error.what(), usage);
        return 1;
    }

    try {
        Tables trained = Tables::read(options["train"]);
        Tables judged = in_divider_frame(Tables::read(options["judge"]), trained);
        if (judged.summary.temp_c == trained.summary.temp_c)
            throw Error(options["train"] + " and " + options["judge"] + " are at the same temperature");

        // Training at each de-emphasis on the first tables. A setting that
        // does not train cleanly is left out, as huadq_model leaves it out.
        std::vector<Run> runs;
        for (int dm : settings) {
            Knobs setting = knobs;
            setting.dm_code = dm;
            Run run;
            run.link = std::make_unique<Link>(trained, setting);
            run.training = run.link->train(training_limit);
            if (!run.training.done || run.training.flags != 0)
                continue;
            run.point.dm = dm;
            run.point.dl = run.training.codes.dl;
            run.point.vref = run.training.codes.vref;
            run.margins = estimate_margins(trained, knobs, run.point);
            run.score = std::min(run.margins.margin_ui / margin_limit_ui,
                                 run.margins.margin_v / margin_limit_v);
            runs.push_back(std::move(run));
        }
        if (runs.empty())
            throw Error("no de-emphasis setting trained cleanly on " + options["train"]);
        size_t chosen = 0;
        for (size_t i = 1; i < runs.size(); i++)
            if (runs[i].score > runs[chosen].score)
                chosen = i;
        Run& run = runs[chosen];
        Link& link = *run.link;

        // Judged at the trained point on the other end's tables
        Margins before = estimate_margins(judged, knobs, run.point);
        Drift drift = measure_drift(trained, judged, run.point.dl);
        Swing swing = surviving_swing(trained, knobs, run.point, drift);

        // The swing on the running link, words counted before the command
        link.clock(settle_clocks);
        std::array<int, dq_count> aligned = alignment(link);
        CaptureTiming framed = link.last_capture();
        link.set_tables(judged);
        link.clock(settle_clocks);
        link.write_register(register_control, control_clear_errors);
        link.clock(check_clocks);
        long errors_before = word_errors(link);

        // Re-centre command
        link.write_register(register_control, control_recentre);
        long issued = link.clocks();
        while (link.train_done() && link.clocks() < issued + 8)
            link.clock();
        if (link.train_done())
            throw Error("train_done did not fall after the re-centre command");
        while (!link.train_done() && link.clocks() < issued + command_limit)
            link.clock();
        if (!link.train_done())
            throw Error("the re-centre command did not finish in " + std::to_string(command_limit) +
                        " word clocks");
        int command_flags = link.train_flags();
        long command_clocks = link.read_register(register_training_clocks);
        Point after_point = run.point;
        after_point.dl = link.codes().dl;
        std::array<int, dq_count> realigned = alignment(link);
        bool kept = realigned == aligned;
        link.clock(count_start + check_clocks);
        long errors_after = word_errors(link);
        const double ui = trained.summary.ui_s;
        StatisticalEye trained_eye(Pulse(trained, knobs.pulse_scale, knobs.skew_s), run.point.dm, 0.0, 0.0);
        StatisticalEye judged_eye(Pulse(judged, knobs.pulse_scale, knobs.skew_s), run.point.dm, 0.0, 0.0);
        int framing = framing_shift(ui, trained_eye, framed, judged_eye, link.last_capture());
        int delivered = delivered_shift(framing, aligned, realigned);
        Margins after = estimate_margins(judged, knobs, after_point);

        // Fresh training on the judged tables at the same de-emphasis,
        // the figure the command is measured against
        Knobs fresh_setting = knobs;
        fresh_setting.dm_code = run.point.dm;
        Link fresh_link(judged, fresh_setting);
        TrainResult fresh = fresh_link.train(training_limit);
        bool fresh_trained = fresh.done && fresh.flags == 0;
        Point fresh_point = fresh_trained ? run.point : best_point(judged, knobs, run.point.dm);
        if (fresh_trained) {
            fresh_point.dl = fresh.codes.dl;
            fresh_point.vref = fresh.codes.vref;
        }
        Margins renewed = estimate_margins(judged, knobs, fresh_point);

        // Figures
        const double kelvin = drift.kelvin();
        print("train_temp_c", trained.summary.temp_c);
        print("judge_temp_c", judged.summary.temp_c);
        print("training_clocks", run.training.training_clocks);
        print("train_flags", run.training.flags);
        print("dm_code", run.point.dm);
        print("margin_ui_trained", run.margins.margin_ui);
        print("margin_mv_trained", run.margins.margin_v * 1e3);
        print("window_ui_trained", run.margins.window_ui);
        print("window_mv_trained", run.margins.window_v * 1e3);
        print("dl_code_before", run.point.dl);
        print("margin_ui_before", before.margin_ui);
        print("margin_mv_before", before.margin_v * 1e3);
        print("window_ui_before", before.window_ui);
        print("window_mv_before", before.window_v * 1e3);
        print("word_errors_before", errors_before);
        print("recentre_flags", command_flags);
        print("recentre_clocks", command_clocks);
        print("dl_code_after", after_point.dl);
        print("alignment_kept", kept);
        print("framing_shift_bits", framing);
        print("word_shift_bits", delivered);
        print("margin_ui_after", after.margin_ui);
        print("margin_mv_after", after.margin_v * 1e3);
        print("window_ui_after", after.window_ui);
        print("window_mv_after", after.window_v * 1e3);
        print("word_errors_after", errors_after);
        print("train_done_fresh", fresh.done);
        print("train_flags_fresh", fresh.flags);
        print("dl_code_fresh", fresh_point.dl);
        print("margin_ui_fresh", renewed.margin_ui);
        print("margin_mv_fresh", renewed.margin_v * 1e3);
        print("window_ui_fresh", renewed.window_ui);
        print("window_mv_fresh", renewed.window_v * 1e3);
        print("checked_words", check_clocks * dq_count);
        print("dq_shift_ps", drift.dq_shift_s * 1e12);
        print("strobe_shift_ps", (drift.mean_relative_s() + drift.dq_shift_s) * 1e12);
        print("relative_shift_ps", drift.mean_relative_s() * 1e12);
        print("drift_ps_per_k", drift.mean_relative_s() / kelvin * 1e12);
        double ends[2] = {drift.least_relative_s() / kelvin * 1e12, drift.most_relative_s() / kelvin * 1e12};
        print("drift_least_ps_per_k", std::min(ends[0], ends[1]));
        print("drift_most_ps_per_k", std::max(ends[0], ends[1]));
        print("swing_k", swing.kelvin);
        print("swing_reached", swing.reached);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "huadq_drift: error: %s\n", error.what());
        return 1;
    }
}

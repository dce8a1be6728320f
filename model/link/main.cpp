// ======================================================================
// main.cpp : huadq_model, training and margins of one corner
// ======================================================================

#include "link.h"
#include "options.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using namespace huadq;

namespace {

const char* usage =
    "usage: huadq_model --blocks DIR [--noise-rms V] [--jitter-rms S] [--seed N]\n"
    "                   [--dm auto|0|1|2|3] [--skew S] [--zq-offset V] [--rx-latency S]\n"
    "                   [--strobe-latency S]\n"
    "                   [--wave-bits FILE --wave-out FILE]\n"
    "                   [--trace FILE] [--bathtub FILE]\n";

// Specification limits that weigh the two margins against each other
// when the de-emphasis is chosen
constexpr double margin_limit_ui = 0.25;
constexpr double margin_limit_v  = 12e-3;

constexpr long training_limit = 16384;
constexpr long check_clocks   = 1024;

std::map<std::string, std::string> parse(int argc, char** argv)
{
    static const std::vector<std::string> known = {
        "blocks", "noise-rms", "jitter-rms", "seed", "dm", "skew", "zq-offset",
        "wave-bits", "wave-out", "trace", "bathtub", "rx-latency", "strobe-latency"};
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; i++) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw Error("unexpected '" + word + "'");
        std::string name = word.substr(2), value;
        size_t equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name = name.substr(0, equals);
        } else {
            if (i + 1 >= argc)
                throw Error("--" + name + " needs a value");
            value = argv[++i];
        }
        bool listed = false;
        for (const std::string& option : known)
            listed = listed || option == name;
        if (!listed)
            throw Error("unknown option --" + name);
        if (options.count(name))
            throw Error("--" + name + " given twice");
        options[name] = value;
    }
    if (!options.count("blocks"))
        throw Error("--blocks is required");
    if (options.count("wave-bits") != options.count("wave-out"))
        throw Error("--wave-bits and --wave-out go together");
    return options;
}

struct Run {
    int dm = 0;
    TrainResult training;
    bool trained = false;
    Point point;
    Margins margins;
    double score = 0.0;
    long word_errors = -1;
};

class Printer {
public:
    void value(const std::string& name, double number)
    {
        finite_ = finite_ && std::isfinite(number);
        std::printf("%s = %.6g\n", name.c_str(), number);
    }
    void count(const std::string& name, long long number)
    {
        std::printf("%s = %lld\n", name.c_str(), number);
    }
    bool finite() const { return finite_; }

private:
    bool finite_ = true;
};

// ======================================================================
// Run description
// ======================================================================

std::string run_header(const std::string& blocks, const Tables& tables, const Knobs& knobs, int dm)
{
    char text[512];
    std::snprintf(text, sizeof text,
                  "# model        = huadq_model\n"
                  "# blocks       = %s\n"
                  "# temp_c       = %g\n"
                  "# vdd_v        = %g\n"
                  "# seed         = %llu\n"
                  "# noise_rms_v  = %g\n"
                  "# jitter_rms_s = %g\n"
                  "# dm_code      = %d\n",
                  blocks.c_str(), tables.summary.temp_c, tables.summary.vdd_v,
                  static_cast<unsigned long long>(knobs.seed), knobs.noise_rms_v,
                  knobs.jitter_rms_s, dm);
    return text;
}

std::ofstream open_output(const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw Error("cannot write " + path);
    return file;
}

// ======================================================================
// Training trace
// ======================================================================
// The sequencer keeps its pass decisions inside the logic. The chosen
// setting is therefore trained again with STATUS on the register port,
// which names the sweep of every word clock, while the codes at the
// ports give the checked pairs in order. After training each pair is
// set once more by override and judged by the logic's own error counts
// over four words, as the sweep judged it. Noise, jitter and the data
// pattern are drawn again, so a code at a window edge can differ.

// Registers of the logic
constexpr int register_control         = 0x00;
constexpr int register_status          = 0x02;
constexpr int register_training_clocks = 0x03;
constexpr int register_dm              = 0x06;
constexpr int register_dl              = 0x07;
constexpr int register_vref            = 0x08;
constexpr int register_errors          = 0x20;
constexpr int control_start            = 0x0001;
constexpr int code_override            = 0x8000;
constexpr int register_wait_clocks     = 4;

// Sequencer phases in STATUS[11:8]
constexpr int phase_coarse = 3;
constexpr int phase_fine   = 5;
constexpr int phase_vref   = 7;
constexpr int phase_walk   = 13;

constexpr int  coarse_codes        = 32;
constexpr int  fine_codes          = 8;
constexpr int  vref_coarse_codes   = 16;
constexpr int  vref_walk_codes     = 16;
constexpr int  checked_words       = 4;
constexpr int  fine_words          = 32;
constexpr int  least_hold_clocks   = 5;
constexpr long count_start_clocks  = 32;
constexpr long recheck_wait_clocks = 24;

struct Check {
    std::string phase;
    int sweep = 0;
    int dl = 0;
    std::array<int, dq_count> vref{};
    std::array<long, dq_count> errors{};
    bool pass = false;
};

// Same clocking as Link::train, with a STATUS read in place of each
// plain word clock of the training
std::vector<Check> sweep_checks(Link& link, int dm, TrainResult& result)
{
    while (link.clocks() < link.knobs().reset_length && link.clocks() < training_limit)
        link.clock();
    if (dm != 0) {
        link.clock(register_wait_clocks);
        link.write_register(register_dm, dm);
        if (link.read_register(register_dm) != dm)
            throw Error("trace: register DM did not take " + std::to_string(dm));
        link.write_register(register_control, control_start);
    }

    struct Sample {
        int phase;
        int dl;
        std::array<int, dq_count> vref;
    };
    std::vector<Sample> samples;
    while (!link.train_done() && link.clocks() < training_limit) {
        int status = link.read_register(register_status);

        // STATUS shows the phase one word clock late
        if (!samples.empty())
            samples.back().phase = (status >> 8) & 0xf;
        Codes codes = link.codes();
        samples.push_back({-1, codes.dl, codes.vref});
    }
    result.done = link.train_done();
    result.flags = link.train_flags();
    result.codes = link.codes();
    result.training_clocks = link.read_register(register_training_clocks);

    // One check a code held in a sweep. The delay code slews by 8 codes
    // a word clock to a far code, so a code held for less than the guard
    // is one it passed through.
    std::vector<Check> checks;
    std::vector<long> held_clocks;
    bool vref_swept = false;
    int previous = -1;
    size_t fine_start = 0;
    auto close_fine = [&]() {
        // The fine codes below code 0 are all held at 0, so the four
        // checks of the left end show as one code
        if (checks.size() - fine_start == fine_codes - 3 && checks[fine_start].dl == 0)
            checks.insert(checks.begin() + fine_start, 3, checks[fine_start]);
    };
    for (const Sample& sample : samples) {
        bool sweep = sample.phase == phase_coarse || sample.phase == phase_fine ||
                     sample.phase == phase_vref || sample.phase == phase_walk;
        if (sweep) {
            vref_swept = vref_swept || sample.phase == phase_vref;
            bool held = sample.phase == previous && !checks.empty() && sample.dl == checks.back().dl &&
                        sample.vref == checks.back().vref;
            if (held) {
                held_clocks.back()++;
            } else {
                if (!checks.empty() && held_clocks.back() < least_hold_clocks) {
                    checks.pop_back();
                    held_clocks.pop_back();
                }
                if (previous == phase_fine && sample.phase != phase_fine)
                    close_fine();
                if (sample.phase == phase_fine && previous != phase_fine)
                    fine_start = checks.size();
                Check check;
                check.phase = (sample.phase == phase_vref || sample.phase == phase_walk) ? "vref"
                              : vref_swept ? "recentre" : "strobe";
                check.sweep = sample.phase;
                check.dl = sample.dl;
                check.vref = sample.vref;
                checks.push_back(check);
                held_clocks.push_back(1);
            }
        } else if (previous == phase_fine) {
            if (!checks.empty() && held_clocks.back() < least_hold_clocks) {
                checks.pop_back();
                held_clocks.pop_back();
            }
            close_fine();
        }
        previous = sample.phase;
    }
    return checks;
}

// Words in error on every DQ over exactly `words` word clocks. A read
// takes a word clock, so each count is read at the start and at the end
// of its own window, four DQ at a time.
std::array<long, dq_count> window_errors(Link& link, int words)
{
    constexpr int group_size = 4;
    std::array<long, dq_count> errors{};
    for (int group = 0; group < dq_count; group += group_size) {
        std::array<long, group_size> before{};
        for (int i = 0; i < group_size; i++)
            before[i] = link.read_register(register_errors + group + i);
        link.clock(words - group_size);
        for (int i = 0; i < group_size; i++)
            errors[group + i] = link.read_register(register_errors + group + i) - before[i];
    }
    return errors;
}

// The Vref sweep books each DQ on its own, the strobe sweeps the byte
void recheck(Link& link, std::vector<Check>& checks)
{
    if (!link.train_done())
        throw Error("trace: training did not finish, so the logic's error counts never start");
    link.clock(count_start_clocks);

    int dl = -1;
    std::array<int, dq_count> vref;
    vref.fill(-1);
    for (Check& check : checks) {
        if (check.dl != dl)
            link.write_register(register_dl, code_override | check.dl);
        for (int dq = 0; dq < dq_count; dq++)
            if (check.vref[dq] != vref[dq])
                link.write_register(register_vref + dq, code_override | check.vref[dq]);
        dl = check.dl;
        vref = check.vref;

        link.clock(recheck_wait_clocks);
        bool fine = check.sweep == phase_fine || check.sweep == phase_walk;
        check.errors = window_errors(link, fine ? fine_words : checked_words);
        bool byte = std::all_of(check.errors.begin(), check.errors.end(),
                                [](long errors) { return errors == 0; });
        bool own = check.phase == "vref" || check.phase == "trained";
        check.pass = own ? check.errors[0] == 0 : byte;
    }
}

// ----------------------------------------------------------------------
// Codes the logic's rules give from the re-checked passes
// ----------------------------------------------------------------------

struct PassRuns {
    int any_start = 0, any_length = 0, inside_start = 0, inside_length = 0;
};

// Longest run of passes, and longest with a failing code on both sides
PassRuns longest_runs(const std::vector<bool>& passes)
{
    PassRuns runs;
    int run_start = 0, run_length = 0;
    int size = static_cast<int>(passes.size());
    for (int index = 0; index < size; index++) {
        bool pass = passes[index];
        int start = (pass && run_length == 0) ? index : run_start;
        int length = pass ? run_length + 1 : run_length;
        bool closing = length != 0 && (!pass || index == size - 1);
        bool bounded = !pass && start != 0;
        if (closing && length > runs.any_length) {
            runs.any_start = start;
            runs.any_length = length;
        }
        if (closing && bounded && length > runs.inside_length) {
            runs.inside_start = start;
            runs.inside_length = length;
        }
        run_start = start;
        run_length = pass ? length : 0;
    }
    return runs;
}

// Delay of a coarse sweep and its fine codes, -1 without a window
int strobe_centre(const std::vector<bool>& coarse, const std::vector<bool>& fine)
{
    PassRuns runs = longest_runs(coarse);
    if (runs.any_length == 0)
        return -1;
    bool inside = runs.inside_length != 0;
    int first = inside ? runs.inside_start : runs.any_start;
    int last = first + (inside ? runs.inside_length : runs.any_length) - 1;

    // Codes first-3 to first, then last to last+3; a failing end code
    // puts the edge one code inside it
    int left = 4 * first;
    if (!fine[3])
        left++;
    else if (first != 0)
        for (int step = 2; step >= 0 && fine[step]; step--)
            left--;
    int right = 4 * last;
    if (!fine[4])
        right = std::max(right - 1, 0);
    else
        for (int step = 5; step <= 7 && fine[step]; step++)
            right++;
    return (left + right) / 2;
}

// Delay of the last coarse sweep of a phase, -1 when it is incomplete
int strobe_centre(const std::vector<Check>& checks, const std::string& phase)
{
    std::vector<bool> coarse, fine;
    for (const Check& check : checks) {
        if (check.phase != phase)
            continue;
        if (check.sweep == phase_coarse && check.dl == 0) {
            coarse.clear();
            fine.clear();
        }
        (check.sweep == phase_coarse ? coarse : fine).push_back(check.pass);
    }
    if (coarse.size() != coarse_codes || fine.size() != fine_codes)
        return -1;
    return strobe_centre(coarse, fine);
}

// Vref code of DQ 0 after the Vref sweep, -1 when it is incomplete. DQ 0
// walks eight codes at each end of its coarse run, 3 outside to 4
// inside, and the first code to pass from outside is the edge.
int vref_centre(const std::vector<Check>& checks)
{
    std::vector<bool> coarse, walk;
    for (const Check& check : checks)
        if (check.phase == "vref")
            (check.sweep == phase_vref ? coarse : walk).push_back(check.pass);
    if (coarse.size() != vref_coarse_codes || walk.size() != vref_walk_codes)
        return -1;
    PassRuns runs = longest_runs(coarse);
    if (runs.any_length == 0)
        return -1;
    int first = 4 * runs.any_start;
    int last = 4 * (runs.any_start + runs.any_length - 1);
    auto code = [](int value) { return std::clamp(value, 0, 63); };

    int left = first + 5;
    for (int step = 7; step >= 0; step--)
        if (walk[step])
            left = code(first - 3 + step);
    int right = std::max(last - 5, 0);
    for (int step = 8; step < 16; step++)
        if (walk[step])
            right = code(last - 12 + step);
    return std::min((left + right) / 2, 63);
}

void write_trace(const std::string& path, const std::string& header,
                 const std::vector<Check>& checks)
{
    // Codes the logic chose against those its rules give from the checks
    int logic_strobe_dl = -1, logic_vref = -1, logic_recentre_dl = -1;
    for (const Check& check : checks) {
        if (check.phase == "vref" && logic_strobe_dl < 0)
            logic_strobe_dl = check.dl;
        if (check.phase == "recentre" && logic_vref < 0)
            logic_vref = check.vref[0];
        if (check.phase == "trained")
            logic_recentre_dl = check.dl;
    }

    std::ofstream file = open_output(path);
    file << "# training trace of DQ 0\n" << header
         << "# Pairs in the order the sequencer checked them. Each pair was judged\n"
         << "# again after training by the logic's error counts over four words,\n"
         << "# 32 for the fine steps, on DQ 0 alone in the Vref sweep and on all\n"
         << "# eight DQ otherwise, so a code at a window edge can differ from the\n"
         << "# sequencer's own decision.\n"
         << "# A code of -1 below means that the sweep was incomplete or found no window.\n"
         << "# logic_strobe_dl     = " << logic_strobe_dl << "\n"
         << "# recheck_strobe_dl   = " << strobe_centre(checks, "strobe") << "\n"
         << "# logic_vref_dq0      = " << logic_vref << "\n"
         << "# recheck_vref_dq0    = " << vref_centre(checks) << "\n"
         << "# logic_recentre_dl   = " << logic_recentre_dl << "\n"
         << "# recheck_recentre_dl = " << strobe_centre(checks, "recentre") << "\n"
         << "phase dl_code vref_code pass\n";
    for (const Check& check : checks)
        file << check.phase << ' ' << check.dl << ' ' << check.vref[0] << ' ' << check.pass << '\n';
    if (!file)
        throw Error("cannot write " + path);
}

void trace(const std::string& path, const std::string& header, const Tables& tables,
           const Knobs& knobs, const Run& run)
{
    Knobs setting = knobs;
    setting.dm_code = run.dm;
    Link link(tables, setting);
    TrainResult replay;
    std::vector<Check> checks = sweep_checks(link, run.dm, replay);

    bool same = replay.done == run.training.done && replay.flags == run.training.flags &&
                replay.training_clocks == run.training.training_clocks &&
                replay.codes.dl == run.training.codes.dl &&
                replay.codes.vref == run.training.codes.vref;
    if (!same)
        throw Error("trace: the training replayed for the trace differs from the chosen one");

    Check trained;
    trained.phase = "trained";
    trained.dl = run.point.dl;
    trained.vref = run.point.vref;
    checks.push_back(trained);

    recheck(link, checks);
    write_trace(path, header, checks);
}

// ======================================================================
// Bathtub curves
// ======================================================================
// The scans use the steps and limits of the margin scans, so that their
// windows and margins must come out as the printed ones.

constexpr int    bathtub_steps_per_ui = 256;
constexpr double bathtub_step_v       = 0.1e-3;
constexpr double bathtub_limit_ui     = 2.0;
constexpr double bathtub_limit_v      = 0.4;
constexpr double ber_floor            = 1e-300;

struct Scan {
    std::vector<double> offsets;
    std::vector<double> worst;
    std::vector<double> mean;
    size_t zero = 0;
    double left = 0.0;
    double right = 0.0;
};

double log_error(double error)
{
    return std::log10(std::max(error, ber_floor));
}

double crossing(double pass_at, double pass_error, double fail_at, double fail_error)
{
    if (pass_error <= ber_floor)
        return 0.5 * (pass_at + fail_at);
    double pass_log = log_error(pass_error);
    double fail_log = log_error(fail_error);
    double fraction = (std::log10(target_ber) - pass_log) / (fail_log - pass_log);
    fraction = std::min(1.0, std::max(0.0, fraction));
    return pass_at + fraction * (fail_at - pass_at);
}

// Window edges through zero, placed as the margins place them
void place_edges(Scan& scan)
{
    if (scan.worst[scan.zero] > target_ber)
        return;
    for (int direction : {-1, 1}) {
        double& end = direction < 0 ? scan.left : scan.right;
        end = direction < 0 ? scan.offsets.front() : scan.offsets.back();
        double last_pass = 0.0, last_error = scan.worst[scan.zero];
        for (long i = static_cast<long>(scan.zero) + direction;
             i >= 0 && i < static_cast<long>(scan.offsets.size()); i += direction) {
            if (scan.worst[i] > target_ber) {
                end = crossing(last_pass, last_error, scan.offsets[i], scan.worst[i]);
                break;
            }
            last_pass = scan.offsets[i];
            last_error = scan.worst[i];
        }
    }
}

// Error of the four slicers of a DQ with every instant or every
// threshold moved by the same offset
Scan scan_offsets(const StatisticalEye& eye, const std::array<double, slicer_count>& times,
          const std::array<double, slicer_count>& thresholds, double step, long steps, bool in_time)
{
    Scan result;
    result.zero = static_cast<size_t>(steps);
    for (long i = -steps; i <= steps; i++) {
        double offset = i * step;
        double worst = 0.0, sum = 0.0;
        for (int s = 0; s < slicer_count; s++) {
            double error = in_time ? eye.error(times[s] + offset, thresholds[s])
                                   : eye.error(times[s], thresholds[s] + offset);
            worst = std::max(worst, error);
            sum += error;
        }
        result.offsets.push_back(offset);
        result.worst.push_back(worst);
        result.mean.push_back(sum / slicer_count);
    }
    place_edges(result);
    return result;
}

void bathtub(const std::string& path, const std::string& header, const Tables& tables,
             const Knobs& knobs, const Point& point, const Margins& margins)
{
    Pulse pulse(tables, knobs.pulse_scale, knobs.skew_s);
    StatisticalEye eye(pulse, point.dm, knobs.noise_rms_v, knobs.jitter_rms_s);
    const double ui = tables.summary.ui_s;

    auto slicers = [&](int dq, std::array<double, slicer_count>& times,
                       std::array<double, slicer_count>& thresholds) {
        for (int s = 0; s < slicer_count; s++) {
            times[s] = eye.decided(slicer_instant(tables, knobs, dq, s, point.dl));
            thresholds[s] = slicer_threshold(tables, knobs, dq, s, point.vref[dq]);
        }
    };

    // Time at the trained Vref, voltage at the trained delay
    std::array<double, slicer_count> times, thresholds;
    const int time_dq = margins.worst_dq_time;
    slicers(time_dq, times, thresholds);
    Scan time_scan = scan_offsets(eye, times, thresholds, ui / bathtub_steps_per_ui,
                     std::lround(bathtub_limit_ui * bathtub_steps_per_ui), true);

    const int voltage_dq = margins.worst_dq_voltage;
    slicers(voltage_dq, times, thresholds);
    Scan voltage_scan = scan_offsets(eye, times, thresholds, bathtub_step_v,
                        std::lround(bathtub_limit_v / bathtub_step_v), false);

    auto margin_of = [](const Scan& scan) {
        return 2.0 * std::max(0.0, std::min(-scan.left, scan.right));
    };
    double window_ui = (time_scan.right - time_scan.left) / ui;
    double window_v = voltage_scan.right - voltage_scan.left;
    double margin_ui = margin_of(time_scan) / ui;
    double margin_v = margin_of(voltage_scan);
    if (std::fabs(window_ui - margins.dq_window_ui[time_dq]) > 1e-6 ||
        std::fabs(window_v - margins.dq_window_v[voltage_dq]) > 1e-9)
        throw Error("bathtub: windows of " + std::to_string(window_ui) + " UI and " +
                    std::to_string(window_v * 1e3) + " mV differ from the printed windows");
    if (std::fabs(margin_ui - margins.margin_ui) > 1e-6 || std::fabs(margin_v - margins.margin_v) > 1e-9)
        throw Error("bathtub: margins of " + std::to_string(margin_ui) + " UI and " +
                    std::to_string(margin_v * 1e3) + " mV differ from the printed margins");

    std::ofstream file = open_output(path);
    char line[160];
    file << "# bathtub curves at the trained point\n" << header
         << "# log10 of the error rate of the worst of the four slicers and of their\n"
         << "# mean, floored at -300, from the statistical eye of the margins\n"
         << "\n# time scan at the trained Vref, all four instants moved together\n";
    std::snprintf(line, sizeof line,
                  "# dq        = %d\n# dl_code   = %d\n# vref_code = %d\n"
                  "# left_ui   = %.6f\n# right_ui  = %.6f\n# window_ui = %.6f\n# margin_ui = %.6f\n",
                  time_dq, point.dl, point.vref[time_dq], time_scan.left / ui, time_scan.right / ui,
                  window_ui, margins.margin_ui);
    file << line << "offset_ui log10_worst log10_mean\n";
    for (size_t i = 0; i < time_scan.offsets.size(); i++) {
        std::snprintf(line, sizeof line, "%.8f %.4f %.4f\n", time_scan.offsets[i] / ui,
                      log_error(time_scan.worst[i]), log_error(time_scan.mean[i]));
        file << line;
    }

    file << "\n# voltage scan at the trained delay, all four thresholds moved together\n";
    std::snprintf(line, sizeof line,
                  "# dq        = %d\n# dl_code   = %d\n# vref_code = %d\n"
                  "# left_mv   = %.4f\n# right_mv  = %.4f\n# window_mv = %.4f\n# margin_mv = %.4f\n",
                  voltage_dq, point.dl, point.vref[voltage_dq], voltage_scan.left * 1e3,
                  voltage_scan.right * 1e3, window_v * 1e3, margins.margin_v * 1e3);
    file << line << "offset_mv log10_worst log10_mean\n";
    for (size_t i = 0; i < voltage_scan.offsets.size(); i++) {
        std::snprintf(line, sizeof line, "%.2f %.4f %.4f\n", voltage_scan.offsets[i] * 1e3,
                      log_error(voltage_scan.worst[i]), log_error(voltage_scan.mean[i]));
        file << line;
    }
    if (!file)
        throw Error("cannot write " + path);
}

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    Tables tables;
    Knobs knobs;
    std::vector<int> settings;
    try {
        options = parse(argc, argv);

        auto get = [&](const char* name, double fallback) {
            return options.count(name) ? number_option(name, options[name]) : fallback;
        };
        noise_options(options, knobs);
        knobs.skew_s = get("skew", 0.0);
        knobs.rx_latency_s = get("rx-latency", 0.0);
        if (options.count("zq-offset"))
            knobs.zq_offset_v = number_option("zq-offset", options["zq-offset"]);
        if (options.count("strobe-latency"))
            knobs.strobe_latency_s = number_option("strobe-latency", options["strobe-latency"]);
        if (knobs.strobe_latency_s && *knobs.strobe_latency_s < 0)
            throw Error("--strobe-latency must not be negative");
        settings = dm_options(options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "huadq_model: error: %s\n%s", error.what(), usage);
        return 1;
    }

    try {
        tables = Tables::read(options["blocks"]);

        // One training a de-emphasis setting
        std::vector<Run> runs;
        long long bits = 0;
        double cpu_s = 0.0;
        for (int dm : settings) {
            Run run;
            run.dm = dm;
            Knobs setting = knobs;
            setting.dm_code = dm;
            Link link(tables, setting);
            run.training = link.train(training_limit);

            // Words checked by the logic after training, a cross-check
            // of the bit-by-bit run against the statistical eye
            if (run.training.done) {
                link.clock(check_clocks);
                run.word_errors = 0;
                for (int dq = 0; dq < dq_count; dq++)
                    run.word_errors += link.error_count(dq);
            }
            bits += link.bits();
            cpu_s += link.cpu_s();

            run.trained = run.training.done && run.training.flags == 0;
            if (run.trained) {
                run.point.dm = dm;
                run.point.dl = run.training.codes.dl;
                run.point.vref = run.training.codes.vref;
            } else {
                run.point = best_point(tables, knobs, dm);
            }
            run.margins = estimate_margins(tables, knobs, run.point);
            run.score = std::min(run.margins.margin_ui / margin_limit_ui,
                                 run.margins.margin_v / margin_limit_v);
            runs.push_back(run);
        }

        size_t chosen = 0;
        for (size_t i = 1; i < runs.size(); i++) {
            bool better_trained = runs[i].trained && !runs[chosen].trained;
            bool same_state = runs[i].trained == runs[chosen].trained;
            if (better_trained || (same_state && runs[i].score > runs[chosen].score))
                chosen = i;
        }
        const Run& run = runs[chosen];
        const Margins& margins = run.margins;

        if (options.count("wave-bits")) {
            Pulse pulse(tables, knobs.pulse_scale, knobs.skew_s);
            write_waveform(pulse, run.dm, read_bits(options["wave-bits"]), options["wave-out"]);
        }

        // Trace and bathtub files
        std::string header = run_header(options["blocks"], tables, knobs, run.dm);
        if (options.count("trace"))
            trace(options["trace"], header, tables, knobs, run);
        if (options.count("bathtub"))
            bathtub(options["bathtub"], header, tables, knobs, run.point, margins);

        // Figures
        Printer out;
        out.count("training_clocks", run.training.training_clocks);
        out.count("train_done", run.training.done);
        out.count("train_flags", run.training.flags);
        out.count("trained_point", run.trained);
        out.count("checked_words", run.training.done ? check_clocks * dq_count : 0);
        out.count("word_errors", run.word_errors);
        out.value("margin_ui", margins.margin_ui);
        out.value("margin_mv", margins.margin_v * 1e3);
        out.value("window_ui", margins.window_ui);
        out.value("window_mv", margins.window_v * 1e3);
        out.value("ber_log10", margins.ber_log10);
        out.count("worst_dq_time", margins.worst_dq_time);
        out.count("worst_dq_voltage", margins.worst_dq_voltage);
        out.count("pu_code", run.training.codes.pu);
        out.count("pd_code", run.training.codes.pd);
        out.count("dm_code", run.training.codes.dm);
        out.count("dl_code", run.point.dl);
        for (int dq = 0; dq < dq_count; dq++)
            out.count("vref_code_dq" + std::to_string(dq), run.point.vref[dq]);
        for (const Run& other : runs)
            out.value("score_dm" + std::to_string(other.dm), other.score);
        for (int dq = 0; dq < dq_count; dq++) {
            std::string suffix = "_dq" + std::to_string(dq);
            out.value("margin_ui" + suffix, margins.dq_margin_ui[dq]);
            out.value("margin_mv" + suffix, margins.dq_margin_v[dq] * 1e3);
            out.value("window_ui" + suffix, margins.dq_window_ui[dq]);
            out.value("window_mv" + suffix, margins.dq_window_v[dq] * 1e3);
            for (int s = 0; s < slicer_count; s++) {
                const SlicerFigures& slicer = margins.slicers[dq][s];
                std::string name = suffix + "_s" + std::to_string(s);
                out.value("offset_mv" + name, slicer.offset_v * 1e3);
                out.value("threshold_mv" + name, slicer.threshold_v * 1e3);
                out.value("margin_ui" + name, slicer.margin_ui);
                out.value("margin_mv" + name, slicer.margin_v * 1e3);
                out.value("window_ui" + name, slicer.window_ui);
                out.value("window_mv" + name, slicer.window_v * 1e3);
            }
        }
        out.value("strobe_latency_ps",
                  1e12 * (knobs.strobe_latency_s ? *knobs.strobe_latency_s : strobe_latency(tables)));
        out.count("bits_simulated", bits);
        out.value("bits_per_cpu_s", cpu_s > 0.0 ? bits / cpu_s : 0.0);
        return out.finite() ? 0 : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "huadq_model: error: %s\n", error.what());
        return 1;
    }
}

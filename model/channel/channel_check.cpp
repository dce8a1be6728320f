// ======================================================================
// channel_check.cpp : compares ngspice ladder runs with the analytic S21
// ======================================================================

#include "channel.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace channel;

namespace {

constexpr double ui = 125e-12;

struct Options {
    std::map<std::string, std::string> values;

    std::string text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw Error("option --" + name + " is required");
        return found->second;
    }

    double number(const std::string& name, double fallback) const
    {
        auto found = values.find(name);
        if (found == values.end())
            return fallback;
        char* end = nullptr;
        double x = std::strtod(found->second.c_str(), &end);
        if (found->second.empty() || *end != '\0' || !std::isfinite(x))
            throw Error("option --" + name + " is not a number: " + found->second);
        return x;
    }

    bool has(const std::string& name) const { return values.count(name) > 0; }
};

// ----------------------------------------------------------------------
// ngspice wrdata files
// ----------------------------------------------------------------------
// One header line of vector names, then the scale and one value a row.

struct Trace {
    std::vector<double> x, y;
};

Trace read_trace(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    std::string text;
    if (!std::getline(input, text))
        throw Error(path + ": empty file");
    std::istringstream header(text);
    std::vector<std::string> names;
    for (std::string name; header >> name;)
        names.push_back(name);
    if (names.size() != 2)
        throw Error(path + ":1: expected a header of two vector names");

    Trace trace;
    int number = 1;
    while (std::getline(input, text)) {
        number++;
        std::istringstream fields(text);
        std::string a, b, extra;
        if (!(fields >> a))
            continue;
        fields >> b;
        char* end_a = nullptr;
        char* end_b = nullptr;
        double x = std::strtod(a.c_str(), &end_a);
        double y = std::strtod(b.c_str(), &end_b);
        if (b.empty() || *end_a || *end_b || !std::isfinite(x) || !std::isfinite(y) || (fields >> extra))
            throw Error(path + ":" + std::to_string(number) + ": expected two numbers, got '" + text + "'");
        if (!trace.x.empty() && x <= trace.x.back())
            throw Error(path + ":" + std::to_string(number) + ": scale does not increase");
        trace.x.push_back(x);
        trace.y.push_back(y);
    }
    if (trace.x.size() < 2)
        throw Error(path + ": fewer than two data rows");
    return trace;
}

double trace_at(const Trace& trace, double x)
{
    if (x < trace.x.front() || x > trace.x.back())
        throw Error("point " + std::to_string(x) + " is outside the simulated range");
    size_t k = 1;
    while (k < trace.x.size() - 1 && trace.x[k] < x)
        k++;
    double w = (x - trace.x[k - 1]) / (trace.x[k] - trace.x[k - 1]);
    return (1 - w) * trace.y[k - 1] + w * trace.y[k];
}

double db(complex h)
{
    return 20 * std::log10(std::abs(h));
}

Pulse pulse_from(const Options& options)
{
    Pulse pulse;
    pulse.delay = options.number("delay", pulse.delay);
    pulse.width = options.number("width", pulse.width);
    pulse.edge = options.number("edge", pulse.edge);
    if (!(pulse.width > 0) || !(pulse.edge > 0) || pulse.edge > pulse.width)
        throw Error("pulse needs 0 < edge <= width");
    return pulse;
}

void figure(const std::string& name, double x)
{
    std::printf("%s = %.6g\n", name.c_str(), x);
}

// ----------------------------------------------------------------------
// Modes
// ----------------------------------------------------------------------

bool check_loss(const Options& options)
{
    Response analytic = read_response(options.text("s21"));
    double at = options.number("at", loss_frequency);
    double expect = options.number("expect", NAN);
    double tolerance = options.number("tol-db", 0.1);
    if (!std::isfinite(expect))
        throw Error("option --expect is required");

    bool pass = true;
    double loss = -db(interpolate(analytic, at));
    figure("loss_analytic_db", loss);
    if (std::abs(loss - expect) > tolerance) {
        std::cerr << "analytic loss " << loss << " dB is not " << expect << " dB\n";
        pass = false;
    }
    if (options.has("sim")) {
        double ladder = -trace_at(read_trace(options.text("sim")), at);
        figure("loss_ladder_db", ladder);
        if (std::abs(ladder - expect) > tolerance) {
            std::cerr << "ladder loss " << ladder << " dB is not " << expect << " dB\n";
            pass = false;
        }
    }
    return pass;
}

bool check_ac(const Options& options)
{
    Response analytic = read_response(options.text("s21"));
    Trace ladder = read_trace(options.text("sim"));
    double from = options.number("from", 10e6);
    double to = options.number("to", 12e9);
    double limit = options.number("max-db", 0.5);
    if (ladder.x.front() > from * (1 + 1e-6) || ladder.x.back() < to * (1 - 1e-6))
        throw Error("the .ac run does not cover " + std::to_string(from) + " to " + std::to_string(to) + " Hz");

    double worst = -1, worst_f = 0;
    int points = 0;
    for (size_t k = 0; k < ladder.x.size(); k++) {
        double f = ladder.x[k];
        if (f < from * (1 - 1e-6) || f > to * (1 + 1e-6))
            continue;
        double error = std::abs(ladder.y[k] - db(interpolate(analytic, f)));
        points++;
        if (error > worst) {
            worst = error;
            worst_f = f;
        }
    }
    if (points < 10)
        throw Error("fewer than ten .ac points in the band");
    figure("ac_error_db", worst);
    figure("ac_error_at_hz", worst_f);
    return worst <= limit;
}

bool check_pulse(const Options& options)
{
    Response analytic = read_response(options.text("s21"));
    Trace ladder = read_trace(options.text("sim"));
    Pulse pulse = pulse_from(options);
    PulseResponse reference(analytic, pulse);
    double rms_limit = options.number("rms-max", 0.02);
    double peak_limit = options.number("peak-max", 0.03);
    double shift_limit = options.number("shift-max", 0.1 * ui);

    // Reference on the simulated time points, so both peaks are searched alike
    std::vector<double> expected;
    double peak = -1e30, peak_t = 0;
    for (double t : ladder.x) {
        expected.push_back(reference(t));
        if (expected.back() > peak) {
            peak = expected.back();
            peak_t = t;
        }
    }
    if (!(peak > 0))
        throw Error("the analytic pulse response has no positive peak");

    double start = peak_t - 4 * ui, stop = peak_t + 16 * ui;
    if (start < ladder.x.front() || stop > ladder.x.back())
        throw Error("the transient does not cover the pulse window");

    // Squared error integrated over the window by the trapezoid rule
    double integral = 0, previous_t = 0, previous_e = 0;
    bool first = true;
    double ladder_peak = -1e30, ladder_peak_t = 0;
    for (size_t k = 0; k < ladder.x.size(); k++) {
        double t = ladder.x[k];
        if (t < start || t > stop)
            continue;
        double e = ladder.y[k] - expected[k];
        if (!first)
            integral += 0.5 * (e * e + previous_e * previous_e) * (t - previous_t);
        first = false;
        previous_t = t;
        previous_e = e;
        if (ladder.y[k] > ladder_peak) {
            ladder_peak = ladder.y[k];
            ladder_peak_t = t;
        }
    }
    double rms = std::sqrt(integral / (stop - start)) / peak;
    double peak_error = (ladder_peak - peak) / peak;
    double shift = ladder_peak_t - peak_t;

    figure("pulse_peak_v", peak);
    figure("pulse_rms_error_pct", 100 * rms);
    figure("pulse_peak_error_pct", 100 * std::abs(peak_error));
    figure("pulse_peak_shift_ps", 1e12 * std::abs(shift));
    return rms <= rms_limit && std::abs(peak_error) <= peak_limit && std::abs(shift) <= shift_limit;
}

bool write_reference(const Options& options)
{
    Response analytic = read_response(options.text("s21"));
    Pulse pulse = pulse_from(options);
    PulseResponse reference(analytic, pulse);
    double stop = options.number("tstop", 10e-9);
    double step = options.number("tstep", 1e-12);
    if (!(stop > 0) || !(step > 0))
        throw Error("--tstop and --tstep must be positive");

    std::string path = options.text("out");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Error(path + ": cannot write");
    std::fprintf(file, " time            v(out)\n");
    long count = std::lround(stop / step);
    for (long k = 0; k <= count; k++)
        std::fprintf(file, " %.8e  %.8e\n", k * step, reference(k * step));
    if (std::fclose(file) != 0)
        throw Error(path + ": write failed");
    return true;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: channel_check loss|ac|pulse|reference --s21 FILE [--sim FILE] [options]\n";
        return 2;
    }
    std::string mode = argv[1];
    const std::set<std::string> known = {"s21", "sim", "out", "at", "expect", "tol-db", "from", "to",
                                         "max-db", "delay", "width", "edge", "rms-max", "peak-max",
                                         "shift-max", "tstop", "tstep"};
    try {
        Options options;
        for (int i = 2; i < argc; i += 2) {
            std::string option = argv[i];
            if (option.rfind("--", 0) != 0 || i + 1 >= argc)
                throw Error("expected '--name value', got '" + option + "'");
            std::string name = option.substr(2);
            if (!known.count(name))
                throw Error("unknown option " + option);
            options.values[name] = argv[i + 1];
        }

        bool pass;
        if (mode == "loss")
            pass = check_loss(options);
        else if (mode == "ac")
            pass = check_ac(options);
        else if (mode == "pulse")
            pass = check_pulse(options);
        else if (mode == "reference")
            pass = write_reference(options);
        else
            throw Error("unknown mode " + mode);

        if (!pass) {
            std::cerr << "channel_check " << mode << ": FAIL\n";
            return 1;
        }
    } catch (const std::exception& error) {
        std::cerr << "channel_check " << mode << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}

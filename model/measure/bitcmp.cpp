// ======================================================================
// bitcmp.cpp : compares sampled bits with the sent sequence
// ======================================================================

#include "measure.h"

#include <algorithm>
#include <cstddef>
#include <limits>
#include <string>
#include <vector>

using namespace measure;

namespace {

const char* const usage =
    "--wave F --clock COL --data COL [--clock COL --data COL ...] "
    "--capture SECONDS --threshold VOLTS --bits FILE --from T0 --to T1";

const std::size_t minimum_bits = 16;

struct Sample {
    double crossing;
    double at;
    int bit;
};

struct Alignment {
    std::size_t offset;
    std::size_t errors;
};

// Only upward crossings count. A sample that sits exactly on the
// threshold belongs to the high side, so it is never counted twice.
std::vector<double> rising_crossings(const std::vector<double>& time,
                                     const std::vector<double>& clock,
                                     double threshold, double from, double to)
{
    std::vector<double> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!(clock[i - 1] < threshold && clock[i] >= threshold))
            continue;
        double fraction = (threshold - clock[i - 1]) / (clock[i] - clock[i - 1]);
        double crossing = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (crossing >= from && crossing <= to)
            crossings.push_back(crossing);
    }
    return crossings;
}

// The sent sequence is taken as repeating, so every offset is tried and
// the comparison wraps at the end of the file. Ties go to the smallest
// offset.
Alignment align(const std::vector<int>& received, const std::vector<int>& sent)
{
    Alignment best{0, std::numeric_limits<std::size_t>::max()};
    for (std::size_t offset = 0; offset < sent.size(); ++offset) {
        std::size_t errors = 0;
        for (std::size_t j = 0; j < received.size() && errors < best.errors; ++j)
            errors += received[j] != sent[(offset + j) % sent.size()];
        if (errors < best.errors)
            best = {offset, errors};
    }
    return best;
}

void compare(const Options& options, Figures& figures)
{
    std::vector<std::string> clocks = options.all("clock");
    std::vector<std::string> data = options.all("data");
    if (clocks.empty())
        throw Error("option --clock is required");
    if (clocks.size() != data.size())
        throw Error(format("%zu --clock options but %zu --data options", clocks.size(),
                           data.size()));

    double capture = options.number("capture");
    double threshold = options.number("threshold");
    double from = options.number("from");
    double to = options.number("to");
    std::vector<int> sent = read_bits(options.text("bits"));

    Table wave = Table::read(options.text("wave"));
    wave.require_time();
    wave.require_window(from, to);

    // Sample every pair
    std::vector<Sample> samples;
    for (std::size_t pair = 0; pair < clocks.size(); ++pair) {
        const std::vector<double>& clock = wave.column(clocks[pair]);
        const std::vector<double>& signal = wave.column(data[pair]);
        for (double crossing : rising_crossings(wave.scale(), clock, threshold, from, to)) {
            double at = crossing + capture;
            if (!wave.covers(at))
                continue;
            samples.push_back({crossing, at, wave.at(signal, at) > threshold ? 1 : 0});
        }
    }

    // Merge in time
    std::stable_sort(samples.begin(), samples.end(),
                     [](const Sample& a, const Sample& b) { return a.crossing < b.crossing; });
    if (samples.size() < minimum_bits)
        throw Error(format("%zu bits received in the window, at least %zu are needed",
                           samples.size(), minimum_bits));

    std::vector<int> received;
    for (const Sample& sample : samples)
        received.push_back(sample.bit);
    Alignment alignment = align(received, sent);

    figures.count("bits_checked", static_cast<long long>(received.size()));
    figures.count("bit_errors", static_cast<long long>(alignment.errors));
    figures.count("latency_bits", static_cast<long long>(alignment.offset));
    figures.value("first_bit_time_s", samples.front().at);
}

}  // namespace

int main(int argc, char** argv)
{
    return run("bitcmp", usage, argc, argv, compare,
               {"wave", "clock", "data", "capture", "threshold", "bits", "from", "to"});
}

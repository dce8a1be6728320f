// ======================================================================
// eye.cpp : eye height and width against the sent bits
// ======================================================================

#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <limits>
#include <string>
#include <vector>

using namespace measure;

namespace {

const char* const usage =
    "--wave F --signal COL --bits FILE --ui SECONDS --t-bit0 T --from T0 --to T1 "
    "[--lag-min N --lag-max N] [--steps 64]";

const std::size_t minimum_bits  = 16;
const int         width_steps   = 256;
const long        most_instants = 1000000;

// Heights closer than this count as equal when the peak is located.
const double equal_volts = 1e-6;

struct Opening {
    double min_one = std::numeric_limits<double>::infinity();
    double max_zero = -std::numeric_limits<double>::infinity();
    std::size_t ones = 0;
    std::size_t zeros = 0;

    std::size_t bits() const { return ones + zeros; }
    bool valid() const { return bits() >= minimum_bits && ones > 0 && zeros > 0; }
    double height() const { return min_one - max_zero; }
    double threshold() const { return 0.5 * (min_one + max_zero); }
    bool open_at(double level) const { return min_one > level && max_zero < level; }
};

struct Run {
    long first;
    long last;
    long length() const { return last - first + 1; }
};

class Eye {
public:
    Eye(const Table& wave, const std::vector<double>& signal, const std::vector<int>& bits,
        double t_bit0, double ui, double from, double to)
        : wave_(wave), signal_(signal), bits_(bits), t_bit0_(t_bit0), ui_(ui),
          from_(from), to_(to) {}

    // Bit n is sampled at t_bit0 + (n + delay) UI when that lies in the window.
    Opening at(double delay) const
    {
        double count = static_cast<double>(bits_.size());
        double first = std::clamp(std::floor((from_ - t_bit0_) / ui_ - delay), 0.0, count);
        double last = std::clamp(std::ceil((to_ - t_bit0_) / ui_ - delay), -1.0, count - 1);

        Opening opening;
        for (long n = static_cast<long>(first); n <= static_cast<long>(last); ++n) {
            double time = t_bit0_ + (static_cast<double>(n) + delay) * ui_;
            if (time < from_ || time > to_)
                continue;
            double level = wave_.at(signal_, time);
            if (bits_[n]) {
                opening.min_one = std::min(opening.min_one, level);
                ++opening.ones;
            } else {
                opening.max_zero = std::max(opening.max_zero, level);
                ++opening.zeros;
            }
        }
        return opening;
    }

private:
    const Table& wave_;
    const std::vector<double>& signal_;
    const std::vector<int>& bits_;
    double t_bit0_;
    double ui_;
    double from_;
    double to_;
};

void measure_eye(const Options& options, Figures& figures)
{
    double ui = options.number("ui");
    double t_bit0 = options.number("t-bit0");
    double from = options.number("from");
    double to = options.number("to");
    long lag_min = options.integer("lag-min", 0);
    long lag_max = options.integer("lag-max", 64);
    long steps = options.integer("steps", 64);
    if (!(ui > 0))
        throw Error("--ui must be positive");
    if (lag_min > lag_max)
        throw Error(format("--lag-min %ld is above --lag-max %ld", lag_min, lag_max));
    if (steps < 1)
        throw Error("--steps must be at least 1");
    if ((lag_max - lag_min + 1) > most_instants / steps)
        throw Error(format("%ld lags of %ld steps are too many instants", lag_max - lag_min + 1,
                           steps));

    std::vector<int> bits = read_bits(options.text("bits"));
    Table wave = Table::read(options.text("wave"));
    wave.require_time();
    wave.require_window(from, to);
    const std::vector<double>& signal = wave.column(options.text("signal"));
    Eye eye(wave, signal, bits, t_bit0, ui, from, to);

    // Coarse scan over every lag and phase
    long instants = (lag_max - lag_min + 1) * steps;
    auto delay_of = [&](double index) { return static_cast<double>(lag_min) + index / steps; };
    std::vector<double> height(instants, -std::numeric_limits<double>::infinity());
    std::vector<bool> valid(instants, false);
    std::size_t most_bits = 0;
    for (long j = 0; j < instants; ++j) {
        Opening opening = eye.at(delay_of(static_cast<double>(j)));
        most_bits = std::max(most_bits, opening.bits());
        valid[j] = opening.valid();
        if (valid[j])
            height[j] = opening.height();
    }
    double peak = *std::max_element(height.begin(), height.end());
    if (!std::isfinite(peak))
        throw Error(format("no sampling instant sees %zu bits with both ones and zeros "
                           "in the window (at most %zu bits)", minimum_bits, most_bits));

    // Runs of instants at the peak
    std::vector<Run> runs;
    for (long j = 0; j < instants; ++j) {
        if (!valid[j] || height[j] < peak - equal_volts)
            continue;
        if (!runs.empty() && runs.back().last == j - 1)
            runs.back().last = j;
        else
            runs.push_back({j, j});
    }
    Run best = runs.front();
    for (const Run& run : runs)
        if (run.length() > best.length())
            best = run;

    // Equal peaks more than a UI apart mean the lag is ambiguous,
    // as with a periodic pattern and a lag range longer than its period.
    if (peak > 0) {
        for (const Run& run : runs) {
            long gap = std::max(run.first - best.last, best.first - run.last);
            if (gap > steps)
                throw Error(format("cannot decide the path delay: the eye is equally open at "
                                   "%.4g and %.4g UI, narrow --lag-min and --lag-max",
                                   delay_of(0.5 * (best.first + best.last)),
                                   delay_of(0.5 * (run.first + run.last))));
        }
    }

    double centre = delay_of(0.5 * static_cast<double>(best.first + best.last));
    Opening opening = eye.at(centre);
    if (!opening.valid()) {
        centre = delay_of(static_cast<double>(best.first));
        opening = eye.at(centre);
    }

    // Width at the threshold of the best instant. The scan runs on past
    // the ends of the UI into the next lag, because an opening that
    // straddles a UI boundary belongs to one bit on both sides.
    double threshold = opening.threshold();
    double width = 0;
    if (opening.height() > 0) {
        long points = 1;
        for (int direction : {-1, 1}) {
            for (long i = 1; i <= width_steps; ++i) {
                Opening side = eye.at(centre + direction * static_cast<double>(i) / width_steps);
                if (!side.valid() || !side.open_at(threshold))
                    break;
                ++points;
            }
        }
        width = std::min(1.0, static_cast<double>(points) / width_steps);
    }

    figures.value("eye_height_mv", opening.height() * 1e3);
    figures.value("eye_phase_ui", centre);
    figures.value("eye_threshold_mv", threshold * 1e3);
    figures.value("eye_width_ui", width);
    figures.count("eye_bits", static_cast<long long>(opening.bits()));
}

}  // namespace

int main(int argc, char** argv)
{
    return run("eye", usage, argc, argv, measure_eye,
               {"wave", "signal", "bits", "ui", "t-bit0", "from", "to", "lag-min", "lag-max",
                "steps"});
}

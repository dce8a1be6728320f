// ======================================================================
// eye.cpp : statistical eye, margins at 1e-12 and best point
// ======================================================================

#include "link.h"

#include <algorithm>
#include <cmath>
#include <unordered_map>

namespace huadq {

namespace {

constexpr int    time_per_ui      = 256;       // time grid of the eye
constexpr double fine_step_v      = 0.01e-3;   // ISI histogram
constexpr double coarse_step_v    = 0.1e-3;    // noisy CDF and voltage scan
constexpr double tail_sigmas      = 8.5;
constexpr double ber_floor        = 1e-300;
constexpr double scan_limit_ui    = 2.0;
constexpr double scan_limit_v     = 0.4;

double phi(double x)
{
    return 0.5 * std::erfc(-x / std::sqrt(2.0));
}

double log_error(double error)
{
    return std::log10(std::max(error, ber_floor));
}

// Edge between a passing and a failing sample, where log10 error
// crosses the target. A pass with no error at all gives no slope to
// follow, as in a noiseless eye, and the edge is put halfway.
double edge(double pass_at, double pass_error, double fail_at, double fail_error)
{
    if (pass_error <= ber_floor)
        return 0.5 * (pass_at + fail_at);
    double pass_log = log_error(pass_error);
    double fail_log = log_error(fail_error);
    double target = std::log10(target_ber);
    double fraction = (target - pass_log) / (fail_log - pass_log);
    fraction = std::min(1.0, std::max(0.0, fraction));
    return pass_at + fraction * (fail_at - pass_at);
}

// Passing run through zero of a scan, in the scan's unit. The scan
// steps outward from zero in both directions until it fails or reaches
// the limit. A point that fails itself has no run.
struct Span {
    double low  = 0.0;
    double high = 0.0;

    double width() const { return high - low; }
    double margin() const { return 2.0 * std::max(0.0, std::min(-low, high)); }
};

template <typename Error>
Span window(const Error& error, double step, double limit)
{
    double at_zero = error(0.0);
    if (at_zero > target_ber)
        return Span{};

    double ends[2];
    for (int side = 0; side < 2; side++) {
        double direction = side == 0 ? -1.0 : 1.0;
        double last_pass = 0.0, last_error = at_zero;
        ends[side] = direction * limit;
        for (double offset = step; offset <= limit; offset += step) {
            double value = error(direction * offset);
            if (value > target_ber) {
                ends[side] = edge(last_pass, last_error, direction * offset, value);
                break;
            }
            last_pass = direction * offset;
            last_error = value;
        }
    }
    return Span{ends[0], ends[1]};
}

}  // namespace

// ======================================================================
// Statistical eye
// ======================================================================
// Each time grid point holds the distribution of the ISI plus noise of
// every cursor but the decided one, over random bits. Cursors are summed
// on a 0.01 mV grid, so twenty of them round off at most 0.1 mV, then
// binned on 0.1 mV for the noise and the threshold lookups.

struct StatisticalEye::State {
    struct Distribution {
        double first = 0.0;
        std::vector<double> below;  // P(X <= x)
        std::vector<double> above;  // P(X > x)
    };

    Pulse pulse;
    int dm;
    double noise;
    double grid;
    std::vector<double> jitter_weights;
    int jitter_reach = 0;
    std::vector<double> noise_below;
    std::vector<double> noise_above;
    int noise_reach = 0;
    mutable std::unordered_map<long, Distribution> cache;

    State(const Pulse& pulse_, int dm_, double noise_, double jitter)
        : pulse(pulse_), dm(dm_), noise(noise_), grid(pulse_.ui() / time_per_ui)
    {
        if (jitter > 0.0) {
            jitter_reach = static_cast<int>(std::ceil(tail_sigmas * jitter / grid));
            double total = 0.0;
            for (int k = -jitter_reach; k <= jitter_reach; k++) {
                double weight = phi((k + 0.5) * grid / jitter) - phi((k - 0.5) * grid / jitter);
                jitter_weights.push_back(weight);
                total += weight;
            }
            for (double& weight : jitter_weights)
                weight /= total;
        } else {
            jitter_weights.push_back(1.0);
        }

        if (noise > 0.0) {
            noise_reach = static_cast<int>(std::ceil(tail_sigmas * noise / coarse_step_v));
            for (int d = -noise_reach; d <= noise_reach; d++) {
                noise_below.push_back(phi(d * coarse_step_v / noise));
                noise_above.push_back(phi(-d * coarse_step_v / noise));
            }
        }
    }

    const Distribution& distribution(long index) const
    {
        auto found = cache.find(index);
        if (found != cache.end())
            return found->second;

        // Cursors of the other bits
        double t = index * grid;
        double ui = pulse.ui();
        long newest = static_cast<long>(std::floor((t - pulse.first_s()) / ui));
        long oldest = static_cast<long>(std::ceil((t - pulse.last_s() - ui) / ui));
        std::vector<double> cursors;
        double lowest = 0.0, highest = 0.0;
        for (long j = oldest; j <= newest; j++) {
            if (j == 0)
                continue;
            double cursor = pulse.q(dm, t - j * ui);
            cursors.push_back(cursor);
            (cursor < 0 ? lowest : highest) += cursor;
        }

        // ISI histogram on the fine grid
        long zero = static_cast<long>(std::lround(-lowest / fine_step_v)) + static_cast<long>(cursors.size());
        long size = zero + static_cast<long>(std::lround(highest / fine_step_v)) +
                    static_cast<long>(cursors.size()) + 1;
        std::vector<double> fine(size, 0.0), next(size);
        fine[zero] = 1.0;
        for (double cursor : cursors) {
            long shift = std::lround(cursor / fine_step_v);
            if (shift == 0)
                continue;
            for (long i = 0; i < size; i++) {
                long from = i - shift;
                next[i] = 0.5 * fine[i] + (from >= 0 && from < size ? 0.5 * fine[from] : 0.0);
            }
            fine.swap(next);
        }

        // Coarse bins with room for the noise tails
        long pad = noise_reach + 2;
        long coarse_zero = std::lround(zero * fine_step_v / coarse_step_v) + pad;
        long coarse_size = coarse_zero + std::lround((size - zero) * fine_step_v / coarse_step_v) + pad;
        std::vector<double> mass(coarse_size, 0.0);
        for (long i = 0; i < size; i++)
            if (fine[i] > 0.0)
                mass[std::lround((i - zero) * fine_step_v / coarse_step_v) + coarse_zero] += fine[i];

        Distribution result;
        result.first = -coarse_zero * coarse_step_v;
        result.below.assign(coarse_size, 0.0);
        result.above.assign(coarse_size, 0.0);

        std::vector<double> before(coarse_size + 1, 0.0);
        for (long m = 0; m < coarse_size; m++)
            before[m + 1] = before[m] + mass[m];
        for (long i = 0; i < coarse_size; i++) {
            long from = std::max(0L, i - noise_reach);
            long to = std::min(coarse_size - 1, i + noise_reach);
            double below = before[from];
            double above = before[coarse_size] - before[to + 1];
            for (long m = from; m <= to; m++) {
                if (noise_reach == 0) {
                    below += mass[m];
                    continue;
                }
                below += mass[m] * noise_below[i - m + noise_reach];
                above += mass[m] * noise_above[i - m + noise_reach];
            }
            result.below[i] = below;
            result.above[i] = above;
        }
        return cache.emplace(index, std::move(result)).first->second;
    }

    static double lookup(const std::vector<double>& table, double position, double before,
                         double after)
    {
        if (position <= 0.0)
            return position < 0.0 ? before : table.front();
        double last = static_cast<double>(table.size() - 1);
        if (position >= last)
            return position > last ? after : table.back();
        size_t index = static_cast<size_t>(position);
        double fraction = position - index;
        return table[index] + fraction * (table[index + 1] - table[index]);
    }

    double error_at(long index, double threshold) const
    {
        const Distribution& isi = distribution(index);
        double t = index * grid;
        double base = pulse.base(dm);
        double main = pulse.q(dm, t);
        double one_position = (threshold - base - main - isi.first) / coarse_step_v;
        double zero_position = (threshold - base - isi.first) / coarse_step_v;
        double one_wrong = lookup(isi.below, one_position, 0.0, 1.0);
        double zero_wrong = lookup(isi.above, zero_position, 1.0, 0.0);
        return 0.5 * (one_wrong + zero_wrong);
    }

    double error_between(double t, double threshold) const
    {
        double position = t / grid;
        long index = static_cast<long>(std::floor(position));
        double fraction = position - index;
        double error = (1.0 - fraction) * error_at(index, threshold);
        if (fraction > 0.0)
            error += fraction * error_at(index + 1, threshold);
        return error;
    }
};

StatisticalEye::StatisticalEye(const Pulse& pulse, int dm, double noise_rms_v, double jitter_rms_s)
    : state_(std::make_unique<State>(pulse, dm, noise_rms_v, jitter_rms_s))
{
}

StatisticalEye::~StatisticalEye() = default;
StatisticalEye::StatisticalEye(StatisticalEye&&) noexcept = default;

double StatisticalEye::error_without_jitter(double t, double threshold_v) const
{
    return state_->error_between(t, threshold_v);
}

double StatisticalEye::error(double t, double threshold_v) const
{
    const State& state = *state_;
    double sum = 0.0;
    for (int k = -state.jitter_reach; k <= state.jitter_reach; k++)
        sum += state.jitter_weights[k + state.jitter_reach] *
               state.error_between(t + k * state.grid, threshold_v);
    return sum;
}

double StatisticalEye::decided(double instant_s) const
{
    const Pulse& pulse = state_->pulse;
    double ui = pulse.ui();
    long newest = static_cast<long>(std::floor((instant_s - pulse.first_s()) / ui));
    long oldest = static_cast<long>(std::ceil((instant_s - pulse.last_s() - ui) / ui));
    double best_t = instant_s, best_cursor = -1e9;
    for (long m = oldest; m <= newest; m++) {
        double t = instant_s - m * ui;
        double cursor = pulse.q(state_->dm, t);
        if (cursor > best_cursor) {
            best_cursor = cursor;
            best_t = t;
        }
    }
    return best_t;
}

// ======================================================================
// Slicer instants and thresholds
// ======================================================================

double slicer_instant(const Tables& tables, const Knobs& knobs, int dq, int slicer, int dl)
{
    return tables.slicers[dq][slicer].instant_s + tables.delay_shift(dl) - knobs.dq_skew_s[dq];
}

double slicer_threshold(const Tables& tables, const Knobs& knobs, int dq, int slicer, int vref)
{
    return tables.vref_v[vref] + tables.slicers[dq][slicer].offset_v +
           knobs.extra_offset_v[dq][slicer];
}

// ======================================================================
// Margins
// ======================================================================

Margins estimate_margins(const Tables& tables, const Knobs& knobs, const Point& point)
{
    if (point.dl < 0 || point.dl >= delay_codes)
        throw Error("delay code " + std::to_string(point.dl) + " out of range");
    for (int code : point.vref)
        if (code < 0 || code >= vref_codes)
            throw Error("Vref code " + std::to_string(code) + " out of range");
    if (point.dm < 0 || point.dm >= dm_settings)
        throw Error("de-emphasis setting " + std::to_string(point.dm) + " out of range");

    Pulse pulse(tables, knobs.pulse_scale, knobs.skew_s);
    StatisticalEye eye(pulse, point.dm, knobs.noise_rms_v, knobs.jitter_rms_s);
    const double ui = tables.summary.ui_s;
    const double time_step = ui / time_per_ui;

    Margins margins;
    margins.margin_ui = 1e9;
    margins.margin_v = 1e9;
    margins.window_ui = 1e9;
    margins.window_v = 1e9;
    double worst_ber = -1.0;

    for (int dq = 0; dq < dq_count; dq++) {
        std::array<double, slicer_count> times, thresholds;
        double ber_sum = 0.0;
        for (int s = 0; s < slicer_count; s++) {
            SlicerFigures& figures = margins.slicers[dq][s];
            figures.offset_v = tables.slicers[dq][s].offset_v + knobs.extra_offset_v[dq][s];
            figures.threshold_v = slicer_threshold(tables, knobs, dq, s, point.vref[dq]);
            figures.instant_s = slicer_instant(tables, knobs, dq, s, point.dl);
            times[s] = eye.decided(figures.instant_s);
            thresholds[s] = figures.threshold_v;
            figures.ber = eye.error(times[s], thresholds[s]);
            ber_sum += figures.ber;

            Span time = window([&](double shift) {
                return eye.error(times[s] + shift, thresholds[s]);
            }, time_step, scan_limit_ui * ui);
            Span voltage = window([&](double shift) {
                return eye.error(times[s], thresholds[s] + shift);
            }, coarse_step_v, scan_limit_v);
            figures.margin_ui = time.margin() / ui;
            figures.window_ui = time.width() / ui;
            figures.margin_v = voltage.margin();
            figures.window_v = voltage.width();
        }

        auto worst_in_time = [&](double shift) {
            double worst = 0.0;
            for (int s = 0; s < slicer_count; s++)
                worst = std::max(worst, eye.error(times[s] + shift, thresholds[s]));
            return worst;
        };
        auto worst_in_voltage = [&](double shift) {
            double worst = 0.0;
            for (int s = 0; s < slicer_count; s++)
                worst = std::max(worst, eye.error(times[s], thresholds[s] + shift));
            return worst;
        };
        Span time = window(worst_in_time, time_step, scan_limit_ui * ui);
        Span voltage = window(worst_in_voltage, coarse_step_v, scan_limit_v);
        margins.dq_margin_ui[dq] = time.margin() / ui;
        margins.dq_window_ui[dq] = time.width() / ui;
        margins.dq_margin_v[dq] = voltage.margin();
        margins.dq_window_v[dq] = voltage.width();
        margins.ber[dq] = ber_sum / slicer_count;

        if (margins.dq_margin_ui[dq] < margins.margin_ui) {
            margins.margin_ui = margins.dq_margin_ui[dq];
            margins.worst_dq_time = dq;
        }
        if (margins.dq_margin_v[dq] < margins.margin_v) {
            margins.margin_v = margins.dq_margin_v[dq];
            margins.worst_dq_voltage = dq;
        }
        margins.window_ui = std::min(margins.window_ui, margins.dq_window_ui[dq]);
        margins.window_v = std::min(margins.window_v, margins.dq_window_v[dq]);
        if (margins.ber[dq] > worst_ber) {
            worst_ber = margins.ber[dq];
            margins.worst_dq_ber = dq;
        }
    }
    margins.ber_log10 = log_error(worst_ber);
    return margins;
}

// ======================================================================
// Best point
// ======================================================================
// Lowest error rate first. Among equal scores the centre of the longest
// run of equal codes is taken, as training does with passing codes.

namespace {

int centre_of_best(const std::vector<double>& scores)
{
    double best = *std::min_element(scores.begin(), scores.end());
    int best_start = 0, best_length = 0;
    for (size_t i = 0; i < scores.size();) {
        if (scores[i] != best) {
            i++;
            continue;
        }
        size_t start = i;
        while (i < scores.size() && scores[i] == best)
            i++;
        if (static_cast<int>(i - start) > best_length) {
            best_length = static_cast<int>(i - start);
            best_start = static_cast<int>(start);
        }
    }
    return best_start + (best_length - 1) / 2;
}

}  // namespace

Point best_point(const Tables& tables, const Knobs& knobs, int dm)
{
    Pulse pulse(tables, knobs.pulse_scale, knobs.skew_s);
    StatisticalEye eye(pulse, dm, knobs.noise_rms_v, knobs.jitter_rms_s);

    std::vector<double> delay_scores(delay_codes);
    std::vector<std::array<int, dq_count>> chosen(delay_codes);
    for (int dl = 0; dl < delay_codes; dl++) {
        double worst_dq = 0.0;
        for (int dq = 0; dq < dq_count; dq++) {
            std::array<double, slicer_count> times;
            for (int s = 0; s < slicer_count; s++)
                times[s] = eye.decided(slicer_instant(tables, knobs, dq, s, dl));

            std::vector<double> vref_scores(vref_codes);
            for (int code = 0; code < vref_codes; code++) {
                double worst = 0.0;
                for (int s = 0; s < slicer_count; s++)
                    worst = std::max(worst, eye.error(times[s],
                                     slicer_threshold(tables, knobs, dq, s, code)));
                vref_scores[code] = log_error(worst);
            }
            int code = centre_of_best(vref_scores);
            chosen[dl][dq] = code;
            worst_dq = std::max(worst_dq, vref_scores[code]);
        }
        delay_scores[dl] = worst_dq;
    }

    Point point;
    point.dm = dm;
    point.dl = centre_of_best(delay_scores);
    point.vref = chosen[point.dl];
    return point;
}

}  // namespace huadq

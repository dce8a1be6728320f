// ======================================================================
// drift.cpp : strobe against DQ drift and the swing a point survives
// ======================================================================

#include "drift.h"

#include <algorithm>
#include <cmath>

namespace huadq {

namespace {

constexpr double swing_limit        = 2.0;     // of the temperature step
constexpr int    time_per_ui        = 256;     // scan step, as the margins'
constexpr double fraction_tolerance = 1e-5;

// Into (-period/2, period/2]
double fold(double value, double period)
{
    return value - period * std::ceil(value / period - 0.5);
}

double wrap(double value, double period)
{
    return value - period * std::floor(value / period);
}

// Time at which the table crosses `level` between rows first and last,
// walking from first
double crossing(const Tables& tables, size_t first, size_t last, double level)
{
    const std::vector<double>& time = tables.pulse_time_s;
    const std::vector<double>& value = tables.pulse_v;
    int direction = last > first ? 1 : -1;
    for (size_t row = first; row != last; row += direction) {
        size_t next = row + direction;
        if ((value[row] - level) * (value[next] - level) <= 0.0 && value[row] != value[next]) {
            double fraction = (level - value[row]) / (value[next] - value[row]);
            return time[row] + fraction * (time[next] - time[row]);
        }
    }
    throw Error(tables.folder + ": the pulse does not fall to half its peak on both sides");
}

}  // namespace

// ======================================================================
// Divider frame
// ======================================================================

Tables in_divider_frame(const Tables& tables, const Tables& reference)
{
    const double ui = reference.summary.ui_s;
    auto near = [&](double value, double anchor) {
        return wrap(anchor + fold(value - anchor, 2.0 * ui), 4.0 * ui);
    };

    Tables moved = tables;
    for (size_t phase = 0; phase < moved.summary.phase_s.size(); phase++)
        moved.summary.phase_s[phase] = near(tables.summary.phase_s[phase],
                                            reference.summary.phase_s[phase]);
    for (int dq = 0; dq < dq_count; dq++)
        for (int s = 0; s < slicer_count; s++)
            moved.slicers[dq][s].instant_s = near(tables.slicers[dq][s].instant_s,
                                                  reference.slicers[dq][s].instant_s);
    return moved;
}

// ======================================================================
// Drift
// ======================================================================

double pulse_centre(const Tables& tables)
{
    const std::vector<double>& value = tables.pulse_v;
    if (value.size() < 3)
        throw Error(tables.folder + ": pulse table too short for its centre");
    size_t peak = std::max_element(value.begin(), value.end()) - value.begin();
    if (peak == 0 || peak + 1 == value.size() || value[peak] <= 0.0)
        throw Error(tables.folder + ": the pulse has no peak inside its table");
    double half = 0.5 * value[peak];
    double rise = crossing(tables, peak, 0, half);
    double fall = crossing(tables, peak, value.size() - 1, half);
    return 0.5 * (rise + fall);
}

Drift measure_drift(const Tables& from, const Tables& to, int dl)
{
    if (dl < 0 || dl >= delay_codes)
        throw Error("delay code " + std::to_string(dl) + " out of range");
    if (from.summary.ui_s != to.summary.ui_s)
        throw Error(to.folder + ": UI differs from " + from.folder);

    Drift drift;
    drift.from_temp_c = from.summary.temp_c;
    drift.to_temp_c = to.summary.temp_c;
    if (drift.kelvin() == 0.0)
        throw Error(from.folder + " and " + to.folder + " are at the same temperature");

    const double ui = from.summary.ui_s;
    drift.dq_shift_s = pulse_centre(to) - pulse_centre(from);
    for (int dq = 0; dq < dq_count; dq++)
        for (int s = 0; s < slicer_count; s++) {
            double before = from.slicers[dq][s].instant_s + from.delay_shift(dl);
            double after = to.slicers[dq][s].instant_s + to.delay_shift(dl);
            drift.strobe_shift_s[dq][s] = fold(after - before, 2.0 * ui);
            drift.relative_s[dq][s] = drift.strobe_shift_s[dq][s] - drift.dq_shift_s;
        }
    return drift;
}

double Drift::mean_relative_s() const
{
    double sum = 0.0;
    for (const auto& row : relative_s)
        for (double value : row)
            sum += value;
    return sum / (dq_count * slicer_count);
}

double Drift::least_relative_s() const
{
    double least = relative_s[0][0];
    for (const auto& row : relative_s)
        for (double value : row)
            least = std::min(least, value);
    return least;
}

double Drift::most_relative_s() const
{
    double most = relative_s[0][0];
    for (const auto& row : relative_s)
        for (double value : row)
            most = std::max(most, value);
    return most;
}

// ======================================================================
// Word framing
// ======================================================================

int framing_shift(double ui, const StatisticalEye& before_eye, const CaptureTiming& before,
                  const StatisticalEye& after_eye, const CaptureTiming& after)
{
    auto bit = [&](const StatisticalEye& eye, double time) {
        return std::lround((time - eye.decided(time)) / ui);
    };

    long edges = std::lround((after.read_s - before.read_s) / (4.0 * ui));
    long shift = 0;
    for (int s = 0; s < slicer_count; s++) {
        long moved = bit(after_eye, after.decision_s[s]) - bit(before_eye, before.decision_s[s]) -
                     4 * edges;
        if (s > 0 && moved != shift)
            throw Error("the slicers of one word moved by different bits");
        shift = moved;
    }
    return static_cast<int>(shift);
}

int delivered_shift(int framing, const std::array<int, dq_count>& before,
                    const std::array<int, dq_count>& after)
{
    auto slip  = [](int align) { return align & 0xF; };
    auto delay = [](int align) { return (align >> 4) & 0x3; };

    int shift = 0;
    for (int dq = 0; dq < dq_count; dq++) {
        int moved = framing + slip(after[dq]) - slip(before[dq]) - 16 * (delay(after[dq]) - delay(before[dq]));
        if (dq > 0 && moved != shift)
            throw Error("the DQ of the byte delivered words moved by different bits");
        shift = moved;
    }
    return shift;
}

// ======================================================================
// Surviving swing
// ======================================================================
// Each slicer keeps the bit it decides at the point, as the margin scan
// does, so a point moved past its window is not taken for one inside the
// next bit's.

Swing surviving_swing(const Tables& from, const Knobs& knobs, const Point& point, const Drift& drift)
{
    Pulse pulse(from, knobs.pulse_scale, knobs.skew_s);
    StatisticalEye eye(pulse, point.dm, knobs.noise_rms_v, knobs.jitter_rms_s);

    SlicerArray times{}, thresholds{};
    double fastest = 0.0;
    for (int dq = 0; dq < dq_count; dq++)
        for (int s = 0; s < slicer_count; s++) {
            times[dq][s] = eye.decided(slicer_instant(from, knobs, dq, s, point.dl));
            thresholds[dq][s] = slicer_threshold(from, knobs, dq, s, point.vref[dq]);
            fastest = std::max(fastest, std::fabs(drift.relative_s[dq][s]));
        }

    auto passes = [&](double fraction) {
        for (int dq = 0; dq < dq_count; dq++)
            for (int s = 0; s < slicer_count; s++) {
                double t = times[dq][s] + fraction * drift.relative_s[dq][s];
                if (eye.error(t, thresholds[dq][s]) > target_ber)
                    return false;
            }
        return true;
    };

    Swing swing;
    if (!passes(0.0)) {
        swing.reached = true;
        return swing;
    }
    if (fastest == 0.0) {
        swing.fraction = swing_limit;
        swing.kelvin = swing_limit * std::fabs(drift.kelvin());
        return swing;
    }

    // Steps of 1/256 UI on the fastest slicer, then halving
    double step = from.summary.ui_s / time_per_ui / fastest;
    double pass = 0.0, fail = -1.0;
    for (double fraction = step; fraction <= swing_limit + step; fraction += step) {
        if (!passes(std::min(fraction, swing_limit))) {
            fail = std::min(fraction, swing_limit);
            break;
        }
        pass = std::min(fraction, swing_limit);
    }
    if (fail < 0.0) {
        swing.fraction = swing_limit;
        swing.kelvin = swing_limit * std::fabs(drift.kelvin());
        return swing;
    }
    while (fail - pass > fraction_tolerance) {
        double middle = 0.5 * (pass + fail);
        (passes(middle) ? pass : fail) = middle;
    }
    swing.fraction = 0.5 * (pass + fail);
    swing.kelvin = swing.fraction * std::fabs(drift.kelvin());
    swing.reached = true;
    return swing;
}

}  // namespace huadq

// ======================================================================
// pulse.cpp : superposition, bit files, waveform and DAC settling
// ======================================================================

#include "link.h"

#include <cmath>
#include <cstdio>
#include <fstream>

namespace huadq {

// Resampling grid of the pulse table, in parts of a UI
constexpr int grid_per_ui = 512;

// ======================================================================
// Pulse
// ======================================================================
// A scaled pulse keeps the middle of high and low, so the eye shrinks
// about the same Vref.

Pulse::Pulse(const Tables& tables, double scale, double skew_s)
{
    const Summary& summary = tables.summary;
    ui_ = summary.ui_s;
    double middle = 0.5 * (summary.high_v + summary.low_v);
    double swing = scale * (summary.high_v - summary.low_v);
    low_ = middle - 0.5 * swing;
    high_ = middle + 0.5 * swing;

    const std::vector<double>& time = tables.pulse_time_s;
    const std::vector<double>& value = tables.pulse_v;
    step_ = ui_ / grid_per_ui;
    first_ = time.front() + skew_s;
    size_t points = static_cast<size_t>(std::floor((time.back() - time.front()) / step_)) + 1;
    last_ = first_ + (points - 1) * step_;

    grid_.resize(points);
    size_t row = 0;
    for (size_t i = 0; i < points; i++) {
        double t = time.front() + i * step_;
        while (row + 2 < time.size() && time[row + 1] < t)
            row++;
        double fraction = (t - time[row]) / (time[row + 1] - time[row]);
        fraction = std::min(1.0, std::max(0.0, fraction));
        grid_[i] = scale * (value[row] + fraction * (value[row + 1] - value[row]));
    }
}

double Pulse::p(double t) const
{
    if (t <= first_ || t >= last_)
        return 0.0;
    double position = (t - first_) / step_;
    size_t index = static_cast<size_t>(position);
    if (index + 1 >= grid_.size())
        return grid_.back();
    double fraction = position - index;
    return grid_[index] + fraction * (grid_[index + 1] - grid_[index]);
}

double Pulse::q(int dm, double t) const
{
    double k = dm;
    return (driver_legs - k) / driver_legs * p(t) - k / driver_legs * p(t - ui_);
}

double Pulse::base(int dm) const
{
    return low_ + static_cast<double>(dm) / driver_legs * (high_ - low_);
}

double Pulse::level(int dm, const std::vector<uint8_t>& bits, double t) const
{
    long newest = static_cast<long>(std::floor((t - first_) / ui_));
    long oldest = static_cast<long>(std::ceil((t - last_ - ui_) / ui_));
    if (oldest < 0)
        oldest = 0;
    if (newest >= static_cast<long>(bits.size()))
        newest = static_cast<long>(bits.size()) - 1;

    double sum = base(dm);
    for (long n = oldest; n <= newest; n++)
        if (bits[n])
            sum += q(dm, t - n * ui_);
    return sum;
}

// ======================================================================
// Bit files and waveform
// ======================================================================

std::vector<uint8_t> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot be read");
    std::vector<uint8_t> bits;
    char symbol;
    while (file.get(symbol)) {
        if (symbol == '0' || symbol == '1')
            bits.push_back(symbol == '1');
        else if (symbol != ' ' && symbol != '\t' && symbol != '\n' && symbol != '\r')
            throw Error(path + ": '" + std::string(1, symbol) + "' is not a bit");
    }
    if (bits.empty())
        throw Error(path + ": no bits");
    return bits;
}

void write_waveform(const Pulse& pulse, int dm, const std::vector<uint8_t>& bits,
                    const std::string& path, double step_s)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Error(path + ": cannot be written");

    double end = (bits.size() - 1) * pulse.ui() + pulse.last_s() + pulse.ui();
    long points = static_cast<long>(std::floor(end / step_s + 1e-9)) + 1;
    std::fprintf(file, "time v(dq_rx)\n");
    for (long i = 0; i < points; i++) {
        double t = i * step_s;
        std::fprintf(file, "%.9e %.9e\n", t, pulse.level(dm, bits, t));
    }

    if (std::fclose(file) != 0)
        throw Error(path + ": write failed");
}

// ======================================================================
// Vref DAC
// ======================================================================
// A code change starts a new exponential from the level reached so far,
// as an RC ladder output does for steps of any size.

VrefDac::VrefDac(double tau_s, double level_v)
    : tau_(tau_s), start_level_(level_v), start_time_(0.0), target_(level_v)
{
}

void VrefDac::set(double time_s, double target_v)
{
    if (target_v == target_)
        return;
    start_level_ = level(time_s);
    start_time_ = time_s;
    target_ = target_v;
}

double VrefDac::level(double time_s) const
{
    if (tau_ <= 0.0 || time_s <= start_time_)
        return tau_ <= 0.0 ? target_ : start_level_;
    return target_ + (start_level_ - target_) * std::exp(-(time_s - start_time_) / tau_);
}

}  // namespace huadq

// ======================================================================
// impedance.cpp : driver output impedance from a DC current sweep
// ======================================================================

#include "measure.h"

#include <algorithm>
#include <cctype>
#include <cstddef>
#include <string>
#include <vector>

using namespace measure;

namespace {

const char* const usage = "--wave F --voltage COL --current COL [--span AMPS]";

const std::size_t minimum_points = 3;

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

void measure_impedance(const Options& options, Figures& figures)
{
    double span = options.number("span", 1e-3);
    if (!(span > 0))
        throw Error("--span must be positive");

    Table wave = Table::read(options.text("wave"));
    if (lower(wave.scale_name()) == "time")
        throw Error(wave.path() + " is a transient, a DC sweep is expected");

    // The swept pad current would give the driver in parallel with the ODT
    std::size_t current_index = wave.index(options.text("current"));
    if (current_index == 0)
        throw Error("--current names the sweep variable " + wave.scale_name() +
                    ", give the current of the 0 V source between driver and pad");
    const std::vector<double>& voltage = wave.column(options.text("voltage"));
    const std::vector<double>& current = wave.column(options.text("current"));

    // Points within the span of the middle of the driver current
    auto [lowest, highest] = std::minmax_element(current.begin(), current.end());
    double range = *highest - *lowest;
    if (range < span)
        throw Error(format("the driver current spans %.4g mA, under the %.4g mA span", range * 1e3,
                           span * 1e3));
    double middle = 0.5 * (*lowest + *highest);

    std::vector<std::size_t> chosen;
    for (std::size_t i = 0; i < current.size(); ++i)
        if (current[i] >= middle - span && current[i] <= middle + span)
            chosen.push_back(i);
    if (chosen.size() < minimum_points)
        throw Error(format("%zu sweep points lie within %.4g mA of %.4g mA, at least %zu are "
                           "needed", chosen.size(), span * 1e3, middle * 1e3, minimum_points));

    // Least-squares line of V against I
    double mean_current = 0;
    double mean_voltage = 0;
    for (std::size_t i : chosen) {
        mean_current += current[i];
        mean_voltage += voltage[i];
    }
    mean_current /= static_cast<double>(chosen.size());
    mean_voltage /= static_cast<double>(chosen.size());

    double covariance = 0;
    double variance = 0;
    for (std::size_t i : chosen) {
        covariance += (current[i] - mean_current) * (voltage[i] - mean_voltage);
        variance += (current[i] - mean_current) * (current[i] - mean_current);
    }
    if (!(variance > 0))
        throw Error("the chosen points all carry the same current");

    double impedance = -covariance / variance;
    if (!(impedance > 0))
        throw Error(format("the fit gives %.4g ohm, check the sign of the current (the 0 V "
                           "source must have its + node at the driver)", impedance));

    figures.value("z_ohm", impedance);
    figures.count("points", static_cast<long long>(chosen.size()));
}

}  // namespace

int main(int argc, char** argv)
{
    return run("impedance", usage, argc, argv, measure_impedance,
               {"wave", "voltage", "current", "span"});
}

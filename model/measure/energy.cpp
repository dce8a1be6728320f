// ======================================================================
// energy.cpp : supply energy per bit from source currents
// ======================================================================

#include "measure.h"

#include <cctype>
#include <cmath>
#include <cstddef>
#include <set>
#include <string>
#include <vector>

using namespace measure;

namespace {

const char* const usage =
    "--wave F --vdd VOLTS --from T0 --to T1 --bits N --supply COL:WEIGHT [--supply COL:WEIGHT ...]";

struct Supply {
    std::string column;
    std::string name;
    double weight;
};

// i(vdrv) and vdrv#branch both give vdrv.
std::string supply_name(const std::string& column)
{
    std::string name = column;
    if (name.size() > 3 && (name[0] == 'i' || name[0] == 'I') && name[1] == '(' &&
        name.back() == ')')
        name = name.substr(2, name.size() - 3);
    const std::string branch = "#branch";
    if (name.size() > branch.size() &&
        name.compare(name.size() - branch.size(), branch.size(), branch) == 0)
        name.resize(name.size() - branch.size());

    for (char& letter : name) {
        unsigned char code = static_cast<unsigned char>(letter);
        letter = std::isalnum(code) ? static_cast<char>(std::tolower(code)) : '_';
    }
    return name;
}

Supply parse_supply(const std::string& text)
{
    std::size_t colon = text.rfind(':');
    if (colon == std::string::npos || colon == 0)
        throw Error("--supply '" + text + "' is not COL:WEIGHT");

    Supply supply;
    supply.column = text.substr(0, colon);
    supply.name = supply_name(supply.column);
    supply.weight = parse_number(text.substr(colon + 1), "--supply " + text);
    if (!(supply.weight > 0))
        throw Error("--supply " + text + ": the weight must be positive");
    return supply;
}

// Trapezoid over the time points, with both window edges interpolated.
double integral(const Table& wave, const std::vector<double>& current, double from, double to)
{
    const std::vector<double>& time = wave.scale();
    double previous_time = from;
    double previous_current = wave.at(current, from);
    double sum = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from || time[i] >= to)
            continue;
        sum += 0.5 * (current[i] + previous_current) * (time[i] - previous_time);
        previous_time = time[i];
        previous_current = current[i];
    }
    sum += 0.5 * (wave.at(current, to) + previous_current) * (to - previous_time);
    return sum;
}

void measure_energy(const Options& options, Figures& figures)
{
    double vdd = options.number("vdd");
    double from = options.number("from");
    double to = options.number("to");
    long bits = options.integer("bits");
    if (!(vdd > 0))
        throw Error("--vdd must be positive");
    if (bits < 1)
        throw Error("--bits must be at least 1");

    std::vector<Supply> supplies;
    std::set<std::string> names;
    for (const std::string& text : options.all("supply")) {
        supplies.push_back(parse_supply(text));
        if (!names.insert(supplies.back().name).second)
            throw Error("two supplies are named " + supplies.back().name);
    }
    if (supplies.empty())
        throw Error("option --supply is required");

    Table wave = Table::read(options.text("wave"));
    wave.require_time();
    wave.require_window(from, to);

    // A delivering source reads negative in ngspice
    double total = 0;
    for (const Supply& supply : supplies) {
        double charge = -integral(wave, wave.column(supply.column), from, to);
        if (charge < 0)
            throw Error(format("%s absorbs %.4g pC over the window, check the sign of the "
                               "current (the source must have its + node at the supply)",
                               supply.column.c_str(), -charge * 1e12));
        double picojoules = vdd * charge * supply.weight / static_cast<double>(bits) * 1e12;
        figures.value("energy_" + supply.name + "_pj_per_bit", picojoules);
        total += picojoules;
    }
    figures.value("energy_pj_per_bit", total);
}

}  // namespace

int main(int argc, char** argv)
{
    return run("energy", usage, argc, argv, measure_energy,
               {"wave", "vdd", "from", "to", "bits", "supply"});
}

// ======================================================================
// cases.cpp : test waveforms with known answers for the measurements
// ======================================================================

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double ps  = 1e-12;
const double ui  = 125 * ps;
const double vdd = 0.7;

using Lines = std::vector<std::string>;
std::map<std::string, std::string> files;

std::string join(const Lines& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

// ----------------------------------------------------------------------
// Bit sequences
// ----------------------------------------------------------------------

// x^7 + x^6 + 1 from the all-ones state
std::vector<int> prbs7(std::size_t count)
{
    unsigned state = 0x7f;
    std::vector<int> bits;
    while (bits.size() < count) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7fu;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

// Filler bits from a 64-bit LCG, so that they share no stretch with the PRBS.
std::vector<int> random_bits(std::size_t count, std::uint64_t seed)
{
    std::vector<int> bits;
    while (bits.size() < count) {
        seed = seed * 6364136223846793005ull + 1442695040888963407ull;
        bits.push_back(static_cast<int>(seed >> 63));
    }
    return bits;
}

std::string bits_text(const std::vector<int>& bits)
{
    std::string text;
    for (std::size_t i = 0; i < bits.size(); ++i) {
        text += static_cast<char>('0' + bits[i]);
        if (i % 64 == 63 || i + 1 == bits.size())
            text += '\n';
    }
    return text;
}

// ----------------------------------------------------------------------
// Piecewise-linear signals and wrdata tables
// ----------------------------------------------------------------------

class Pwl {
public:
    explicit Pwl(double level) : level_(level) { points_.push_back({0.0, level}); }

    void point(double time, double level)
    {
        points_.push_back({time, level});
        level_ = level;
    }

    // Linear move to a new level, centred on the given instant
    void step(double centre, double edge, double level)
    {
        if (level == level_)
            return;
        point(centre - edge / 2, level_);
        point(centre + edge / 2, level);
    }

    double at(double time) const
    {
        if (time <= points_.front().first)
            return points_.front().second;
        if (time >= points_.back().first)
            return points_.back().second;
        auto upper = std::upper_bound(points_.begin(), points_.end(), time,
                                      [](double t, const auto& p) { return t < p.first; });
        auto lower = std::prev(upper);
        double fraction = (time - lower->first) / (upper->first - lower->first);
        return lower->second + fraction * (upper->second - lower->second);
    }

    std::vector<double> times() const
    {
        std::vector<double> result;
        for (const auto& p : points_)
            result.push_back(p.first);
        return result;
    }

private:
    std::vector<std::pair<double, double>> points_;
    double level_;
};

std::string field(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "% .8e ", value);
    return text;
}

std::string header(const std::vector<std::string>& names)
{
    std::string line;
    for (const std::string& name : names) {
        char text[64];
        std::snprintf(text, sizeof text, " %-15s", name.c_str());
        line += text;
    }
    return line;
}

Lines table(const std::vector<std::string>& names, const std::vector<std::vector<double>>& rows)
{
    Lines lines{header(names)};
    for (const auto& row : rows) {
        std::string line;
        for (double value : row)
            line += field(value);
        lines.push_back(line);
    }
    return lines;
}

// Rows fall on every breakpoint, so linear interpolation gives the
// signals back exactly.
Lines transient(const std::vector<std::string>& names, const std::vector<const Pwl*>& signals,
                double stop)
{
    std::vector<double> times{0.0, stop};
    for (const Pwl* signal : signals)
        for (double time : signal->times())
            if (time >= 0 && time <= stop)
                times.push_back(time);
    std::sort(times.begin(), times.end());

    std::vector<std::vector<double>> rows;
    std::string previous;
    for (double time : times) {
        if (field(time) == previous)
            continue;
        previous = field(time);
        std::vector<double> row{time};
        for (const Pwl* signal : signals)
            row.push_back(signal->at(time));
        rows.push_back(row);
    }
    std::vector<std::string> all{"time"};
    all.insert(all.end(), names.begin(), names.end());
    return table(all, rows);
}

// ----------------------------------------------------------------------
// bitcmp
// ----------------------------------------------------------------------

const double clock_edge = 20 * ps;
const double data_edge  = 10 * ps;

// Full-rate clock with its first rising crossing at 200 ps and data that
// changes 20 ps after each rising crossing.
Lines full_rate(const std::vector<int>& received, bool toggle_on_fall, double stop)
{
    Pwl clock(0), data(0);
    for (std::size_t m = 0; m < received.size(); ++m) {
        double rise = 200 * ps + static_cast<double>(m) * ui;
        clock.step(rise, clock_edge, vdd);
        clock.step(rise + ui / 2, clock_edge, 0);
        data.step(rise + 20 * ps, data_edge, received[m] * vdd);
        if (toggle_on_fall)
            data.step(rise + ui / 2 + 20 * ps, data_edge, (1 - received[m]) * vdd);
    }
    return transient({"v(clk)", "v(q)"}, {&clock, &data}, stop);
}

void bitcmp_cases()
{
    std::vector<int> period = prbs7(127);
    files["prbs7.bits"] = bits_text(period);

    // One planted error at latency 40, wrapping the period
    std::vector<int> received;
    for (std::size_t j = 0; j < 160; ++j)
        received.push_back(period[(40 + j) % period.size()]);
    received[77] ^= 1;
    Lines full = full_rate(received, false, 20200 * ps);
    files["bitcmp_full.txt"] = join(full);

    // Data inverted during the low half of the clock
    received.clear();
    for (std::size_t j = 0; j < 100; ++j)
        received.push_back(period[(5 + j) % period.size()]);
    files["bitcmp_falling.txt"] = join(full_rate(received, true, 12800 * ps));

    // Four quarter-rate clocks and slicers
    std::vector<int> long_bits = random_bits(400, 7);
    files["long.bits"] = bits_text(long_bits);
    std::vector<Pwl> phases(4, Pwl(0)), slicers(4, Pwl(0));
    for (std::size_t j = 0; j < 96; ++j) {
        double rise = 300 * ps + static_cast<double>(j) * ui;
        Pwl& phase = phases[j % 4];
        phase.step(rise, clock_edge, vdd);
        phase.step(rise + 2 * ui, clock_edge, 0);
        slicers[j % 4].step(rise + 35 * ps, data_edge, long_bits[100 + j] * vdd);
    }
    files["bitcmp_quarter.txt"] = join(transient(
        {"v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"},
        {&phases[0], &phases[1], &phases[2], &phases[3], &slicers[0], &slicers[1], &slicers[2],
         &slicers[3]},
        12220 * ps));

    // Four retimed bits that change together 30 ps after each ph1 rise,
    // read by one clock two UI later
    Pwl word_clock(0);
    std::vector<Pwl> retimed(4, Pwl(0));
    for (std::size_t m = 0; m < 24; ++m) {
        double launch = 300 * ps + static_cast<double>(m) * 4 * ui;
        word_clock.step(launch + 2 * ui, clock_edge, vdd);
        word_clock.step(launch + 4 * ui, clock_edge, 0);
        for (std::size_t k = 0; k < 4; ++k)
            retimed[k].step(launch + 30 * ps, data_edge, long_bits[200 + 4 * m + k] * vdd);
    }
    files["bitcmp_word.txt"] = join(transient(
        {"v(clk)", "v(r0)", "v(r1)", "v(r2)", "v(r3)"},
        {&word_clock, &retimed[0], &retimed[1], &retimed[2], &retimed[3]}, 12300 * ps));

    // Two near matches, one and two errors, in both orders
    std::vector<int> word = random_bits(64, 11);
    files["bitcmp_pick.txt"] = join(full_rate(word, false, 8300 * ps));
    auto plant = [&](std::size_t one_at, std::size_t two_at) {
        std::vector<int> sent = random_bits(300, 23);
        std::copy(word.begin(), word.end(), sent.begin() + one_at);
        std::copy(word.begin(), word.end(), sent.begin() + two_at);
        sent[one_at + 20] ^= 1;
        sent[two_at + 3] ^= 1;
        sent[two_at + 40] ^= 1;
        return bits_text(sent);
    };
    files["pick_a.bits"] = plant(180, 50);
    files["pick_b.bits"] = plant(50, 180);

    // Broken inputs, cut from the first rows of the full-rate case
    Lines head(full.begin(), full.begin() + 120);
    Lines broken = head;
    broken[50].replace(broken[50].find("e", 18), 1, "x");
    files["garbled_row.txt"] = join(broken);
    broken = head;
    broken[60].erase(broken[60].rfind(' ', broken[60].size() - 2));
    files["short_row.txt"] = join(broken);
    broken = head;
    broken.insert(broken.begin() + 30, "");
    files["blank_row.txt"] = join(broken);
    broken = head;
    std::swap(broken[40], broken[41]);
    files["backwards.txt"] = join(broken);
    files["header_only.txt"] = join({head.front()});
    files["no_header.txt"] = join(Lines(head.begin() + 1, head.end()));

    std::string garbled = bits_text(period);
    garbled[30] = '2';
    files["garbled.bits"] = garbled;
}

// ----------------------------------------------------------------------
// eye
// ----------------------------------------------------------------------

const double      t_bit0     = 100 * ps;
const std::size_t eye_length = 160;

struct Levels {
    double one_after_one;
    double one_after_zero;
    double zero_after_zero;
    double zero_after_one;
};

const Levels clean{0.70, 0.70, 0.45, 0.45};

// NRZ of the bits delayed by a path of `delay` UI. Rising moves are
// centred `late` UI after the bit boundary and falling moves `early` UI
// before it, each `edge` UI long.
std::string nrz(const std::vector<int>& bits, double delay, const Levels& levels, double late,
                double early, double edge)
{
    Pwl signal(levels.zero_after_zero);
    double level = levels.zero_after_zero;
    int previous = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        double boundary = t_bit0 + (static_cast<double>(n) + delay) * ui;
        double target = bits[n] ? (previous ? levels.one_after_one : levels.one_after_zero)
                                : (previous ? levels.zero_after_one : levels.zero_after_zero);
        double centre = boundary + (target > level ? late : -early) * ui;
        signal.step(centre, edge * ui, target);
        level = target;
        previous = bits[n];
    }
    double stop = t_bit0 + (static_cast<double>(bits.size()) + delay + 2) * ui;
    return join(transient({"v(pad)"}, {&signal}, stop));
}

void eye_cases()
{
    std::vector<int> bits = prbs7(eye_length);
    files["eye.bits"] = bits_text(bits);

    files["eye_trapezoid.txt"] = nrz(bits, 5.05, clean, 0.15, 0.15, 0.3);
    files["eye_straddle.txt"] = nrz(bits, 5.80, clean, 0.15, 0.15, 0.3);
    files["eye_ones_isi.txt"] = nrz(bits, 5.05, {0.70, 0.66, 0.45, 0.45}, 0.15, 0.15, 0.3);
    files["eye_zeros_isi.txt"] = nrz(bits, 5.05, {0.70, 0.70, 0.45, 0.51}, 0.15, 0.15, 0.3);
    files["eye_late.txt"] = nrz(bits, 5.05, clean, 0.25, 0.05, 0.3);
    files["eye_early.txt"] = nrz(bits, 5.05, clean, 0.05, 0.25, 0.3);

    std::vector<int> inverted;
    for (int bit : bits)
        inverted.push_back(1 - bit);
    files["eye_inverted.txt"] = nrz(inverted, 5.05, clean, 0.15, 0.15, 0.3);

    std::vector<int> period4;
    for (std::size_t n = 0; n < eye_length; ++n)
        period4.push_back(n % 4 >= 2);
    files["period4.bits"] = bits_text(period4);
    files["eye_period4.txt"] = nrz(period4, 5.05, clean, 0.15, 0.15, 0.3);
}

// ----------------------------------------------------------------------
// energy
// ----------------------------------------------------------------------

// Triangle pulses of 8 mA and 50 ps base, 0.2 pC each, one a UI from
// 1 ns. Four more on each side fall outside the 1 to 9 ns window.
void energy_cases()
{
    const double stop = 10e-9;
    Pwl ramp(-1e-3), reversed(1e-3), pulses(0), constant(-4e-3);
    ramp.point(0.37e-9, -1.074e-3);
    ramp.point(9.61e-9, -2.922e-3);
    ramp.point(stop, -3e-3);
    reversed.point(stop, 3e-3);
    constant.point(stop, -4e-3);
    for (int k = -4; k < 68; ++k) {
        double centre = 1e-9 + (k + 0.5) * ui;
        pulses.point(centre - 25 * ps, 0);
        pulses.point(centre, -8e-3);
        pulses.point(centre + 25 * ps, 0);
    }
    files["energy.txt"] = join(transient({"i(vdrv)", "i(vpre)", "vstrobe#branch", "i(vrev)"},
                                         {&ramp, &pulses, &constant, &reversed}, stop));
}

// ----------------------------------------------------------------------
// impedance
// ----------------------------------------------------------------------

const double odt = 50;

// Ideal driver of resistance r from `open` volts, 50 ohm ODT to VDDQ, and
// a current forced into the pad.
Lines driver(double r, double open, const std::vector<double>& forced, bool reverse = false)
{
    std::vector<std::vector<double>> rows;
    for (double force : forced) {
        double pad = (open / r + vdd / odt + force) / (1 / r + 1 / odt);
        double current = (open - pad) / r;
        rows.push_back({force, pad, reverse ? -current : current});
    }
    return table({"i-sweep", "v(pad)", "i(vdrv)"}, rows);
}

std::vector<double> sweep(double from, double to, double step)
{
    std::vector<double> values;
    long count = std::lround((to - from) / step);
    for (long k = 0; k <= count; ++k)
        values.push_back(from + static_cast<double>(k) * step);
    return values;
}

void impedance_cases()
{
    std::vector<double> forced = sweep(-3e-3, 3e-3, 0.25e-3);
    files["z45_pullup.txt"] = join(driver(45, vdd, forced));
    files["z55_pulldown.txt"] = join(driver(55, 0, forced));
    files["z55_pullup.txt"] = join(driver(55, vdd, forced));
    files["z45_pulldown.txt"] = join(driver(45, 0, forced));
    files["z45_reversed.txt"] = join(driver(45, 0, forced, true));
    files["z_coarse.txt"] = join(driver(45, 0, sweep(-2e-3, 2e-3, 2e-3)));
    files["z_narrow.txt"] = join(driver(45, 0, sweep(-0.5e-3, 0.5e-3, 0.1e-3)));

    std::vector<double> falling(forced.rbegin(), forced.rend());
    files["z45_falling_sweep.txt"] = join(driver(45, vdd, falling));

    // Pull-down of 45 ohm within 1 mA of its DC current and 120 ohm beyond
    std::vector<std::vector<double>> rows;
    double rest = vdd * 45 / (45 + odt);
    double rest_current = -rest / 45;
    for (int k = -8; k <= 8; ++k) {
        double offset = k * 0.3e-3;
        double inner = std::clamp(offset, -1e-3, 1e-3);
        double pad = rest - 45 * inner - 120 * (offset - inner);
        double current = rest_current + offset;
        double force = -(current + (vdd - pad) / odt);
        rows.push_back({force, pad, current});
    }
    files["z45_bent.txt"] = join(table({"i-sweep", "v(pad)", "i(vdrv)"}, rows));

    Lines missing;
    for (const std::string& line : driver(45, vdd, forced))
        missing.push_back(line.substr(0, line.rfind(' ', line.size() - 2)));
    missing.front() = header({"i-sweep", "v(pad)"});
    files["z_no_current.txt"] = join(missing);
}

}  // namespace

// ----------------------------------------------------------------------
// Write or check
// ----------------------------------------------------------------------

int main(int argc, char** argv)
{
    bool check = argc == 3 && std::string(argv[1]) == "--check";
    if (!(argc == 2 || check)) {
        std::fprintf(stderr, "usage: measure_cases [--check] DIR\n");
        return 2;
    }
    std::string directory = argv[argc - 1];

    bitcmp_cases();
    eye_cases();
    energy_cases();
    impedance_cases();

    int differences = 0;
    for (const auto& [name, text] : files) {
        std::string path = directory + "/" + name;
        if (check) {
            std::ifstream file(path, std::ios::binary);
            std::stringstream present;
            present << file.rdbuf();
            if (!file.is_open() || present.str() != text) {
                std::fprintf(stderr, "measure_cases: %s differs from its generator\n",
                             path.c_str());
                ++differences;
            }
        } else {
            std::ofstream file(path, std::ios::binary);
            file << text;
            if (!file) {
                std::fprintf(stderr, "measure_cases: cannot write %s\n", path.c_str());
                return 1;
            }
        }
    }
    if (check)
        std::printf("%zu case files checked, %d differ\n", files.size(), differences);
    return differences == 0 ? 0 : 1;
}

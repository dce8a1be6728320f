// ======================================================================
// channel.cpp : board path model, ladder fit and pulse response
// ======================================================================

#include "channel.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace channel {

namespace {

const complex j(0.0, 1.0);

std::string trim(const std::string& text)
{
    const char* space = " \t\r\n";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

std::string where(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

}  // namespace

// ----------------------------------------------------------------------
// Board parameters
// ----------------------------------------------------------------------

Board read_board(const std::string& path)
{
    Board board;
    struct Field {
        double* target;
        double unit;
        int line;
    };
    std::map<std::string, Field> fields = {
        {"z0_ohm",                   {&board.z0,            1.0,   0}},
        {"ctrl_pkg_r_ohm",           {&board.controller.r,  1.0,   0}},
        {"ctrl_pkg_l_ph",            {&board.controller.l,  1e-12, 0}},
        {"ctrl_pkg_c_ff",            {&board.controller.c,  1e-15, 0}},
        {"line_rdc_ohm_per_m",       {&board.r_dc,          1.0,   0}},
        {"line_rs_ohm_per_m_sqrthz", {&board.r_s,           1.0,   0}},
        {"line_l_nh_per_m",          {&board.l,             1e-9,  0}},
        {"line_c_pf_per_m",          {&board.c,             1e-12, 0}},
        {"line_c_ref_hz",            {&board.c_ref,         1.0,   0}},
        {"line_tan_delta",           {&board.tan_delta,     1.0,   0}},
        {"dram_pkg_r_ohm",           {&board.dram.r,        1.0,   0}},
        {"dram_pkg_l_ph",            {&board.dram.l,        1e-12, 0}},
        {"dram_pkg_c_ff",            {&board.dram.c,        1e-15, 0}},
    };

    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open the parameter file");

    std::string text;
    int number = 0;
    while (std::getline(input, text)) {
        number++;
        size_t hash = text.find('#');
        std::string line = trim(hash == std::string::npos ? text : text.substr(0, hash));
        if (line.empty())
            continue;

        size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw Error(where(path, number) + "expected 'name = value', got '" + line + "'");
        std::string name = trim(line.substr(0, equals));
        std::string value_text = trim(line.substr(equals + 1));
        if (name.empty())
            throw Error(where(path, number) + "missing name before '='");

        auto field = fields.find(name);
        if (field == fields.end())
            throw Error(where(path, number) + "unknown name '" + name + "'");
        if (field->second.line)
            throw Error(where(path, number) + "'" + name + "' is already given on line "
                        + std::to_string(field->second.line));
        if (value_text.empty())
            throw Error(where(path, number) + "missing value for '" + name + "'");

        double value = 0;
        if (!parse_number(value_text, value))
            throw Error(where(path, number) + "value of '" + name + "' is not a number: '"
                        + value_text + "'");
        if (value <= 0)
            throw Error(where(path, number) + "'" + name + "' must be positive, got " + value_text);
        if (name == "line_tan_delta" && value >= 0.5)
            throw Error(where(path, number) + "'line_tan_delta' must be below 0.5, got " + value_text);

        *field->second.target = value * field->second.unit;
        field->second.line = number;
    }

    for (const auto& [name, field] : fields)
        if (!field.line)
            throw Error(path + ": '" + name + "' is missing");
    return board;
}

// ----------------------------------------------------------------------
// Analytic line
// ----------------------------------------------------------------------
// Each loss term carries its causal reactive part. The skin impedance is
// R_s sqrt(f) (1 + j), and the capacitance falls with frequency as
// C (1 - 2 tan_delta / pi ln(f / c_ref)). Without them no ladder, being
// causal, could match the phase.

complex series_impedance(const Board& board, double f)
{
    double omega = 2 * pi * f;
    double skin = board.r_s * std::sqrt(f);
    return board.r_dc + skin * (1.0 + j) + j * omega * board.l;
}

complex shunt_admittance(const Board& board, double f)
{
    if (f <= 0)
        return 0.0;
    double omega = 2 * pi * f;
    double g = omega * board.c * board.tan_delta;
    double c = board.c * (1 - 2 / pi * board.tan_delta * std::log(f / board.c_ref));
    return g + j * omega * c;
}

namespace {

struct Abcd {
    complex a, b, c, d;
};

Abcd operator*(const Abcd& x, const Abcd& y)
{
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d,
            x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

Abcd package_abcd(const Package& package, double f)
{
    double omega = 2 * pi * f;
    complex half = j * omega * package.c / 2.0;
    complex z = package.r + j * omega * package.l;
    return {1.0 + z * half, z, half * (2.0 + z * half), 1.0 + z * half};
}

}  // namespace

complex s21(const Board& board, double length, double f)
{
    Abcd line;
    complex decay = 1.0;
    if (f <= 0) {
        line = {1.0, board.r_dc * length, 0.0, 1.0};
    } else {
        // Line matrix scaled by exp(-gamma l), so long lossy lines do not overflow
        complex z = series_impedance(board, f);
        complex y = shunt_admittance(board, f);
        complex gamma = std::sqrt(z * y);
        complex zc = std::sqrt(z / y);
        decay = std::exp(-gamma * length);
        complex cosh_scaled = (1.0 + decay * decay) / 2.0;
        complex sinh_scaled = (1.0 - decay * decay) / 2.0;
        line = {cosh_scaled, zc * sinh_scaled, sinh_scaled / zc, cosh_scaled};
    }

    Abcd total = package_abcd(board.controller, f) * line * package_abcd(board.dram, f);
    double z0 = board.z0;
    return 2.0 * decay / (total.a + total.b / z0 + total.c * z0 + total.d);
}

double loss_db(const Board& board, double length, double f)
{
    return -20 * std::log10(std::abs(s21(board, length, f)));
}

double solve_length(const Board& board, double target_db)
{
    if (!(target_db > 0) || !std::isfinite(target_db))
        throw Error("requested loss must be a positive number of dB");
    double floor_db = loss_db(board, 0, loss_frequency);
    if (target_db <= floor_db)
        throw Error("requested loss is below the " + std::to_string(floor_db)
                    + " dB of the packages alone");

    double low = 0, high = 0.1;
    while (loss_db(board, high, loss_frequency) < target_db) {
        low = high;
        high *= 2;
        if (high > 50)
            throw Error("no stripline up to 50 m gives the requested loss");
    }
    for (int step = 0; step < 200 && high - low > 1e-12; step++) {
        double middle = (low + high) / 2;
        if (loss_db(board, middle, loss_frequency) < target_db)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

double line_delay(const Board& board, double length)
{
    return length * std::sqrt(board.l * board.c);
}

// ----------------------------------------------------------------------
// Ladder fit
// ----------------------------------------------------------------------

namespace {

// Largest segment delay and the fit band. Both were set on the ngspice
// tests at 9 and 12 dB.
constexpr double max_segment_delay = 15e-12;
constexpr double fit_start = 10e6;
constexpr double fit_stop = 20e9;
constexpr int fit_points = 241;

// Adjacent series inductors are coupled by M = L/12 of a segment. This
// cancels the (omega tau)^2 / 24 phase error of a plain LC ladder, which
// would otherwise need about three times the segments.
constexpr double mutual_fraction = 1.0 / 12;

// Loss branches are placed on every second segment only, to halve their
// cost. The Bragg notch of that spacing lies near 17 GHz, above the band.
constexpr int loss_spacing = 2;

// A ladder loses more than its line by about (1/8 - 1/12) (omega tau)^2,
// and the lumped loss adds to this. R and G are therefore fitted to targets
// divided by 1 + excess_loss (omega tau)^2, a value set on the ngspice .ac
// response at 9 and 12 dB.
constexpr double excess_loss = 1.0 / 19;

struct PoleSet {
    int count;
    double first;  // Hz
    double last;   // Hz
};

constexpr PoleSet skin_poles = {5, 50e6, 50e9};
constexpr PoleSet dielectric_poles = {5, 30e6, 50e9};

std::vector<double> pole_frequencies(const PoleSet& set)
{
    std::vector<double> poles;
    for (int k = 0; k < set.count; k++) {
        double fraction = set.count > 1 ? double(k) / (set.count - 1) : 0.0;
        double f = set.first * std::pow(set.last / set.first, fraction);
        poles.push_back(2 * pi * f);
    }
    return poles;
}

// Householder least squares on a tall real system
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> rhs)
{
    size_t m = rows.size(), n = rows.at(0).size();
    for (size_t col = 0; col < n; col++) {
        double norm = 0;
        for (size_t r = col; r < m; r++)
            norm += rows[r][col] * rows[r][col];
        norm = std::sqrt(norm);
        if (norm == 0)
            throw Error("ladder fit is singular");
        double alpha = rows[col][col] > 0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        for (size_t r = col; r < m; r++)
            v[r] = rows[r][col];
        v[col] -= alpha;
        double vv = 0;
        for (size_t r = col; r < m; r++)
            vv += v[r] * v[r];
        for (size_t k = col; k < n; k++) {
            double dot = 0;
            for (size_t r = col; r < m; r++)
                dot += v[r] * rows[r][k];
            for (size_t r = col; r < m; r++)
                rows[r][k] -= 2 * dot / vv * v[r];
        }
        double dot = 0;
        for (size_t r = col; r < m; r++)
            dot += v[r] * rhs[r];
        for (size_t r = col; r < m; r++)
            rhs[r] -= 2 * dot / vv * v[r];
    }
    std::vector<double> x(n);
    for (size_t k = n; k-- > 0;) {
        double sum = rhs[k];
        for (size_t c = k + 1; c < n; c++)
            sum -= rows[k][c] * x[c];
        x[k] = sum / rows[k][k];
    }
    return x;
}

}  // namespace

Ladder fit_ladder(const Board& board, double length)
{
    Ladder ladder;
    ladder.length = length;
    double delay = line_delay(board, length);
    ladder.segments = loss_spacing * int(std::ceil(delay / max_segment_delay / loss_spacing));
    double tau = delay / ladder.segments;

    std::vector<double> skin = pole_frequencies(skin_poles);
    std::vector<double> dielectric = pole_frequencies(dielectric_poles);

    std::vector<std::vector<double>> skin_rows, dielectric_rows;
    std::vector<double> skin_rhs, dielectric_rhs;
    for (int i = 0; i < fit_points; i++) {
        double f = fit_start * std::pow(fit_stop / fit_start, double(i) / (fit_points - 1));
        double omega = 2 * pi * f;
        complex s = j * omega;
        double lowered = 1 / (1 + excess_loss * std::pow(omega * tau, 2));

        // Skin: sum of R_k s / (s + p_k) against R_s sqrt(f) (1 + j)
        complex z = series_impedance(board, f);
        double r_target = z.real() * lowered;
        double x_target = board.r_s * std::sqrt(f);
        std::vector<double> real_row, imag_row;
        for (double p : skin) {
            complex column = s / (s + p);
            real_row.push_back(column.real() / r_target);
            imag_row.push_back(column.imag() / std::abs(z));
        }
        skin_rows.push_back(real_row);
        skin_rhs.push_back((r_target - board.r_dc) / r_target);
        skin_rows.push_back(imag_row);
        skin_rhs.push_back(x_target / std::abs(z));

        // Dielectric: C_high s + sum of C_k s / (1 + s / p_k), in units of C
        complex y = shunt_admittance(board, f);
        double g_target = y.real() * lowered;
        real_row = {0.0};
        imag_row = {omega * board.c / std::abs(y)};
        for (double p : dielectric) {
            complex column = board.c * s / (1.0 + s / p);
            real_row.push_back(column.real() / g_target);
            imag_row.push_back(column.imag() / std::abs(y));
        }
        dielectric_rows.push_back(real_row);
        dielectric_rhs.push_back(1.0);
        dielectric_rows.push_back(imag_row);
        dielectric_rhs.push_back(y.imag() / std::abs(y));
    }

    std::vector<double> r = least_squares(skin_rows, skin_rhs);
    std::vector<double> c = least_squares(dielectric_rows, dielectric_rhs);
    for (size_t k = 0; k < skin.size(); k++) {
        if (!(r[k] > 0))
            throw Error("skin fit gave a non-positive resistor; check line_rs_ohm_per_m_sqrthz");
        ladder.skin.push_back({skin[k], r[k]});
    }
    if (!(c[0] > 0))
        throw Error("dielectric fit gave a non-positive capacitor; check line_tan_delta");
    ladder.c_high = c[0] * board.c;
    for (size_t k = 0; k < dielectric.size(); k++) {
        if (!(c[k + 1] > 0))
            throw Error("dielectric fit gave a non-positive capacitor; check line_tan_delta");
        ladder.dielectric.push_back({dielectric[k], c[k + 1] * board.c});
    }
    return ladder;
}

// ----------------------------------------------------------------------
// Ladder netlist
// ----------------------------------------------------------------------

namespace {

std::string value(double x)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", x);
    return text;
}

std::string line_node(int index)
{
    return "n" + std::to_string(index);
}

}  // namespace

std::string ladder_netlist(const Board& board, const Ladder& ladder, double target_db)
{
    std::ostringstream out;
    int n = ladder.segments;
    double dx = ladder.length / n;
    char text[160];

    out << "* ======================================================================\n"
        << "* channel.sp : memory-down channel, written by channel_gen\n"
        << "* ======================================================================\n";
    std::snprintf(text, sizeof text, "* %.2f dB at 4 GHz, stripline %.2f mm in %d segments\n\n",
                  target_db, ladder.length * 1e3, n);
    out << text;

    out << ".subckt channel in out\n\n";

    out << "* controller package\n"
        << "Cpc1 in 0 " << value(board.controller.c / 2) << "\n"
        << "Rpc in pc " << value(board.controller.r) << "\n"
        << "Lpc pc " << line_node(0) << " " << value(board.controller.l) << "\n"
        << "Cpc2 " << line_node(0) << " 0 " << value(board.controller.c / 2) << "\n\n";

    // End inductors have one neighbour, so they take one M more to keep
    // the total series inductance exact.
    double l_segment = board.l * dx;
    double mutual = mutual_fraction * l_segment;
    auto self = [&](int i) {
        if (n == 1)
            return l_segment;
        bool end = i == 1 || i == n;
        return end ? l_segment - mutual : l_segment - 2 * mutual;
    };

    double lumped = loss_spacing * dx;
    out << "* stripline series branches\n";
    for (int i = 1; i <= n; i++) {
        std::string id = std::to_string(i);
        if ((i - 1) % loss_spacing != 0) {
            out << "Lx" << id << " " << line_node(i - 1) << " " << line_node(i) << " " << value(self(i)) << "\n";
            continue;
        }
        out << "Rdc" << id << " " << line_node(i - 1) << " a" << id << " " << value(board.r_dc * lumped) << "\n"
            << "Lx" << id << " a" << id << " s" << id << "_0 " << value(self(i)) << "\n";
        for (size_t k = 0; k < ladder.skin.size(); k++) {
            std::string from = "s" + id + "_" + std::to_string(k);
            std::string to = k + 1 == ladder.skin.size() ? line_node(i)
                                                         : "s" + id + "_" + std::to_string(k + 1);
            double r = ladder.skin[k].value * lumped;
            std::string name = id + "_" + std::to_string(k + 1);
            out << "Rs" << name << " " << from << " " << to << " " << value(r) << "\n"
                << "Ls" << name << " " << from << " " << to << " " << value(r / ladder.skin[k].pole) << "\n";
        }
    }
    out << "\n";

    out << "* coupling of adjacent series inductors\n";
    for (int i = 1; i < n; i++) {
        double k = mutual / std::sqrt(self(i) * self(i + 1));
        out << "K" << i << " Lx" << i << " Lx" << i + 1 << " " << value(k) << "\n";
    }
    out << "\n";

    out << "* stripline shunt branches\n";
    for (int i = 0; i <= n; i++) {
        std::string id = std::to_string(i);
        double share = (i == 0 || i == n) ? 0.5 : 1.0;
        out << "Cg" << id << " " << line_node(i) << " 0 " << value(ladder.c_high * dx * share) << "\n";
        if (i % loss_spacing != loss_spacing / 2)
            continue;
        double weight = loss_spacing == 1 ? share : loss_spacing;
        for (size_t k = 0; k < ladder.dielectric.size(); k++) {
            double c = ladder.dielectric[k].value * dx * weight;
            std::string name = id + "_" + std::to_string(k + 1);
            out << "Cb" << name << " " << line_node(i) << " b" << name << " " << value(c) << "\n"
                << "Rb" << name << " b" << name << " 0 " << value(1 / (ladder.dielectric[k].pole * c)) << "\n";
        }
    }
    out << "\n";

    out << "* DRAM package\n"
        << "Cpd1 " << line_node(n) << " 0 " << value(board.dram.c / 2) << "\n"
        << "Rpd " << line_node(n) << " pd " << value(board.dram.r) << "\n"
        << "Lpd pd out " << value(board.dram.l) << "\n"
        << "Cpd2 out 0 " << value(board.dram.c / 2) << "\n\n";

    out << ".ends channel\n";
    return out.str();
}

// ----------------------------------------------------------------------
// Responses
// ----------------------------------------------------------------------

Response analytic_response(const Board& board, double length, double step, double stop)
{
    Response response;
    long count = std::lround(stop / step);
    for (long k = 0; k <= count; k++) {
        double f = k * step;
        response.f.push_back(f);
        response.s21.push_back(s21(board, length, f));
    }
    return response;
}

void write_response(const Response& response, const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Error(path + ": cannot write");
    std::fprintf(file, "# frequency_hz      s21_db            phase_deg\n");
    double previous = 0, turns = 0;
    for (size_t k = 0; k < response.f.size(); k++) {
        complex h = response.s21[k];
        double phase = std::arg(h) / pi * 180;
        if (k > 0) {
            while (phase + turns - previous > 180)
                turns -= 360;
            while (phase + turns - previous < -180)
                turns += 360;
        }
        phase += turns;
        previous = phase;
        std::fprintf(file, "%.9e  %.9e  %.9e\n", response.f[k], 20 * std::log10(std::abs(h)), phase);
    }
    if (std::fclose(file) != 0)
        throw Error(path + ": write failed");
}

Response read_response(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    Response response;
    std::string text;
    int number = 0;
    while (std::getline(input, text)) {
        number++;
        std::string line = trim(text);
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string f_text, db_text, phase_text, extra;
        fields >> f_text >> db_text >> phase_text;
        double f, db, phase;
        if (!parse_number(f_text, f) || !parse_number(db_text, db) || !parse_number(phase_text, phase)
            || (fields >> extra))
            throw Error(where(path, number) + "expected three numbers, got '" + line + "'");
        response.f.push_back(f);
        response.s21.push_back(std::polar(std::pow(10.0, db / 20), phase / 180 * pi));
    }
    if (response.f.size() < 3)
        throw Error(path + ": fewer than three frequency rows");
    if (response.f[0] != 0)
        throw Error(path + ": the first row must be at 0 Hz");
    double step = response.f[1];
    for (size_t k = 1; k < response.f.size(); k++)
        if (std::abs(response.f[k] - k * step) > 1e-6 * step)
            throw Error(path + ": frequencies are not on one uniform grid from 0 Hz");
    return response;
}

complex interpolate(const Response& response, double f)
{
    double step = response.f[1];
    double position = f / step;
    if (position < 0 || position > response.f.size() - 1)
        throw Error("frequency " + std::to_string(f) + " Hz is outside the S21 table");
    size_t k = std::min(size_t(position), response.f.size() - 2);
    double w = position - k;
    complex a = response.s21[k], b = response.s21[k + 1];
    double magnitude = std::exp((1 - w) * std::log(std::abs(a)) + w * std::log(std::abs(b)));
    double phase_a = std::arg(a);
    double phase_b = phase_a + std::arg(b / a);
    return std::polar(magnitude, (1 - w) * phase_a + w * phase_b);
}

// ----------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------

namespace {

double sinc(double x)
{
    return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

}  // namespace

complex Pulse::spectrum(double f) const
{
    return width * sinc(f * width) * sinc(f * edge) * std::exp(-j * (2 * pi * f * centre()));
}

PulseResponse::PulseResponse(const Response& response, const Pulse& pulse)
    : step_(response.f.at(1))
{
    size_t last = response.f.size() - 1;
    for (size_t k = 0; k <= last; k++) {
        double weight = (k == 0 || k == last) ? 1.0 : 2.0;
        product_.push_back(weight * response.s21[k] * pulse.spectrum(response.f[k]));
    }
}

double PulseResponse::operator()(double t) const
{
    complex rotation = std::exp(j * (2 * pi * step_ * t));
    complex phasor = 1.0;
    double sum = 0;
    for (const complex& term : product_) {
        sum += (term * phasor).real();
        phasor *= rotation;
    }
    // Half of the source reaches a matched load
    return 0.5 * step_ * sum;
}

}  // namespace channel

// ======================================================================
// channel.h : board path model, ladder fit and pulse response
// ======================================================================

#pragma once

#include <complex>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace channel {

using complex = std::complex<double>;

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------
// Board parameters
// ----------------------------------------------------------------------

struct Package {
    double r = 0;  // ohm
    double l = 0;  // H
    double c = 0;  // F, split in halves at both ends
};

struct Board {
    double z0 = 0;           // ohm, port reference
    Package controller;
    Package dram;
    double r_dc = 0;         // ohm/m
    double r_s = 0;          // ohm/(m sqrt(Hz))
    double l = 0;            // H/m, external
    double c = 0;            // F/m at c_ref
    double c_ref = 0;        // Hz
    double tan_delta = 0;
};

Board read_board(const std::string& path);

// ----------------------------------------------------------------------
// Analytic line
// ----------------------------------------------------------------------

constexpr double pi = 3.14159265358979323846;
constexpr double loss_frequency = 4e9;

complex series_impedance(const Board& board, double f);  // ohm/m
complex shunt_admittance(const Board& board, double f);  // S/m
complex s21(const Board& board, double length, double f);
double loss_db(const Board& board, double length, double f);
double solve_length(const Board& board, double target_db);
double line_delay(const Board& board, double length);

// ----------------------------------------------------------------------
// Ladder
// ----------------------------------------------------------------------

struct Branch {
    double pole;         // rad/s
    double value;        // ohm/m (skin) or F/m (dielectric)
};

struct Ladder {
    double length = 0;
    int segments = 0;
    std::vector<Branch> skin;        // R_k in parallel with R_k/pole
    double c_high = 0;               // F/m
    std::vector<Branch> dielectric;  // C_k in series with 1/(pole C_k)
};

Ladder fit_ladder(const Board& board, double length);
std::string ladder_netlist(const Board& board, const Ladder& ladder, double target_db);

// ----------------------------------------------------------------------
// Responses on a frequency grid
// ----------------------------------------------------------------------

struct Response {
    std::vector<double> f;      // Hz
    std::vector<complex> s21;
};

Response analytic_response(const Board& board, double length, double step, double stop);
void write_response(const Response& response, const std::string& path);
Response read_response(const std::string& path);
complex interpolate(const Response& response, double f);

struct Pulse {
    double delay = 1e-9;     // start of the rising edge
    double width = 125e-12;  // between the 50% points
    double edge = 20e-12;    // 0 to 100%
    double centre() const { return delay + width / 2 + edge / 2; }
    complex spectrum(double f) const;
};

// Output of a 1 V pulse through 50 ohm into 50 ohm, by inverse Fourier sum
class PulseResponse {
public:
    PulseResponse(const Response& response, const Pulse& pulse);
    double operator()(double t) const;

private:
    double step_;
    std::vector<complex> product_;
};

}  // namespace channel

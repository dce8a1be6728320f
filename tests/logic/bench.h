// ======================================================================
// bench.h : cases, outcomes and figures of the logic bench
// ======================================================================

#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <optional>
#include <string>
#include <vector>

// ----------------------------------------------------------------------
// Outcomes and figures
// ----------------------------------------------------------------------

// The detail, when not empty, is printed indented under the case line
struct Outcome {
    bool pass = false;
    std::string reason;
    std::string detail;
};

inline Outcome pass() { return {true, "", ""}; }
inline Outcome fail(const std::string &reason) { return {false, reason, ""}; }

struct Figures {
    std::string tables;
    std::optional<int> random_init_seed;
    int  zq_timeout_flagged = 0;
    long training_clocks_nominal = -1;
    long training_clocks_retry = -1;
    long training_clocks_two_windows = -1;
    long recentre_clocks = -1;
};

struct Case {
    std::string name;
    std::function<Outcome(Figures &)> run;
};

void add_loopback_cases(std::vector<Case> &cases);
void add_link_cases(std::vector<Case> &cases);

// ----------------------------------------------------------------------
// Limits and flags
// ----------------------------------------------------------------------

constexpr long TRAINING_CLOCK_LIMIT = 4096;

enum TrainFlag {
    FLAG_ZQ_TIMEOUT     = 1 << 0,
    FLAG_STROBE_TIMEOUT = 1 << 1,
    FLAG_VREF_TIMEOUT   = 1 << 2,
    FLAG_ALIGN_TIMEOUT  = 1 << 3,
    FLAG_STROBE_STOPPED = 1 << 4,
};

std::string flag_names(int flags);

// ----------------------------------------------------------------------
// PRBS streams
// ----------------------------------------------------------------------
// A stream obeys PRBS-n when every bit after the first n is the XOR of
// the two taps of x^n + x^(n-1) + 1. Both time directions are accepted,
// because a 16-bit parallel generator may run its word either way.

struct PrbsCheck {
    long checked = 0;
    long errors = 0;
    long first_error = -1;
};

PrbsCheck check_prbs(const std::deque<uint8_t> &bits, int order, long start = 0);
bool is_constant(const std::deque<uint8_t> &bits, long start, long count);

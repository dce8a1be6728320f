// ======================================================================
// bench.cpp : logic bench entry, case loop and figures
// ======================================================================

#include "bench.h"

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>

// ----------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------

std::string flag_names(int flags)
{
    static const char *names[] = {"zq_timeout", "strobe_timeout", "vref_timeout",
                                  "align_timeout", "strobe_stopped"};
    std::string text;
    for (int bit = 0; bit < 5; ++bit)
        if (flags & (1 << bit)) text += (text.empty() ? "" : ",") + std::string(names[bit]);
    return text.empty() ? "none" : text;
}

static PrbsCheck check_taps(const std::deque<uint8_t> &bits, int near, int far, long start)
{
    PrbsCheck result;
    for (long n = start + far; n < static_cast<long>(bits.size()); ++n) {
        ++result.checked;
        if (bits[n] != (bits[n - near] ^ bits[n - far])) {
            if (result.first_error < 0) result.first_error = n;
            ++result.errors;
        }
    }
    return result;
}

PrbsCheck check_prbs(const std::deque<uint8_t> &bits, int order, long start)
{
    PrbsCheck forward = check_taps(bits, order - 1, order, start);
    PrbsCheck backward = check_taps(bits, 1, order, start);
    return forward.errors <= backward.errors ? forward : backward;
}

bool is_constant(const std::deque<uint8_t> &bits, long start, long count)
{
    for (long n = start + 1; n < start + count && n < static_cast<long>(bits.size()); ++n)
        if (bits[n] != bits[start]) return false;
    return true;
}

// ----------------------------------------------------------------------
// Main
// ----------------------------------------------------------------------

static int usage()
{
    std::fprintf(stderr, "usage: logic_bench --tables DIR [--case NAME] [--random-init SEED]\n");
    return 2;
}

int main(int argc, char **argv)
{
    Figures figures;
    std::string only;
    for (int index = 1; index < argc; ++index) {
        if (!std::strcmp(argv[index], "--tables") && index + 1 < argc) figures.tables = argv[++index];
        else if (!std::strcmp(argv[index], "--case") && index + 1 < argc) only = argv[++index];
        else if (!std::strcmp(argv[index], "--random-init") && index + 1 < argc) {
            char *end = nullptr;
            long seed = std::strtol(argv[++index], &end, 10);
            if (*end || end == argv[index] || seed < 1 || seed > 2147483647L) return usage();
            figures.random_init_seed = static_cast<int>(seed);
        }
        else return usage();
    }
    if (figures.tables.empty()) return usage();

    std::vector<Case> cases;
    add_loopback_cases(cases);
    add_link_cases(cases);

    int failures = 0;
    for (const auto &item : cases) {
        if (!only.empty() && item.name != only) continue;

        Outcome outcome;
        try {
            outcome = item.run(figures);
        } catch (const std::exception &error) {
            outcome = fail(std::string("could not run: ") + error.what());
        }

        if (outcome.pass) {
            std::printf("case %s pass\n", item.name.c_str());
        } else {
            std::printf("case %s FAIL %s\n", item.name.c_str(), outcome.reason.c_str());
            ++failures;
        }
        if (!outcome.detail.empty()) std::printf("    %s\n", outcome.detail.c_str());
        std::fflush(stdout);
    }

    std::printf("failures = %d\n", failures);
    std::printf("zq_timeout_flagged = %d\n", figures.zq_timeout_flagged);
    std::printf("training_clocks_nominal = %ld\n", figures.training_clocks_nominal);
    std::printf("training_clocks_retry = %ld\n", figures.training_clocks_retry);
    std::printf("training_clocks_two_windows = %ld\n", figures.training_clocks_two_windows);
    std::printf("recentre_clocks = %ld\n", figures.recentre_clocks);
    return 0;
}

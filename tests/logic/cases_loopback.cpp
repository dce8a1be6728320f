// ======================================================================
// cases_loopback.cpp : serialiser and FIFO cases on the ideal loopback
// ======================================================================

#include <array>
#include <cstdio>
#include <string>

#include "bench.h"
#include "link.h"
#include "loopback.h"
#include "Vhuadq_logic.h"

namespace {

constexpr int REG_CONTROL = 0x00;
constexpr int REG_DL      = 0x07;
constexpr int REG_ALIGN   = 0x18;
constexpr int REG_ERRORS  = 0x20;

constexpr int CONTROL_CLEAR_ERRORS = 0x0002;
constexpr int OVERRIDE             = 0x8000;

// ----------------------------------------------------------------------
// ser16to4 over every word-clock phase
// ----------------------------------------------------------------------
// The word clock is stepped through one whole word against ck0, with the
// two edges falling together at every fourth step. Every DQ must carry
// one unbroken PRBS-7 stream, so no word is mixed, lost or sent twice.

constexpr int  PHASE_STEPS      = 80;
constexpr int  SERIAL_CLOCKS    = 400;
constexpr long SERIAL_MIN_BITS  = 4000;

std::string serial_fault(const Figures &figures, double word_phase_ps)
{
    LoopbackSettings settings;
    settings.random_init_seed = figures.random_init_seed;
    settings.word_phase_ps = word_phase_ps;
    Loopback loopback(settings);
    loopback.reset();
    loopback.run_word_clocks(SERIAL_CLOCKS);

    const auto &reference = loopback.sent_bits(0);
    long start = 0;
    while (start < static_cast<long>(reference.size()) && is_constant(reference, start, 64)) ++start;
    start += 64;

    char buffer[160];
    for (int dq = 0; dq < 8; ++dq) {
        const auto &bits = loopback.sent_bits(dq);
        if (bits != reference) {
            std::snprintf(buffer, sizeof buffer, "DQ%d stream differs from DQ0", dq);
            return buffer;
        }
    }
    PrbsCheck check = check_prbs(reference, 7, start);
    if (check.checked < SERIAL_MIN_BITS) {
        std::snprintf(buffer, sizeof buffer, "only %ld PRBS-7 bits sent", check.checked);
        return buffer;
    }
    if (check.errors) {
        std::snprintf(buffer, sizeof buffer, "%ld breaks in %ld bits, first at bit %ld",
                      check.errors, check.checked, check.first_error - start);
        return buffer;
    }
    return "";
}

Outcome serialiser_phases(Figures &figures)
{
    int failed = 0;
    std::string first;
    for (int step = 0; step < PHASE_STEPS; ++step) {
        double phase = 2000.0 * step / PHASE_STEPS;
        std::string fault = serial_fault(figures, phase);
        if (fault.empty()) continue;
        if (!failed) first = "word phase " + std::to_string(static_cast<int>(phase)) + " ps: " + fault;
        ++failed;
    }
    if (failed) return fail(std::to_string(failed) + " of " + std::to_string(PHASE_STEPS) +
                            " phases, " + first);
    return pass();
}

// ----------------------------------------------------------------------
// Loopback trained with the ss tables
// ----------------------------------------------------------------------

LoopbackSettings ss_settings(const Figures &figures)
{
    huadq::Tables tables = huadq::Tables::read(figures.tables + "/ss");
    LoopbackSettings settings;
    settings.random_init_seed = figures.random_init_seed;
    settings.flight_ps = tables.summary.flight_time_s * 1e12;
    settings.strobe_latency_ps = huadq::strobe_latency(tables) * 1e12;
    settings.delay_ps.clear();
    for (double delay : tables.delay_s) settings.delay_ps.push_back(delay * 1e12);
    for (int step = 0; step < 2; ++step)
        settings.zq_node[step].assign(tables.zq_node_v[step].begin(), tables.zq_node_v[step].end());
    settings.zq_ref_v = tables.summary.zq_ref_v;
    return settings;
}

std::string train_fault(Loopback &loopback)
{
    loopback.reset();
    loopback.run_word_clocks(8192, true);
    auto &logic = loopback.logic();
    if (!logic.train_done) return "loopback training not done";
    if (logic.train_flags) return "loopback training flags " + flag_names(logic.train_flags);
    if (loopback.word_clocks() > TRAINING_CLOCK_LIMIT)
        return "loopback training took " + std::to_string(loopback.word_clocks()) + " clocks";
    return "";
}

std::string error_fault(Loopback &loopback)
{
    for (int dq = 0; dq < 8; ++dq) {
        int errors = loopback.read_register(REG_ERRORS + dq);
        if (errors) return "DQ" + std::to_string(dq) + " counts " + std::to_string(errors) + " word errors";
    }
    return "";
}

// ----------------------------------------------------------------------
// FIFO over the whole delay range at ss
// ----------------------------------------------------------------------
// After training the data are delayed with the strobe, so a delay code
// moves only clk_rx against the word clock. The code is then walked one
// step every two word clocks across the range and back with the count
// running, and a word dropped or repeated at any crossing is an error.

constexpr int FIFO_SETTLE_CLOCKS = 32;
constexpr int FIFO_STEP_CLOCKS   = 2;
constexpr int FIFO_BASE_PHASES   = 8;

std::string fifo_sweep_fault(const Figures &figures, double rx_start_ps)
{
    LoopbackSettings settings = ss_settings(figures);
    settings.rx_phase_ps = 60.0;
    settings.rx_start_ps = rx_start_ps;
    Loopback loopback(settings);
    std::string fault = train_fault(loopback);
    if (!fault.empty()) return fault;

    loopback.follow_strobe();
    loopback.write_register(REG_DL, OVERRIDE | 0);
    loopback.run_word_clocks(FIFO_SETTLE_CLOCKS);
    loopback.write_register(REG_CONTROL, CONTROL_CLEAR_ERRORS);

    for (int pass = 0; pass < 2; ++pass)
        for (int step = 0; step < 128; ++step) {
            int code = pass == 0 ? step : 127 - step;
            loopback.write_register(REG_DL, OVERRIDE | code);
            loopback.run_word_clocks(FIFO_STEP_CLOCKS);
        }
    loopback.run_word_clocks(FIFO_SETTLE_CLOCKS);
    fault = error_fault(loopback);
    return fault.empty() ? "" : fault + " over the sweep";
}

// The sweep covers 3.8 UI, so it is repeated with the strobe arriving at
// eight times spread over the word, which starts the FIFO writes at
// every phase against the word clock.
Outcome fifo_sweep(Figures &figures)
{
    for (int base = 0; base < FIFO_BASE_PHASES; ++base) {
        double start = 2000.0 * base / FIFO_BASE_PHASES;
        std::string fault = fifo_sweep_fault(figures, start);
        if (!fault.empty()) return fail("strobe start " + std::to_string(static_cast<int>(start)) + " ps: " + fault);
    }
    return pass();
}

// ----------------------------------------------------------------------
// Word skew over the byte
// ----------------------------------------------------------------------
// Flight times differ by whole UI, up to more than a word. Each DQ's
// latency, 16 times its word delay less its slip, must differ from DQ0's
// by exactly its extra flight, so all eight return the same sent word.

Outcome word_skew(Figures &figures, const std::array<int, 8> &skew_ui, double rx_phase_ps)
{
    LoopbackSettings settings = ss_settings(figures);
    settings.rx_phase_ps = rx_phase_ps;
    for (int dq = 0; dq < 8; ++dq) settings.dq_flight_ps[dq] = skew_ui[dq] * settings.ui_ps;
    Loopback loopback(settings);
    std::string fault = train_fault(loopback);
    if (fault.empty()) {
        loopback.run_word_clocks(FIFO_SETTLE_CLOCKS);
        loopback.write_register(REG_CONTROL, CONTROL_CLEAR_ERRORS);
        loopback.run_word_clocks(64);
        fault = error_fault(loopback);
    }
    if (!fault.empty()) return fail(fault);

    int latency[8];
    for (int dq = 0; dq < 8; ++dq) {
        int align = loopback.read_register(REG_ALIGN + dq);
        latency[dq] = (align & 15) - 16 * ((align >> 4) & 3);
    }
    for (int dq = 1; dq < 8; ++dq) {
        int seen = latency[dq] - latency[0];
        int expected = skew_ui[dq] - skew_ui[0];
        if (seen != expected)
            return fail("DQ" + std::to_string(dq) + " returns a word " + std::to_string(seen) +
                        " bits from DQ0, skew " + std::to_string(expected));
    }
    return pass();
}

// ----------------------------------------------------------------------
// RX clock against the retimed bits
// ----------------------------------------------------------------------
// The logic's own clock latency moves clk_rx against ph3 while the bits
// stay where ph1 retimed them. A quarter cycle either way must still
// train with no flag, and then count no word error.

Outcome rx_latency(Figures &figures, double latency_ps)
{
    LoopbackSettings settings = ss_settings(figures);
    settings.rx_phase_ps = 60.0;
    settings.rx_latency_ps = latency_ps;
    Loopback loopback(settings);
    std::string fault = train_fault(loopback);
    if (fault.empty()) {
        loopback.run_word_clocks(FIFO_SETTLE_CLOCKS);
        loopback.write_register(REG_CONTROL, CONTROL_CLEAR_ERRORS);
        loopback.run_word_clocks(256);
        fault = error_fault(loopback);
    }
    return fault.empty() ? pass() : fail(fault);
}

}

void add_loopback_cases(std::vector<Case> &cases)
{
    cases.push_back({"ser16to4_phases", serialiser_phases});
    cases.push_back({"fifo_delay_sweep_ss", fifo_sweep});

    std::array<int, 8> spread = {0, 3, 6, 9, 12, 15, 18, 21};
    std::array<int, 8> mixed = {17, 0, 21, 5, 9, 13, 2, 19};
    cases.push_back({"loopback_word_skew_rising", [=](Figures &f) { return word_skew(f, spread, 60.0); }});
    cases.push_back({"loopback_word_skew_mixed", [=](Figures &f) { return word_skew(f, mixed, 310.0); }});
    cases.push_back({"rx_clock_quarter_early", [](Figures &f) { return rx_latency(f, -125.0); }});
    cases.push_back({"rx_clock_quarter_late", [](Figures &f) { return rx_latency(f, 125.0); }});
}

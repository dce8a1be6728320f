// ======================================================================
// cases_link.cpp : training cases around the link model
// ======================================================================

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <map>
#include <memory>
#include <tuple>

#include "bench.h"
#include "drift.h"
#include "eye_check.h"
#include "link.h"

using namespace huadq;

namespace {

// ----------------------------------------------------------------------
// Registers of the logic
// ----------------------------------------------------------------------

constexpr int REG_CONTROL    = 0x00;
constexpr int REG_PRBS       = 0x01;
constexpr int REG_DL         = 0x07;
constexpr int REG_VREF       = 0x08;
constexpr int REG_VREF_START = 0x10;
constexpr int REG_ALIGN      = 0x18;
constexpr int REG_ERRORS     = 0x20;

constexpr int CONTROL_START        = 0x0001;
constexpr int CONTROL_CLEAR_ERRORS = 0x0002;
constexpr int OVERRIDE             = 0x8000;

constexpr long   CLOCK_LIMIT = 8192;
constexpr double UI_S        = 125e-12;
constexpr double WORD_S      = 2e-9;

// ----------------------------------------------------------------------
// Tables and training
// ----------------------------------------------------------------------

std::map<std::string, Tables> table_cache;

const Tables &corner(const Figures &figures, const std::string &name)
{
    auto found = table_cache.find(name);
    if (found == table_cache.end())
        found = table_cache.emplace(name, Tables::read(figures.tables + "/" + name)).first;
    return found->second;
}

std::string text(const char *format, ...) __attribute__((format(printf, 1, 2)));

std::string text(const char *format, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

// empty when training ended cleanly inside the clock limit
std::string training_fault(const TrainResult &result)
{
    if (!result.done) return text("not done after %ld clocks", result.clocks);
    if (result.flags) return "flags " + flag_names(result.flags);
    if (result.training_clocks > TRAINING_CLOCK_LIMIT)
        return text("%ld training clocks, limit %ld", result.training_clocks, TRAINING_CLOCK_LIMIT);
    return "";
}

// Training again from a Vref start code. The write waits until the
// logic's own reset synchroniser has released the register block, since
// a write at reset release is lost.
constexpr long REGISTER_READY_CLOCKS = 8;

TrainResult train_from(Link &link, int vref_start)
{
    link.clock(link.knobs().reset_length + REGISTER_READY_CLOCKS);
    link.write_register(REG_VREF_START, vref_start);
    link.write_register(REG_CONTROL, CONTROL_START);
    return link.train(CLOCK_LIMIT);
}

// Code at which the node first passes the reference with no comparator
// offset. Step 0 rises with the code, step 1 falls.
int offset_free_code(const Tables &tables, int step)
{
    double reference = tables.summary.zq_ref_v;
    for (int code = 0; code < zq_codes; ++code) {
        double node = tables.zq_node_v[step][code];
        if (step == 0 ? node > reference : node < reference) return code;
    }
    return zq_codes - 1;
}

std::string zq_fault(const Tables &tables, const Codes &codes)
{
    int pu = offset_free_code(tables, 0);
    int pd = offset_free_code(tables, 1);
    if (std::abs(codes.pu - pu) > 1 || std::abs(codes.pd - pd) > 1)
        return text("pu %d pd %d, offset-free %d %d", codes.pu, codes.pd, pu, pd);
    return "";
}

// Error counts of the eight DQ over a number of word clocks. Words still
// in flight from an earlier pattern are let through first.
constexpr long FLUSH_CLOCKS = 32;

std::array<int, dq_count> read_errors(Link &link)
{
    std::array<int, dq_count> errors{};
    for (int dq = 0; dq < dq_count; ++dq) errors[dq] = link.read_register(REG_ERRORS + dq);
    return errors;
}

std::array<int, dq_count> count_errors(Link &link, long clocks)
{
    link.clock(FLUSH_CLOCKS);
    link.write_register(REG_CONTROL, CONTROL_CLEAR_ERRORS);
    link.clock(clocks);
    return read_errors(link);
}

std::string error_fault(const std::array<int, dq_count> &errors)
{
    for (int dq = 0; dq < dq_count; ++dq)
        if (errors[dq]) return text("DQ%d counts %d word errors", dq, errors[dq]);
    return "";
}

Knobs quiet_knobs(const Figures &figures)
{
    Knobs knobs;
    knobs.divider_state = 0;
    knobs.random_init_seed = figures.random_init_seed;
    return knobs;
}

// ----------------------------------------------------------------------
// Window checks
// ----------------------------------------------------------------------
// The chosen delay code must sit within 0.1 UI of the centre of a
// passing window whose two edges both lie inside the range.

// Distance in UI from the trained code to the nearest centre of a whole
// window, negative when there is none
double centre_distance_ui(const Tables &tables, const Knobs &knobs, const Codes &codes)
{
    PassMap map(tables, knobs, codes.dm);
    double chosen = tables.delay_s[codes.dl];
    double nearest = -1.0;
    for (const Run &run : passing_runs(map.delay_map(codes.vref))) {
        if (run.first == 0 || run.last == delay_codes - 1) continue;
        double centre = 0.5 * (tables.delay_s[run.first] + tables.delay_s[run.last]);
        double distance = std::fabs(chosen - centre) / UI_S;
        if (nearest < 0.0 || distance < nearest) nearest = distance;
    }
    return nearest;
}

std::string window_fault(const Tables &tables, const Knobs &knobs, const Codes &codes)
{
    double nearest = centre_distance_ui(tables, knobs, codes);
    if (nearest < 0.0) return "no whole window at the trained Vrefs";
    if (nearest > 0.1)
        return text("dl %d is %.3f UI from the nearest window centre", codes.dl, nearest);
    return "";
}

// Trained Vref of every DQ within 2 codes of the centre of its longest
// passing run at the trained delay
std::string vref_centre_fault(const Tables &tables, const Knobs &knobs, const Codes &codes)
{
    PassMap map(tables, knobs, codes.dm);
    for (int dq = 0; dq < dq_count; ++dq) {
        auto runs = passing_runs(map.vref_map(dq, codes.dl));
        if (runs.empty()) return text("DQ%d has no passing Vref at dl %d", dq, codes.dl);
        Run longest = *std::max_element(runs.begin(), runs.end(),
                                        [](const Run &a, const Run &b) { return a.length() < b.length(); });
        double centre = 0.5 * (longest.first + longest.last);
        if (std::fabs(codes.vref[dq] - centre) > 2.0)
            return text("DQ%d Vref %d, passing %d to %d", dq, codes.vref[dq], longest.first, longest.last);
    }
    return "";
}

// ----------------------------------------------------------------------
// Case bodies
// ----------------------------------------------------------------------

Outcome train_corner(Figures &figures, const std::string &name)
{
    const Tables &tables = corner(figures, name);
    Knobs knobs = quiet_knobs(figures);
    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    if (name == "tt") figures.training_clocks_nominal = result.training_clocks;

    std::string fault = training_fault(result);
    if (fault.empty()) fault = zq_fault(tables, result.codes);
    if (fault.empty()) fault = window_fault(tables, knobs, result.codes);
    if (fault.empty()) fault = error_fault(count_errors(link, 64));
    return fault.empty() ? pass() : fail(fault);
}

// The logic restarts its counts when training completes, so they must
// read zero from then on without a clear.
Outcome errors_after_done(Figures &figures)
{
    Link link(corner(figures, "tt"), quiet_knobs(figures));
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (!fault.empty()) return fail(fault);
    link.clock(64);
    fault = error_fault(read_errors(link));
    return fault.empty() ? pass() : fail(fault + " since train_done");
}

Outcome zq_resistor(Figures &figures, ZqResistor resistor)
{
    Knobs knobs = quiet_knobs(figures);
    knobs.zq_resistor = resistor;
    Link link(corner(figures, "tt"), knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    bool flagged = result.done && (result.flags & FLAG_ZQ_TIMEOUT);
    if (resistor == ZqResistor::missing) figures.zq_timeout_flagged = flagged ? 1 : 0;
    if (!flagged)
        return fail(text("done %d flags %s after %ld clocks", result.done,
                         flag_names(result.flags).c_str(), result.clocks));
    return pass();
}

// Replica nodes with the offset-free codes at a chosen place in the
// range, 2.5% of leg resistance a code
Tables zq_tables_at(const Tables &base, int pu_centre, int pd_centre)
{
    Tables tables = base;
    const double vddq = tables.summary.vdd_v;
    for (int code = 0; code < zq_codes; ++code) {
        double pull_up = std::exp(-0.025 * (code - pu_centre - 0.3));
        tables.zq_node_v[0][code] = vddq / (1.0 + pull_up);
        double pull_down = std::exp(-0.025 * (code - pd_centre - 0.3));
        tables.zq_node_v[1][code] = vddq * pull_down / (1.0 + pull_down);
    }
    tables.summary.zq_pu_code = pu_centre;
    return tables;
}

// ZQ only: clocks until the strobe is enabled
Outcome zq_offset(Figures &figures, const std::string &name, int pu_centre, int pd_centre,
                  double offset_v)
{
    const Tables &base = corner(figures, name);
    Tables tables = pu_centre < 0 ? base : zq_tables_at(base, pu_centre, pd_centre);
    Knobs knobs = quiet_knobs(figures);
    knobs.zq_offset_v = offset_v;
    Link link(tables, knobs);
    while (!link.dqs_enable() && !link.train_done() && link.clocks() < 2048) link.clock();

    if (link.train_flags() & FLAG_ZQ_TIMEOUT) return fail("zq_timeout");
    if (!link.dqs_enable()) return fail(text("ZQ not finished after %ld clocks", link.clocks()));
    std::string fault = zq_fault(tables, link.codes());
    return fault.empty() ? pass() : fail(fault);
}

// Delay line whose range holds the passing window a chosen number of
// times
Tables delay_span(const Tables &base, double span_ui)
{
    Tables tables = base;
    double first = tables.delay_s[0];
    for (int code = 0; code < delay_codes; ++code)
        tables.delay_s[code] = first + span_ui * UI_S * code / (delay_codes - 1);
    return tables;
}

Outcome window_case(Figures &figures, double span_ui, int eighths, bool record)
{
    Tables tables = delay_span(corner(figures, "tt"), span_ui);
    Knobs knobs = quiet_knobs(figures);
    knobs.skew_s = eighths * UI_S / 8.0;
    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    if (record) figures.training_clocks_two_windows = result.training_clocks;

    std::string fault = training_fault(result);
    if (fault.empty()) fault = window_fault(tables, knobs, result.codes);
    return fault.empty() ? pass() : fail(fault);
}

Outcome skew_case(Figures &figures, const std::string &name, int eighths)
{
    const Tables &tables = corner(figures, name);
    Knobs knobs = quiet_knobs(figures);
    knobs.skew_s = eighths * UI_S / 8.0;
    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (fault.empty()) fault = window_fault(tables, knobs, result.codes);
    return fault.empty() ? pass() : fail(fault);
}

// Vref code nearest a level
int vref_code_at(const Tables &tables, double level)
{
    int best = 0;
    for (int code = 1; code < vref_codes; ++code)
        if (std::fabs(tables.vref_v[code] - level) < std::fabs(tables.vref_v[best] - level)) best = code;
    return best;
}

// Peak-distortion eye height of the pulse at its best instant, dm 0
double eye_height(const Tables &tables)
{
    Pulse pulse(tables);
    double best = 0.0;
    for (double t = pulse.first_s(); t < pulse.last_s() - pulse.ui(); t += 1e-12) {
        double cursor = pulse.p(t);
        double spread = 0.0;
        for (double other = t - pulse.ui(); other > pulse.first_s(); other -= pulse.ui())
            spread += std::fabs(pulse.p(other));
        for (double other = t + pulse.ui(); other < pulse.last_s(); other += pulse.ui())
            spread += std::fabs(pulse.p(other));
        best = std::max(best, cursor - spread);
    }
    return best;
}

// Start 29 mV below the middle of the eye with DQ0 slicer 0 at -2 sigma
Outcome start_low(Figures &figures, const std::string &name, bool record)
{
    const Tables &tables = corner(figures, name);
    Knobs knobs = quiet_knobs(figures);
    Link reference(tables, knobs);
    TrainResult undisturbed = reference.train(CLOCK_LIMIT);

    double middle = 0.5 * (tables.summary.high_v + tables.summary.low_v);
    knobs.extra_offset_v[0][0] = -0.020 - tables.slicers[0][0].offset_v;
    Link link(tables, knobs);
    TrainResult result = train_from(link, vref_code_at(tables, middle - 0.029));
    if (record) figures.training_clocks_retry = result.training_clocks;

    std::string fault = training_fault(result);
    if (fault.empty()) fault = window_fault(tables, knobs, result.codes);
    if (fault.empty()) fault = error_fault(count_errors(link, 64));
    if (fault.empty() && record && result.training_clocks < undisturbed.training_clocks + 100)
        fault = text("no retry was needed (%ld clocks against %ld)", result.training_clocks,
                     undisturbed.training_clocks);
    return fault.empty() ? pass() : fail(fault);
}

Outcome small_eye(Figures &figures)
{
    const Tables &tables = corner(figures, "ss");
    double height = eye_height(tables);
    if (height <= 0.0) return fail(text("nominal eye is closed, %.1f mV", 1e3 * height));
    Knobs knobs = quiet_knobs(figures);
    knobs.pulse_scale = 0.060 / height;
    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (fault.empty()) fault = window_fault(tables, knobs, result.codes);
    return fault.empty() ? pass() : fail(fault);
}

Outcome vref_centre(Figures &figures)
{
    const Tables &tables = corner(figures, "tt");
    Knobs knobs = quiet_knobs(figures);
    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (fault.empty()) fault = vref_centre_fault(tables, knobs, result.codes);
    return fault.empty() ? pass() : fail(fault);
}

// A DAC that reaches well above the high level, so its top codes leave
// every slicer at zero. Those codes give a run longer than the eye's, so
// a sweep that passed them would centre there, and set by override they
// must count errors.
Outcome codes_above_high(Figures &figures)
{
    Tables tables = corner(figures, "tt");
    const double vddq = tables.summary.vdd_v;
    for (int code = 0; code < vref_codes; ++code)
        tables.vref_v[code] = vddq * (0.70 + 0.60 * code / (vref_codes - 1));

    Knobs knobs = quiet_knobs(figures);
    Link link(tables, knobs);
    double middle = 0.5 * (tables.summary.high_v + tables.summary.low_v);
    TrainResult result = train_from(link, vref_code_at(tables, middle));
    std::string fault = training_fault(result);
    if (fault.empty()) fault = vref_centre_fault(tables, knobs, result.codes);
    if (!fault.empty()) return fail(fault);

    double lowest_offset = 1.0;
    for (const auto &dq : tables.slicers)
        for (const auto &slicer : dq) lowest_offset = std::min(lowest_offset, slicer.offset_v);
    int above = vref_code_at(tables, tables.summary.high_v - lowest_offset + 0.010);
    if (tables.vref_v[above] + lowest_offset < tables.summary.high_v + 0.005)
        return fail("no Vref code lies above the high level");

    for (int dq = 0; dq < dq_count; ++dq) link.write_register(REG_VREF + dq, OVERRIDE | above);
    auto errors = count_errors(link, 32);
    for (int dq = 0; dq < dq_count; ++dq)
        if (errors[dq] == 0) return fail(text("DQ%d passes at Vref code %d above the high level", dq, above));
    return pass();
}

Outcome strobe_stopped(Figures &figures, long stop_clock)
{
    Knobs knobs = quiet_knobs(figures);
    knobs.strobe_stop_clock = stop_clock;
    Link link(corner(figures, "tt"), knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    if (!result.done) return fail(text("not done after %ld clocks", result.clocks));
    if (!(result.flags & FLAG_STROBE_STOPPED)) return fail("flags " + flag_names(result.flags));
    if (result.training_clocks > TRAINING_CLOCK_LIMIT)
        return fail(text("%ld training clocks", result.training_clocks));
    return pass();
}

// The RX side is moved against the word clock while the data keep their
// place in the eye, so a lost or doubled word shows as checker errors.
Outcome rx_phase(Figures &figures, double phase_ui)
{
    Knobs knobs = quiet_knobs(figures);
    knobs.rx_phase_s = phase_ui * UI_S;
    Link link(corner(figures, "ss"), knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (fault.empty()) fault = error_fault(count_errors(link, 128));
    return fault.empty() ? pass() : fail(fault);
}

// Flight times that differ by whole UI keep every DQ at the same place in
// the eye. Each DQ's latency, 16 words plus slip, must follow its skew.
Outcome word_skew(Figures &figures, const std::array<int, dq_count> &skew_ui, int divider,
                  double rx_phase_ui)
{
    Knobs knobs = quiet_knobs(figures);
    knobs.divider_state = divider;
    knobs.rx_phase_s = rx_phase_ui * UI_S;
    for (int dq = 0; dq < dq_count; ++dq) knobs.dq_skew_s[dq] = skew_ui[dq] * UI_S;
    Link link(corner(figures, "tt"), knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (fault.empty()) fault = error_fault(count_errors(link, 64));
    if (!fault.empty()) return fail(fault);

    std::array<int, dq_count> latency{};
    for (int dq = 0; dq < dq_count; ++dq) {
        int align = link.read_register(REG_ALIGN + dq);
        int slip = align & 15;
        int delay = (align >> 4) & 3;
        latency[dq] = slip - 16 * delay;
    }
    for (int dq = 1; dq < dq_count; ++dq) {
        int expected = skew_ui[dq] - skew_ui[0];
        int seen = latency[dq] - latency[0];
        if (seen != expected)
            return fail(text("DQ%d returns a word %d bits from DQ0, skew %d", dq, seen, expected));
    }
    return pass();
}

Outcome reset_in_training(Figures &figures, long reset_clock)
{
    const Tables &tables = corner(figures, "tt");
    Knobs knobs = quiet_knobs(figures);
    Link reference(tables, knobs);
    TrainResult expected = reference.train(CLOCK_LIMIT);

    knobs.reset_clock = reset_clock;
    Link link(tables, knobs);
    link.clock(reset_clock + knobs.reset_length);
    if (link.train_done()) return fail(text("training was done before clock %ld", reset_clock));
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (fault.empty()) {
        const Codes &a = expected.codes, &b = result.codes;
        if (a.pu != b.pu || a.pd != b.pd || a.dl != b.dl || a.vref != b.vref)
            fault = text("codes differ from an undisturbed run (dl %d against %d)", b.dl, a.dl);
    }
    if (fault.empty()) fault = error_fault(count_errors(link, 64));
    return fault.empty() ? pass() : fail(fault);
}

// PRBS-7 to PRBS-15 and back. The old sequence still in flight is let
// through before the count starts.
Outcome prbs_switch(Figures &figures)
{
    Link link(corner(figures, "tt"), quiet_knobs(figures));
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (!fault.empty()) return fail(fault);

    for (int select : {1, 0, 1, 0}) {
        link.write_register(REG_PRBS, select);
        fault = error_fault(count_errors(link, 128));
        if (!fault.empty()) return fail(text("PRBS-%d: ", select ? 15 : 7) + fault);
    }
    return pass();
}

// The strobe path's latency from 0 to 2.5 word clocks. Each code of the
// reference sweep is held until its edges, the receive pipeline and the
// checker's history have passed, and then checked over 32 words, in
// which every slicer meets every bit of the PRBS-7 period, so the
// reference window does not depend on where its words fall in the
// sequence.
constexpr long REFERENCE_SETTLE_CLOCKS = 24;
constexpr long REFERENCE_CHECK_CLOCKS  = 32;

std::vector<bool> reference_map(Link &link)
{
    std::vector<bool> map(delay_codes);
    for (int code = 0; code < delay_codes; ++code) {
        link.write_register(REG_DL, OVERRIDE | code);
        link.clock(REFERENCE_SETTLE_CLOCKS);
        link.write_register(REG_CONTROL, CONTROL_CLEAR_ERRORS);
        link.clock(REFERENCE_CHECK_CLOCKS);
        auto errors = read_errors(link);
        map[code] = std::all_of(errors.begin(), errors.end(), [](int count) { return count == 0; });
    }
    link.write_register(REG_DL, 0);
    return map;
}

Outcome strobe_latency(Figures &figures, int eighths)
{
    const Tables &tables = corner(figures, "ss");
    Knobs knobs = quiet_knobs(figures);
    knobs.strobe_latency_s = eighths * WORD_S / 8.0;
    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (!fault.empty()) return fail(fault);

    // The whole window nearest the trained code
    int dl = result.codes.dl;
    double centre = -1.0;
    for (const Run &run : passing_runs(reference_map(link))) {
        if (run.first == 0 || run.last == delay_codes - 1) continue;
        double middle = 0.5 * (run.first + run.last);
        if (centre < 0.0 || std::fabs(middle - dl) < std::fabs(centre - dl)) centre = middle;
    }
    if (centre < 0.0) return fail(text("no whole window in the reference sweep, dl %d", dl));
    if (std::fabs(dl - centre) > 1.0)
        return fail(text("dl %d, reference window centre %.1f", dl, centre));
    return pass();
}

Outcome dac_settling(Figures &figures)
{
    const Tables &tables = corner(figures, "ss");
    Knobs slow = quiet_knobs(figures);
    Knobs instant = quiet_knobs(figures);
    instant.dac_tau_s = 0.0;

    Link settling(tables, slow);
    TrainResult measured = settling.train(CLOCK_LIMIT);
    Link ideal(tables, instant);
    TrainResult reference = ideal.train(CLOCK_LIMIT);

    std::string fault = training_fault(measured);
    if (!fault.empty()) return fail("settling DAC: " + fault);
    fault = training_fault(reference);
    if (!fault.empty()) return fail("instant DAC: " + fault);
    for (int dq = 0; dq < dq_count; ++dq)
        if (measured.codes.vref[dq] != reference.codes.vref[dq])
            return fail(text("DQ%d Vref %d against %d with an instant DAC", dq,
                             measured.codes.vref[dq], reference.codes.vref[dq]));
    if (measured.codes.dl != reference.codes.dl)
        return fail(text("dl %d against %d with an instant DAC", measured.codes.dl, reference.codes.dl));
    return pass();
}


// ----------------------------------------------------------------------
// Re-centre command
// ----------------------------------------------------------------------
// The strobe path of the ss tables (105 C) moves 48 ps earlier, as the
// delay line alone does at code 47 when the slice cools to -40 C. Every
// phase edge and slicer instant moves while the line keeps its slope,
// so the command must find the same window 48 ps further up the line.
// Moved 80 ps, past half a UI, the nearest window is the one a UI away,
// and the command must frame the words again by its own check.

constexpr int    REG_TRAIN_CLOCKS = 0x03;
constexpr int    CONTROL_RECENTRE = 0x0004;
constexpr double COOLING_SHIFT_S  = -48e-12;
constexpr double FAR_SHIFT_S      = -80e-12;
constexpr double MARGIN_LIMIT_UI  = 0.25;
constexpr long   COMMAND_LIMIT    = 2048;    // two sweeps, two framing checks and an alignment
constexpr long   SETTLE_CLOCKS    = 64;

Tables strobe_moved(const Tables &base, double shift_s)
{
    Tables tables = base;
    const double cycle = 4.0 * UI_S;
    auto moved = [&](double time) {
        double value = std::fmod(time + shift_s, cycle);
        return value < 0.0 ? value + cycle : value;
    };
    for (double &phase : tables.summary.phase_s) phase = moved(phase);
    for (auto &dq : tables.slicers)
        for (auto &slicer : dq) slicer.instant_s = moved(slicer.instant_s);
    return tables;
}

// Delay code that makes up a shift of the strobe path from code `from`
int code_after_shift(const Tables &tables, int from, double shift_s)
{
    int best = 0;
    for (int code = 1; code < delay_codes; ++code)
        if (std::fabs(tables.delay_s[code] - tables.delay_s[from] + shift_s) <
            std::fabs(tables.delay_s[best] - tables.delay_s[from] + shift_s))
            best = code;
    return best;
}

std::array<int, dq_count> read_alignment(Link &link)
{
    std::array<int, dq_count> words{};
    for (int dq = 0; dq < dq_count; ++dq) words[dq] = link.read_register(REG_ALIGN + dq);
    return words;
}

// Margins at 1e-12 with the corner's noise and jitter
Margins noisy_margins(const Tables &tables, const Codes &codes)
{
    Knobs knobs;
    knobs.noise_rms_v = 2e-3;
    knobs.jitter_rms_s = 1e-12;
    Point point;
    point.dm = codes.dm;
    point.dl = codes.dl;
    point.vref = codes.vref;
    return estimate_margins(tables, knobs, point);
}

// ----------------------------------------------------------------------
// De-emphasis choice
// ----------------------------------------------------------------------
// As huadq_model --dm auto chooses: one training at each setting, a
// setting that does not train cleanly left out, and the one whose
// smaller margin against its limit is largest kept.

constexpr double MARGIN_LIMIT_V = 12e-3;

struct DmChoice {
    int dm = -1;
    std::string fault;
    std::array<Margins, dm_settings> margins{};
    std::array<bool, dm_settings> trained{};
};

DmChoice choose_dm(const Tables &tables, const Knobs &knobs)
{
    DmChoice choice;
    double best_score = 0.0;
    for (int dm = 0; dm < dm_settings; ++dm) {
        Knobs setting = knobs;
        setting.dm_code = dm;
        Link link(tables, setting);
        TrainResult result = link.train(CLOCK_LIMIT);
        if (!training_fault(result).empty()) continue;
        if (result.codes.dm != dm) {
            choice.fault = text("DM reads %d after a training at dm %d", result.codes.dm, dm);
            return choice;
        }

        Margins margins = noisy_margins(tables, result.codes);
        double score = std::min(margins.margin_ui / MARGIN_LIMIT_UI, margins.margin_v / MARGIN_LIMIT_V);
        choice.margins[dm] = margins;
        choice.trained[dm] = true;
        if (choice.dm < 0 || score > best_score) {
            choice.dm = dm;
            best_score = score;
        }
    }
    if (choice.dm < 0) choice.fault = "no de-emphasis setting trains cleanly";
    return choice;
}

std::string choice_text(const DmChoice &choice)
{
    std::string timing, voltage;
    for (int dm = 0; dm < dm_settings; ++dm) {
        const char *separator = dm ? " " : "";
        if (!choice.trained[dm]) {
            timing += separator + std::string("-");
            voltage += separator + std::string("-");
            continue;
        }
        timing += separator + text("%.3f", choice.margins[dm].margin_ui);
        voltage += separator + text("%.1f", 1e3 * choice.margins[dm].margin_v);
    }
    return text("dm %d chosen from %s UI and %s mV at dm 0 to 3", choice.dm, timing.c_str(), voltage.c_str());
}

// Empty when the command ran and train_done rose again within the limit
std::string command_fault(Link &link)
{
    link.write_register(REG_CONTROL, CONTROL_RECENTRE);
    long issued = link.clocks();
    while (link.train_done() && link.clocks() < issued + 8) link.clock();
    if (link.train_done()) return "train_done stayed high after the command";
    while (!link.train_done() && link.clocks() < issued + COMMAND_LIMIT) link.clock();
    if (!link.train_done()) return text("command not done after %ld clocks", COMMAND_LIMIT);
    return "";
}

// With `best_dm` the de-emphasis is chosen first and written before the
// training, and the detail line gives the choice and the margins
Outcome recentre_after_drift(Figures &figures, bool command, double shift_s, bool best_dm = false)
{
    const bool far = std::fabs(shift_s) > 0.5 * UI_S;
    const Tables &tables = corner(figures, "ss");
    Knobs knobs = quiet_knobs(figures);
    std::string detail;
    auto finish = [&](Outcome outcome) {
        outcome.detail = detail;
        return outcome;
    };

    if (best_dm) {
        DmChoice choice = choose_dm(tables, knobs);
        if (!choice.fault.empty()) return fail(choice.fault);
        knobs.dm_code = choice.dm;
        detail = choice_text(choice);
    }

    Link link(tables, knobs);
    TrainResult result = link.train(CLOCK_LIMIT);
    std::string fault = training_fault(result);
    if (!fault.empty()) return finish(fail(fault));
    if (best_dm) detail += text(", trained dl %d", result.codes.dl);

    link.clock(SETTLE_CLOCKS);
    std::array<int, dq_count> aligned = read_alignment(link);
    CaptureTiming framed = link.last_capture();
    Tables moved = strobe_moved(tables, shift_s);
    link.set_tables(moved);
    link.clock(SETTLE_CLOCKS);

    // Without the command the case must bite
    if (!command) {
        Margins margins = noisy_margins(moved, result.codes);
        auto errors = count_errors(link, 128);
        long total = 0;
        for (int count : errors) total += count;
        if (best_dm)
            detail += text(", %ld word errors and timing margin %.3f UI in a window of %.3f UI after the shift",
                           total, margins.margin_ui, margins.window_ui);
        if (total == 0 && margins.margin_ui >= MARGIN_LIMIT_UI)
            return finish(fail(text("no word error and %.3f UI of margin in a window of %.3f UI after the shift",
                                    margins.margin_ui, margins.window_ui)));
        return finish(pass());
    }

    // Fresh training on the moved tables at the same setting, for the
    // detail line alone
    if (best_dm) {
        Link fresh_link(moved, knobs);
        TrainResult fresh = fresh_link.train(CLOCK_LIMIT);
        std::string fresh_fault = training_fault(fresh);
        if (fresh_fault.empty())
            detail += text(", fresh dl %d with timing margin %.3f UI", fresh.codes.dl,
                           noisy_margins(moved, fresh.codes).margin_ui);
        else
            detail += ", fresh training " + fresh_fault;
    }

    fault = command_fault(link);
    if (!fault.empty()) return finish(fail(fault));
    if (link.train_flags()) return finish(fail("flags " + flag_names(link.train_flags())));
    long command_clocks = -1;
    if (!far) command_clocks = link.read_register(REG_TRAIN_CLOCKS);
    if (!far && !best_dm) figures.recentre_clocks = command_clocks;

    Codes codes = link.codes();
    Margins margins = noisy_margins(moved, codes);
    if (best_dm) {
        detail += text(", command dl %d", codes.dl);
        if (!far) detail += text(" in %ld clocks", command_clocks);
        detail += text(" with timing margin %.3f UI in a window of %.3f UI", margins.margin_ui, margins.window_ui);
    }
    std::array<int, dq_count> realigned = read_alignment(link);
    if (!far) {
        int expected = code_after_shift(moved, result.codes.dl, shift_s);
        if (std::abs(codes.dl - expected) > 2)
            return finish(fail(text("dl %d after the command, %d before, %d makes up the shift", codes.dl,
                                    result.codes.dl, expected)));
        if (realigned != aligned) return finish(fail("slip or word delay changed"));
    }

    StatisticalEye before_eye(Pulse(tables), codes.dm, 0.0, 0.0);
    StatisticalEye after_eye(Pulse(moved), codes.dm, 0.0, 0.0);
    int framing = framing_shift(UI_S, before_eye, framed, after_eye, link.last_capture());
    int delivered = delivered_shift(framing, aligned, realigned);
    if (delivered) return finish(fail(text("words moved by %d bits after the command", delivered)));

    // Counting restarts when the command completes, as after training
    link.clock(FLUSH_CLOCKS + 128);
    fault = error_fault(read_errors(link));
    if (!fault.empty()) return finish(fail(fault + " after the command"));
    if (margins.margin_ui < MARGIN_LIMIT_UI)
        return finish(fail(text("%.3f UI of margin in a window of %.3f UI after the command", margins.margin_ui,
                                margins.window_ui)));
    return finish(pass());
}

// ----------------------------------------------------------------------
// Re-centre command at a range end
// ----------------------------------------------------------------------
// The delay line alone moves 48 ps at code 47 between 105 and -40 C at
// ss, and its move at another code is taken in proportion to its delay
// there. The strobe of the tables is first moved in steps of 4 ps until
// training lands near one end of the line, and then by the line's move
// at the trained code, earlier on cooling and later on warming, which
// cuts the old window at that end.

constexpr double LINE_SHIFT_S    = 48e-12;
constexpr int    LINE_SHIFT_CODE = 47;
constexpr double PLACING_STEP_S  = 4e-12;
constexpr int    PLACING_STEPS   = 32;
constexpr double FRESH_MARGIN_UI = 0.03;
constexpr int    COARSE_STEP     = 4;

// A line of 1.2 UI holds one window of about 0.6 UI, which the move cuts
constexpr double NO_WINDOW_SPAN_UI = 1.2;

enum class Change { cooling, warming };

double line_shift(const Tables &tables, int code, Change change)
{
    double shift = LINE_SHIFT_S * tables.delay_s[code] / tables.delay_s[LINE_SHIFT_CODE];
    return change == Change::cooling ? -shift : shift;
}

// Windows the coarse sweep can take at the trained Vrefs: a failing
// coarse code on both sides and at least two coarse codes inside
int sweep_windows(const Tables &tables, const Knobs &knobs, const Codes &codes)
{
    const int last_coarse = (delay_codes - 1) / COARSE_STEP * COARSE_STEP;
    PassMap map(tables, knobs, codes.dm);
    int count = 0;
    for (const Run &run : passing_runs(map.delay_map(codes.vref))) {
        int inside = run.last / COARSE_STEP - (run.first + COARSE_STEP - 1) / COARSE_STEP + 1;
        if (run.first > 0 && run.last < last_coarse && inside >= 2) ++count;
    }
    return count;
}

struct Placed {
    std::unique_ptr<Link> link;
    TrainResult result;
    double offset_s = 0.0;
};

// First strobe move from 0 in steps of 4 ps whose training ends with no
// flag at a code that `wanted` accepts, or no link
Placed place_training(const Tables &base, const Knobs &knobs, const std::function<bool(int)> &wanted)
{
    for (int step = 0; step < PLACING_STEPS; ++step) {
        Placed placed;
        placed.offset_s = step * PLACING_STEP_S;
        placed.link = std::make_unique<Link>(strobe_moved(base, placed.offset_s), knobs);
        placed.result = placed.link->train(CLOCK_LIMIT);
        if (training_fault(placed.result).empty() && wanted(placed.result.codes.dl)) return placed;
    }
    return {};
}

// With `cut_only` the move must leave no window to take, so only the
// flag passes
Outcome recentre_at_end(Figures &figures, const Tables &base, Change change,
                        const std::function<bool(int)> &wanted, bool cut_only)
{
    Knobs knobs = quiet_knobs(figures);
    Placed placed = place_training(base, knobs, wanted);
    if (!placed.link) return fail("no strobe move of 0 to 124 ps trains at the wanted code");
    Link &link = *placed.link;
    const Codes trained = placed.result.codes;

    double shift = line_shift(base, trained.dl, change);
    Tables judged = strobe_moved(base, placed.offset_s + shift);
    Link fresh_link(judged, knobs);
    TrainResult fresh = fresh_link.train(CLOCK_LIMIT);
    std::string fault = training_fault(fresh);
    if (!fault.empty()) return fail("fresh training: " + fault);
    double fresh_margin = noisy_margins(judged, fresh.codes).margin_ui;
    int windows = sweep_windows(judged, knobs, trained);
    if (cut_only && windows) return fail(text("the move leaves %d windows to take", windows));

    link.clock(SETTLE_CLOCKS);
    std::array<int, dq_count> aligned = read_alignment(link);
    CaptureTiming framed = link.last_capture();
    link.set_tables(judged);
    link.clock(SETTLE_CLOCKS);
    fault = command_fault(link);
    if (!fault.empty()) return fail(fault);

    // A command that gives up slews back to the old code after train_done
    int flags = link.train_flags();
    long clocks = link.read_register(REG_TRAIN_CLOCKS);
    if (flags) link.clock(SETTLE_CLOCKS);
    Codes codes = link.codes();
    Outcome outcome;
    auto off_centre = [&](const Codes &point) {
        double distance = centre_distance_ui(judged, knobs, point);
        return distance < 0.0 ? std::string("no whole window") : text("%.3f UI from a centre", distance);
    };
    outcome.detail = text("strobe %+.0f ps, trained dl %d, moved %+.1f ps, %d windows to take, command dl %d "
                          "(%s) flags %s in %ld clocks, fresh dl %d (%s)",
                          1e12 * placed.offset_s, trained.dl, 1e12 * shift, windows, codes.dl,
                          off_centre(codes).c_str(), flag_names(flags).c_str(), clocks, fresh.codes.dl,
                          off_centre(fresh.codes).c_str());

    // With no window to take the old code is kept under strobe_timeout
    if (flags) {
        if (windows) fault = "flags " + flag_names(flags) + text(" with %d windows to take", windows);
        else if (flags != FLAG_STROBE_TIMEOUT) fault = "flags " + flag_names(flags);
        else if (codes.dl != trained.dl) fault = text("dl %d after the command, trained %d", codes.dl, trained.dl);
        outcome.pass = fault.empty();
        outcome.reason = fault;
        return outcome;
    }
    if (!windows) {
        outcome.reason = "no flag, although no window is left to take";
        return outcome;
    }

    fault = window_fault(judged, knobs, codes);
    if (fault.empty()) {
        StatisticalEye before_eye(Pulse(base), codes.dm, 0.0, 0.0);
        StatisticalEye after_eye(Pulse(judged), codes.dm, 0.0, 0.0);
        int framing = framing_shift(UI_S, before_eye, framed, after_eye, link.last_capture());
        int delivered = delivered_shift(framing, aligned, read_alignment(link));
        if (delivered) fault = text("words moved by %d bits after the command", delivered);
    }
    if (fault.empty()) {
        link.clock(FLUSH_CLOCKS + 128);
        fault = error_fault(read_errors(link));
        if (!fault.empty()) fault += " after the command";
    }
    double margin = noisy_margins(judged, codes).margin_ui;
    outcome.detail += text(", timing margin %.3f UI, fresh %.3f UI", margin, fresh_margin);
    if (fault.empty() && margin < fresh_margin - FRESH_MARGIN_UI)
        fault = text("%.3f UI of margin against %.3f UI from a fresh training", margin, fresh_margin);
    outcome.pass = fault.empty();
    outcome.reason = fault;
    return outcome;
}

// Training on the short line with the strobe moved over two UI, where
// the coarse sweep can pass one code alone at a ragged edge while every
// whole run is cut by a range end
constexpr double SHORT_LINE_STEP_S = 8e-12;
constexpr int    SHORT_LINE_STEPS  = 15;

Outcome short_line(Figures &figures)
{
    const Tables base = delay_span(corner(figures, "ss"), NO_WINDOW_SPAN_UI);
    Knobs knobs = quiet_knobs(figures);
    for (int step = -SHORT_LINE_STEPS; step <= SHORT_LINE_STEPS; ++step) {
        double shift = step * SHORT_LINE_STEP_S;
        Tables tables = strobe_moved(base, shift);
        Link link(tables, knobs);
        TrainResult result = link.train(CLOCK_LIMIT);
        std::string fault = training_fault(result);
        const Codes &codes = result.codes;
        if (fault.empty() && !PassMap(tables, knobs, codes.dm).delay_map(codes.vref)[codes.dl])
            fault = text("dl %d fails at the trained Vrefs", codes.dl);
        if (!fault.empty()) return fail(text("strobe %+.0f ps: ", 1e12 * shift) + fault);
    }
    return pass();
}

}

// ----------------------------------------------------------------------
// Case list
// ----------------------------------------------------------------------

void add_link_cases(std::vector<Case> &cases)
{
    // nominal training
    for (const char *name : {"tt", "ss", "ff"})
        cases.push_back({std::string("train_") + name,
                         [name](Figures &f) { return train_corner(f, name); }});

    cases.push_back({"errors_after_done", errors_after_done});

    // ZQ resistor faults
    cases.push_back({"zq_missing", [](Figures &f) { return zq_resistor(f, ZqResistor::missing); }});
    cases.push_back({"zq_shorted", [](Figures &f) { return zq_resistor(f, ZqResistor::shorted); }});

    // ZQ comparator offset, R1 at both ends of the range
    for (auto [end, pu, pd] : {std::tuple{"low", 6, 8}, std::tuple{"high", 57, 55}})
        for (int millivolts : {-15, 0, 15}) {
            std::string name = text("zq_offset_%s_%+d", end, millivolts);
            cases.push_back({name, [=](Figures &f) { return zq_offset(f, "tt", pu, pd, 1e-3 * millivolts); }});
        }

    // ZQ comparator offset, S5 at the slow and fast corners
    for (const char *name : {"ss", "ff"})
        for (int millivolts : {-30, 30})
            cases.push_back({text("zq_offset_%s_%+d", name, millivolts),
                             [=](Figures &f) { return zq_offset(f, name, -1, -1, 1e-3 * millivolts); }});

    // R2 windows, channel delay in eighths of a UI
    for (int eighths = 0; eighths < 8; ++eighths)
        cases.push_back({text("two_windows_%d_8", eighths),
                         [=](Figures &f) { return window_case(f, 2.4, eighths, eighths == 0); }});
    for (int eighths = 0; eighths < 8; ++eighths)
        cases.push_back({text("window_cut_%d_8", eighths),
                         [=](Figures &f) { return window_case(f, 1.7, eighths, false); }});

    // S1 strobe-to-data skew
    for (const char *name : {"ss", "ff"})
        for (int eighths = 0; eighths < 8; ++eighths)
            cases.push_back({text("skew_%s_%d_8", name, eighths),
                             [=](Figures &f) { return skew_case(f, name, eighths); }});

    // R6 and R8
    cases.push_back({"vref_start_low_ff", [](Figures &f) { return start_low(f, "ff", false); }});
    cases.push_back({"vref_start_low_ss", [](Figures &f) { return start_low(f, "ss", true); }});
    cases.push_back({"eye_60mv", small_eye});
    cases.push_back({"vref_centre", vref_centre});
    cases.push_back({"vref_above_high", codes_above_high});
    cases.push_back({"strobe_stopped_start", [](Figures &f) { return strobe_stopped(f, 0); }});
    cases.push_back({"strobe_stopped_sweep", [](Figures &f) { return strobe_stopped(f, 300); }});

    // R11 RX phase over the delay range at ss
    for (int step = 0; step < 20; ++step) {
        double phase = 3.8 * step / 19.0;
        cases.push_back({text("rx_phase_%.2f_ui", phase), [=](Figures &f) { return rx_phase(f, phase); }});
    }

    // S3 word skew and FIFO start
    std::array<int, dq_count> spread = {0, 3, 6, 9, 12, 15, 18, 21};
    std::array<int, dq_count> mixed = {17, 0, 21, 5, 9, 13, 2, 19};
    cases.push_back({"word_skew_rising", [=](Figures &f) { return word_skew(f, spread, 0, 0.0); }});
    cases.push_back({"word_skew_mixed", [=](Figures &f) { return word_skew(f, mixed, 1, 1.7); }});
    cases.push_back({"word_skew_late_fifo", [=](Figures &f) { return word_skew(f, mixed, 0, 3.1); }});

    // reset in mid-training
    for (long clock : {60L, 400L, 900L})
        cases.push_back({text("reset_at_%ld", clock), [=](Figures &f) { return reset_in_training(f, clock); }});

    cases.push_back({"prbs_switch", prbs_switch});
    cases.push_back({"dac_settling", dac_settling});

    // L18 strobe latency in eighths of a word clock
    for (int eighths = 0; eighths <= 20; ++eighths)
        cases.push_back({text("strobe_latency_%d_8", eighths),
                         [=](Figures &f) { return strobe_latency(f, eighths); }});

    // L19 strobe drift and the re-centre command
    cases.push_back({"recentre_drift_ss", [](Figures &f) { return recentre_after_drift(f, true, COOLING_SHIFT_S); }});
    cases.push_back({"drift_ss_bites", [](Figures &f) { return recentre_after_drift(f, false, COOLING_SHIFT_S); }});
    cases.push_back({"recentre_far_ss", [](Figures &f) { return recentre_after_drift(f, true, FAR_SHIFT_S); }});

    // the same drift at the de-emphasis chosen by training
    cases.push_back({"recentre_drift_ss_best_dm",
                     [](Figures &f) { return recentre_after_drift(f, true, COOLING_SHIFT_S, true); }});
    cases.push_back({"drift_ss_bites_best_dm",
                     [](Figures &f) { return recentre_after_drift(f, false, COOLING_SHIFT_S, true); }});
    cases.push_back({"recentre_far_ss_best_dm",
                     [](Figures &f) { return recentre_after_drift(f, true, FAR_SHIFT_S, true); }});

    // L22 the re-centre command at a range end
    cases.push_back({"recentre_top_cooled_ss", [](Figures &f) {
        return recentre_at_end(f, corner(f, "ss"), Change::cooling, [](int dl) { return dl >= 100; }, false);
    }});
    cases.push_back({"recentre_bottom_warmed_ss", [](Figures &f) {
        return recentre_at_end(f, corner(f, "ss"), Change::warming, [](int dl) { return dl <= 20; }, false);
    }});
    cases.push_back({"window_short_ss", short_line});
    cases.push_back({"recentre_no_window_ss", [](Figures &f) {
        return recentre_at_end(f, delay_span(corner(f, "ss"), NO_WINDOW_SPAN_UI), Change::cooling,
                               [](int dl) { return dl >= 48 && dl <= 80; }, true);
    }});
}

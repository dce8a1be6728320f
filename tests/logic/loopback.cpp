// ======================================================================
// loopback.cpp : ideal digital link around the Verilated logic
// ======================================================================

#include "loopback.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "Vhuadq_logic.h"
#include "verilated.h"

namespace {

constexpr double WORD_PERIOD_PS = 2000.0;
constexpr double FAST_PERIOD_PS = 500.0;
constexpr double SAME_TIME_PS   = 1e-6;

// the 16:4 stage launches on ck0, the 4:1 stage opens window 0 one cycle later
constexpr double SERIALISER_LATENCY_PS = 500.0;

}

Loopback::Loopback(const LoopbackSettings &link_settings)
    : settings(link_settings),
      context(std::make_unique<VerilatedContext>())
{
    if (settings.random_init_seed) {
        context->randReset(2);
        context->randSeed(*settings.random_init_seed);
    }
    top = std::make_unique<Vhuadq_logic>(context.get());

    if (settings.delay_ps.empty())
        for (int code = 0; code < 128; ++code)
            settings.delay_ps.push_back(3.7 * code);

    top->clk_word = 0;
    top->clk_tx = 0;
    top->clk_rx = 0;
    top->rst_n = 0;
    top->reg_write = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    top->rx_bits = 0;
    top->zq_decision = 0;
    top->eval();

    next_word_ps = settings.word_phase_ps;
    next_tx_ps = settings.tx_phase_ps;
    codes.push_back({-std::numeric_limits<double>::infinity(), top->dl_code & 127});
    rx_index = static_cast<long>(std::ceil(-(settings.rx_phase_ps + settings.rx_latency_ps) / FAST_PERIOD_PS));
    while (next_word_ps < 0) next_word_ps += WORD_PERIOD_PS;
    while (next_tx_ps < 0) next_tx_ps += FAST_PERIOD_PS;
}

Loopback::~Loopback()
{
    top->final();
}

// ----------------------------------------------------------------------
// Reset and registers
// ----------------------------------------------------------------------

void Loopback::assert_reset()
{
    top->rst_n = 0;
    top->eval();
    note_code();
    enable_ps = -1.0;
}

void Loopback::release_reset()
{
    top->rst_n = 1;
    top->eval();
    note_code();
    word_count = 0;
}

void Loopback::reset(int word_clocks)
{
    assert_reset();
    run_word_clocks(word_clocks);
    release_reset();
}

void Loopback::write_register(int address, uint16_t value)
{
    top->reg_write = 1;
    top->reg_addr = address;
    top->reg_wdata = value;
    run_word_clocks(1);
    top->reg_write = 0;
    top->eval();
}

uint16_t Loopback::read_register(int address)
{
    top->reg_addr = address;
    run_word_clocks(2);
    return top->reg_rdata;
}

void Loopback::follow_strobe()
{
    following = true;
    follow_origin_ps = edge_shift_ps;
}

// ----------------------------------------------------------------------
// Event loop
// ----------------------------------------------------------------------

int Loopback::run_word_clocks(int count, bool stop_on_done)
{
    long target = word_count + count;
    while (word_count < target) {
        step_to_next_edge();
        if (stop_on_done && top->train_done) break;
    }
    return static_cast<int>(count - (target - word_count));
}

void Loopback::note_code()
{
    int code = top->dl_code & 127;
    if (code != codes.back().second) codes.push_back({now_ps, code});
}

// Rising clk_rx edge of ph3 edge `index`, with the code in force when its
// strobe edge left the serialiser
double Loopback::rx_rise_ps(long index, double &shift_ps) const
{
    double nominal = settings.rx_phase_ps + index * FAST_PERIOD_PS;
    double launch = nominal - settings.strobe_latency_ps;
    auto later = std::upper_bound(codes.begin(), codes.end(), launch,
                                  [](double moment, const std::pair<double, int> &entry) {
                                      return moment < entry.first;
                                  });
    int code = std::prev(later)->second;
    shift_ps = settings.delay_ps.at(code) - settings.delay_ps.front();
    return nominal + shift_ps + settings.rx_latency_ps;
}

// Edges that fall together are applied before one eval, so every
// register samples the values from before the edge. A code written now
// can move a rising edge not yet taken, so that edge is placed again on
// every step, never before the present.
void Loopback::step_to_next_edge()
{
    double shift = 0.0;
    double next_rx_ps = rx_high ? rx_fall_ps : std::max(now_ps, rx_rise_ps(rx_index, shift));
    double next = std::min({next_word_ps, next_tx_ps, next_rx_ps});
    now_ps = next;

    bool word = std::fabs(next_word_ps - next) < SAME_TIME_PS;
    bool tx = std::fabs(next_tx_ps - next) < SAME_TIME_PS;
    bool rx = std::fabs(next_rx_ps - next) < SAME_TIME_PS;

    bool word_rises = word && !word_high;
    bool tx_rises = tx && !tx_high;

    // The strobe, and with it clk_rx, idles until it arrives after
    // dqs_enable, so the receive side starts at a phase of its own.
    bool strobe_here = enable_ps >= 0.0 && now_ps >= enable_ps + settings.rx_start_ps;
    if (rx && !rx_high && !strobe_here) {
        ++rx_index;
        rx = false;
    }
    bool rx_rises = rx && !rx_high;

    if (rx_rises) {
        edge_shift_ps = shift;
        rx_edge();
        ++rx_index;
        rx_fall_ps = now_ps + FAST_PERIOD_PS / 2;
    }

    if (word) { word_high = !word_high; top->clk_word = word_high; next_word_ps += WORD_PERIOD_PS / 2; }
    if (tx)   { tx_high = !tx_high;     top->clk_tx = tx_high;     next_tx_ps += FAST_PERIOD_PS / 2; }
    if (rx)   { rx_high = !rx_high;     top->clk_rx = rx_high; }
    top->eval();
    note_code();

    if (tx_rises) tx_edge();
    if (word_rises) word_edge();
}

// ----------------------------------------------------------------------
// Word clock: ZQ comparator
// ----------------------------------------------------------------------
// The comparator decides within the word clock that holds zq_strobe, so
// the next rising edge samples its output.

void Loopback::word_edge()
{
    ++word_count;
    if (enable_ps < 0.0 && top->dqs_enable) enable_ps = now_ps;

    if (top->zq_strobe) {
        int step = top->zq_step ? 1 : 0;
        int code = step ? top->pd_code : top->pu_code;
        const auto &table = settings.zq_node[step];
        double node = table.empty() ? settings.zq_ref_v : table.at(code);
        double difference = top->zq_swap ? settings.zq_ref_v - node : node - settings.zq_ref_v;
        top->zq_decision = difference > settings.zq_offset_v ? 1 : 0;
    }
    top->eval();
}

// ----------------------------------------------------------------------
// TX clock: launched bits
// ----------------------------------------------------------------------

void Loopback::tx_edge()
{
    uint32_t bits = top->tx_bits;
    launches.push_back({now_ps + SERIALISER_LATENCY_PS + settings.flight_ps, bits});
    while (launches.size() > 64) launches.pop_front();

    for (int dq = 0; dq < 8; ++dq) {
        for (int bit = 0; bit < 4; ++bit) sent[dq].push_back((bits >> (4 * dq + bit)) & 1);
        while (sent[dq].size() > 1 << 16) sent[dq].pop_front();
    }
}

// ----------------------------------------------------------------------
// RX clock: slicer decisions
// ----------------------------------------------------------------------
// The retimed bits change together on ph1, 2 UI before ph3. Slicer s
// decided (5 - s) UI before the ph1 edge that retimed it, so every decision
// is at least 2 UI old when its flip-flop captures it. clk_rx reads the
// word of the last ph1 edge.

int Loopback::sample(int dq, double instant_ps) const
{
    int vref = (top->vref_code >> (6 * dq)) & 63;
    if (vref > settings.vref_pass_high) return 0;
    if (vref < settings.vref_pass_low) return 1;

    instant_ps -= settings.dq_flight_ps[dq];
    if (following) instant_ps -= edge_shift_ps - follow_origin_ps;

    for (auto launch = launches.rbegin(); launch != launches.rend(); ++launch) {
        if (instant_ps < launch->start_ps) continue;
        double position = (instant_ps - launch->start_ps) / settings.ui_ps;
        if (position >= 4.0) return 0;
        int bit = static_cast<int>(position);
        double inside = position - bit;
        int value = (launch->bits >> (4 * dq + bit)) & 1;
        bool closed = inside < settings.edge_closure_ui || inside > 1.0 - settings.edge_closure_ui;
        return closed ? value ^ 1 : value;
    }
    return 0;
}

void Loopback::rx_edge()
{
    double after_ph1 = settings.rx_latency_ps + 2.0 * settings.ui_ps;
    double retimed = now_ps - after_ph1 + FAST_PERIOD_PS * std::floor(after_ph1 / FAST_PERIOD_PS);
    uint32_t bits = 0;
    for (int dq = 0; dq < 8; ++dq)
        for (int slicer = 0; slicer < 4; ++slicer) {
            double instant = retimed - (5 - slicer) * settings.ui_ps;
            bits |= static_cast<uint32_t>(sample(dq, instant)) << (4 * dq + slicer);
        }
    top->rx_bits = bits;
}

// ======================================================================
// link.cpp : Verilated logic stepped with the analog link
// ======================================================================

#include "link.h"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <limits>
#include <random>

#include "Vhuadq_logic.h"
#include "verilated.h"

namespace huadq {

namespace {

// Register map of the logic
constexpr int register_control         = 0x00;
constexpr int register_training_clocks = 0x03;
constexpr int register_dm              = 0x06;
constexpr int register_vref_start      = 0x10;
constexpr int register_errors          = 0x20;
constexpr int control_start            = 0x0001;
constexpr int reset_dm                 = 0;
constexpr int reset_vref_start         = 31;
constexpr int register_wait_clocks     = 4;

constexpr double time_tolerance_s = 1e-15;

enum class Edge { word_rise, word_fall, tx_rise, tx_fall, reset };

struct Event {
    double time;
    Edge edge;
};

// A phase edge at the slicers, and the moment its strobe edge left the
// serialiser and entered the delay line
struct PhaseEdge {
    double time;
    double launch;
};

constexpr double never = std::numeric_limits<double>::infinity();

}  // namespace

// ======================================================================
// Strobe path latency
// ======================================================================
// phase_s is the leaf's rising edge folded into 4 UI of the pulse frame,
// in which strobe edge k leaves the serialiser at k UI as DQ bit k does.
// ph0 follows a rising DQS_t edge (even k) by
//   strobe_lag            line at code 0 and the split
//   + far-end crossing    half swing of the step response, flight included
//   + receiver + divider  not in the tables, under 2 UI
//   + phase_tree_delay_s
// so the folded edge is unfolded to the first place above the known part.
// A code adds its delay_s less delay_s[0].

double strobe_latency(const Tables& tables)
{
    const Summary& summary = tables.summary;
    const double ui = summary.ui_s;
    Pulse pulse(tables);
    double half = 0.5 * (summary.high_v - summary.low_v);
    double crossing = never;
    double before = 0.0;
    for (double t = pulse.first_s(); t <= pulse.last_s(); t += 1e-12) {
        double step = 0.0;
        for (double back = t; back > pulse.first_s(); back -= ui)
            step += pulse.p(back);
        if (step >= half) {
            crossing = t - 1e-12 * (step - half) / (step - before);
            break;
        }
        before = step;
    }
    if (crossing == never)
        throw Error(tables.folder + ": the pulse's step never reaches half the swing");

    double lag = 0.5 * (summary.strobe_lag_t_rise_s + summary.strobe_lag_c_fall_s);
    double known = lag + crossing + summary.phase_tree_delay_s;
    double rest = summary.phase_s[0] - known;
    return known + rest - 2.0 * ui * std::floor(rest / (2.0 * ui));
}

// ======================================================================
// State
// ======================================================================

struct Link::State {
    Tables tables;
    Knobs knobs;
    Pulse pulse;
    double ui;

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vhuadq_logic> logic;

    std::mt19937_64 random;
    std::normal_distribution<double> normal{0.0, 1.0};
    int divider = 0;

    long word_clock = 0;
    long tx_clock = 0;
    double last_rx_rise = -1.0;
    bool rx_high = false;

    std::array<std::vector<uint8_t>, dq_count> bits;
    std::array<VrefDac, dq_count> dacs;
    uint32_t slicer_outputs = 0;
    CaptureTiming timing;
    std::vector<std::pair<double, bool>> enable_history;
    std::vector<std::pair<double, int>> code_history;
    int applied_vref[dq_count];

    double latency = 0.0;
    double shift_low = 0.0;
    double shift_high = 0.0;

    double cpu_s = 0.0;
    long long decided = 0;
    long long errors = 0;
    std::array<double, dm_settings> peak{};

    State(const Tables& tables_, const Knobs& knobs_)
        : tables(tables_), knobs(knobs_), pulse(tables_, knobs_.pulse_scale, knobs_.skew_s),
          ui(tables_.summary.ui_s),
          context(std::make_unique<VerilatedContext>()), random(knobs_.seed)
    {
        context->commandArgs(0, static_cast<const char**>(nullptr));
        if (knobs.random_init_seed) {
            context->randReset(2);
            context->randSeed(*knobs.random_init_seed);
        }
        logic = std::make_unique<Vhuadq_logic>(context.get());

        divider = knobs.divider_state >= 0 ? (knobs.divider_state & 1) : static_cast<int>(random() & 1);
        double tau = knobs.dac_tau_s ? *knobs.dac_tau_s : tables.summary.dac_tau_s;
        for (int dq = 0; dq < dq_count; dq++) {
            dacs[dq] = VrefDac(tau, tables.vref_v[reset_vref_start]);
            applied_vref[dq] = reset_vref_start;
        }
        enable_history.push_back({-never, false});
        find_peaks();
        find_latency();

        logic->clk_word = 0;
        logic->clk_tx = 0;
        logic->clk_rx = 0;
        logic->rst_n = 0;
        logic->reg_write = 0;
        logic->reg_addr = 0;
        logic->reg_wdata = 0;
        logic->rx_bits = 0;
        logic->zq_decision = 0;
        logic->eval();
        code_history.push_back({-never, logic->dl_code});
    }

    // Time of each de-emphasis setting's largest cursor
    void find_peaks()
    {
        for (int dm = 0; dm < dm_settings; dm++) {
            double best = -1e9;
            for (double t = pulse.first_s(); t < pulse.last_s() + ui; t += ui / 64) {
                double value = pulse.q(dm, t);
                if (value > best) {
                    best = value;
                    peak[dm] = t;
                }
            }
        }
    }

    // Code-0 latency of the strobe path and the span of the line's shifts
    void find_latency()
    {
        latency = knobs.strobe_latency_s ? *knobs.strobe_latency_s : strobe_latency(tables);
        if (!std::isfinite(latency) || latency < 0.0)
            throw Error("strobe latency must be finite and not negative");
        shift_low = 0.0;
        shift_high = 0.0;
        for (int code = 0; code < delay_codes; code++) {
            shift_low = std::min(shift_low, tables.delay_shift(code));
            shift_high = std::max(shift_high, tables.delay_shift(code));
        }
    }

    // Each DAC heads for its code's level in the new table from where it
    // stands, with the new time constant
    void swap_tables(const Tables& next)
    {
        if (next.summary.ui_s != tables.summary.ui_s)
            throw Error(next.folder + ": UI differs from the running tables'");
        tables = in_divider_frame(next, tables);
        pulse = Pulse(tables, knobs.pulse_scale, knobs.skew_s);
        find_peaks();
        find_latency();

        double now = word_start(word_clock);
        double tau = knobs.dac_tau_s ? *knobs.dac_tau_s : tables.summary.dac_tau_s;
        for (int dq = 0; dq < dq_count; dq++) {
            dacs[dq] = VrefDac(tau, dacs[dq].level(now));
            dacs[dq].set(now, tables.vref_v[applied_vref[dq]]);
        }
    }

    double word_start(long clock) const { return knobs.word_phase_s + clock * word_period_s; }

    bool in_reset(long clock) const
    {
        if (clock < knobs.reset_length)
            return true;
        return knobs.reset_clock >= 0 && clock >= knobs.reset_clock &&
               clock < knobs.reset_clock + knobs.reset_length;
    }

    // An edge runs when dqs_enable was high for the word that launched it
    bool strobe_running(double time, double launch) const
    {
        if (knobs.strobe_stop_clock >= 0 && time >= word_start(knobs.strobe_stop_clock))
            return false;
        bool enabled = false;
        for (const auto& [at, value] : enable_history) {
            if (at > launch)
                break;
            enabled = value;
        }
        return enabled;
    }

    // ------------------------------------------------------------------
    // Receive timing
    // ------------------------------------------------------------------
    // Times are in the slicers' frame, the frame of the block tables.
    // The divider's other state moves every phase by two UI. The RX
    // phase knob moves the whole receive side, slicer events and clk_rx,
    // against the word clock while the data are sampled at the same
    // place in the eye.

    void note_code(double time)
    {
        int code = logic->dl_code;
        if (code != code_history.back().second)
            code_history.push_back({time, code});
    }

    int code_at(double time) const
    {
        auto later = std::upper_bound(code_history.begin(), code_history.end(), time,
                                      [](double moment, const std::pair<double, int>& entry) {
                                          return moment < entry.first;
                                      });
        return std::prev(later)->second;
    }

    double phase_origin(int phase) const
    {
        return tables.summary.phase_s[phase] + 2.0 * ui * divider;
    }

    // Edge n of a phase leaves the serialiser the code-0 latency before
    // its code-0 place, and takes the delay code in force at that moment
    PhaseEdge phase_edge(int phase, long n) const
    {
        double nominal = phase_origin(phase) + n * 4.0 * ui;
        double launch = nominal - latency;
        return {nominal + tables.delay_shift(code_at(launch)), launch};
    }

    // A code step moves the edges, so the neighbours of the code-0 place
    // are tried over the line's whole range
    PhaseEdge edge_after(int phase, double after) const
    {
        const double period = 4.0 * ui;
        long first = static_cast<long>(std::floor((after - shift_high - phase_origin(phase)) / period));
        long last = static_cast<long>(std::floor((after - shift_low - phase_origin(phase)) / period));
        PhaseEdge found{never, 0.0};
        for (long n = first - 1; n <= last + 1; n++) {
            PhaseEdge edge = phase_edge(phase, n);
            if (edge.time > after && edge.time < found.time)
                found = edge;
        }
        return found;
    }

    PhaseEdge edge_at_or_before(int phase, double time) const
    {
        const double period = 4.0 * ui;
        long first = static_cast<long>(std::floor((time - shift_high - phase_origin(phase)) / period));
        long last = static_cast<long>(std::floor((time - shift_low - phase_origin(phase)) / period));
        PhaseEdge found{-never, 0.0};
        for (long n = first - 1; n <= last + 1; n++) {
            PhaseEdge edge = phase_edge(phase, n);
            if (edge.time <= time && edge.time > found.time)
                found = edge;
        }
        return found;
    }

    // Slicer instant less its own phase edge, within two UI either way
    double aperture(int dq, int slicer) const
    {
        double period = 4.0 * ui;
        double span = tables.slicers[dq][slicer].instant_s - tables.summary.phase_s[slicer];
        return span - period * std::floor(span / period + 0.5);
    }

    int threshold_code(int dq) const
    {
        uint64_t codes = logic->vref_code;
        return static_cast<int>((codes >> (6 * dq)) & 0x3f);
    }

    // Word on the retimed outputs at a clk_rx edge at `time`. They change
    // on ph1, so the word is the one retimed on the last ph1 edge. Slicer
    // s was captured on ph(s+2), 3 - s UI before that edge, from its own
    // decision 2 UI earlier again, so the four bits are in time order,
    // slicer 0 first. Each capture edge is the last one at or before
    // retime - (1 - s) UI, which while the code stands still is the one
    // edge in (retime - (5 - s) UI, retime - (1 - s) UI], its nominal
    // place 2 UI from either end. The decision edge is found in the same
    // way 2 UI before its capture.
    void capture(double time)
    {
        int dm = logic->dm_code;
        double read = time - knobs.rx_phase_s;
        PhaseEdge retime = edge_at_or_before(1, read);
        std::array<PhaseEdge, slicer_count> clock_edge{};
        for (int s = 0; s < slicer_count; s++) {
            PhaseEdge captured = edge_at_or_before((s + 2) % 4, retime.time - (1 - s) * ui);
            clock_edge[s] = edge_at_or_before(s, captured.time);
        }
        timing.read_s = read;
        timing.retime_s = retime.time;
        for (int s = 0; s < slicer_count; s++)
            timing.decision_s[s] = clock_edge[s].time + aperture(0, s);

        for (int dq = 0; dq < dq_count; dq++)
            for (int s = 0; s < slicer_count; s++) {
                double signal_time = clock_edge[s].time + aperture(dq, s);
                double event_time = signal_time + knobs.rx_phase_s;
                if (!strobe_running(event_time, clock_edge[s].launch))
                    continue;

                double jitter = knobs.jitter_rms_s > 0.0 ? knobs.jitter_rms_s * normal(random) : 0.0;
                double noise = knobs.noise_rms_v > 0.0 ? knobs.noise_rms_v * normal(random) : 0.0;
                double level = pulse.level(dm, bits[dq], signal_time - knobs.dq_skew_s[dq] + jitter);
                double threshold = dacs[dq].level(event_time) + tables.slicers[dq][s].offset_v +
                                   knobs.extra_offset_v[dq][s] + noise;
                bool decision = level > threshold;
                uint32_t mask = 1u << (slicer_count * dq + s);
                slicer_outputs = decision ? (slicer_outputs | mask) : (slicer_outputs & ~mask);

                long bit = decided_bit(dm, signal_time - knobs.dq_skew_s[dq]);
                if (bit >= 0 && bit < static_cast<long>(bits[dq].size())) {
                    decided++;
                    errors += decision != static_cast<bool>(bits[dq][bit]);
                }
            }
    }

    long decided_bit(int dm, double time) const
    {
        long guess = std::lround((time - peak[dm]) / ui);
        long best = guess;
        double best_cursor = -1e9;
        for (long n = guess - 1; n <= guess + 1; n++) {
            double cursor = pulse.q(dm, time - n * ui);
            if (cursor > best_cursor) {
                best_cursor = cursor;
                best = n;
            }
        }
        return best;
    }

    // ------------------------------------------------------------------
    // ZQ comparator
    // ------------------------------------------------------------------

    bool zq_compare() const
    {
        int step = logic->zq_step;
        int code = step == 0 ? logic->pu_code : logic->pd_code;
        double node = tables.zq_node_v[step][code];
        if (step == 0 && knobs.zq_resistor == ZqResistor::missing)
            node = tables.summary.vdd_v;
        if (step == 0 && knobs.zq_resistor == ZqResistor::shorted)
            node = 0.0;
        double offset = knobs.zq_offset_v ? *knobs.zq_offset_v : tables.summary.zq_offset_v;
        double reference = tables.summary.zq_ref_v;
        return logic->zq_swap ? reference > node + offset : node > reference + offset;
    }

    // ------------------------------------------------------------------
    // One word clock
    // ------------------------------------------------------------------

    void step()
    {
        std::clock_t started = std::clock();
        const double start = word_start(word_clock) - time_tolerance_s;
        const double end = start + word_period_s;

        std::vector<Event> events;
        events.push_back({word_start(word_clock), Edge::word_rise});
        events.push_back({word_start(word_clock) + 0.5 * word_period_s, Edge::word_fall});
        events.push_back({word_start(word_clock) + 0.3 * word_period_s, Edge::reset});
        for (long m = static_cast<long>(std::ceil(start / tx_period_s));
             m * tx_period_s < end; m++)
            events.push_back({m * tx_period_s, Edge::tx_rise});
        for (long m = static_cast<long>(std::ceil(start / tx_period_s - 0.5));
             (m + 0.5) * tx_period_s < end; m++)
            events.push_back({(m + 0.5) * tx_period_s, Edge::tx_fall});
        std::stable_sort(events.begin(), events.end(),
                         [](const Event& a, const Event& b) { return a.time < b.time; });

        // Receive clock edges follow dl_code, so each is placed when the
        // one before it has been taken
        size_t next = 0;
        double time = start;
        for (;;) {
            PhaseEdge rx = next_rx_edge(time);
            bool rx_first = rx.time < end &&
                            (next >= events.size() || rx.time < events[next].time - time_tolerance_s);
            if (rx_first) {
                time = rx.time;
                rx_edge(rx);
                continue;
            }
            if (next >= events.size())
                break;

            // Events at the same instant are applied together
            time = events[next].time;
            bool word_rose = false;
            bool tx_rose = false;
            while (next < events.size() && events[next].time <= time + time_tolerance_s) {
                switch (events[next].edge) {
                case Edge::word_rise: logic->clk_word = 1; word_rose = true; break;
                case Edge::word_fall: logic->clk_word = 0; break;
                case Edge::tx_rise:   logic->clk_tx = 1; tx_rose = true; break;
                case Edge::tx_fall:   logic->clk_tx = 0; break;
                case Edge::reset:     logic->rst_n = in_reset(word_clock + 1) ? 0 : 1; break;
                }
                next++;
            }
            logic->eval();
            note_code(time);

            if (tx_rose)
                launch(time);
            if (word_rose)
                after_word_edge(time);
        }

        word_clock++;
        cpu_s += static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
    }

    // clk_rx is ph3 plus the logic's own clock latency
    PhaseEdge next_rx_edge(double time) const
    {
        if (rx_high)
            return {last_rx_rise + 2.0 * ui, 0.0};
        double after = last_rx_rise < -0.5 ? time : std::max(time, last_rx_rise + 2.5 * ui);
        double offset = knobs.rx_latency_s + knobs.rx_phase_s;
        PhaseEdge edge = edge_after(3, after - time_tolerance_s - offset);
        edge.time += offset;
        return edge;
    }

    // A stopped strobe skips the rising edge and keeps clk_rx low
    void rx_edge(const PhaseEdge& edge)
    {
        if (rx_high) {
            logic->clk_rx = 0;
            logic->eval();
            rx_high = false;
            return;
        }
        double time = edge.time;
        last_rx_rise = time;
        if (!strobe_running(time, edge.launch))
            return;
        capture(time);
        logic->rx_bits = slicer_outputs;
        logic->clk_rx = 1;
        logic->eval();
        rx_high = true;
    }

    // The word on tx_bits after a clk_tx edge goes out in the next four
    // UI, bit 4i first
    void launch(double time)
    {
        uint32_t word = logic->tx_bits;
        long first = static_cast<long>(std::lround(time / ui)) + 4;
        for (int dq = 0; dq < dq_count; dq++) {
            std::vector<uint8_t>& stream = bits[dq];
            if (static_cast<long>(stream.size()) < first + 4)
                stream.resize(first + 4, 0);
            for (int s = 0; s < 4; s++)
                stream[first + s] = (word >> (4 * dq + s)) & 1;
        }
        bool enable = logic->dqs_enable;
        if (enable != enable_history.back().second)
            enable_history.push_back({time + 4.0 * ui, enable});
        tx_clock++;
    }

    void after_word_edge(double time)
    {
        for (int dq = 0; dq < dq_count; dq++) {
            int code = threshold_code(dq);
            if (code != applied_vref[dq]) {
                dacs[dq].set(time, tables.vref_v[code]);
                applied_vref[dq] = code;
            }
        }

        if (logic->zq_strobe) {
            logic->zq_decision = zq_compare();
            logic->eval();
        }
    }
};

// ======================================================================
// Link
// ======================================================================

Link::Link(const Tables& tables, const Knobs& knobs)
    : state_(std::make_unique<State>(tables, knobs))
{
}

Link::~Link()
{
    if (state_ && state_->logic)
        state_->logic->final();
}

void Link::clock(long count)
{
    for (long i = 0; i < count; i++) {
        state_->step();
        if (on_clock)
            on_clock(*this);
    }
}

long Link::clocks() const { return state_->word_clock; }

void Link::write_register(int address, int data)
{
    Vhuadq_logic& logic = *state_->logic;
    logic.reg_write = 1;
    logic.reg_addr = address & 0x3f;
    logic.reg_wdata = data & 0xffff;
    clock();
    logic.reg_write = 0;
}

int Link::read_register(int address)
{
    state_->logic->reg_addr = address & 0x3f;
    clock();
    return state_->logic->reg_rdata;
}

Codes Link::codes() const
{
    const Vhuadq_logic& logic = *state_->logic;
    Codes codes;
    codes.pu = logic.pu_code;
    codes.pd = logic.pd_code;
    codes.dm = logic.dm_code;
    codes.dl = logic.dl_code;
    for (int dq = 0; dq < dq_count; dq++)
        codes.vref[dq] = state_->threshold_code(dq);
    return codes;
}

bool Link::train_done() const { return state_->logic->train_done; }
int Link::train_flags() const { return state_->logic->train_flags; }
bool Link::dqs_enable() const { return state_->logic->dqs_enable; }
uint32_t Link::tx_bits() const { return state_->logic->tx_bits; }
uint32_t Link::rx_bits() const { return state_->logic->rx_bits; }
int Link::divider_state() const { return state_->divider; }
double Link::strobe_latency_s() const { return state_->latency; }
CaptureTiming Link::last_capture() const { return state_->timing; }

TrainResult Link::train(long limit)
{
    State& state = *state_;
    while (state.in_reset(state.word_clock) && state.word_clock < limit)
        clock();

    // Training starts by itself at reset release with the reset values,
    // so a setting that differs is written and training started again.
    // The writes wait for the logic's own reset synchronisers.
    bool restart = false;
    auto setting = [&](int address, int value) {
        if (!restart)
            clock(register_wait_clocks);
        write_register(address, value);
        if (read_register(address) != value)
            throw Error("register " + std::to_string(address) + " did not take " +
                        std::to_string(value));
        restart = true;
    };
    if (state.knobs.dm_code >= 0 && state.knobs.dm_code != reset_dm)
        setting(register_dm, state.knobs.dm_code);
    if (state.knobs.vref_start_code >= 0 && state.knobs.vref_start_code != reset_vref_start)
        setting(register_vref_start, state.knobs.vref_start_code);
    if (restart)
        write_register(register_control, control_start);

    while (!train_done() && state.word_clock < limit)
        clock();

    TrainResult result;
    result.done = train_done();
    result.flags = train_flags();
    result.codes = codes();
    result.training_clocks = read_register(register_training_clocks);
    result.clocks = state.word_clock;
    return result;
}

int Link::error_count(int dq)
{
    return read_register(register_errors + dq);
}

void Link::set_noise(double noise_rms_v, double jitter_rms_s)
{
    state_->knobs.noise_rms_v = noise_rms_v;
    state_->knobs.jitter_rms_s = jitter_rms_s;
}

void Link::set_tables(const Tables& tables) { state_->swap_tables(tables); }

long long Link::decided_bits() const { return state_->decided; }
long long Link::bit_errors() const { return state_->errors; }

void Link::clear_bit_errors()
{
    state_->decided = 0;
    state_->errors = 0;
}

long long Link::bits() const
{
    return static_cast<long long>(state_->tx_clock) * 4 * dq_count;
}

double Link::cpu_s() const { return state_->cpu_s; }
const Tables& Link::tables() const { return state_->tables; }
const Knobs& Link::knobs() const { return state_->knobs; }

}  // namespace huadq

// ======================================================================
// link.h : bit-by-bit link model around the Verilated logic
// ======================================================================

#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace huadq {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int    dq_count       = 8;
constexpr int    slicer_count   = 4;
constexpr int    delay_codes    = 128;
constexpr int    vref_codes     = 64;
constexpr int    zq_codes       = 64;
constexpr int    dm_settings    = 4;
constexpr int    driver_legs    = 12;
constexpr double word_period_s  = 2e-9;
constexpr double tx_period_s    = 500e-12;
constexpr double target_ber     = 1e-12;

// ======================================================================
// Block tables of one corner
// ======================================================================
// Any missing, short or garbled table, or a row out of order, throws
// Error with the file and line. A bench may edit the tables after
// reading (a delay table with two windows, a ZQ node that never
// crosses) before it builds a Link from them.

struct Summary {
    double vdd_v               = 0.0;
    double temp_c              = 0.0;
    double ui_s                = 0.0;
    double channel_loss_db     = 0.0;
    double flight_time_s       = 0.0;
    double high_v              = 0.0;
    double low_v               = 0.0;
    double dac_tau_s           = 0.0;
    double zq_ref_v            = 0.0;
    double zq_offset_v         = 0.0;
    int    zq_pu_code          = 0;
    double strobe_offset_v     = 0.0;
    double strobe_lag_t_rise_s = 0.0;
    double strobe_lag_c_fall_s = 0.0;
    double phase_tree_delay_s  = 0.0;
    double cpu_s               = 0.0;
    std::array<double, 4> phase_s{};
    std::map<std::string, double> values;
};

struct SlicerEntry {
    double offset_v  = 0.0;
    double instant_s = 0.0;
};

struct Tables {
    std::string folder;
    Summary summary;
    std::vector<double> pulse_time_s;
    std::vector<double> pulse_v;
    std::array<double, delay_codes> delay_s{};
    std::array<double, vref_codes> vref_v{};
    std::array<std::array<SlicerEntry, slicer_count>, dq_count> slicers{};
    std::array<std::array<double, zq_codes>, 2> zq_node_v{};

    static Tables read(const std::string& folder);

    double delay_shift(int code) const { return delay_s[code] - delay_s[0]; }
};

// Each block run starts the divider afresh, so the tables of another
// temperature can hold the divider's other state, every phase two UI
// away. Silicon keeps its state through a temperature swing, so every
// phase and slicer instant is taken to within one UI of the reference's
// by whole steps of two UI.
Tables in_divider_frame(const Tables& tables, const Tables& reference);

// Time from a strobe edge leaving the serialiser at delay code 0 to its
// phase edge at the slicers
double strobe_latency(const Tables& tables);

// ======================================================================
// Knobs
// ======================================================================
// Defaults give the nominal link. Every analog knob is applied by the
// model, never by editing the logic.

enum class ZqResistor { present, missing, shorted };

struct Knobs {
    // noise and seeds
    double   noise_rms_v  = 0.0;
    double   jitter_rms_s = 0.0;
    uint64_t seed         = 1;

    // ZQ comparator: offset replaces the summary's, a missing resistor
    // holds node zq at VDDQ and a shorted one at ground
    std::optional<double> zq_offset_v;
    ZqResistor zq_resistor = ZqResistor::present;

    // data path
    double pulse_scale = 1.0;
    double skew_s      = 0.0;
    std::array<double, dq_count> dq_skew_s{};
    std::array<std::array<double, slicer_count>, dq_count> extra_offset_v{};

    // Vref DAC settling, 0 for an instant DAC
    std::optional<double> dac_tau_s;

    // strobe path latency at delay code 0, replacing the tables' own
    std::optional<double> strobe_latency_s;

    // divider start state, -1 draws it from the seed
    int divider_state = -1;

    // clock phases and a stopped strobe. rx_phase_s moves the whole
    // receive side against the word clock, rx_latency_s moves clk_rx
    // alone against ph3 (the logic's own clock latency).
    double rx_phase_s        = 0.0;
    double rx_latency_s      = 0.0;
    double word_phase_s      = 0.0;
    long   strobe_stop_clock = -1;

    // reset, held for reset_length word clocks at start and again
    // from reset_clock when that is not negative
    long reset_clock  = -1;
    long reset_length = 4;

    // registers written after reset release, -1 leaves the logic's own
    int dm_code         = -1;
    int vref_start_code = -1;

    // Verilator's initial values: zero, or random from this seed
    std::optional<int> random_init_seed;
};

// ======================================================================
// Superposition
// ======================================================================
// p(t) is the pulse table at knob scale and skew. With k = dm_code legs
// on the inverted one-UI-late data,
//   v(t) = low + (k/12)(high - low) + sum_n b_n q_k(t - n UI)
//   q_k(t) = ((12 - k)/12) p(t) - (k/12) p(t - UI)

class Pulse {
public:
    Pulse(const Tables& tables, double scale = 1.0, double skew_s = 0.0);

    double ui() const { return ui_; }
    double first_s() const { return first_; }
    double last_s() const { return last_; }
    double low_v() const { return low_; }
    double high_v() const { return high_; }

    double p(double t) const;
    double q(int dm, double t) const;
    double base(int dm) const;

    // level at time t for bits[n] launched at n UI, zero outside
    double level(int dm, const std::vector<uint8_t>& bits, double t) const;

private:
    double ui_, first_, last_, low_, high_;
    double step_;
    std::vector<double> grid_;
};

std::vector<uint8_t> read_bits(const std::string& path);

// wrdata-style table `time v(dq_rx)`, every step_s from 0 to the end of
// the last bit's pulse
void write_waveform(const Pulse& pulse, int dm, const std::vector<uint8_t>& bits,
                    const std::string& path, double step_s = 1e-12);

// ======================================================================
// Vref DAC settling
// ======================================================================

class VrefDac {
public:
    VrefDac(double tau_s = 0.0, double level_v = 0.0);

    void set(double time_s, double target_v);
    double level(double time_s) const;
    double target() const { return target_; }

private:
    double tau_, start_level_, start_time_, target_;
};

// ======================================================================
// Statistical eye and margins
// ======================================================================

struct Point {
    int dm = 0;
    int dl = 0;
    std::array<int, dq_count> vref{};
};

// A margin is twice the distance from the point to the nearer 1e-12
// edge of its window, so a point off centre reads less than the window
// it sits in, and a point outside its window reads 0.
struct SlicerFigures {
    double offset_v    = 0.0;
    double threshold_v = 0.0;
    double instant_s   = 0.0;
    double margin_ui   = 0.0;
    double margin_v    = 0.0;
    double window_ui   = 0.0;
    double window_v    = 0.0;
    double ber         = 0.0;
};

struct Margins {
    double margin_ui = 0.0;
    double margin_v  = 0.0;
    double window_ui = 0.0;
    double window_v  = 0.0;
    double ber_log10 = 0.0;
    int worst_dq_time    = 0;
    int worst_dq_voltage = 0;
    int worst_dq_ber     = 0;
    std::array<double, dq_count> dq_margin_ui{};
    std::array<double, dq_count> dq_margin_v{};
    std::array<double, dq_count> dq_window_ui{};
    std::array<double, dq_count> dq_window_v{};
    std::array<double, dq_count> ber{};
    std::array<std::array<SlicerFigures, slicer_count>, dq_count> slicers{};
};

// Sampling instant of a slicer in the pulse frame at delay code dl
double slicer_instant(const Tables& tables, const Knobs& knobs, int dq, int slicer, int dl);
double slicer_threshold(const Tables& tables, const Knobs& knobs, int dq, int slicer, int vref);

// One statistical eye per de-emphasis: error probability of a slicer at
// time t after the launch of the bit it decides, at threshold v.
class StatisticalEye {
public:
    StatisticalEye(const Pulse& pulse, int dm, double noise_rms_v, double jitter_rms_s);
    ~StatisticalEye();
    StatisticalEye(StatisticalEye&&) noexcept;

    double error(double t, double threshold_v) const;
    double error_without_jitter(double t, double threshold_v) const;

    // time after launch at which the decided bit of an instant lies
    double decided(double instant_s) const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

Margins estimate_margins(const Tables& tables, const Knobs& knobs, const Point& point);

// Point of lowest worst-DQ error rate, for a training that failed
Point best_point(const Tables& tables, const Knobs& knobs, int dm);

// ======================================================================
// Link around the Verilated logic
// ======================================================================

struct Codes {
    int pu = 0;
    int pd = 0;
    int dm = 0;
    int dl = 0;
    std::array<int, dq_count> vref{};
};

struct TrainResult {
    bool  done            = false;
    int   flags           = 0;
    long  training_clocks = 0;
    long  clocks          = 0;
    Codes codes;
};

// Times of the last word read by clk_rx, in the slicers' frame: the
// clk_rx edge, the ph1 edge that retimed the word and each DQ 0 slicer's
// decision instant
struct CaptureTiming {
    double read_s   = 0.0;
    double retime_s = 0.0;
    std::array<double, slicer_count> decision_s{};
};

class Link {
public:
    Link(const Tables& tables, const Knobs& knobs);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    // word clocks, with every clk_tx, clk_rx and slicer event inside
    void clock(long count = 1);
    long clocks() const;

    // register port, each takes one word clock
    void write_register(int address, int data);
    int read_register(int address);

    Codes codes() const;
    bool train_done() const;
    int train_flags() const;
    bool dqs_enable() const;
    uint32_t tx_bits() const;
    uint32_t rx_bits() const;
    int divider_state() const;
    double strobe_latency_s() const;
    CaptureTiming last_capture() const;

    // from reset to train_done or the clock limit
    TrainResult train(long limit = 16384);

    // words in error on a DQ since training completed, from the logic
    int error_count(int dq);

    // noise and jitter from now on, for a run after a quiet training
    void set_noise(double noise_rms_v, double jitter_rms_s);

    // Tables of another temperature from now on, as a swing acts on a
    // running link: pulse, offsets, Vref levels, DAC time constant and
    // every instant of the strobe path change at once, in the divider
    // state already running, while the bits in flight and the codes stay
    void set_tables(const Tables& tables);

    // slicer decisions against the bit of their largest cursor, counted
    // in the model itself
    long long decided_bits() const;
    long long bit_errors() const;
    void clear_bit_errors();

    // bits sent on the eight DQ, and the CPU seconds spent doing it
    long long bits() const;
    double cpu_s() const;

    // called after every word clock, to plant a case at a given clock
    std::function<void(Link&)> on_clock;

    const Tables& tables() const;
    const Knobs& knobs() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace huadq

// ======================================================================
// loopback.h : ideal digital link around the Verilated logic
// ======================================================================

#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <optional>
#include <vector>

class Vhuadq_logic;
class VerilatedContext;

// ----------------------------------------------------------------------
// Clocks and link settings
// ----------------------------------------------------------------------
// Times are in picoseconds. The RX clock moves with the strobe delay
// code, as the delayed strobe moves the slicer clocks and ph3 together.
// A code acts on the ph3 edges whose strobe edge left the serialiser
// after the code was written, strobe_latency_ps before their place at
// code 0.

struct LoopbackSettings {
    double ui_ps          = 125.0;
    double word_phase_ps  = 0.0;       // first clk_word rising edge
    double tx_phase_ps    = 0.0;       // first clk_tx rising edge
    double rx_phase_ps    = 0.0;       // ph3 rising edge at delay code 0
    double rx_latency_ps  = 0.0;       // clk_rx after ph3, the logic's own clock latency
    double rx_start_ps    = 0.0;       // strobe arrival after dqs_enable, clk_rx idle before
    double strobe_latency_ps = 0.0;    // strobe path from the serialiser to ph3 at code 0
    double flight_ps      = 2500.0;
    double dq_flight_ps[8] = {};      // extra flight of each DQ
    std::vector<double> delay_ps;      // strobe delay against code, 128 entries

    // horizontal eye: a sample this close to a bit edge returns the wrong bit
    double edge_closure_ui = 0.2;

    // vertical eye: Vref codes outside [low, high] see all ones or all zeros
    int vref_pass_low  = 14;
    int vref_pass_high = 48;

    // ZQ replica: node against code for each step, volts
    std::vector<double> zq_node[2];
    double zq_ref_v    = 0.35;
    double zq_offset_v = 0.0;

    // Verilator's initial values: zero, or random from this seed
    std::optional<int> random_init_seed;
};

// ----------------------------------------------------------------------
// Loopback
// ----------------------------------------------------------------------

class Loopback {
public:
    explicit Loopback(const LoopbackSettings &settings);
    ~Loopback();

    LoopbackSettings settings;

    // register port, one word clock a write or read
    void     write_register(int address, uint16_t value);
    uint16_t read_register(int address);

    void reset(int word_clocks = 4);
    void release_reset();
    void assert_reset();

    // run word clocks, stop early on train_done when asked
    int  run_word_clocks(int count, bool stop_on_done = false);

    // serial stream of DQ dq as sent, oldest first
    const std::deque<uint8_t> &sent_bits(int dq) const { return sent[dq]; }

    // From here on the data are delayed with the strobe, so a delay code
    // moves only clk_rx against the word clock and every slicer keeps
    // its place in the eye.
    void follow_strobe();

    Vhuadq_logic &logic() { return *top; }
    long word_clocks() const { return word_count; }

private:
    void step_to_next_edge();
    void word_edge();
    void tx_edge();
    void rx_edge();
    int  sample(int dq, double instant_ps) const;
    void note_code();
    double rx_rise_ps(long index, double &shift_ps) const;

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vhuadq_logic> top;

    double now_ps = 0.0;
    double next_word_ps = 0.0;
    double next_tx_ps = 0.0;
    long   rx_index = 0;
    double rx_fall_ps = 0.0;
    double edge_shift_ps = 0.0;
    bool   following = false;
    double enable_ps = -1.0;
    double follow_origin_ps = 0.0;
    bool word_high = false, tx_high = false, rx_high = false;
    long word_count = 0;

    // launched serial bits: start time of bit 0 of the stream and the bits
    struct Launch { double start_ps; uint32_t bits; };
    std::deque<Launch> launches;
    std::deque<uint8_t> sent[8];

    // delay codes with the time each was written
    std::vector<std::pair<double, int>> codes;
};

// ======================================================================
// eye_check.cpp : PRBS-7 pass maps from the block tables
// ======================================================================

#include "eye_check.h"

#include <algorithm>
#include <cmath>

using namespace huadq;

namespace {

constexpr int PRBS7_PERIOD = 127;

std::vector<uint8_t> prbs7_periods(int periods)
{
    std::vector<uint8_t> bits;
    unsigned state = 0x7f;
    for (int n = 0; n < PRBS7_PERIOD * periods; ++n) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(static_cast<uint8_t>(bit));
    }
    return bits;
}

}

PassMap::PassMap(const Tables &link_tables, const Knobs &link_knobs, int dm_code)
    : tables(link_tables), knobs(link_knobs),
      pulse(link_tables, link_knobs.pulse_scale, link_knobs.skew_s), dm(dm_code),
      bits(prbs7_periods(6))
{
    // main cursor
    peak_s = pulse.first_s();
    double best = -1e9;
    for (double t = pulse.first_s(); t < pulse.last_s(); t += 0.5e-12) {
        double value = pulse.q(dm, t);
        if (value > best) { best = value; peak_s = t; }
    }
}

SlicerEye PassMap::eye(double instant_s) const
{
    const double ui = pulse.ui();
    const double start = 3 * PRBS7_PERIOD * ui;

    SlicerEye result{1e9, -1e9};
    for (int n = 0; n < PRBS7_PERIOD; ++n) {
        double t = start + instant_s + n * ui;
        long decided = std::lround((t - peak_s) / ui);
        double level = pulse.level(dm, bits, t);
        if (bits.at(decided)) result.top = std::min(result.top, level);
        else                  result.bottom = std::max(result.bottom, level);
    }
    return result;
}

bool PassMap::passes(int dq, int dl, int vref) const
{
    for (int slicer = 0; slicer < slicer_count; ++slicer) {
        SlicerEye slicer_eye = eye(slicer_instant(tables, knobs, dq, slicer, dl));
        double threshold = slicer_threshold(tables, knobs, dq, slicer, vref);
        if (!(threshold > slicer_eye.bottom && threshold < slicer_eye.top)) return false;
    }
    return true;
}

std::vector<bool> PassMap::delay_map(const std::array<int, dq_count> &vref) const
{
    std::vector<bool> map(delay_codes, true);
    for (int dl = 0; dl < delay_codes; ++dl)
        for (int dq = 0; dq < dq_count && map[dl]; ++dq)
            map[dl] = passes(dq, dl, vref[dq]);
    return map;
}

std::vector<bool> PassMap::vref_map(int dq, int dl) const
{
    std::vector<bool> map(vref_codes);
    for (int code = 0; code < vref_codes; ++code)
        map[code] = passes(dq, dl, code);
    return map;
}

std::vector<Run> passing_runs(const std::vector<bool> &map)
{
    std::vector<Run> runs;
    for (int code = 0; code < static_cast<int>(map.size()); ++code) {
        if (!map[code]) continue;
        if (runs.empty() || runs.back().last != code - 1) runs.push_back({code, code});
        else runs.back().last = code;
    }
    return runs;
}

// ======================================================================
// eye_check.h : PRBS-7 pass maps from the block tables
// ======================================================================

#pragma once

#include <vector>

#include "link.h"

// ----------------------------------------------------------------------
// Noiseless PRBS-7 eye of one slicer
// ----------------------------------------------------------------------
// The sweeps check PRBS-7, so a code passes when every slicer's threshold
// lies between the highest zero and the lowest one that PRBS-7 gives at
// its instant. Over 127 samples, 4 UI apart, a slicer meets every bit of
// the period once.

struct SlicerEye {
    double top    = 0.0;    // lowest level of a one
    double bottom = 0.0;    // highest level of a zero
};

class PassMap {
public:
    PassMap(const huadq::Tables &tables, const huadq::Knobs &knobs, int dm);

    SlicerEye eye(double instant_s) const;
    bool passes(int dq, int dl, int vref) const;

    // passing delay codes at the given Vref codes, all DQ
    std::vector<bool> delay_map(const std::array<int, huadq::dq_count> &vref) const;

    // passing Vref codes of one DQ at a delay code
    std::vector<bool> vref_map(int dq, int dl) const;

private:
    const huadq::Tables &tables;
    const huadq::Knobs &knobs;
    huadq::Pulse pulse;
    int dm;
    double peak_s;
    std::vector<uint8_t> bits;
};

// ----------------------------------------------------------------------
// Runs of passing codes
// ----------------------------------------------------------------------

struct Run {
    int first = 0;
    int last = -1;
    int length() const { return last - first + 1; }
};

std::vector<Run> passing_runs(const std::vector<bool> &map);

// ======================================================================
// drift.h : strobe path against DQ path between two temperatures
// ======================================================================

#pragma once

#include "link.h"

namespace huadq {

// ======================================================================
// Drift
// ======================================================================
// A slicer's sampling instant in the data frame at delay code dl is
//   t(dl) = instant_s + delay(dl) - delay(0)
// and the DQ path's place is the centre of the pulse's main cursor at
// half its height. From tables `from` to tables `to`,
//   strobe shift   = t_to(dl) - t_from(dl), within one UI by steps of two
//   dq shift       = centre_to - centre_from
//   relative shift = strobe shift - dq shift
//   drift          = relative shift / (temp_to - temp_from)
// A positive relative shift samples later in the eye.

using SlicerArray = std::array<std::array<double, slicer_count>, dq_count>;

struct Drift {
    double from_temp_c = 0.0;
    double to_temp_c   = 0.0;
    double dq_shift_s  = 0.0;
    SlicerArray strobe_shift_s{};
    SlicerArray relative_s{};

    double kelvin() const { return to_temp_c - from_temp_c; }
    double mean_relative_s() const;
    double least_relative_s() const;
    double most_relative_s() const;
};

double pulse_centre(const Tables& tables);
Drift measure_drift(const Tables& from, const Tables& to, int dl);

// ======================================================================
// Word framing
// ======================================================================
// The slip and word delay kept by the re-centre command stay right only
// while every clk_rx edge reads the bits it read before. Between two
// captures n edges apart, each slicer must therefore decide a bit 4n
// further on, the bit of its largest cursor. The result is the bits by
// which the words have moved against the kept slip, 0 when it holds.

int framing_shift(double ui, const StatisticalEye& before_eye, const CaptureTiming& before,
                  const StatisticalEye& after_eye, const CaptureTiming& after);

// The logic frames its words again after a command that finds them
// moved. Each DQ's ALIGN register holds the slip (bits 3:0, later in
// time) and the word delay (bits 5:4), so the words it delivers move by
//   framing + (slip_after - slip_before) - 16 (delay_after - delay_before)
// bits, which must be the same on every DQ. The result is 0 when the
// words are framed as before and a multiple of 16 when every DQ moved
// by the same whole words.

int delivered_shift(int framing, const std::array<int, dq_count>& before,
                    const std::array<int, dq_count>& after);

// ======================================================================
// Surviving swing
// ======================================================================
// The instants of `from` at the point move linearly in temperature by
// the relative shift, on the eye, thresholds and offsets of `from`. The
// swing is the part of the temperature step at which the first slicer
// errs above 1e-12, which is where margin_ui falls to 0. A point that
// survives twice the step is reported as not reached.

struct Swing {
    double fraction = 0.0;
    double kelvin   = 0.0;
    bool   reached  = false;
};

Swing surviving_swing(const Tables& from, const Knobs& knobs, const Point& point, const Drift& drift);

}  // namespace huadq

// ======================================================================
// options.h : command-line values shared by the model's commands
// ======================================================================

#pragma once

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include "link.h"

namespace huadq {

inline double number_option(const std::string& name, const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw Error("--" + name + " '" + text + "' is not a number");
    return value;
}

// Noise, jitter and seed of a run
inline void noise_options(std::map<std::string, std::string>& options, Knobs& knobs)
{
    auto get = [&](const char* name, double fallback) {
        return options.count(name) ? number_option(name, options[name]) : fallback;
    };
    knobs.noise_rms_v = get("noise-rms", 0.0);
    knobs.jitter_rms_s = get("jitter-rms", 0.0);
    double seed = get("seed", 1.0);
    if (seed < 0 || seed != std::floor(seed))
        throw Error("--seed must be a whole number");
    knobs.seed = static_cast<uint64_t>(seed);
    if (knobs.noise_rms_v < 0 || knobs.jitter_rms_s < 0)
        throw Error("noise and jitter must not be negative");
}

// De-emphasis settings to train, all four for auto
inline std::vector<int> dm_options(std::map<std::string, std::string>& options)
{
    std::string dm = options.count("dm") ? options["dm"] : "auto";
    if (dm == "auto")
        return {0, 1, 2, 3};
    if (dm.size() == 1 && dm[0] >= '0' && dm[0] <= '3')
        return {dm[0] - '0'};
    throw Error("--dm must be auto, 0, 1, 2 or 3");
}

}  // namespace huadq

// ======================================================================
// tables.cpp : reader of the block tables of a corner
// ======================================================================

#include "link.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace huadq {

namespace {

struct Row {
    int line = 0;
    std::vector<double> values;
};

std::string strip_comment(const std::string& text)
{
    std::string kept = text.substr(0, text.find('#'));
    size_t last = kept.find_last_not_of(" \t\r\n");
    return last == std::string::npos ? "" : kept.substr(0, last + 1);
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return *end == '\0' && errno == 0 && std::isfinite(value);
}

std::ifstream open(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot be read");
    return file;
}

// Rows of numbers, each with exactly `columns` fields
std::vector<Row> read_rows(const std::string& path, size_t columns)
{
    std::ifstream file = open(path);
    std::vector<Row> rows;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        line++;
        std::string content = strip_comment(text);
        if (content.find_first_not_of(" \t") == std::string::npos)
            continue;

        std::istringstream words(content);
        Row row;
        row.line = line;
        std::string word;
        while (words >> word) {
            double value;
            if (!parse_number(word, value))
                throw Error(path + ":" + std::to_string(line) + ": '" + word +
                            "' is not a finite number");
            row.values.push_back(value);
        }
        if (row.values.size() != columns)
            throw Error(path + ":" + std::to_string(line) + ": " +
                        std::to_string(row.values.size()) + " columns, " +
                        std::to_string(columns) + " expected");
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + ": no rows");
    return rows;
}

std::string at(const std::string& path, const Row& row)
{
    return path + ":" + std::to_string(row.line) + ": ";
}

void require_count(const std::string& path, const std::vector<Row>& rows, size_t count)
{
    if (rows.size() != count)
        throw Error(path + ": " + std::to_string(rows.size()) + " rows, " +
                    std::to_string(count) + " expected");
}

void require_integer(const std::string& path, const Row& row, size_t column, long expected,
                     const char* what)
{
    double value = row.values[column];
    if (value != std::floor(value) || static_cast<long>(value) != expected) {
        std::ostringstream text;
        text << at(path, row) << what << " " << value << " out of order, " << expected << " expected";
        throw Error(text.str());
    }
}

// ----------------------------------------------------------------------
// summary.txt
// ----------------------------------------------------------------------

Summary read_summary(const std::string& path)
{
    std::ifstream file = open(path);
    Summary summary;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        line++;
        std::string content = strip_comment(text);
        if (content.find_first_not_of(" \t") == std::string::npos)
            continue;

        size_t equals = content.find('=');
        std::string where = path + ":" + std::to_string(line) + ": ";
        if (equals == std::string::npos)
            throw Error(where + "no 'name = number'");
        std::istringstream name_words(content.substr(0, equals));
        std::istringstream value_words(content.substr(equals + 1));
        std::string name, value_text, extra;
        name_words >> name;
        value_words >> value_text;
        double value;
        if (name.empty() || (name_words >> extra) || (value_words >> extra) ||
            !parse_number(value_text, value))
            throw Error(where + "no 'name = number'");
        if (summary.values.count(name))
            throw Error(where + name + " given twice");
        summary.values[name] = value;
    }

    auto need = [&](const char* name) {
        auto found = summary.values.find(name);
        if (found == summary.values.end())
            throw Error(path + ": no value of " + name);
        return found->second;
    };
    summary.vdd_v               = need("vdd_v");
    summary.temp_c              = need("temp_c");
    summary.ui_s                = need("ui_s");
    summary.channel_loss_db     = need("channel_loss_db");
    summary.flight_time_s       = need("flight_time_s");
    summary.high_v              = need("high_v");
    summary.low_v               = need("low_v");
    summary.dac_tau_s           = need("dac_tau_s");
    summary.zq_ref_v            = need("zq_ref_v");
    summary.zq_offset_v         = need("zq_offset_v");
    summary.strobe_offset_v     = need("strobe_offset_v");
    summary.cpu_s               = need("cpu_s");
    double pu_code              = need("zq_pu_code");
    for (int phase = 0; phase < 4; phase++)
        summary.phase_s[phase] = need(("phase" + std::to_string(phase) + "_s").c_str());
    summary.strobe_lag_t_rise_s = need("strobe_lag_t_rise_s");
    summary.strobe_lag_c_fall_s = need("strobe_lag_c_fall_s");
    summary.phase_tree_delay_s  = need("phase_tree_delay_s");

    if (summary.ui_s <= 0.0 || summary.flight_time_s < 0.0 || summary.dac_tau_s < 0.0)
        throw Error(path + ": ui_s, flight_time_s or dac_tau_s out of range");
    if (summary.strobe_lag_t_rise_s < 0.0 || summary.strobe_lag_c_fall_s < 0.0 ||
        summary.phase_tree_delay_s < 0.0)
        throw Error(path + ": strobe_lag_t_rise_s, strobe_lag_c_fall_s or phase_tree_delay_s "
                    "negative");
    if (summary.high_v <= summary.low_v)
        throw Error(path + ": high_v must lie above low_v");
    if (pu_code != std::floor(pu_code) || pu_code < 0 || pu_code >= zq_codes)
        throw Error(path + ": zq_pu_code is not a code");
    summary.zq_pu_code = static_cast<int>(pu_code);
    return summary;
}

}  // namespace

// ======================================================================
// Tables::read
// ======================================================================

Tables Tables::read(const std::string& folder)
{
    Tables tables;
    tables.folder = folder;
    tables.summary = read_summary(folder + "/summary.txt");
    const double ui = tables.summary.ui_s;

    // Pulse response
    std::string path = folder + "/pulse.txt";
    std::vector<Row> rows = read_rows(path, 2);
    for (size_t i = 0; i < rows.size(); i++) {
        if (i > 0) {
            double step = rows[i].values[0] - rows[i - 1].values[0];
            if (step <= 0.0)
                throw Error(at(path, rows[i]) + "time out of order");
            if (step > 1.001e-12)
                throw Error(at(path, rows[i]) + "time step over 1 ps");
        }
        tables.pulse_time_s.push_back(rows[i].values[0]);
        tables.pulse_v.push_back(rows[i].values[1]);
    }
    double first = tables.pulse_time_s.front();
    double last = tables.pulse_time_s.back();
    if (first > -ui * (1.0 - 1e-6) || last < tables.summary.flight_time_s + 12.0 * ui * (1.0 - 1e-6))
        throw Error(path + ": span " + std::to_string(first) + " to " + std::to_string(last) +
                    " s short of -1 UI to flight time + 12 UI");

    // Delay line
    path = folder + "/delay.txt";
    rows = read_rows(path, 2);
    require_count(path, rows, delay_codes);
    for (int code = 0; code < delay_codes; code++) {
        require_integer(path, rows[code], 0, code, "code");
        tables.delay_s[code] = rows[code].values[1];
        if (code > 0 && tables.delay_s[code] < tables.delay_s[code - 1])
            throw Error(at(path, rows[code]) + "delay decreases");
    }

    // Vref DAC
    path = folder + "/vref.txt";
    rows = read_rows(path, 2);
    require_count(path, rows, vref_codes);
    for (int code = 0; code < vref_codes; code++) {
        require_integer(path, rows[code], 0, code, "code");
        tables.vref_v[code] = rows[code].values[1];
    }

    // Slicers
    path = folder + "/slicers.txt";
    rows = read_rows(path, 4);
    require_count(path, rows, dq_count * slicer_count);
    for (int dq = 0; dq < dq_count; dq++)
        for (int slicer = 0; slicer < slicer_count; slicer++) {
            const Row& row = rows[dq * slicer_count + slicer];
            require_integer(path, row, 0, dq, "dq");
            require_integer(path, row, 1, slicer, "slicer");
            double instant = row.values[3];
            if (instant < 0.0 || instant >= 4.0 * ui)
                throw Error(at(path, row) + "instant outside [0, 4 UI)");
            tables.slicers[dq][slicer] = {row.values[2], instant};
        }

    // ZQ comparator nodes
    path = folder + "/zq.txt";
    rows = read_rows(path, 3);
    require_count(path, rows, 2 * zq_codes);
    for (int step = 0; step < 2; step++)
        for (int code = 0; code < zq_codes; code++) {
            const Row& row = rows[step * zq_codes + code];
            require_integer(path, row, 0, step, "step");
            require_integer(path, row, 1, code, "code");
            tables.zq_node_v[step][code] = row.values[2];
        }

    return tables;
}

}  // namespace huadq

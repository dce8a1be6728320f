// ======================================================================
// measure.h : wrdata reader and command line of the measurements
// ======================================================================

#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::string format(const char* pattern, ...)
    __attribute__((format(printf, 1, 2)));

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);

// ----------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------
// Every option takes a value, written `--name value` or `--name=value`.
// The value is always the next word, so negative numbers need no care.

class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known);

    bool has(const std::string& name) const;
    std::vector<std::string> all(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;

private:
    std::map<std::string, std::vector<std::string>> values_;
};

// ----------------------------------------------------------------------
// wrdata table
// ----------------------------------------------------------------------

class Table {
public:
    static Table read(const std::string& path);

    const std::string& path() const { return path_; }
    const std::string& scale_name() const { return names_.front(); }
    const std::vector<double>& scale() const { return columns_.front(); }
    std::size_t rows() const { return columns_.front().size(); }

    std::size_t index(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    const std::string& name(std::size_t index) const { return names_[index]; }

    void require_time() const;
    double slack() const;
    void require_window(double from, double to) const;
    bool covers(double at) const;
    double at(const std::vector<double>& column, double time) const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

double interpolate(const std::vector<double>& x, const std::vector<double>& y,
                   double at);

std::vector<int> read_bits(const std::string& path);

// ----------------------------------------------------------------------
// Figures and entry point
// ----------------------------------------------------------------------
// Figures are held until the tool has finished, so a run that fails
// never leaves part of its figures on stdout.

class Figures {
public:
    void value(const std::string& name, double number);
    void count(const std::string& name, long long number);
    void print() const;

private:
    std::vector<std::pair<std::string, std::string>> lines_;
};

int run(const char* tool, const char* usage, int argc, char** argv,
        const std::function<void(const Options&, Figures&)>& body,
        const std::vector<std::string>& known);

}  // namespace measure

// ======================================================================
// measure.cpp : wrdata reader and command line of the measurements
// ======================================================================

#include "measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

std::string format(const char* pattern, ...)
{
    va_list arguments;
    va_start(arguments, pattern);
    char buffer[1024];
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (text.empty() || end != begin + text.size() || !std::isfinite(number))
        throw Error(what + ": '" + text + "' is not a number");
    return number;
}

long parse_integer(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    long number = std::strtol(begin, &end, 10);
    if (text.empty() || end != begin + text.size())
        throw Error(what + ": '" + text + "' is not an integer");
    return number;
}

static std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

static std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

// ----------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------

Options::Options(int argc, char** argv, const std::vector<std::string>& known)
{
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw Error("unexpected argument '" + word + "'");

        std::string name = word.substr(2);
        std::string value;
        std::size_t equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name = name.substr(0, equals);
        } else {
            if (i + 1 >= argc)
                throw Error("option --" + name + " needs a value");
            value = argv[++i];
        }

        if (std::find(known.begin(), known.end(), name) == known.end())
            throw Error("unknown option --" + name);
        values_[name].push_back(value);
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

std::vector<std::string> Options::all(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        return {};
    return found->second;
}

std::string Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Error("option --" + name + " is required");
    if (found->second.size() != 1)
        throw Error("option --" + name + " is given more than once");
    return found->second.front();
}

double Options::number(const std::string& name) const
{
    return parse_number(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const
{
    return parse_integer(text(name), "--" + name);
}

long Options::integer(const std::string& name, long fallback) const
{
    return has(name) ? integer(name) : fallback;
}

// ----------------------------------------------------------------------
// wrdata table
// ----------------------------------------------------------------------

Table Table::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    Table table;
    table.path_ = path;

    std::string line;
    std::size_t number = 0;
    while (table.names_.empty() && std::getline(file, line)) {
        ++number;
        table.names_ = split(line);
    }
    if (table.names_.empty())
        throw Error(path + ": no header line");

    // Without wr_vecnames the first line already holds numbers.
    bool numeric = true;
    for (const std::string& name : table.names_) {
        const char* begin = name.c_str();
        char* end = nullptr;
        std::strtod(begin, &end);
        numeric = numeric && end == begin + name.size();
    }
    if (numeric)
        throw Error(path + ": the first line holds numbers, not column names "
                    "(write with wr_vecnames)");

    table.columns_.assign(table.names_.size(), {});
    std::size_t blank = 0;
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> fields = split(line);
        if (fields.empty()) {
            if (blank == 0)
                blank = number;
            continue;
        }
        if (blank != 0)
            throw Error(format("%s:%zu: empty row inside the data", path.c_str(), blank));
        if (fields.size() != table.names_.size())
            throw Error(format("%s:%zu: %zu fields, the header has %zu",
                               path.c_str(), number, fields.size(), table.names_.size()));
        for (std::size_t column = 0; column < fields.size(); ++column)
            table.columns_[column].push_back(
                parse_number(fields[column], format("%s:%zu", path.c_str(), number)));
    }
    if (table.columns_.front().empty())
        throw Error(path + ": no data rows");
    return table;
}

// Exact name first, then any case, then i(vx) for vx#branch and back.
std::size_t Table::index(const std::string& name) const
{
    auto canonical = [](const std::string& text) {
        std::string result = lower(text);
        if (result.size() > 3 && result.compare(0, 2, "i(") == 0 && result.back() == ')')
            result = result.substr(2, result.size() - 3) + "#branch";
        return result;
    };

    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name)
            return i;
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (lower(names_[i]) == lower(name))
            return i;
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (canonical(names_[i]) == canonical(name))
            return i;

    std::string present;
    for (const std::string& column : names_)
        present += " " + column;
    throw Error(path_ + ": no column '" + name + "' (columns:" + present + ")");
}

const std::vector<double>& Table::column(const std::string& name) const
{
    return columns_[index(name)];
}

void Table::require_time() const
{
    const std::vector<double>& time = scale();
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw Error(format("%s: %s goes backwards at data row %zu",
                               path_.c_str(), scale_name().c_str(), i + 1));
}

// A window edge may pass the data by 1e-5 of its span, because benches
// often give the stop time of the transient, printed to six digits, as
// the end of the window.
double Table::slack() const
{
    return 1e-5 * (scale().back() - scale().front());
}

void Table::require_window(double from, double to) const
{
    if (!(from < to))
        throw Error(format("window [%.6g, %.6g] s is empty", from, to));
    double first = scale().front();
    double last = scale().back();
    if (from < first - slack() || to > last + slack())
        throw Error(format("%s: window [%.6g, %.6g] s lies outside the data [%.6g, %.6g] s",
                           path_.c_str(), from, to, first, last));
}

bool Table::covers(double at) const
{
    return at >= scale().front() && at <= scale().back();
}

double Table::at(const std::vector<double>& column, double time) const
{
    double first = scale().front();
    double last = scale().back();
    if (time < first && time >= first - slack())
        time = first;
    if (time > last && time <= last + slack())
        time = last;
    return interpolate(scale(), column, time);
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.empty() || at < x.front() || at > x.back())
        throw Error(format("no data at %.6g", at));
    std::size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    if (upper == x.size())
        return y.back();
    std::size_t lower = upper - 1;
    double fraction = (at - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + fraction * (y[upper] - y[lower]);
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    std::vector<int> bits;
    std::size_t line = 1;
    char letter;
    while (file.get(letter)) {
        if (letter == '0' || letter == '1')
            bits.push_back(letter - '0');
        else if (letter == '\n')
            ++line;
        else if (!std::isspace(static_cast<unsigned char>(letter)))
            throw Error(format("%s:%zu: '%c' is not a bit", path.c_str(), line, letter));
    }
    if (bits.empty())
        throw Error(path + ": no bits");
    return bits;
}

// ----------------------------------------------------------------------
// Figures and entry point
// ----------------------------------------------------------------------

void Figures::value(const std::string& name, double number)
{
    if (!std::isfinite(number))
        throw Error(name + " is not finite");
    lines_.emplace_back(name, format("%.9g", number));
}

void Figures::count(const std::string& name, long long number)
{
    lines_.emplace_back(name, format("%lld", number));
}

void Figures::print() const
{
    for (const auto& line : lines_)
        std::printf("%s = %s\n", line.first.c_str(), line.second.c_str());
    std::fflush(stdout);
}

int run(const char* tool, const char* usage, int argc, char** argv,
        const std::function<void(const Options&, Figures&)>& body,
        const std::vector<std::string>& known)
{
    if (argc == 2 && std::string(argv[1]) == "--help") {
        std::printf("usage: %s %s\n", tool, usage);
        return 0;
    }
    if (argc < 2) {
        std::fprintf(stderr, "usage: %s %s\n", tool, usage);
        return 2;
    }

    try {
        Options options(argc, argv, known);
        Figures figures;
        body(options, figures);
        figures.print();
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: error: %s\n", tool, error.what());
        return 1;
    }
}

}  // namespace measure

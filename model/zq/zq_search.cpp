// ======================================================================
// zq_search.cpp : two-polarity ZQ code search over a decision table
// ======================================================================

#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

const int codes = 64;

enum Status { found = 0, garbled = 2, below_range = 3, timed_out = 4 };

struct Table {
    std::vector<int> normal;
    std::vector<int> swapped;
};

int fail(Status status, const std::string& message)
{
    std::cerr << "error: " << message << "\n";
    return status;
}

bool read_bit(const std::string& field, int& bit)
{
    if (field == "0" || field == "1") {
        bit = field[0] - '0';
        return true;
    }
    return false;
}

// ----------------------------------------------------------------------
// Table reader
// ----------------------------------------------------------------------
// One row per code, in order from 0 to 63: code, normal decision,
// swapped decision. Lines starting with # are comments.

bool read_table(std::istream& input, Table& table, std::string& message)
{
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string code_field, normal_field, swapped_field, extra;
        if (!(fields >> code_field >> normal_field >> swapped_field) || (fields >> extra)) {
            message = "line " + std::to_string(number) + ": expected three fields";
            return false;
        }
        int normal = 0;
        int swapped = 0;
        const std::string expected = std::to_string(table.normal.size());
        if (code_field != expected) {
            message = "line " + std::to_string(number) + ": code " + code_field
                      + ", expected " + expected;
            return false;
        }
        if (!read_bit(normal_field, normal) || !read_bit(swapped_field, swapped)) {
            message = "line " + std::to_string(number) + ": a decision is not 0 or 1";
            return false;
        }
        table.normal.push_back(normal);
        table.swapped.push_back(swapped);
    }
    if (static_cast<int>(table.normal.size()) != codes) {
        message = std::to_string(table.normal.size()) + " codes, expected "
                  + std::to_string(codes);
        return false;
    }
    return true;
}

// ----------------------------------------------------------------------
// One search
// ----------------------------------------------------------------------
// The code walks up from 0, one comparison a code, and stops at the
// first decision that differs from the start value. A table that already
// shows the far value at code 0 puts the trip point below the range.

Status walk(const std::vector<int>& decisions, int start, int& trip)
{
    if (decisions[0] != start)
        return below_range;
    for (int code = 1; code < codes; ++code) {
        if (decisions[code] != start) {
            trip = code;
            return found;
        }
    }
    return timed_out;
}

Status report(Status status, const char* polarity)
{
    if (status == below_range)
        std::cerr << "error: " << polarity << " search tripped at code 0, below the code range\n";
    if (status == timed_out)
        std::cerr << "error: " << polarity << " search timed out at code " << codes - 1 << "\n";
    return status;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2)
        return fail(garbled, "usage: zq_search TABLE");
    std::ifstream input(argv[1]);
    if (!input)
        return fail(garbled, std::string("cannot read ") + argv[1]);

    Table table;
    std::string message;
    if (!read_table(input, table, message))
        return fail(garbled, std::string(argv[1]) + ": " + message);

    int trip_normal = 0;
    int trip_swapped = 0;
    Status normal = report(walk(table.normal, 0, trip_normal), "normal");
    Status swapped = report(walk(table.swapped, 1, trip_swapped), "swapped");
    if (normal != found)
        return normal;
    if (swapped != found)
        return swapped;

    // Mean rounded down. The replica node bends away from the reference
    // with code, so the plain mean of the two trips always lies above the
    // offset-free code.
    const int code = (trip_normal + trip_swapped) / 2;
    std::printf("trip_normal = %d\ntrip_swapped = %d\ncode = %d\n", trip_normal, trip_swapped, code);
    return 0;
}

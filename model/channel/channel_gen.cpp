// ======================================================================
// channel_gen.cpp : writes the channel ladder, its S21 and flight time
// ======================================================================

#include "channel.h"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

using namespace channel;

namespace {

constexpr double table_step = 10e6;
constexpr double table_stop = 40e9;

[[noreturn]] void usage(const std::string& message)
{
    std::cerr << "channel_gen: " << message << "\n"
              << "usage: channel_gen --params FILE --loss-db DB --out DIR\n";
    std::exit(2);
}

// Delay from the centre of a one-UI pulse to the peak at the far port
double flight_time(const Response& response, double delay)
{
    Pulse pulse;
    PulseResponse output(response, pulse);
    double best_t = pulse.centre(), best = output(best_t);
    for (double t = pulse.centre(); t < pulse.centre() + 3 * delay + 1e-9; t += 5e-12) {
        double v = output(t);
        if (v > best) {
            best = v;
            best_t = t;
        }
    }
    double centre = best_t;
    for (double t = centre - 5e-12; t <= centre + 5e-12; t += 0.05e-12) {
        double v = output(t);
        if (v > best) {
            best = v;
            best_t = t;
        }
    }
    return best_t - pulse.centre();
}

}  // namespace

int main(int argc, char** argv)
{
    std::string params, out, loss_text;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (i + 1 >= argc)
            usage("option " + option + " needs a value");
        std::string argument = argv[++i];
        if (option == "--params")
            params = argument;
        else if (option == "--loss-db")
            loss_text = argument;
        else if (option == "--out")
            out = argument;
        else
            usage("unknown option " + option);
    }
    if (params.empty() || out.empty() || loss_text.empty())
        usage("--params, --loss-db and --out are all required");

    char* end = nullptr;
    double loss = std::strtod(loss_text.c_str(), &end);
    if (*end != '\0' || end == loss_text.c_str())
        usage("--loss-db is not a number: " + loss_text);

    try {
        Board board = read_board(params);
        double length = solve_length(board, loss);
        Ladder ladder = fit_ladder(board, length);

        std::filesystem::create_directories(out);

        std::ofstream netlist(out + "/channel.sp");
        netlist << ladder_netlist(board, ladder, loss);
        if (!netlist.flush())
            throw Error(out + "/channel.sp: write failed");

        Response response = analytic_response(board, length, table_step, table_stop);
        write_response(response, out + "/channel_s21.txt");

        char text[256];
        std::snprintf(text, sizeof text, "flight_time_s = %.4e\nlength_mm = %.2f\nsegments = %d\n",
                      flight_time(response, line_delay(board, length)), length * 1e3, ladder.segments);
        std::ofstream info(out + "/channel.info");
        info << text;
        if (!info.flush())
            throw Error(out + "/channel.info: write failed");
        std::cout << text;
    } catch (const std::exception& error) {
        std::cerr << "channel_gen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

// one clk_logic cycle a line, for the plant in fabclk/logic_bench.py
//
// in:  rst_n phase_ok trim_high vtune_high vtune_low reg_write reg_addr reg_wdata count toggle...
//      (toggle: tap100m edge times in ps after the cycle's rising edge, up to 10000)
// out: band trim en hold pump_en bias_settle locked reg_rdata state, after the next rising edge

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "Vpll_logic.h"
#include "Vpll_logic___024root.h"
#include "verilated.h"

namespace {

constexpr int kPeriod = 10000;
constexpr int kInputs = 2000;
constexpr int kFall = 5000;

enum Event { kTap, kApply, kClockFall, kClockRise };

}  // namespace

int main(int argc, char** argv) {
    VerilatedContext context;
    context.commandArgs(argc, argv);
    Vpll_logic top{&context};

    top.clk_logic = 1;
    top.tap100m = 0;
    top.rst_n = 1;
    top.eval();

    std::string line;
    char buffer[65536];
    while (std::fgets(buffer, sizeof buffer, stdin)) {
        line = buffer;
        if (line.empty() || line[0] == 'q') break;

        std::istringstream fields(line);
        int rst_n, phase_ok, trim_high, vtune_high, vtune_low, reg_write, reg_addr, reg_wdata, count;
        if (!(fields >> rst_n >> phase_ok >> trim_high >> vtune_high >> vtune_low >> reg_write >> reg_addr
                     >> reg_wdata >> count)) {
            std::fprintf(stderr, "harness: unreadable line: %s", line.c_str());
            return 2;
        }

        std::vector<std::pair<int, Event>> events;
        for (int index = 0; index < count; ++index) {
            int time;
            if (!(fields >> time) || time <= 0 || time > kPeriod) {
                std::fprintf(stderr, "harness: bad tap time in: %s", line.c_str());
                return 2;
            }
            events.emplace_back(time, kTap);
        }
        events.emplace_back(kInputs, kApply);
        events.emplace_back(kFall, kClockFall);
        events.emplace_back(kPeriod, kClockRise);
        std::stable_sort(events.begin(), events.end(),
                         [](const auto& a, const auto& b) { return a.first < b.first; });

        for (const auto& [time, event] : events) {
            switch (event) {
                case kTap:
                    top.tap100m = !top.tap100m;
                    break;
                case kApply:
                    top.rst_n = rst_n;
                    top.phase_ok = phase_ok;
                    top.trim_high = trim_high;
                    top.vtune_high = vtune_high;
                    top.vtune_low = vtune_low;
                    top.reg_write = reg_write;
                    top.reg_addr = reg_addr;
                    top.reg_wdata = reg_wdata;
                    break;
                case kClockFall:
                    top.clk_logic = 0;
                    break;
                case kClockRise:
                    top.clk_logic = 1;
                    break;
            }
            top.eval();
        }

        std::printf("%d %d %d %d %d %d %d %d %d\n", top.band, top.trim, top.en, top.hold, top.pump_en,
                    top.bias_settle, top.locked, top.reg_rdata, static_cast<int>(top.rootp->pll_logic__DOT__state));
        std::fflush(stdout);
    }
    top.final();
    return 0;
}

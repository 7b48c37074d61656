// -----------------------------------------------------------------------------
// main.cpp  Clock of the model under Verilator
// -----------------------------------------------------------------------------

#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vharness.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vharness>(context.get());

    // A run that has not ended by this many clock cycles is stopped as failed
    const char* limit_arg = context->commandArgsPlusMatch("max_cycles=");
    unsigned long long limit = 200000000ULL;
    if (limit_arg[0]) limit = std::strtoull(limit_arg + 12, nullptr, 10);

    unsigned long long cycles = 0;
    top->clk = 0;
    top->eval();
    while (!top->done && !context->gotFinish()) {
        if (cycles++ >= limit) {
            std::fprintf(stderr, "model: no end within %llu clock cycles\n", limit);
            return 2;
        }
        context->timeInc(31250);
        top->clk = 1;
        top->eval();
        context->timeInc(31250);
        top->clk = 0;
        top->eval();
    }
    top->final();
    std::printf("clock_cycles = %llu\n", cycles);
    return context->gotFinish() && !top->done ? 1 : 0;
}

#include <cstdio>
#include <memory>

#include "Vmodel_tb.h"
#include "verilated.h"

// RECORD
// Per-clock averages of v(outp) and v(outn) as little-endian float64 pairs
static FILE* record_file = nullptr;

extern "C" int record_open(const char* path) {
    record_file = std::fopen(path, "wb");
    return record_file ? 0 : 1;
}

extern "C" void record_write(double outp, double outn) {
    const double pair[2] = {outp, outn};
    if (record_file) std::fwrite(pair, sizeof(double), 2, record_file);
}

extern "C" int record_close() {
    if (!record_file) return 1;
    const bool failed = std::ferror(record_file) != 0;
    const bool closed = std::fclose(record_file) == 0;
    record_file = nullptr;
    return failed || !closed ? 1 : 0;
}

// MAIN
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vmodel_tb>(context.get());

    top->clk = 0;
    top->eval();
    while (!context->gotFinish()) {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }
    top->final();
    return 0;
}

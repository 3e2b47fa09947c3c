// ------------------------------------------------------------------------------
// lasova_cosim.cpp  --  d_cosim shim for the Verilated controller
// ------------------------------------------------------------------------------
#include <cmath>
#include <cstdint>
#include <cstdio>

#include "verilated.h"
#include "Vlasova_ctrl_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned IN_BITS  = 23;
constexpr unsigned OUT_BITS = 25;
constexpr unsigned REF      = 22;
constexpr unsigned RST_N    = 21;

struct Controller {
    VerilatedContext   *context;
    Vlasova_ctrl_cosim *model;
    uint32_t            sent;
    uint32_t            traced_in;
    uint32_t            traced_out;
    bool                started;
    FILE               *trace;
};

// ------------------------------------------------------------------------------
// Pin trace
// ------------------------------------------------------------------------------
// ctrl_trace.txt in the run folder, in the format of the Icarus wrapper: a
// line for each change of the input or output vector, time in whole ps, top
// bit first. Inputs that d_cosim hands over in two steps within one ps give two
// lines of the same time. The file is flushed when the circuit is destroyed
// or ngspice exits.
void write_bits(FILE *file, uint32_t value, unsigned width)
{
    char text[33];
    for (unsigned bit = 0; bit < width; ++bit)
        text[bit] = (value >> (width - 1 - bit)) & 1 ? '1' : '0';
    text[width] = '\0';
    fputs(text, file);
}

void record(Controller *controller, uint64_t time)
{
    uint32_t in  = controller->model->pins_in;
    uint32_t out = controller->model->pins_out;

    if (!controller->started || in != controller->traced_in) {
        fprintf(controller->trace, "in %llu ", static_cast<unsigned long long>(time));
        write_bits(controller->trace, in, IN_BITS);
        fputc('\n', controller->trace);
    }
    if (!controller->started || out != controller->traced_out) {
        fprintf(controller->trace, "out %llu ", static_cast<unsigned long long>(time));
        write_bits(controller->trace, out, OUT_BITS);
        fputc('\n', controller->trace);
    }
    controller->started    = true;
    controller->traced_in  = in;
    controller->traced_out = out;
}

// ------------------------------------------------------------------------------
// d_cosim calls
// ------------------------------------------------------------------------------
// The first node of each XSPICE vector is the top bit. An unknown input keeps
// the last level, since the model has two states.
void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    auto *controller = static_cast<Controller *>(info->handle);
    if (index >= IN_BITS || value->state == UNKNOWN)
        return;
    uint32_t mask = 1u << (IN_BITS - 1 - index);
    if (value->state == ONE)
        controller->model->pins_in |= mask;
    else
        controller->model->pins_in &= ~mask;
}

void step(struct co_info *info)
{
    auto    *controller = static_cast<Controller *>(info->handle);
    uint64_t time       = static_cast<uint64_t>(std::floor(info->vtime * 1e12 + 1e-3));

    controller->context->time(time);
    controller->model->eval();

    uint32_t out     = controller->model->pins_out;
    uint32_t changed = out ^ controller->sent;
    for (unsigned index = 0; index < OUT_BITS; ++index) {
        uint32_t mask = 1u << (OUT_BITS - 1 - index);
        if (changed & mask) {
            Digital_t level = {out & mask ? ONE : ZERO, STRONG};
            (*info->out_fn)(info, index, &level);
        }
    }
    controller->sent = out;
    record(controller, time);
}

void finish(Controller *controller)
{
    if (!controller->model)
        return;
    controller->model->final();
    fclose(controller->trace);
    delete controller->model;
    delete controller->context;
    controller->model = nullptr;
}

void cleanup(struct co_info *info)
{
    finish(static_cast<Controller *>(info->handle));
}

// ngspice -b can exit without destroying the circuit, so the trace is also
// closed as the library is unloaded.
Controller instance = {};

struct Closer {
    ~Closer() { finish(&instance); }
} closer;

}  // namespace

// ------------------------------------------------------------------------------
// Setup
// ------------------------------------------------------------------------------
extern "C" void Cosim_setup(struct co_info *info)
{
    Controller *controller = &instance;
    finish(controller);

    controller->trace = fopen("ctrl_trace.txt", "w");
    if (!controller->trace) {
        fprintf(stderr, "lasova_cosim: cannot open ctrl_trace.txt\n");
        return;
    }
    setvbuf(controller->trace, nullptr, _IOFBF, 1 << 16);
    controller->context = new VerilatedContext;
    controller->model   = new Vlasova_ctrl_cosim{controller->context};
    controller->sent    = 0;
    controller->started = false;

    // Two-state flops see no edge on a reset that is low from the start. The
    // synchroniser is therefore clocked out of reset and rst_n dropped again,
    // which leaves every flop at its reset value at time 0, as in Icarus.
    Vlasova_ctrl_cosim *model = controller->model;
    model->pins_in = 1u << RST_N;
    model->eval();
    for (int edge = 0; edge < 2; ++edge) {
        model->pins_in |= 1u << REF;
        model->eval();
        model->pins_in &= ~(1u << REF);
        model->eval();
    }
    model->pins_in = 0;
    model->eval();

    info->handle      = controller;
    info->in_count    = IN_BITS;
    info->out_count   = OUT_BITS;
    info->inout_count = 0;
    info->in_fn       = accept_input;
    info->step        = step;
    info->cleanup     = cleanup;
    info->method      = After_input;
}

//------------------------------------------------------------------------------
// trim_fsm_shim.cpp  d_cosim interface for the Verilated trim logic
//------------------------------------------------------------------------------
// ngspice's d_cosim code model loads this library and calls Cosim_setup once
// for each instance it builds, so every `reset` of a bench gets a new one.
// The interface (struct co_info, Digital_t) is ngspice's cosim.h and cmtypes.h.
//
// Written for this project instead of the shim that ngspice's vlnggen script
// compiles, for three reasons seen with that shim (design notes, Trim logic
// in ngspice):
//   1. It keeps the outputs it last sent in a static table and sends only
//      changes. After a reset, an output that ended the last run at 1 is
//      never sent again, although its new digital node starts at 0. Here
//      each instance has its own record.
//   2. d_cosim keeps its own copy of the outputs in event storage that it
//      never initialises, and passes a report on only when it differs from
//      that copy (valgrind: conditional jumps on uninitialised memory in
//      digital.cm). Where stale memory reads ONE, the output's first rise is
//      swallowed and the node stays at 0. Here the first step reports every
//      bit as ZERO, the level d_cosim gives its outputs at the start, which
//      sets that copy to ZERO; the model's own values follow from the next
//      step on.
//   3. It frees the VerilatedContext when Cosim_setup returns, while the
//      model still points to it. Here the context lives as long as the model.
//
// Ports: one 7-bit input din and one 8-bit output dout (rtl/trim_fsm_cosim.sv).
// d_cosim numbers the bits of a vector from its MSB: bit index 0 is din[6].

#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vtrim_fsm_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned kInputBits  = 7;
constexpr unsigned kOutputBits = 8;

struct Instance {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vtrim_fsm_cosim>  model;
  std::uint8_t                      sent    = 0;      // dout as last reported
  bool                              started = false;  // every bit reported as ZERO once
};

Instance *instance_of(co_info *info) { return static_cast<Instance *>(info->handle); }

void accept_input(co_info *info, unsigned index, Digital_t *value) {
  if (index >= kInputBits || value->state == UNKNOWN) return;  // two-state model
  Instance    *self = instance_of(info);
  std::uint8_t mask = static_cast<std::uint8_t>(1u << (kInputBits - 1 - index));
  if (value->state == ONE)
    self->model->din = static_cast<std::uint8_t>(self->model->din | mask);
  else
    self->model->din = static_cast<std::uint8_t>(self->model->din & ~mask);
}

void step(co_info *info) {
  Instance *self = instance_of(info);
  self->model->eval();
  if (!self->started) {
    Digital_t zero = {ZERO, STRONG};
    for (unsigned index = 0; index < kOutputBits; ++index) info->out_fn(info, index, &zero);
    self->sent    = 0;
    self->started = true;
    return;
  }
  std::uint8_t now = self->model->dout;
  for (unsigned index = 0; index < kOutputBits; ++index) {
    std::uint8_t mask = static_cast<std::uint8_t>(1u << (kOutputBits - 1 - index));
    if (((now ^ self->sent) & mask) == 0) continue;
    Digital_t value = {(now & mask) ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
  }
  self->sent = now;
}

void cleanup(co_info *info) {
  delete instance_of(info);
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  auto *self = new Instance;
  self->context = std::make_unique<VerilatedContext>();
  self->model   = std::make_unique<Vtrim_fsm_cosim>(self->context.get());
  self->model->din = 0;

  info->handle      = self;
  info->in_count    = kInputBits;
  info->out_count   = kOutputBits;
  info->inout_count = 0;
  info->in_fn       = accept_input;
  info->step        = step;
  info->cleanup     = cleanup;
  info->method      = After_input;  // Verilator moves only when an input changes
}

// Verilator's --exe build wants a main; ngspice never calls it.
int main() { return 0; }

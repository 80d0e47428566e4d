#include "logic.hpp"
#include "measure.hpp"

#include "Vrovic_logic.h"
#include "verilated.h"
#include "verilated_syms.h"

#include <cstdint>

namespace rovic {

struct Logic::State {
    VerilatedContext context;
    Vrovic_logic top{&context};
};

Logic::Logic() : state_(std::make_unique<State>())
{
    auto& top = state_->top;
    top.clk = 0;
    top.rst_n = 1;
    top.wr_en = 0;
    top.wr_addr = 0;
    top.wr_data = 0;
    top.tdc_phase = 0x2a;
    top.tdc_count = 0;
    top.tdc_sign = 1;
    top.tdc_open = 0;
    top.eval();
}

// Verilated scopes unregister from the thread's current context, so that must
// be this model's own when several models have lived in one thread.
Logic::~Logic()
{
    Verilated::threadContextp(&state_->context);
    state_->top.final();
    state_.reset();
}

void Logic::set_reset(bool asserted)
{
    state_->top.rst_n = asserted ? 0 : 1;
    state_->top.eval();
}

void Logic::set_write(bool enable, int address, int data)
{
    auto& top = state_->top;
    top.wr_en = enable;
    top.wr_addr = static_cast<std::uint8_t>(address & 15);
    top.wr_data = static_cast<std::uint8_t>(data & 255);
}

void Logic::set_word(unsigned phase, unsigned count, bool sign, bool open)
{
    auto& top = state_->top;
    top.tdc_phase = static_cast<std::uint8_t>(phase & 127u);
    top.tdc_count = static_cast<std::uint8_t>(count & 15u);
    top.tdc_sign = sign;
    top.tdc_open = open;
}

void Logic::rise()
{
    state_->top.clk = 1;
    state_->top.eval();
}

void Logic::fall()
{
    state_->top.clk = 0;
    state_->top.eval();
}

LogicOutputs Logic::outputs() const
{
    const auto& top = state_->top;
    LogicOutputs out;
    out.swap = top.tdc_swap;
    out.code = top.dac_code;
    out.band = top.band;
    out.div_sel = top.div_sel;
    out.div_restart = top.div_restart;
    out.lock = top.lock;
    out.error = top.error;
    out.error_code = top.error_code;
    return out;
}

long Logic::peek(const std::string& scope_name, const std::string& name) const
{
    const std::string full = "TOP.rovic_logic" + (scope_name.empty() ? "" : "." + scope_name);
    const VerilatedScope* scope = state_->context.scopeFind(full.c_str());
    if (!scope)
        throw std::runtime_error("the Verilated logic has no scope " + full);
    const VerilatedVar* var = scope->varFind(name.c_str());
    if (!var)
        throw std::runtime_error("the Verilated scope " + full + " has no signal " + name);

    switch (var->entSize()) {
    case 1: return *static_cast<const std::uint8_t*>(var->datap());
    case 2: return *static_cast<const std::uint16_t*>(var->datap());
    case 4: return *static_cast<const std::uint32_t*>(var->datap());
    default: throw std::runtime_error(full + "." + name + " is wider than 32 bits");
    }
}

// The multiplier has no port, so it is read from the loop filter's register by name.
int Logic::gain_multiplier() const
{
    return static_cast<int>(peek("filter", "gain_mul"));
}

}

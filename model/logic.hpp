#pragma once

#include <memory>
#include <string>

namespace rovic {

struct LogicOutputs {
    bool swap = false;
    int code = 512;
    int band = 8;
    int div_sel = 1;
    bool div_restart = true;
    bool lock = false;
    bool error = false;
    int error_code = 0;
};

// the Verilated rovic_logic
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);
    void set_write(bool enable, int address, int data);
    void set_word(unsigned phase, unsigned count, bool sign, bool open);
    void rise();
    void fall();

    LogicOutputs outputs() const;
    int gain_multiplier() const;

    // an internal signal of up to 32 bits, unsigned, by scope below the top and name
    long peek(const std::string& scope, const std::string& name) const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}

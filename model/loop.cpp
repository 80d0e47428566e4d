#include "loop.hpp"
#include "measure.hpp"

#include <cmath>

namespace rovic {

namespace {

// Strobe follows the fall of en by this much. It is not fitted, and it sets how
// long tdc_open stays high after a gate closes.
constexpr double strobe_delay = 20e-12;

}

Loop::Loop(const Fit& fit, const LoopOptions& options)
    : fit_(fit), options_(options), dac_(fit_), regulator_(fit_),
      oscillator_(fit_, dac_, regulator_, options.noise, options.seed), divider_(fit_), gro_(fit_.gro_step),
      gate_(fit_.gate_delay_ref, fit_.gate_delay_div), ref_random_(options.seed + 1), period_(1 / fit_.fref)
{
    regulator_.settle(dac_.vset(outputs_.code));
    oscillator_.set_band(outputs_.band);
    divider_.hold();
    logic_.set_reset(true);
    reset_ = true;

    schedule(period_, Kind::ref_rise);
    schedule_osc(0.37 / oscillator_.frequency(outputs_.band, regulator_.value_at(0)));
}

void Loop::schedule(double time, Kind kind, long tag)
{
    events_.push(Event{time, order_++, kind, tag});
}

void Loop::schedule_osc(double time)
{
    next_osc_ = time;
    schedule(time, Kind::osc, ++osc_tag_);
}

void Loop::write(int address, int data)
{
    writes_.emplace_back(address, data);
}

void Loop::hold_reset()
{
    logic_.set_reset(true);
    reset_ = true;
    outputs_ = logic_.outputs();
}

void Loop::release_reset()
{
    logic_.set_reset(false);
    reset_ = false;
    release_time_ = time_;
}

void Loop::align_first_div(double lateness)
{
    align_lateness_ = lateness;
    align_pending_ = true;
}

void Loop::stop_oscillator()
{
    osc_running_ = false;
    ++osc_tag_;
}

void Loop::delay_oscillator(double seconds)
{
    if (osc_running_)
        schedule_osc(next_osc_ + seconds);
}

long Loop::run(long cycles, const std::function<bool(Loop&)>& stop)
{
    const long last = cycle_ + cycles;
    while (cycle_ < last && !events_.empty()) {
        const Event event = events_.top();
        events_.pop();
        time_ = event.time;

        switch (event.kind) {
        case Kind::ref_rise:
            on_ref_rise();
            if (stop && stop(*this))
                return cycles - (last - cycle_);
            break;
        case Kind::ref_fall: on_ref_fall(); break;
        case Kind::osc:
            if (event.tag == osc_tag_ && osc_running_)
                on_osc();
            break;
        case Kind::div: on_div(); break;
        case Kind::gate_ref: on_gate(Gate::ref); break;
        case Kind::gate_div: on_gate(Gate::div); break;
        case Kind::strobe: on_strobe(); break;
        }
    }
    return cycles;
}

void Loop::on_ref_rise()
{
    ++cycle_;
    const LogicOutputs before = outputs_;

    if (!reset_ && !writes_.empty()) {
        logic_.set_write(true, writes_.front().first, writes_.front().second);
        writes_.pop_front();
    }
    logic_.rise();
    logic_.set_write(false, 0, 0);
    outputs_ = logic_.outputs();

    ref_edges_.push_back(time_);
    const double jitter = options_.noise ? noise_levels(fit_).ref_jitter * normal_(ref_random_) : 0.0;
    schedule(time_ + gate_.delay(Gate::ref) + jitter, Kind::gate_ref);
    schedule(time_ + period_ / 2, Kind::ref_fall);
    schedule(time_ + period_, Kind::ref_rise);

    apply_outputs(before);
    history_.push_back(CycleRecord{cycle_, time_, outputs_});
}

void Loop::apply_outputs(const LogicOutputs& before)
{
    if (outputs_.code != before.code)
        regulator_.set_target(time_, dac_.vset(outputs_.code));
    oscillator_.set_band(outputs_.band);
    if (outputs_.div_sel > 2)
        throw std::runtime_error("the logic set div_sel to 3, which selects no divider mode");
    divider_.set_mode(outputs_.div_sel);

    if (outputs_.div_restart) {
        divider_.hold();
    } else if (!divider_.running()) {
        divider_.release();
        if (align_pending_ && osc_running_) {
            align_pending_ = false;
            const double period = 1 / oscillator_.scaled_frequency(outputs_.band, regulator_.value_at(time_));
            const double target = time_ + period_ + align_lateness_ - divider_.delay();
            double first = target - (divider_.ratio() - 1) * period;
            while (first <= time_)
                first += period;
            schedule_osc(first);
        }
    }
}

void Loop::on_ref_fall()
{
    logic_.set_word(word_.phase, word_.count, word_sign_, gate_open_);
    logic_.fall();
    outputs_ = logic_.outputs();
}

void Loop::on_osc()
{
    if (record_osc_)
        osc_edges_.push_back(time_);
    if (divider_.clock())
        schedule(time_ + divider_.delay(), Kind::div);

    const double estimate = 1 / oscillator_.scaled_frequency(oscillator_.band(), regulator_.value_at(time_));
    const double period = oscillator_.period(regulator_.value_at(time_ + estimate / 2));
    schedule_osc(time_ + period);
}

void Loop::on_div()
{
    div_edges_.push_back(time_);
    schedule(time_ + gate_.delay(Gate::div), Kind::gate_div);
}

void Loop::on_gate(Gate::Pin pin)
{
    const int change = gate_.edge(pin);
    if (change > 0) {
        gro_.start(time_);
        gate_open_ = true;
    } else if (change < 0) {
        gro_.stop(time_);
        gate_ref_first_ = gate_.ref_first();
        gate_.set_swap(outputs_.swap);
        schedule(time_ + strobe_delay, Kind::strobe);
    }
}

void Loop::on_strobe()
{
    word_ = gro_word(gro_.code());
    word_sign_ = gate_ref_first_;
    gate_open_ = false;
}

}

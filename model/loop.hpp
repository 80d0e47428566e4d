#pragma once

#include "blocks.hpp"
#include "fit.hpp"
#include "logic.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <queue>
#include <vector>

namespace rovic {

struct LoopOptions {
    bool noise = true;
    std::uint64_t seed = 1;
};

// one reference cycle as seen from the pins
struct CycleRecord {
    long cycle = 0;
    double ref_time = 0;
    LogicOutputs outputs;
};

// event-driven loop: the Verilated logic with the fitted blocks around it
class Loop {
public:
    Loop(const Fit& fit, const LoopOptions& options);

    // register writes go out one a cycle on the next rising edges
    void write(int address, int data);
    void hold_reset();
    void release_reset();

    // runs whole reference cycles; stop is asked after every rising edge
    long run(long cycles, const std::function<bool(Loop&)>& stop = nullptr);

    // puts the first div edge after the next divider release this late after its reference edge
    void align_first_div(double lateness);

    // drift of every band, as a factor on its fitted frequency
    void set_frequency_scale(double scale) { oscillator_.set_scale(scale); }

    double time() const { return time_; }
    long cycle() const { return cycle_; }
    double release_time() const { return release_time_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const std::vector<CycleRecord>& history() const { return history_; }
    const Fit& fit() const { return fit_; }
    const Oscillator& oscillator() const { return oscillator_; }
    Logic& logic() { return logic_; }
    const Logic& logic() const { return logic_; }
    int gro_code() const { return gro_.code(); }

    // oscillator disturbances
    void stop_oscillator();
    void delay_oscillator(double seconds);

    // edge times at the gate's pins
    const std::vector<double>& ref_edges() const { return ref_edges_; }
    const std::vector<double>& div_edges() const { return div_edges_; }

    // oscillator edge times, kept only while recording
    void record_osc(bool on) { record_osc_ = on; }
    const std::vector<double>& osc_edges() const { return osc_edges_; }

private:
    enum class Kind { ref_rise, ref_fall, osc, div, gate_ref, gate_div, strobe };

    struct Event {
        double time;
        long order;
        Kind kind;
        long tag;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, long tag = 0);
    void schedule_osc(double time);
    void on_ref_rise();
    void on_ref_fall();
    void on_osc();
    void on_div();
    void on_gate(Gate::Pin pin);
    void on_strobe();
    void apply_outputs(const LogicOutputs& before);

    Fit fit_;
    LoopOptions options_;
    Logic logic_;
    Dac dac_;
    Regulator regulator_;
    Oscillator oscillator_;
    Divider divider_;
    Gro gro_;
    Gate gate_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::mt19937_64 ref_random_;
    std::normal_distribution<double> normal_;

    LogicOutputs outputs_;
    std::deque<std::pair<int, int>> writes_;
    std::vector<CycleRecord> history_;
    double period_;
    double time_ = 0;
    long order_ = 0;
    long cycle_ = 0;
    double release_time_ = -1;
    bool reset_ = false;
    double align_lateness_ = -1;
    bool align_pending_ = false;
    double next_osc_ = 0;
    long osc_tag_ = 0;
    bool osc_running_ = true;
    std::vector<double> ref_edges_;
    std::vector<double> div_edges_;
    bool record_osc_ = false;
    std::vector<double> osc_edges_;

    // latched word and its state
    GroWord word_;
    bool word_sign_ = true;
    bool gate_open_ = false;
    bool gate_ref_first_ = true;
};

}

#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <vector>

#include "analog.h"
#include "parameters.h"

namespace vicinal {

struct CodeInput {
    int quad;
    uint32_t weight;
};

// decodes the quadrant and thermometer, and judges each update against the last one
class CodeDecoder {
  public:
    int decode(const CodeInput &input, bool &fault);

  private:
    bool has_last_ = false;
    CodeInput last_{};
    int last_code_ = 0;
};

class Interpolator {
  public:
    Interpolator(const Parameters &p);
    void restart(int code);
    // new code from the ck250 edge at `time` on, unwrapped so that a turn of the code is a period
    void drive(double time, int code);
    double edge_time(long half_edge);

  private:
    double raw_time(long half_edge, long unwrapped) const;
    const Parameters &p_;
    long applied_ = 0;
    long requested_ = 0;
    std::deque<std::pair<double, long>> pending_;
};

class Waveform {
  public:
    Waveform(const Parameters &p, Transmitter &transmitter);
    void restart();
    void set_boost(int boost1, int boost2);
    double at(double time);
    double path_delay() const { return path_delay_; }

  private:
    void extend();
    const Parameters &p_;
    Transmitter &transmitter_;
    Channel channel_;
    Ctle ctle_;
    double dt_;
    double settled_input_ = 0;
    double settled_output_ = 0;
    std::vector<double> ring_;
    std::vector<double> chunk_;
    long computed_ = 0;
    int last_bit_ = 0;
    double path_delay_ = 0;
};

class Lane {
  public:
    explicit Lane(const Parameters &p);
    void configure(const Schedule &schedule) { schedule_ = schedule; }
    void boost(int boost1, int boost2);
    void restart(uint64_t seed);
    void transmitter_phase(double phase) { fixed_phase_ = phase; }
    // the next ck250 edge and the group that reaches the logic at it
    void edge(uint32_t *data, uint32_t *edges);
    // the codes that the logic drives from the present edge on
    void codes(const CodeInput &data_code, const CodeInput &edge_code);
    void cycle(const CodeInput &data_code, const CodeInput &edge_code, uint32_t *data, uint32_t *edges);
    double time() const { return time_; }
    double pad_time(int cycles_ago, int bit) const;
    int faults() const { return faults_; }

  private:
    struct Group {
        uint32_t data[2];
        uint32_t edges;
        double path_delay;
        std::array<double, 64> sample_time;
    };
    static constexpr int kHistory = 512;
    static constexpr int kPadHistory = 250;
    long transmitter_bit(double sample_time, double path_delay) const;
    void place(int data_value, int edge_value);
    double edge_time_at_logic(long n);

    Parameters p_;
    Transmitter transmitter_;
    Waveform waveform_;
    Interpolator data_clock_;
    Interpolator edge_clock_;
    CodeDecoder data_decoder_;
    CodeDecoder edge_decoder_;
    Schedule schedule_;
    int divider_state_ = 0;
    double fixed_phase_ = -1;
    int latency_cycles_ = 0;
    long cycle_ = 0;
    double time_ = 0;
    int faults_ = 0;
    bool placed_ = false;
    bool has_first_codes_ = false;
    int first_data_ = 0;
    int first_edge_ = 0;
    std::vector<Group> groups_;
};

}  // namespace vicinal

#pragma once

#include <cstdint>
#include <vector>

#include "parameters.h"

namespace vicinal {

class Prbs {
  public:
    Prbs(int order, int tap, uint32_t seed);
    int next();

  private:
    int order_;
    int tap_;
    uint32_t mask_;
    uint32_t state_;
};

std::vector<int> alignment_word();

// deterministic across platforms, unlike the standard distributions
class Random {
  public:
    explicit Random(uint64_t seed);
    uint64_t next();
    double uniform();

  private:
    uint64_t state_;
};

enum class Pattern { given = -1, constant = 0, prbs7_throughout = 1, prbs7 = 7, prbs31 = 31 };

struct Schedule {
    Pattern pattern = Pattern::prbs7;
    double ppm = 0;
    double sj_uipp = 0;
    double sj_hz = 0;
    long train_words = 1024;
    long align_words = 64;
    std::vector<int> given;
};

class Transmitter {
  public:
    Transmitter(double ui, double tx_start);
    void restart(const Schedule &schedule, double phase, double sj_phase);
    int next_bit();
    long next_index() const { return index_; }
    double edge_time(long k) const;
    double bit_period() const { return period_; }
    double jitter_amplitude() const { return 0.5 * schedule_.sj_uipp * ui_; }

  private:
    double ui_;
    double tx_start_;
    Schedule schedule_;
    double period_ = 0;
    double phase_ = 0;
    double sj_phase_ = 0;
    long index_ = 0;
    Prbs training_{7, 6, 0x7F};
    Prbs payload_{7, 6, 0x7F};
    std::vector<int> alignment_;
};

class Channel {
  public:
    static constexpr int kPhases = 32;
    Channel(double v0, double table_dt, const std::vector<double> &step, double grid_dt);
    double step(double tau) const;
    double length() const { return length_; }

    void reset();
    void add_transition(double time, int delta);
    void render(long first, long count, double *out);

  private:
    struct Transition {
        long first;
        int phase;
        double lower_weight;
        double upper_weight;
        double delta;
    };
    double v0_;
    double table_dt_;
    double grid_dt_;
    double length_;
    std::vector<double> step_;
    long points_ = 0;
    std::vector<std::vector<float>> phases_;
    std::vector<float> partial_;
    std::vector<std::pair<long, double>> tails_;
    std::vector<Transition> active_;
    double level_ = 0;
};

double fast_tanh(double x);

class OnePole {
  public:
    void set(double pole_hz, double dt);
    void reset(double value) { x_ = value; y_ = value; }
    double step(double x) {
        y_ = a_ * y_ + b0_ * x_ + b1_ * x;
        x_ = x;
        return y_;
    }
    void run(const double *__restrict x, double *__restrict y, long count);

  private:
    double a_ = 0, b0_ = 0, b1_ = 1;
    double x_ = 0, y_ = 0;
};

// a stage's output against its linear output: its transfer table, linear between the pairs and
// held at the end values beyond them, or without a table limit tanh(y / limit)
class Limiter {
  public:
    void set(const std::vector<double> &pairs, double limit);
    double operator()(double y) const { return inputs_.empty() ? limit_ * fast_tanh(y / limit_) : table(y); }
    void run(double *signal, long count) const;

  private:
    double table(double y) const;
    double table(double y, size_t &lower) const;
    std::vector<double> inputs_;
    std::vector<double> outputs_;
    double limit_ = 1;
};

class CtleStage {
  public:
    void set(const CtleCode &code, const Limiter &limiter, double dt);
    double reset(double input);
    double step(double x) { return limiter_(lowpass2_.step(gain_ * (lead_ * x + (1 - lead_) * lowpass1_.step(x)))); }
    void run(double *signal, long count);
    void run_linear(double *signal, long count);
    double delay() const { return delay_; }

  private:
    OnePole lowpass1_;
    OnePole lowpass2_;
    double gain_ = 1;
    double lead_ = 1;
    Limiter limiter_;
    double delay_ = 0;
    std::vector<double> scratch_;
};

// both stages with their delays folded into one output shift
class Ctle {
  public:
    void set(const Parameters &p, int boost1, int boost2, double dt);
    void reset(double input);
    double step(double x) { return second_.step(first_.step(x)); }
    void run(double *signal, long count);
    void run_linear(double *signal, long count);
    double delay() const { return first_.delay() + second_.delay(); }

  private:
    CtleStage first_;
    CtleStage second_;
};

}  // namespace vicinal

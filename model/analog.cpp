#include "analog.h"

#include <algorithm>
#include <cmath>
#include <cstring>

namespace vicinal {

Prbs::Prbs(int order, int tap, uint32_t seed)
    : order_(order), tap_(tap), mask_((1u << order) - 1), state_(seed & ((1u << order) - 1)) {}

int Prbs::next() {
    int feedback = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1;
    state_ = ((state_ << 1) | feedback) & mask_;
    return feedback;
}

std::vector<int> alignment_word() {
    Prbs prbs(7, 6, 0x7F);
    std::vector<int> word(128);
    for (auto &bit : word) bit = prbs.next();
    return word;
}

Random::Random(uint64_t seed) : state_(seed) {}

uint64_t Random::next() {
    // splitmix64
    uint64_t z = (state_ += 0x9E3779B97F4A7C15ull);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
}

double Random::uniform() { return (next() >> 11) * 0x1.0p-53; }

Transmitter::Transmitter(double ui, double tx_start)
    : ui_(ui), tx_start_(tx_start), alignment_(alignment_word()) {}

void Transmitter::restart(const Schedule &schedule, double phase, double sj_phase) {
    schedule_ = schedule;
    period_ = ui_ * (1 + schedule.ppm * 1e-6);
    phase_ = phase;
    sj_phase_ = sj_phase;
    index_ = 0;
    training_ = Prbs(7, 6, 0x7F);
    payload_ = schedule.pattern == Pattern::prbs31 ? Prbs(31, 28, 0x7FFFFFFF) : Prbs(7, 6, 0x7F);
}

int Transmitter::next_bit() {
    long k = index_++;
    long training = schedule_.train_words * 128;
    long aligning = schedule_.align_words * 128;
    switch (schedule_.pattern) {
    case Pattern::constant:
        return 0;
    case Pattern::given:
        if (schedule_.given.empty()) return 0;
        return schedule_.given[std::min<size_t>(k, schedule_.given.size() - 1)];
    case Pattern::prbs7_throughout:
        return training_.next();
    default:
        if (k < training) return training_.next();
        if (k < training + aligning) return alignment_[(k - training) % 128];
        return payload_.next();
    }
}

double Transmitter::edge_time(long k) const {
    double nominal = k * period_;
    double jitter = 0;
    if (schedule_.sj_uipp != 0)
        jitter = jitter_amplitude() * std::sin(2 * M_PI * schedule_.sj_hz * nominal + sj_phase_);
    return tx_start_ + phase_ + nominal + jitter;
}

Channel::Channel(double v0, double table_dt, const std::vector<double> &step, double grid_dt)
    : v0_(v0), table_dt_(table_dt), grid_dt_(grid_dt), length_((step.size() - 1) * table_dt), step_(step) {
    // the table's own interpolant on kPhases + 1 sub-grids, one sub-phase apart
    points_ = static_cast<long>(std::ceil(length_ / grid_dt_)) + 1;
    phases_.resize(kPhases + 1);
    for (int phase = 0; phase <= kPhases; ++phase) {
        phases_[phase].resize(points_);
        for (long i = 0; i < points_; ++i)
            phases_[phase][i] = static_cast<float>(this->step(i * grid_dt_ + phase * grid_dt_ / kPhases));
    }
}

double Channel::step(double tau) const {
    if (tau < 0) return 0;
    if (tau >= length_) return step_.back();
    double f = tau / table_dt_;
    size_t i = static_cast<size_t>(f);
    if (i + 1 >= step_.size()) return step_.back();
    return step_[i] + (f - i) * (step_[i + 1] - step_[i]);
}

void Channel::reset() {
    active_.clear();
    level_ = 0;
}

void Channel::add_transition(double time, int delta) {
    long first = static_cast<long>(std::ceil(time / grid_dt_));
    double phase = (first * grid_dt_ - time) / grid_dt_ * kPhases;
    int lower = std::min(kPhases - 1, static_cast<int>(phase));
    double upper_weight = phase - lower;
    active_.push_back({first, lower, delta * (1 - upper_weight), delta * upper_weight, double(delta)});
}

// single precision for the sum of the transitions in the table (four to a vector), double for the level
void Channel::render(long first, long count, double *out) {
    partial_.resize(count);
    std::memset(partial_.data(), 0, count * sizeof(float));
    double settled = step_.back();
    long last = first + count;
    for (const auto &edge : active_) {
        long begin = std::max(first, edge.first);
        if (begin >= last) continue;
        long inside = std::min(last, edge.first + points_);
        const float *__restrict lower = phases_[edge.phase].data() - edge.first;
        const float *__restrict upper = phases_[edge.phase + 1].data() - edge.first;
        float *__restrict target = partial_.data() - first;
        float lower_weight = static_cast<float>(edge.lower_weight);
        float upper_weight = static_cast<float>(edge.upper_weight);
#pragma omp simd
        for (long j = begin; j < inside; ++j) target[j] += lower_weight * lower[j] + upper_weight * upper[j];
        if (inside < last) {
            tails_.push_back({std::max(begin, inside) - first, edge.delta * settled});
        }
    }
    double base = v0_ + level_;
    const float *partial = partial_.data();
#pragma omp simd
    for (long j = 0; j < count; ++j) out[j] = base + partial[j];
    for (const auto &step : tails_)
        for (long j = step.first; j < count; ++j) out[j] += step.second;
    tails_.clear();

    // settled transitions join the level
    auto settled_edge = [&](const Transition &edge) { return edge.first + points_ <= last; };
    for (const auto &edge : active_)
        if (settled_edge(edge)) level_ += edge.delta * settled;
    active_.erase(std::remove_if(active_.begin(), active_.end(), settled_edge), active_.end());
}

namespace {

// x P(x^2) / Q(x^2), a weighted least-squares fit on |x| <= 9 held at the ends, within 4e-8 of
// tanh in exact arithmetic and within 5e-7 in single precision. The limiter evaluates it on four
// floats at a time (GCC vector extensions), because the clamp keeps the compiler from vectorising
// a plain loop at -O2 and the division dominates.
typedef double Doubles __attribute__((vector_size(32)));
typedef float Floats __attribute__((vector_size(16)));

template <typename Value, typename Scalar>
inline Value rational_tanh(Value x, Value low, Value high) {
    Value a = x < low ? low : x;
    a = a > high ? high : a;
    Value u = a * a;
    Value p = Scalar(0.9999999938736488) +
              u * (Scalar(0.13676346193382449) +
                   u * (Scalar(0.0038639326354607271) +
                        u * (Scalar(2.7923362820501775e-05) +
                             u * (Scalar(3.0400905839612345e-08) + u * Scalar(-1.2083045079542785e-11)))));
    Value q = Scalar(1) + u * (Scalar(0.47009676871407929) +
                               u * (Scalar(0.027229555716267711) +
                                    u * (Scalar(0.00039310459051310588) + u * Scalar(1.2817334194912519e-06))));
    return a * p / q;
}

}  // namespace

double fast_tanh(double x) { return rational_tanh<float, float>(static_cast<float>(x), -9.0f, 9.0f); }

// exact for an input that is linear between grid points (ramp invariant)
void OnePole::set(double pole_hz, double dt) {
    double x = 2 * M_PI * pole_hz * dt;
    a_ = std::exp(-x);
    double rise = -std::expm1(-x) / x;
    b1_ = 1 - rise;
    b0_ = rise - a_;
}

// inputs first as one vector loop, then the recursion four points a pass, so the recursion
// through y costs one multiply-add per four points
void OnePole::run(const double *__restrict x, double *__restrict y, long count) {
    if (count <= 0) return;
    double a = a_, a2 = a * a, a3 = a2 * a, a4 = a2 * a2, b0 = b0_, b1 = b1_;
    y[0] = b0 * x_ + b1 * x[0];
#pragma omp simd
    for (long j = 1; j < count; ++j) y[j] = b0 * x[j - 1] + b1 * x[j];

    double last = y_;
    long j = 0;
    for (; j + 4 <= count; j += 4) {
        double p1 = a * y[j] + y[j + 1];
        double p2 = a * p1 + y[j + 2];
        double p3 = a * p2 + y[j + 3];
        y[j] = a * last + y[j];
        y[j + 1] = a2 * last + p1;
        y[j + 2] = a3 * last + p2;
        last = a4 * last + p3;
        y[j + 3] = last;
    }
    for (; j < count; ++j) y[j] = last = a * last + y[j];
    x_ = x[count - 1];
    y_ = last;
}

void Limiter::set(const std::vector<double> &pairs, double limit) {
    inputs_.clear();
    outputs_.clear();
    for (size_t i = 0; i + 1 < pairs.size(); i += 2) {
        inputs_.push_back(pairs[i]);
        outputs_.push_back(pairs[i + 1]);
    }
    limit_ = limit;
}

// the search starts from the last pair used, because the waveform moves little from one grid
// point to the next
double Limiter::table(double y, size_t &lower) const {
    if (y <= inputs_.front()) return outputs_.front();
    if (y >= inputs_.back()) return outputs_.back();
    while (y >= inputs_[lower + 1]) ++lower;
    while (y < inputs_[lower]) --lower;
    double fraction = (y - inputs_[lower]) / (inputs_[lower + 1] - inputs_[lower]);
    return outputs_[lower] + fraction * (outputs_[lower + 1] - outputs_[lower]);
}

double Limiter::table(double y) const {
    size_t lower = inputs_.size() / 2;
    return table(y, lower);
}

void Limiter::run(double *signal, long count) const {
    if (!inputs_.empty()) {
        size_t lower = inputs_.size() / 2;
        for (long j = 0; j < count; ++j) signal[j] = table(signal[j], lower);
        return;
    }
    double limit = limit_, inverse = 1 / limit_;
    const Floats low = {-9.0f, -9.0f, -9.0f, -9.0f}, high = {9.0f, 9.0f, 9.0f, 9.0f};
    long j = 0;
    for (; j + 4 <= count; j += 4) {
        Doubles x;
        std::memcpy(&x, signal + j, sizeof x);
        Floats y = rational_tanh<Floats, float>(__builtin_convertvector(x * inverse, Floats), low, high);
        x = limit * __builtin_convertvector(y, Doubles);
        std::memcpy(signal + j, &x, sizeof x);
    }
    for (; j < count; ++j) signal[j] = limit * fast_tanh(signal[j] * inverse);
}

void CtleStage::set(const CtleCode &code, const Limiter &limiter, double dt) {
    lowpass1_.set(code.pole1_hz, dt);
    lowpass2_.set(code.pole2_hz, dt);
    gain_ = code.gain;
    lead_ = code.pole1_hz / code.zero_hz;
    limiter_ = limiter;
    delay_ = code.delay;
}

double CtleStage::reset(double input) {
    lowpass1_.reset(input);
    lowpass2_.reset(gain_ * input);
    return limiter_(gain_ * input);
}

void Ctle::set(const Parameters &p, int boost1, int boost2, double dt) {
    Limiter first, second;
    first.set(p.ctle1_transfer, p.ctle1_limit);
    second.set(p.ctle2_transfer, p.ctle2_limit);
    first_.set(p.ctle1[boost1], first, dt);
    second_.set(p.ctle2[boost2], second, dt);
}

void Ctle::reset(double input) { second_.reset(first_.reset(input)); }

void CtleStage::run(double *signal, long count) {
    run_linear(signal, count);
    limiter_.run(signal, count);
}

void CtleStage::run_linear(double *signal, long count) {
    std::vector<double> &filtered = scratch_;
    filtered.resize(count);
    lowpass1_.run(signal, filtered.data(), count);
    double gain = gain_, lead = lead_;
#pragma omp simd
    for (long j = 0; j < count; ++j) filtered[j] = gain * (lead * signal[j] + (1 - lead) * filtered[j]);
    lowpass2_.run(filtered.data(), signal, count);
}

void Ctle::run(double *signal, long count) {
    first_.run(signal, count);
    second_.run(signal, count);
}

void Ctle::run_linear(double *signal, long count) {
    first_.run_linear(signal, count);
    second_.run_linear(signal, count);
}

}  // namespace vicinal

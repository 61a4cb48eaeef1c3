#include "lane.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <stdexcept>

namespace vicinal {

namespace {

constexpr int kKeptEdges[8] = {0, 10, 16, 26, 32, 42, 48, 58};
constexpr int kRingSize = 8192;
constexpr int kChunk = 256;
constexpr int kGridPerUi = 32;

long floor_div(long a, long b) { return a / b - ((a % b != 0) && ((a < 0) != (b < 0))); }
long floor_mod(long a, long b) { return a - b * floor_div(a, b); }

// signed move from one code to another, in -64..63
long code_move(long from, long to) { return floor_mod(to - from + 64, kCodes) - 64; }

}  // namespace

int CodeDecoder::decode(const CodeInput &input, bool &fault) {
    // gray-coded (quad0, quad1) onto quadrants 0..3
    static const int quadrant_of[4] = {0, 1, 3, 2};
    uint64_t weight_bits = input.weight;
    bool thermometer = (weight_bits & (weight_bits + 1)) == 0;
    bool bad_quad = input.quad < 0 || input.quad > 3;
    fault = !thermometer || bad_quad;
    int quadrant = quadrant_of[input.quad & 3];
    int weight = __builtin_popcount(input.weight);
    int code = (kUnits * quadrant + (quadrant % 2 == 0 ? weight : kUnits - weight)) % kCodes;

    if (has_last_) {
        int last_quadrant = quadrant_of[last_.quad & 3];
        int last_weight = __builtin_popcount(last_.weight);
        if (quadrant != last_quadrant) {
            int step = static_cast<int>(floor_mod(quadrant - last_quadrant, 4));
            if (step == 2) {
                fault = true;
            } else {
                int lower = step == 1 ? last_quadrant : quadrant;
                int shared = lower % 2 == 0 ? kUnits : 0;
                if (weight != shared || last_weight != shared) fault = true;
            }
        }
        if (std::abs(code_move(last_code_, code)) > 4) fault = true;
    }
    has_last_ = true;
    last_ = input;
    last_code_ = code;
    return code;
}

Interpolator::Interpolator(const Parameters &p) : p_(p) {}

void Interpolator::restart(int code) {
    applied_ = requested_ = code;
    pending_.clear();
}

void Interpolator::drive(double time, int code) {
    requested_ += code_move(floor_mod(requested_, kCodes), code);
    pending_.emplace_back(time, requested_);
}

double Interpolator::raw_time(long half_edge, long unwrapped) const {
    long period = floor_div(half_edge, 2) + floor_div(unwrapped, kCodes);
    long code = floor_mod(unwrapped, kCodes);
    const auto &table = half_edge % 2 == 0 ? p_.clock_rise : p_.clock_fall;
    return p_.clock_start + period * p_.clock_period + table[code];
}

double Interpolator::edge_time(long half_edge) {
    double time = raw_time(half_edge, applied_);
    while (!pending_.empty() && pending_.front().first <= time) {
        applied_ = pending_.front().second;
        pending_.pop_front();
        time = raw_time(half_edge, applied_);
    }
    return time;
}

Waveform::Waveform(const Parameters &p, Transmitter &transmitter)
    : p_(p),
      transmitter_(transmitter),
      channel_(p.channel_v0, p.channel_dt, p.channel_step, p.ui / kGridPerUi),
      dt_(p.ui / kGridPerUi),
      ring_(kRingSize),
      chunk_(kChunk) {}

void Waveform::restart() {
    channel_.reset();
    ctle_.reset(p_.channel_v0);
    Ctle settled = ctle_;
    settled_output_ = settled.step(p_.channel_v0);
    computed_ = 0;
    last_bit_ = 0;
}

void Waveform::set_boost(int boost1, int boost2) {
    ctle_.set(p_, boost1, boost2, dt_);

    // path delay: the midpoint crossing of one 0 to 1 transition at t = 0
    Ctle probe;
    probe.set(p_, boost1, boost2, dt_);
    probe.reset(p_.channel_v0);
    long count = static_cast<long>((channel_.length() + 2e-9) / dt_);
    std::vector<double> output(count);
    double low = probe.step(p_.channel_v0);
    for (long j = 0; j < count; ++j) output[j] = probe.step(p_.channel_v0 + channel_.step(j * dt_));
    double middle = 0.5 * (low + output.back());
    path_delay_ = std::numeric_limits<double>::quiet_NaN();
    for (long j = 1; j < count; ++j) {
        if ((output[j - 1] - middle) * (output[j] - middle) <= 0 && output[j] != output[j - 1]) {
            double fraction = (middle - output[j - 1]) / (output[j] - output[j - 1]);
            path_delay_ = (j - 1 + fraction) * dt_ + ctle_.delay();
            break;
        }
    }
}

void Waveform::extend() {
    long first = computed_;
    double end = (first + kChunk) * dt_;
    for (;;) {
        double time = transmitter_.edge_time(transmitter_.next_index());
        if (time >= end) break;
        int bit = transmitter_.next_bit();
        if (bit != last_bit_) channel_.add_transition(time, bit - last_bit_);
        last_bit_ = bit;
    }
    channel_.render(first, kChunk, chunk_.data());
    ctle_.run(chunk_.data(), kChunk);
    std::copy(chunk_.begin(), chunk_.end(), ring_.begin() + first % kRingSize);
    computed_ += kChunk;
}

double Waveform::at(double time) {
    double f = (time - ctle_.delay()) / dt_;
    long j = static_cast<long>(std::floor(f));
    while (j + 1 >= computed_) extend();
    if (j < computed_ - kRingSize) throw std::logic_error("waveform asked for a time that has left the ring");
    double before = j < 0 ? settled_output_ : ring_[j % kRingSize];
    double after = j + 1 < 0 ? settled_output_ : ring_[(j + 1) % kRingSize];
    return before + (f - j) * (after - before);
}

Lane::Lane(const Parameters &p)
    : p_(p),
      transmitter_(p_.ui, p_.tx_start),
      waveform_(p_, transmitter_),
      data_clock_(p_),
      edge_clock_(p_),
      groups_(kHistory) {
    double word = 32 * p_.clock_period;
    latency_cycles_ = 1 + static_cast<int>(std::ceil((p_.cml_latency + p_.cmos_latency) / word - 1e-9));
    if (latency_cycles_ > kHistory - kPadHistory)
        throw ParameterError("cml_latency + cmos_latency exceeds the model's history of ck250 cycles");
    boost(p_.boost1, p_.boost2);
    restart(0);
}

void Lane::boost(int boost1, int boost2) {
    if (boost1 < 0 || boost1 >= kBoosts || boost2 < 0 || boost2 >= kBoosts) {
        std::fprintf(stderr, "model_boost: codes %d, %d are not in 0..7, boost left unchanged\n", boost1, boost2);
        return;
    }
    waveform_.set_boost(boost1, boost2);
}

void Lane::restart(uint64_t seed) {
    Random random(seed);
    divider_state_ = static_cast<int>(random.next() >> 59);
    double phase = random.uniform() * p_.ui;
    if (fixed_phase_ >= 0) phase = fixed_phase_;
    double sj_phase = random.uniform() * 2 * M_PI;
    transmitter_.restart(schedule_, phase, sj_phase);
    waveform_.restart();
    // the logic's codes run on through a restart of the link, so the decoders keep judging
    // each update against the one before it
    cycle_ = 0;
    time_ = std::numeric_limits<double>::quiet_NaN();
    placed_ = false;
    has_first_codes_ = false;
}

long Lane::transmitter_bit(double sample_time, double delay) const {
    double origin = transmitter_.edge_time(0);
    long k = static_cast<long>(std::floor((sample_time - delay - origin) / transmitter_.bit_period()));
    while (transmitter_.edge_time(k + 1) + delay <= sample_time) ++k;
    while (transmitter_.edge_time(k) + delay > sample_time) --k;
    return k;
}

void Lane::place(int data_value, int edge_value) {
    data_clock_.restart(data_value);
    edge_clock_.restart(data_value + static_cast<int>(floor_mod(edge_value - data_value, kCodes)));
    placed_ = true;
}

double Lane::edge_time_at_logic(long n) { return data_clock_.edge_time(64 * n + 2 * divider_state_) + p_.clock_path; }

void Lane::edge(uint32_t *data, uint32_t *edges) {
    long n = cycle_;
    if (n == 0 && has_first_codes_) place(first_data_, first_edge_);
    if (n > 0) {
        if (!placed_) throw std::logic_error("no codes were given since the restart");
        // sample the group of the cycle that ends here
        long start = 64 * (n - 1) + 2 * divider_state_;
        Group &group = groups_[(n - 1) % kHistory];
        group.data[0] = group.data[1] = 0;
        group.edges = 0;
        group.path_delay = waveform_.path_delay();
        for (int i = 0; i < 64; ++i) {
            double time = data_clock_.edge_time(start + i) + p_.aperture;
            if (waveform_.at(time) > 0) group.data[i / 32] |= 1u << (i % 32);
            group.sample_time[i] = time;
        }
        for (int j = 0; j < 8; ++j) {
            double time = edge_clock_.edge_time(start + kKeptEdges[j]) + p_.aperture;
            if (waveform_.at(time) > 0) group.edges |= 1u << j;
        }
    }
    time_ = placed_ ? edge_time_at_logic(n) : std::numeric_limits<double>::quiet_NaN();
    long delivered = n - latency_cycles_;
    if (delivered >= 0) {
        const Group &group = groups_[delivered % kHistory];
        data[0] = group.data[0];
        data[1] = group.data[1];
        edges[0] = group.edges;
    } else {
        data[0] = data[1] = 0;
        edges[0] = 0;
    }
    ++cycle_;
}

void Lane::codes(const CodeInput &data_code, const CodeInput &edge_code) {
    bool data_fault = false, edge_fault = false;
    int data_value = data_decoder_.decode(data_code, data_fault);
    int edge_value = edge_decoder_.decode(edge_code, edge_fault);
    faults_ += data_fault + edge_fault;
    if (cycle_ == 0) {
        // no edge yet since the restart: the first edge starts with these codes
        has_first_codes_ = true;
        first_data_ = data_value;
        first_edge_ = edge_value;
    } else if (!placed_) {
        place(data_value, edge_value);
        time_ = edge_time_at_logic(cycle_ - 1);
    } else {
        data_clock_.drive(time_, data_value);
        edge_clock_.drive(time_, edge_value);
    }
}

void Lane::cycle(const CodeInput &data_code, const CodeInput &edge_code, uint32_t *data, uint32_t *edges) {
    edge(data, edges);
    codes(data_code, edge_code);
}

double Lane::pad_time(int cycles_ago, int bit) const {
    long delivered = cycle_ - 1 - cycles_ago - latency_cycles_;
    if (cycles_ago < 0 || cycles_ago >= kPadHistory || bit < 0 || bit >= 64 || delivered < 0)
        return std::numeric_limits<double>::quiet_NaN();
    const Group &group = groups_[delivered % kHistory];
    if (!std::isfinite(group.path_delay)) return std::numeric_limits<double>::quiet_NaN();
    return transmitter_.edge_time(transmitter_bit(group.sample_time[bit], group.path_delay)) + p_.pad_delay;
}

}  // namespace vicinal

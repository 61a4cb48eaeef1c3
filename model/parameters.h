#pragma once

#include <array>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace vicinal {

constexpr int kCodes = 128;
constexpr int kUnits = 32;
constexpr int kBoosts = 8;

struct CtleCode {
    double gain;
    double zero_hz;
    double pole1_hz;
    double pole2_hz;
    double delay;
};

struct Parameters {
    std::string corner;
    double ui = 0;
    double clock_period = 0;
    double tx_start = 0;
    double clock_start = 0;
    double channel_dt = 0;
    double channel_v0 = 0;
    std::vector<double> channel_step;
    double pad_delay = 0;
    std::array<CtleCode, kBoosts> ctle1{};
    std::array<CtleCode, kBoosts> ctle2{};
    // a stage's transfer as (linear output, output) pairs, or, in a file written before the
    // tables, its tanh limit with the transfer left empty
    std::vector<double> ctle1_transfer;
    std::vector<double> ctle2_transfer;
    double ctle1_limit = 0;
    double ctle2_limit = 0;
    std::vector<double> clock_rise;
    std::vector<double> clock_fall;
    double aperture = 0;
    double sampler_offset = 0;
    double noise_rms = 0;
    double cml_latency = 0;
    double cmos_latency = 0;
    double clock_path = 0;
    std::vector<std::string> planned;
    int boost1 = 0;
    int boost2 = 0;

    static Parameters read(const std::string &path);
    // path names the text in messages
    static Parameters parse(std::istream &text, const std::string &path);
};

class ParameterError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

}  // namespace vicinal

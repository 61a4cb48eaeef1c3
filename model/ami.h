#pragma once

#include <map>
#include <string>
#include <vector>

#include "analog.h"
#include "parameters.h"

namespace vicinal {

// the leaves of an AMI parameter string, by name
class AmiParameters {
  public:
    explicit AmiParameters(const std::string &text);
    const std::string &root() const { return root_; }
    int get_int(const std::string &name, int fallback) const;
    double get_float(const std::string &name, double fallback) const;
    std::string get_string(const std::string &name, const std::string &fallback) const;

  private:
    const std::string *find(const std::string &name) const;
    std::string root_;
    std::map<std::string, std::string> leaves_;
};

class AmiRx {
  public:
    virtual ~AmiRx() = default;
    void init(double *impulse_matrix, long rows, long aggressors, double sample_interval, double bit_time,
              const char *parameters_in);
    void get_wave(double *wave, long size, double *clock_times);
    const std::string &message() const { return message_; }
    const std::string &parameters_out() const { return parameters_out_; }

  protected:
    virtual void configure(const AmiParameters &in) = 0;
    std::string name_ = "vicinal_rx";
    std::string params_file_;
    std::string corner_ = "typ";
    int boost1_ = 0;
    int boost2_ = 0;
    int data_code_ = 0;

  private:
    double delayed(long index) const;
    Parameters p_;
    std::string source_;
    Ctle ctle_;
    double sample_interval_ = 0;
    double bit_time_ = 0;
    long samples_ = 0;
    long next_half_edge_ = 0;
    double settled_ = 0;
    std::vector<double> history_;
    long history_start_ = 0;
    std::string message_;
    std::string parameters_out_;
};

AmiRx *make_receiver();

}  // namespace vicinal

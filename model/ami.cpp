#include "ami.h"
#include "corners.h"

#include <cctype>
#include <cmath>
#include <cstring>
#include <exception>
#include <new>
#include <sstream>

namespace vicinal {

namespace {

std::vector<std::string> tokens(const std::string &text) {
    std::vector<std::string> result;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            result.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos) throw std::runtime_error("AMI parameters: unterminated string");
            result.push_back(text.substr(i, end - i + 1));
            i = end + 1;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')')
                ++end;
            result.push_back(text.substr(i, end - i));
            i = end;
        }
    }
    return result;
}

std::string unquote(const std::string &word) {
    if (word.size() >= 2 && word.front() == '"' && word.back() == '"') return word.substr(1, word.size() - 2);
    return word;
}

// one branch: (name leaf...) where a leaf is a value or another branch
size_t parse_branch(const std::vector<std::string> &words, size_t at, std::string &name,
                    std::map<std::string, std::string> &leaves) {
    if (at >= words.size() || words[at] != "(") throw std::runtime_error("AMI parameters: expected '('");
    if (at + 1 >= words.size() || words[at + 1] == "(" || words[at + 1] == ")")
        throw std::runtime_error("AMI parameters: a branch has no name");
    name = words[at + 1];
    std::string value;
    size_t i = at + 2;
    while (i < words.size() && words[i] != ")") {
        if (words[i] == "(") {
            std::string child;
            i = parse_branch(words, i, child, leaves);
        } else {
            value += (value.empty() ? "" : " ") + unquote(words[i]);
            ++i;
        }
    }
    if (i >= words.size()) throw std::runtime_error("AMI parameters: unbalanced parentheses");
    if (!value.empty()) leaves[name] = value;
    return i + 1;
}

}  // namespace

AmiParameters::AmiParameters(const std::string &text) {
    auto words = tokens(text);
    size_t end = parse_branch(words, 0, root_, leaves_);
    if (end != words.size()) throw std::runtime_error("AMI parameters: text after the root branch");
}

const std::string *AmiParameters::find(const std::string &name) const {
    auto leaf = leaves_.find(name);
    return leaf == leaves_.end() ? nullptr : &leaf->second;
}

int AmiParameters::get_int(const std::string &name, int fallback) const {
    const std::string *text = find(name);
    if (!text) return fallback;
    char *end = nullptr;
    long value = std::strtol(text->c_str(), &end, 10);
    if (end == text->c_str() || *end != '\0') throw std::runtime_error("AMI parameter " + name + " is not an integer");
    return static_cast<int>(value);
}

double AmiParameters::get_float(const std::string &name, double fallback) const {
    const std::string *text = find(name);
    if (!text) return fallback;
    char *end = nullptr;
    double value = std::strtod(text->c_str(), &end);
    if (end == text->c_str() || *end != '\0') throw std::runtime_error("AMI parameter " + name + " is not a number");
    return value;
}

std::string AmiParameters::get_string(const std::string &name, const std::string &fallback) const {
    const std::string *text = find(name);
    return text ? *text : fallback;
}

void AmiRx::init(double *impulse_matrix, long rows, long aggressors, double sample_interval, double bit_time,
                 const char *parameters_in) {
    if (!impulse_matrix || rows < 1 || aggressors < 0 || !(sample_interval > 0) || !(bit_time > 0))
        throw std::runtime_error("AMI_Init: no impulse matrix, or a size, sample interval or bit time out of range");
    configure(AmiParameters(parameters_in ? parameters_in : ""));
    if (boost1_ < 0 || boost1_ >= kBoosts || boost2_ < 0 || boost2_ >= kBoosts)
        throw std::runtime_error("AMI_Init: boosts must be 0 to 7");
    if (data_code_ < 0 || data_code_ >= kCodes) throw std::runtime_error("AMI_Init: data_code must be 0 to 127");
    if (params_file_.empty()) {
        const CornerText *chosen = nullptr;
        for (const auto &entry : kCornerTexts)
            if (corner_ == entry.column) chosen = &entry;
        if (!chosen) throw std::runtime_error("AMI_Init: corner must be typ, min or max, not '" + corner_ + "'");
        std::istringstream text(chosen->text);
        p_ = Parameters::parse(text, std::string("built-in ") + chosen->column + " parameters");
        source_ = chosen->source;
    } else {
        p_ = Parameters::read(params_file_);
        source_ = params_file_;
    }
    sample_interval_ = sample_interval;
    bit_time_ = bit_time;

    // impulse responses through the linear stages, then the stage delays
    double shift = (p_.ctle1[boost1_].delay + p_.ctle2[boost2_].delay) / sample_interval;
    std::vector<double> column(rows);
    for (long c = 0; c <= aggressors; ++c) {
        double *response = impulse_matrix + c * rows;
        Ctle linear;
        linear.set(p_, boost1_, boost2_, sample_interval);
        linear.reset(0);
        column.assign(response, response + rows);
        linear.run_linear(column.data(), rows);
        for (long n = 0; n < rows; ++n) {
            double at = n - shift;
            long j = static_cast<long>(std::floor(at));
            double before = j >= 0 && j < rows ? column[j] : 0;
            double after = j + 1 >= 0 && j + 1 < rows ? column[j + 1] : 0;
            response[n] = before + (at - j) * (after - before);
        }
    }

    ctle_.set(p_, boost1_, boost2_, sample_interval);
    samples_ = 0;
    next_half_edge_ = 0;
    history_.clear();
    history_start_ = 0;

    std::ostringstream text;
    text << name_ << ": corner " << p_.corner << ", boosts " << boost1_ << " and " << boost2_ << ", data code "
         << data_code_ << ", parameters from " << source_;
    message_ = text.str();
    parameters_out_ = "(" + name_ + ")";
}

double AmiRx::delayed(long index) const { return index < 0 ? settled_ : history_[index - history_start_]; }

void AmiRx::get_wave(double *wave, long size, double *clock_times) {
    if (!wave || size < 0) throw std::runtime_error("AMI_GetWave: no waveform");
    if (samples_ == 0 && size > 0) {
        ctle_.reset(wave[0]);
        Ctle settled = ctle_;
        settled_ = settled.step(wave[0]);
    }

    // stages on the grid, then the stage delays as one shift
    long first = samples_;
    std::vector<double> block(wave, wave + size);
    ctle_.run(block.data(), size);
    history_.insert(history_.end(), block.begin(), block.end());
    double shift = ctle_.delay() / sample_interval_;
    for (long n = 0; n < size; ++n) {
        double at = first + n - shift;
        long j = static_cast<long>(std::floor(at));
        // with no delay the newest sample is read alone, because the one after it is not there yet
        double fraction = at - j;
        double before = delayed(j);
        wave[n] = fraction > 0 ? before + fraction * (delayed(j + 1) - before) : before;
    }
    samples_ += size;

    // keep only what the delay can reach
    long keep = static_cast<long>(std::ceil(shift)) + 2;
    if (static_cast<long>(history_.size()) > keep) {
        long drop = static_cast<long>(history_.size()) - keep;
        history_.erase(history_.begin(), history_.begin() + drop);
        history_start_ += drop;
    }

    // data-clock crossings plus aperture, given half a UI early as AMI expects
    long count = 0;
    if (clock_times) {
        double end = samples_ * sample_interval_;
        for (;;) {
            long h = next_half_edge_;
            const auto &table = h % 2 == 0 ? p_.clock_rise : p_.clock_fall;
            double sample = p_.clock_start + (h / 2) * p_.clock_period + table[data_code_] + p_.aperture;
            if (sample >= end) break;
            if (sample >= first * sample_interval_) clock_times[count++] = sample - 0.5 * bit_time_;
            ++next_half_edge_;
        }
        clock_times[count] = -1;
    }
}

}  // namespace vicinal

using vicinal::AmiRx;

namespace {

struct Handle {
    AmiRx *receiver = nullptr;
    std::string message;
    std::string parameters;
};

char init_failure[] = "vicinal_rx: AMI_Init could not allocate its memory";
char no_memory[] = "(vicinal_rx (error \"AMI_GetWave was given no model memory\"))";

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long number_of_rows, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    Handle *handle = new (std::nothrow) Handle;
    if (!handle) {
        if (msg) *msg = init_failure;
        return 0;
    }
    if (AMI_memory_handle) *AMI_memory_handle = handle;
    try {
        handle->receiver = vicinal::make_receiver();
        handle->receiver->init(impulse_matrix, number_of_rows, aggressors, sample_interval, bit_time,
                               AMI_parameters_in);
        handle->message = handle->receiver->message();
        handle->parameters = handle->receiver->parameters_out();
    } catch (const std::exception &error) {
        handle->message = std::string("vicinal_rx: ") + error.what();
        handle->parameters = "(vicinal_rx)";
        if (msg) *msg = &handle->message[0];
        if (AMI_parameters_out) *AMI_parameters_out = &handle->parameters[0];
        delete handle->receiver;
        handle->receiver = nullptr;
        return 0;
    }
    if (msg) *msg = &handle->message[0];
    if (AMI_parameters_out) *AMI_parameters_out = &handle->parameters[0];
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    Handle *handle = static_cast<Handle *>(AMI_memory);
    if (!handle || !handle->receiver) {
        if (AMI_parameters_out) *AMI_parameters_out = no_memory;
        return 0;
    }
    try {
        handle->receiver->get_wave(wave, wave_size, clock_times);
    } catch (const std::exception &error) {
        handle->parameters = std::string("(vicinal_rx (error \"") + error.what() + "\"))";
        if (AMI_parameters_out) *AMI_parameters_out = &handle->parameters[0];
        return 0;
    }
    if (AMI_parameters_out) *AMI_parameters_out = &handle->parameters[0];
    return 1;
}

long AMI_Close(void *AMI_memory) {
    Handle *handle = static_cast<Handle *>(AMI_memory);
    if (handle) delete handle->receiver;
    delete handle;
    return 1;
}

}  // extern "C"

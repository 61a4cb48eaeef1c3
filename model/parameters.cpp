#include "parameters.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace vicinal {

namespace {

// expected value count, -1 for a table of any length
std::map<std::string, int> expected_counts() {
    std::map<std::string, int> counts = {
        {"corner", 1},       {"ui", 1},           {"clock_period", 1},  {"tx_start", 1},
        {"clock_start", 1},  {"channel_dt", 1},   {"channel_v0", 1},    {"channel_step", -1},
        {"pad_delay", 1},    {"ctle1_transfer", -1}, {"ctle2_transfer", -1}, {"clock_rise", kCodes},
        {"clock_fall", kCodes}, {"aperture", 1},  {"sampler_offset", 1}, {"noise_rms", 1},
        {"cml_latency", 1},  {"cmos_latency", 1}, {"clock_path", 1},    {"planned", -1},
        {"boost1", 1},       {"boost2", 1},       {"ctle1_limit", 1},   {"ctle2_limit", 1},
    };
    for (int code = 0; code < kBoosts; ++code) {
        counts["ctle1_code" + std::to_string(code)] = 5;
        counts["ctle2_code" + std::to_string(code)] = 5;
    }
    return counts;
}

double number(const std::string &word, const std::string &where) {
    errno = 0;
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParameterError(where + ": '" + word + "' is not a finite number");
    return value;
}

int boost_code(double value, const std::string &where) {
    if (value != std::floor(value) || value < 0 || value >= kBoosts)
        throw ParameterError(where + ": boost must be a whole number from 0 to 7");
    return static_cast<int>(value);
}

void require(bool condition, const std::string &message) {
    if (!condition) throw ParameterError(message);
}

// each stage gives its transfer table, or in an older file its tanh limit
const std::map<std::string, std::string> kLimits = {{"ctle1_limit", "ctle1_transfer"}, {"ctle2_limit", "ctle2_transfer"}};
constexpr size_t kMinimumPairs = 5;

void check_transfer(const std::vector<double> &pairs, const std::string &where) {
    require(pairs.size() % 2 == 0 && pairs.size() >= 2 * kMinimumPairs,
            where + ": needs at least 5 pairs of linear output and output");
    for (size_t i = 2; i < pairs.size(); i += 2) {
        require(pairs[i] > pairs[i - 2], where + ": the linear outputs must rise");
        require(pairs[i + 1] >= pairs[i - 1], where + ": the outputs must not fall");
    }
    require(pairs.front() < 0 && pairs[pairs.size() - 2] > 0, where + ": the linear outputs must span zero");
}

// crossing tables may be written modulo the period, so each step is taken as the shortest one
void unwrap(std::vector<double> &table, double period, const std::string &where) {
    for (size_t c = 1; c < table.size(); ++c)
        table[c] -= period * std::round((table[c] - table[c - 1]) / period);
    double wrap = table.front() + period - table.back();
    require(std::fabs(wrap) < period / 4, where + ": the crossings do not advance by one period over the codes");
}

}  // namespace

Parameters Parameters::read(const std::string &path) {
    std::ifstream file(path);
    if (!file) throw ParameterError(path + ": cannot open the parameter file");
    return parse(file, path);
}

Parameters Parameters::parse(std::istream &file, const std::string &path) {
    auto counts = expected_counts();
    std::map<std::string, std::vector<std::string>> words;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::string key;
        if (!(stream >> key) || key[0] == '#') continue;
        std::string where = path + ":" + std::to_string(line_number) + ": " + key;
        auto expected = counts.find(key);
        if (expected == counts.end()) throw ParameterError(where + ": unknown key");
        if (words.count(key)) throw ParameterError(where + ": key given twice");
        std::vector<std::string> values;
        for (std::string word; stream >> word;) values.push_back(word);
        if (expected->second >= 0 && static_cast<int>(values.size()) != expected->second)
            throw ParameterError(where + ": " + std::to_string(values.size()) + " values, expected " +
                                 std::to_string(expected->second));
        words[key] = values;
    }
    for (const auto &entry : kLimits) {
        if (words.count(entry.first) && words.count(entry.second))
            throw ParameterError(path + ": both " + entry.first + " and " + entry.second + " are given");
        if (words.count(entry.first)) counts.erase(entry.second);
    }
    for (const auto &entry : counts)
        if (!kLimits.count(entry.first) && !words.count(entry.first))
            throw ParameterError(path + ": key " + entry.first + " is missing");

    auto scalar = [&](const std::string &key) { return number(words[key][0], path + ": " + key); };
    auto table_values = [&](const std::string &key) {
        std::vector<double> values;
        for (const auto &word : words[key]) values.push_back(number(word, path + ": " + key));
        return values;
    };

    Parameters p;
    p.corner = words["corner"][0];
    p.ui = scalar("ui");
    p.clock_period = scalar("clock_period");
    p.tx_start = scalar("tx_start");
    p.clock_start = scalar("clock_start");
    p.channel_dt = scalar("channel_dt");
    p.channel_v0 = scalar("channel_v0");
    p.channel_step = table_values("channel_step");
    p.pad_delay = scalar("pad_delay");
    for (int code = 0; code < kBoosts; ++code) {
        for (int stage = 1; stage <= 2; ++stage) {
            std::string key = "ctle" + std::to_string(stage) + "_code" + std::to_string(code);
            auto v = table_values(key);
            CtleCode c{v[0], v[1], v[2], v[3], v[4]};
            require(c.zero_hz > 0 && c.pole1_hz > 0 && c.pole2_hz > 0,
                    path + ": " + key + ": zero and poles must be positive");
            require(c.delay >= 0, path + ": " + key + ": delay must not be negative");
            (stage == 1 ? p.ctle1 : p.ctle2)[code] = c;
        }
    }
    for (int stage = 1; stage <= 2; ++stage) {
        std::string table = "ctle" + std::to_string(stage) + "_transfer";
        std::string limit = "ctle" + std::to_string(stage) + "_limit";
        auto &transfer = stage == 1 ? p.ctle1_transfer : p.ctle2_transfer;
        if (words.count(table)) {
            transfer = table_values(table);
            check_transfer(transfer, path + ": " + table);
        } else {
            double &value = stage == 1 ? p.ctle1_limit : p.ctle2_limit;
            value = scalar(limit);
            require(value > 0, path + ": " + limit + " must be positive");
        }
    }
    p.clock_rise = table_values("clock_rise");
    p.clock_fall = table_values("clock_fall");
    p.aperture = scalar("aperture");
    p.sampler_offset = scalar("sampler_offset");
    p.noise_rms = scalar("noise_rms");
    p.cml_latency = scalar("cml_latency");
    p.cmos_latency = scalar("cmos_latency");
    p.clock_path = scalar("clock_path");
    p.planned = words["planned"];
    p.boost1 = boost_code(scalar("boost1"), path + ": boost1");
    p.boost2 = boost_code(scalar("boost2"), path + ": boost2");

    std::set<std::string> plannable = {"cml_latency", "cmos_latency", "clock_path"};
    for (const auto &word : p.planned)
        require(plannable.count(word), path + ": planned: '" + word + "' is not a latency term");
    require(p.ui > 0, path + ": ui must be positive");
    require(std::fabs(p.clock_period - 2 * p.ui) <= 1e-9 * p.ui,
            path + ": clock_period must be two UI (half-rate clocking)");
    require(p.channel_dt > 0, path + ": channel_dt must be positive");
    require(p.channel_step.size() >= 2, path + ": channel_step needs at least two values");
    require(p.cml_latency >= 0 && p.cmos_latency >= 0, path + ": latencies must not be negative");
    require(p.clock_path >= 0, path + ": clock_path must not be negative");
    require(p.noise_rms >= 0 && p.sampler_offset >= 0, path + ": noise and offset must not be negative");

    // each falling crossing follows its rising one within the same period
    unwrap(p.clock_rise, p.clock_period, path + ": clock_rise");
    unwrap(p.clock_fall, p.clock_period, path + ": clock_fall");
    double turns = std::floor((p.clock_fall[0] - p.clock_rise[0]) / p.clock_period);
    for (auto &time : p.clock_fall) time -= turns * p.clock_period;
    for (int c = 0; c < kCodes; ++c) {
        double gap = p.clock_fall[c] - p.clock_rise[c];
        require(gap > 0 && gap < p.clock_period,
                path + ": clock_fall must follow clock_rise by less than a period at code " + std::to_string(c));
    }
    return p;
}

}  // namespace vicinal

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vtb_logic.h"
#include "verilated.h"
#include "vicinal_model.h"

namespace {

// rx_logic's WORD_LATENCY: ck250 cycles from a word's earlier group to the edge that presents it
constexpr int kWordLatency = 2;
constexpr double kUi = 62.5e-12;
constexpr double kCodePs = 125.0 / 128.0;

enum State { kReset = 0, kAcquire = 1, kLocked = 2, kAlign = 3, kRun = 4, kFail = 5 };
enum Status { kNone = 0, kNoLock = 1, kLockLost = 2, kNoAlign = 3, kSlipFailed = 4 };

enum Address : uint8_t {
    kId = 0x00,
    kControl = 0x01,
    kBoost = 0x02,
    kStartCode = 0x03,
    kGainAcquire = 0x04,
    kGainTrack = 0x05,
    kAcquireWords = 0x06,
    kLockTimeout = 0x07,
    kLockWindow = 0x08,
    kAlignTimeout = 0x09,
    kStatus = 0x10,
    kErrors = 0x11,
    kWords = 0x12,
    kCodes = 0x13,
    kIntegral = 0x14,
    kSlip = 0x15,
};

constexpr uint32_t kRestart = 1u << 0;
constexpr uint32_t kPrbs31 = 1u << 2;
constexpr uint32_t kGenerator = 1u << 3;

const uint32_t kAlignWord[4] = {0x4f143040, 0x70be5734, 0x637b5b24, 0x7f54cee9};

// schedule of the link partner, in words
constexpr int kTrainWords = 2900;
constexpr int kAlignWords = 3200;
constexpr long kBringUpWords = 9000;
constexpr long kPayloadWords = 1500;
// prbs31_long, a long run kept out of the default cases
constexpr long kLongPayloadWords = 4000000;
constexpr int kLongSeed = 31;

struct Word {
    uint32_t bits[4];
    int bit(int i) const { return (bits[i / 32] >> (i % 32)) & 1; }
    bool operator==(const Word &other) const {
        return std::equal(bits, bits + 4, other.bits);
    }
};

Word align_word() {
    Word w;
    std::copy(kAlignWord, kAlignWord + 4, w.bits);
    return w;
}

// self-synchronising check of one word against the bits before it
class StreamCheck {
  public:
    explicit StreamCheck(int order) : order_(order), tap_(order == 7 ? 6 : 28) {}
    long add(const Word &w) {
        long errors = 0;
        for (int i = 0; i < 128; ++i) {
            int bit = w.bit(i);
            if (seen_ >= order_) {
                int predicted = history_[(seen_ - order_) % 64] ^ history_[(seen_ - tap_) % 64];
                errors += predicted != bit;
            }
            history_[seen_ % 64] = bit;
            ++seen_;
        }
        return errors;
    }

  private:
    int order_;
    int tap_;
    long seen_ = 0;
    int history_[64] = {};
};

int decode_code(int quad, uint32_t weight) {
    static const int quadrant_of[4] = {0, 1, 3, 2};
    int quadrant = quadrant_of[quad & 3];
    int units = __builtin_popcount(weight);
    return (32 * quadrant + (quadrant % 2 == 0 ? units : 32 - units)) % 128;
}

long wrap_move(int from, int to) { return ((to - from + 64) % 128 + 128) % 128 - 64; }

std::string fixed(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

struct BringUp {
    bool run = false;
    long words = 0;
    int state = 0;
    int status = 0;
    unsigned visited = 0;
    double latency = NAN;
    bool first_aligned = false;
    int slip_codes = 0;
    double integral = 0;
    long code_faults = 0;
    long reset_words = 0;
    int acquire_code = -1;
};

struct Payload {
    long words = 0;
    long bench_errors = 0;
    uint32_t logic_errors = 0;
    uint32_t logic_words = 0;
    long code_span = 0;
    long transitions = 0;
    int quadrant_turns = 0;
    long code_faults = 0;
    bool left_run = false;
};

class Bench {
  public:
    Bench(VerilatedContext *context, int boost1, int boost2)
        : top_(new Vtb_logic{context}), boost1_(boost1), boost2_(boost2) {
        top_->ck250 = 0;
        top_->por_n = 1;
        top_->rst_n = 1;
        top_->reg_we = 0;
        top_->reg_addr = kStatus;
        top_->reg_wdata = 0;
        top_->eval();

        // power-on: both resets fall together, which the asynchronous resets need in
        // two-state simulation, and rise together
        top_->por_n = 0;
        top_->rst_n = 0;
        top_->eval();
        cycle();
        cycle();
        top_->por_n = 1;
        top_->rst_n = 1;
        for (int k = 0; k < 4; ++k) cycle();
    }
    ~Bench() { top_->final(); }

    Vtb_logic &top() { return *top_; }

    bool cycle() {
        top_->ck250 = 0;
        top_->eval();
        bool before = top_->clk125;
        top_->ck250 = 1;
        top_->eval();
        bool rose = !before && top_->clk125;
        if (rose && top_->state == kReset) ++reset_words_;
        if (rose && watch_) watch_();
        return rose;
    }

    void word() {
        while (!cycle()) {
        }
    }

    void words(long count) {
        for (long k = 0; k < count; ++k) word();
    }

    uint32_t read(uint8_t address, bool *error = nullptr) {
        top_->reg_addr = address;
        top_->reg_we = 0;
        word();
        if (error) *error = top_->reg_error;
        return top_->reg_rdata;
    }

    bool write(uint8_t address, uint32_t value) {
        top_->reg_addr = address;
        top_->reg_wdata = value;
        top_->reg_we = 1;
        word();
        bool error = top_->reg_error;
        top_->reg_we = 0;
        top_->reg_addr = kStatus;
        return !error;
    }

    // the receiver's reset restarts the link partner's schedule; code faults and words in
    // RESET are counted from before it
    void reset(int seed, uint32_t control) {
        mark();
        start_code_ = 0;
        top_->rst_n = 0;
        cycle();
        cycle();
        model_restart(seed);
        top_->rst_n = 1;
        words(2);
        control_ = control;
        write(kControl, control_);
        write(kBoost, static_cast<uint32_t>(boost1_ | boost2_ << 4));
        model_boost(top_->b1, top_->b2);
    }

    // a retrain from the control register, the interpolators walking to start_code
    void retrain(int seed, int start_code) {
        mark();
        start_code_ = start_code;
        write(kStartCode, static_cast<uint32_t>(start_code));
        write(kControl, control_ | kRestart);
        words(3);
        model_restart(seed);
    }

    int data_code() const { return decode_code(top_->quad_d, top_->w_d); }
    int edge_code() const { return decode_code(top_->quad_e, top_->w_e); }
    Word current_word() const {
        Word w;
        for (int i = 0; i < 4; ++i) w.bits[i] = top_->word[i];
        return w;
    }

    bool trace = false;

    BringUp bring_up(long limit) {
        BringUp result;
        bool was_valid = top_->word_valid;
        watch_ = [&]() {
            result.visited |= 1u << top_->state;
            if (top_->state == kAcquire && result.acquire_code < 0) result.acquire_code = data_code();
            if (top_->word_valid && !was_valid && std::isnan(result.latency)) {
                result.latency = model_time() - model_pad_time(kWordLatency, 0);
                result.first_aligned = current_word() == align_word();
            }
            was_valid = top_->word_valid;
        };
        for (result.words = 0; result.words < limit; ++result.words) {
            word();
            if (trace)
                std::printf("trace %ld %d %d\n", result.words, static_cast<int>(top_->state), data_code());
            if (top_->state == kRun || top_->state == kFail) break;
        }
        watch_ = nullptr;
        result.run = top_->state == kRun;
        result.state = top_->state;
        result.status = top_->status;
        result.code_faults = model_code_faults() - faults_mark_;
        result.reset_words = reset_words_;
        if (result.run) {
            result.slip_codes = static_cast<int32_t>(read(kSlip));
            result.integral = static_cast<int32_t>(read(kIntegral)) / 65536.0;
        }
        return result;
    }

    // payload in RUN: the bench's own check and the logic's counter
    Payload payload(long count, int order) {
        Payload result;
        long faults_before = model_code_faults();
        StreamCheck check(order);
        Word align = align_word();
        bool started = false, counting = false;
        long low = 0, high = 0, unwrapped = 0;
        int last_code = data_code();
        int last_quad = top_->quad_d;
        watch_ = [&]() {
            if (top_->state != kRun) result.left_run = true;
            Word w = current_word();
            if (!started && !(w == align)) started = true;
            if (started) {
                long errors = check.add(w);
                if (counting) {
                    result.bench_errors += errors;
                    ++result.words;
                    for (int i = 1; i < 128; ++i) result.transitions += w.bit(i) != w.bit(i - 1);
                }
                counting = true;
            }
            int code = data_code();
            unwrapped += wrap_move(last_code, code);
            last_code = code;
            if (top_->quad_d != last_quad) ++result.quadrant_turns;
            last_quad = top_->quad_d;
            if (counting) {
                if (result.words == 1) low = high = unwrapped;
                low = std::min(low, unwrapped);
                high = std::max(high, unwrapped);
            }
        };
        long guard = 0;
        while (result.words < count && guard < count + kAlignWords) {
            word();
            ++guard;
        }
        watch_ = nullptr;
        result.code_span = high - low;
        result.code_faults = model_code_faults() - faults_before;
        result.logic_errors = read(kErrors);
        result.logic_words = read(kWords);
        return result;
    }

    int start_code() const { return start_code_; }

  private:
    void mark() {
        faults_mark_ = model_code_faults();
        reset_words_ = 0;
    }

    std::unique_ptr<Vtb_logic> top_;
    std::function<void()> watch_;
    int boost1_, boost2_;
    uint32_t control_ = 0;
    long faults_mark_ = 0;
    long reset_words_ = 0;
    int start_code_ = 0;
};

struct Outcome {
    bool pass = false;
    std::string figures;
};

struct Figures {
    std::map<std::string, std::string> values;
    std::vector<std::string> order;
    void set(const std::string &name, const std::string &value) {
        if (!values.count(name)) order.push_back(name);
        values[name] = value;
    }
};

std::string describe(const BringUp &bring) {
    std::string text = "state=" + std::to_string(bring.state) + " status=" + std::to_string(bring.status) +
                       " words=" + std::to_string(bring.words) +
                       " reset_words=" + std::to_string(bring.reset_words) +
                       " acquire_code=" + std::to_string(bring.acquire_code) +
                       " code_faults=" + std::to_string(bring.code_faults);
    if (bring.run)
        text += " slip_codes=" + std::to_string(bring.slip_codes) + " integral=" + fixed(bring.integral, 3);
    return text;
}

std::string describe(const Payload &payload) {
    return " payload_words=" + std::to_string(payload.words) +
           " transitions=" + std::to_string(payload.transitions) +
           " bench_errors=" + std::to_string(payload.bench_errors) +
           " payload_code_faults=" + std::to_string(payload.code_faults) +
           " logic_errors=" + std::to_string(payload.logic_errors) +
           " logic_words=" + std::to_string(payload.logic_words);
}

// error-free, and a live pattern rather than a stuck input (a PRBS toggles about half its bits)
bool clean(const Payload &payload, long count) {
    return payload.words >= count && payload.bench_errors == 0 && payload.logic_errors == 0 &&
           payload.logic_words > 0 && !payload.left_run && payload.code_faults == 0 &&
           payload.transitions >= payload.words * 127 / 4;
}

// ACQUIRE starts with the codes at the start code, after their walk
bool walked(const Bench &bench, const BringUp &bring) { return bring.acquire_code == bench.start_code(); }

// bring-up from reset and a payload check
Outcome link_case(Bench &bench, int pattern, double ppm, double sj_uipp, double sj_hz, int seed,
                  BringUp *out_bring_up = nullptr, Payload *out_payload = nullptr,
                  long payload_words = kPayloadWords) {
    Outcome outcome;
    model_configure(pattern, ppm, sj_uipp, sj_hz, kTrainWords, kAlignWords);
    bench.reset(seed, pattern == 31 ? kPrbs31 : 0);
    BringUp bring = bench.bring_up(kBringUpWords);
    outcome.figures = describe(bring);
    Payload payload;
    if (bring.run) {
        payload = bench.payload(payload_words, pattern == 31 ? 31 : 7);
        outcome.figures += describe(payload);
    }
    outcome.pass = bring.run && bring.code_faults == 0 && walked(bench, bring) && clean(payload, payload_words);
    if (out_bring_up) *out_bring_up = bring;
    if (out_payload) *out_payload = payload;
    return outcome;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: %s PARAMETER_FILE [CASE ...]\n", argv[0]);
        return 2;
    }
    const char *params = argv[1];
    std::vector<std::string> all = {"registers", "prbs7",     "prbs31",      "silence",   "no_align",
                                    "ppm_plus",  "ppm_minus", "sj",          "reset_run", "quadrant",
                                    "retrains",  "retrain_far", "ppm_sweep", "sj_sweep",  "train"};
    const std::vector<std::string> long_runs = {"prbs31_long"};
    std::vector<std::string> chosen;
    for (int i = 2; i < argc; ++i) {
        std::string name = argv[i];
        if (name == "all") {
            chosen = all;
            break;
        }
        // trace prints the state and data code of every word of a PRBS7 bring-up, for the plot
        if (name != "trace" && std::find(all.begin(), all.end(), name) == all.end() &&
            std::find(long_runs.begin(), long_runs.end(), name) == long_runs.end()) {
            std::fprintf(stderr, "unknown case %s\n", name.c_str());
            return 2;
        }
        chosen.push_back(name);
    }
    if (chosen.empty()) chosen = all;

    if (model_open(params) != 0) {
        std::fprintf(stderr, "cannot open the model parameters %s\n", params);
        return 2;
    }

    // the corner's boosts, as the model bench chose them, go through the logic's register
    int boost1 = 4, boost2 = 4;
    {
        std::ifstream file(params);
        std::string line;
        while (std::getline(file, line)) {
            std::istringstream fields(line);
            std::string key;
            int value;
            if (fields >> key >> value) {
                if (key == "boost1") boost1 = value;
                if (key == "boost2") boost2 = value;
            }
        }
    }

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    Bench bench(context.get(), boost1, boost2);
    Figures figures;
    int failures = 0, cases = 0;
    long case_mark = 0;

    // every code update of a case is judged, restarts and walks included
    auto report = [&](const std::string &name, const Outcome &outcome) {
        long faults = model_code_faults() - case_mark;
        bool pass = outcome.pass && faults == 0;
        ++cases;
        if (!pass) ++failures;
        std::printf("case %-10s %s %s case_code_faults=%ld\n", name.c_str(), pass ? "pass" : "FAIL",
                    outcome.figures.c_str(), faults);
        std::fflush(stdout);
    };

    for (const std::string &name : chosen) {
        case_mark = model_code_faults();
        if (name == "registers") {
            Outcome outcome;
            model_configure(7, 0, 0, 0, kTrainWords, kAlignWords);
            bench.reset(1, 0);
            bool error = false;
            std::vector<std::string> misses;
            auto miss = [&](const char *what) { misses.push_back(what); };
            uint32_t id = bench.read(kId, &error);
            if (id != 0x56450001u || error) miss("id");
            bench.write(kAcquireWords, 0x1234);
            if (bench.read(kAcquireWords, &error) != 0x1234 || error) miss("read_back");
            bench.write(kAcquireWords, 1024);
            bench.write(kBoost, 0x53);
            if (bench.top().b1 != 3 || bench.top().b2 != 5) miss("boost_outputs");
            bench.write(kBoost, static_cast<uint32_t>(boost1 | boost2 << 4));
            // a read-only register refuses a write, and a bad address reads as an error
            if (bench.write(kErrors, 5)) miss("read_only_write");
            uint32_t bad = bench.read(0x40, &error);
            if (!error || bad != 0) miss("bad_address_40");
            bad = bench.read(0xff, &error);
            if (!error || bad != 0) miss("bad_address_ff");
            if (bench.write(0x20, 1)) miss("bad_address_write");
            uint32_t codes = bench.read(kCodes);
            if (static_cast<int>(codes & 0x7f) != bench.data_code() ||
                static_cast<int>((codes >> 8) & 0x7f) != bench.edge_code())
                miss("codes_read_back");
            bench.read(kStatus, &error);
            if (error) miss("status_after_bad");
            // the generator's first PRBS7 word is the alignment word, then PRBS7 follows
            bench.write(kControl, kGenerator);
            bench.word();
            Word first;
            for (int i = 0; i < 4; ++i) first.bits[i] = bench.top().pattern[i];
            if (!(first == align_word())) miss("generator_first_word");
            StreamCheck seven(7);
            seven.add(first);
            long generated = 0;
            for (int k = 0; k < 20; ++k) {
                bench.word();
                Word next;
                for (int i = 0; i < 4; ++i) next.bits[i] = bench.top().pattern[i];
                generated += seven.add(next);
            }
            bench.write(kControl, kGenerator | kPrbs31);
            StreamCheck thirty_one(31);
            long generated31 = 0;
            for (int k = 0; k < 20; ++k) {
                bench.word();
                Word next;
                for (int i = 0; i < 4; ++i) next.bits[i] = bench.top().pattern[i];
                long errors = thirty_one.add(next);
                if (k > 0) generated31 += errors;
                // an idle generator would pass the check
                if (!(next.bits[0] | next.bits[1] | next.bits[2] | next.bits[3])) ++generated31;
            }
            bench.write(kControl, 0);
            if (generated || generated31) miss("generator_stream");
            outcome.pass = misses.empty();
            std::string listed;
            for (const auto &item : misses) listed += (listed.empty() ? "" : ",") + item;
            outcome.figures = "misses=" + std::to_string(misses.size()) +
                              (listed.empty() ? "" : " (" + listed + ")") +
                              " prbs7_generator_errors=" + std::to_string(generated) +
                              " prbs31_generator_errors=" + std::to_string(generated31);
            report(name, outcome);
        } else if (name == "prbs7") {
            BringUp bring;
            Payload payload;
            Outcome outcome = link_case(bench, 7, 0, 0, 0, 11, &bring, &payload);
            if (bring.run) {
                figures.set("dither_codes", std::to_string(payload.code_span));
                figures.set("dither_ps", fixed(payload.code_span * kCodePs, 1));
                figures.set("data_code", std::to_string(bench.data_code()));
                figures.set("edge_code", std::to_string(bench.edge_code()));
                outcome.figures += " dither_codes=" + std::to_string(payload.code_span);
            }
            report(name, outcome);
        } else if (name == "trace") {
            model_transmitter_phase(0.0);
            bench.trace = true;
            report(name, link_case(bench, 7, 0, 0, 0, 11));
            bench.trace = false;
            model_transmitter_phase(-1.0);
        } else if (name == "train") {
            // the transmitter keeps the bench's own timing, so the codes found here are the ones
            // that a transistor run with the same transmitter and clocks needs
            model_transmitter_phase(0.0);
            BringUp bring;
            Payload payload;
            Outcome outcome = link_case(bench, 7, 0, 0, 0, 11, &bring, &payload);
            model_transmitter_phase(-1.0);
            if (bring.run) {
                figures.set("train_data_code", std::to_string(bench.data_code()));
                figures.set("train_edge_code", std::to_string(bench.edge_code()));
                figures.set("train_dither_codes", std::to_string(payload.code_span));
                outcome.figures += " data_code=" + std::to_string(bench.data_code());
            }
            report(name, outcome);
        } else if (name == "prbs31") {
            report(name, link_case(bench, 31, 0, 0, 0, 12));
        } else if (name == "prbs31_long") {
            BringUp bring;
            Payload payload;
            Outcome outcome = link_case(bench, 31, 0, 0, 0, kLongSeed, &bring, &payload, kLongPayloadWords);
            outcome.figures += " seed=" + std::to_string(kLongSeed);
            report(name, outcome);
            figures.set("long_seed", std::to_string(kLongSeed));
            figures.set("long_words_planned", std::to_string(kLongPayloadWords));
            figures.set("long_bench_words", std::to_string(payload.words));
            figures.set("long_bench_bits", std::to_string(payload.words * 128));
            figures.set("long_bench_errors", std::to_string(payload.bench_errors));
            figures.set("long_logic_words", std::to_string(payload.logic_words));
            figures.set("long_logic_bits", std::to_string(static_cast<long>(payload.logic_words) * 128));
            figures.set("long_logic_errors", std::to_string(payload.logic_errors));
        } else if (name == "silence") {
            Outcome outcome;
            model_configure(0, 0, 0, 0, kTrainWords, kAlignWords);
            bench.reset(13, 0);
            BringUp bring = bench.bring_up(kBringUpWords);
            bool never_locked = (bring.visited & ((1u << kLocked) | (1u << kAlign) | (1u << kRun))) == 0;
            outcome.pass = bring.state == kFail && bring.status == kNoLock && never_locked && walked(bench, bring) &&
                           bring.code_faults == 0;
            outcome.figures = describe(bring) + " never_locked=" + std::to_string(never_locked);
            report(name, outcome);
        } else if (name == "no_align") {
            Outcome outcome;
            model_configure(1, 0, 0, 0, kTrainWords, kAlignWords);
            bench.reset(14, 0);
            BringUp bring = bench.bring_up(kBringUpWords + 9000);
            bool through_align = (bring.visited & (1u << kAlign)) != 0;
            outcome.pass = bring.state == kFail && bring.status == kNoAlign && through_align && walked(bench, bring) &&
                           bring.code_faults == 0;
            outcome.figures = describe(bring) + " through_align=" + std::to_string(through_align);
            report(name, outcome);
        } else if (name == "ppm_plus" || name == "ppm_minus") {
            double ppm = name == "ppm_plus" ? 300 : -300;
            BringUp bring;
            Outcome outcome = link_case(bench, 7, ppm, 0, 0, name == "ppm_plus" ? 15 : 16, &bring);
            bool through_align = (bring.visited & (1u << kAlign)) != 0;
            outcome.pass = outcome.pass && through_align;
            outcome.figures += " ppm=" + fixed(ppm, 0) + " through_align=" + std::to_string(through_align);
            report(name, outcome);
        } else if (name == "sj") {
            Outcome outcome = link_case(bench, 7, 0, 0.2, 10e6, 17);
            outcome.figures += " sj_uipp=0.2 sj_mhz=10";
            report(name, outcome);
        } else if (name == "reset_run") {
            Outcome outcome;
            BringUp first;
            Outcome before = link_case(bench, 7, 0, 0, 0, 18, &first);
            BringUp again;
            Payload payload;
            bool ok = false;
            if (before.pass) {
                // reset in the middle of RUN, the link partner restarting with it
                bench.reset(19, 0);
                again = bench.bring_up(kBringUpWords);
                if (again.run) payload = bench.payload(kPayloadWords, 7);
                ok = again.run && again.code_faults == 0 && walked(bench, again) && clean(payload, kPayloadWords);
            }
            outcome.pass = before.pass && ok;
            outcome.figures = "before: " + describe(first) + " after: " + describe(again) + describe(payload);
            report(name, outcome);
        } else if (name == "quadrant") {
            BringUp bring;
            Payload payload;
            Outcome outcome = link_case(bench, 7, 100, 0, 0, 20, &bring, &payload);
            outcome.pass = outcome.pass && payload.quadrant_turns > 0;
            outcome.figures += " quadrant_turns=" + std::to_string(payload.quadrant_turns);
            report(name, outcome);
        } else if (name == "retrains") {
            Outcome outcome;
            model_configure(7, 0, 0, 0, kTrainWords, kAlignWords);
            bench.reset(100, 0);
            uint32_t random = 12345;
            std::vector<double> latencies;
            int good = 0;
            for (int k = 0; k < 10; ++k) {
                random = random * 1103515245u + 12345u;
                int start = static_cast<int>((random >> 16) % 128);
                bench.retrain(200 + k, start);
                BringUp bring = bench.bring_up(kBringUpWords);
                bool ok = bring.run && bring.first_aligned && bring.code_faults == 0 && walked(bench, bring) &&
                          std::isfinite(bring.latency);
                if (ok) {
                    ++good;
                    latencies.push_back(bring.latency);
                }
                std::printf("retrain %d start_code=%d divider_seed=%d %s latency_ns=%s %s\n", k, start, 200 + k,
                            ok ? "run" : "FAIL", fixed(bring.latency * 1e9, 4).c_str(), describe(bring).c_str());
                std::fflush(stdout);
            }
            figures.set("retrains", std::to_string(good));
            if (!latencies.empty()) {
                auto [low, high] = std::minmax_element(latencies.begin(), latencies.end());
                figures.set("latency_ns", fixed(*high * 1e9, 4));
                figures.set("latency_spread_ui", fixed((*high - *low) / kUi, 4));
            }
            outcome.pass = good == 10;
            outcome.figures = "retrains=" + std::to_string(good);
            report(name, outcome);
        } else if (name == "retrain_far") {
            // a retrain to the code 64 away from the locked one, the longest walk
            Outcome outcome;
            BringUp first;
            Outcome before = link_case(bench, 7, 0, 0, 0, 21, &first);
            BringUp again;
            Payload payload;
            int locked = bench.data_code();
            int start = (locked + 64) % 128;
            bool ok = false;
            if (before.pass) {
                bench.retrain(22, start);
                again = bench.bring_up(kBringUpWords);
                if (again.run) payload = bench.payload(kPayloadWords, 7);
                ok = again.run && again.first_aligned && again.code_faults == 0 && walked(bench, again) &&
                     clean(payload, kPayloadWords);
            }
            outcome.pass = before.pass && ok;
            outcome.figures = "locked_code=" + std::to_string(locked) + " start_code=" + std::to_string(start) +
                              " before: " + describe(first) + " after: " + describe(again) + describe(payload);
            report(name, outcome);
        } else if (name == "ppm_sweep") {
            // a measurement, not a case: the largest offset of the sweep that reaches RUN error-free
            double tracked = 0;
            for (double ppm : {300.0, 330.0, 360.0, 390.0, 420.0}) {
                bool both = true;
                for (double sign : {1.0, -1.0}) {
                    Outcome outcome = link_case(bench, 7, sign * ppm, 0, 0, 30 + static_cast<int>(ppm));
                    std::printf("measure ppm=%s %s %s\n", fixed(sign * ppm, 0).c_str(),
                                outcome.pass ? "pass" : "miss",
                                outcome.figures.c_str());
                    std::fflush(stdout);
                    both = both && outcome.pass;
                }
                if (!both) {
                    // the first offset missed, so the tracked figure is a margin and not the scan's top
                    figures.set("ppm_first_missed", fixed(ppm, 0));
                    break;
                }
                tracked = ppm;
            }
            figures.set("ppm_tracked", fixed(tracked, 0));
        } else if (name == "sj_sweep") {
            double tolerated = 0;
            for (double amplitude : {0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0}) {
                Outcome outcome = link_case(bench, 7, 0, amplitude, 10e6, 40);
                std::printf("measure sj_uipp=%s sj_mhz=10 %s %s\n", fixed(amplitude, 2).c_str(),
                            outcome.pass ? "pass" : "miss", outcome.figures.c_str());
                std::fflush(stdout);
                if (!outcome.pass) {
                    figures.set("sj_first_missed_uipp", fixed(amplitude, 2));
                    break;
                }
                tolerated = amplitude;
            }
            figures.set("sj_tolerance_uipp", fixed(tolerated, 2));
        }
    }

    for (const std::string &name : figures.order)
        std::printf("%s = %s\n", name.c_str(), figures.values[name].c_str());
    std::printf("cases = %d\n", cases);
    std::printf("failures = %d\n", failures);
    model_close();
    return 0;
}

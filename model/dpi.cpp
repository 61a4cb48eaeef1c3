#include <cmath>
#include <cstdio>
#include <exception>
#include <limits>
#include <memory>

#include "lane.h"
#include "vicinal_model.h"

using vicinal::Lane;
using vicinal::Parameters;

namespace {

std::unique_ptr<Lane> lane;

bool is_open(const char *function) {
    if (lane) return true;
    std::fprintf(stderr, "%s: the model is not open (model_open failed or was not called)\n", function);
    return false;
}

}  // namespace

extern "C" {

int model_open(const char *params_path) {
    lane.reset();
    if (!params_path) {
        std::fprintf(stderr, "model_open: no parameter file given\n");
        return 1;
    }
    try {
        lane = std::make_unique<Lane>(Parameters::read(params_path));
    } catch (const std::exception &error) {
        std::fprintf(stderr, "model_open: %s\n", error.what());
        return 1;
    }
    return 0;
}

void model_configure(int pattern, double ppm, double sj_uipp, double sj_hz, int train_words, int align_words) {
    if (!is_open("model_configure")) return;
    if (pattern != 0 && pattern != 1 && pattern != 7 && pattern != 31) {
        std::fprintf(stderr, "model_configure: pattern %d is not 0, 1, 7 or 31, schedule left unchanged\n", pattern);
        return;
    }
    if (train_words < 0 || align_words < 0 || !std::isfinite(ppm) || !std::isfinite(sj_uipp) ||
        !std::isfinite(sj_hz) || sj_uipp < 0 || sj_hz < 0) {
        std::fprintf(stderr, "model_configure: negative or non-finite setting, schedule left unchanged\n");
        return;
    }
    vicinal::Schedule schedule;
    schedule.pattern = static_cast<vicinal::Pattern>(pattern);
    schedule.ppm = ppm;
    schedule.sj_uipp = sj_uipp;
    schedule.sj_hz = sj_hz;
    schedule.train_words = train_words;
    schedule.align_words = align_words;
    lane->configure(schedule);
}

void model_boost(int boost1, int boost2) {
    if (is_open("model_boost")) lane->boost(boost1, boost2);
}

void model_restart(int seed) {
    if (is_open("model_restart")) lane->restart(static_cast<uint32_t>(seed));
}

void model_transmitter_phase(double phase) {
    if (is_open("model_transmitter_phase")) lane->transmitter_phase(phase);
}

void model_cycle(int quad_d, const uint32_t *w_d, int quad_e, const uint32_t *w_e, uint32_t *data,
                 uint32_t *edges) {
    if (!is_open("model_cycle") || !w_d || !w_e) {
        data[0] = data[1] = 0;
        edges[0] = 0;
        return;
    }
    try {
        lane->cycle({quad_d, w_d[0]}, {quad_e, w_e[0]}, data, edges);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "model_cycle: %s\n", error.what());
        data[0] = data[1] = 0;
        edges[0] = 0;
    }
}

void model_codes(int quad_d, const uint32_t *w_d, int quad_e, const uint32_t *w_e) {
    if (!is_open("model_codes") || !w_d || !w_e) return;
    lane->codes({quad_d, w_d[0]}, {quad_e, w_e[0]});
}

void model_edge(uint32_t *data, uint32_t *edges) {
    if (!is_open("model_edge")) {
        data[0] = data[1] = 0;
        edges[0] = 0;
        return;
    }
    try {
        lane->edge(data, edges);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "model_edge: %s\n", error.what());
        data[0] = data[1] = 0;
        edges[0] = 0;
    }
}

double model_time(void) {
    if (!is_open("model_time")) return std::numeric_limits<double>::quiet_NaN();
    return lane->time();
}

double model_pad_time(int cycles_ago, int bit) {
    if (!is_open("model_pad_time")) return std::numeric_limits<double>::quiet_NaN();
    return lane->pad_time(cycles_ago, bit);
}

int model_code_faults(void) {
    if (!is_open("model_code_faults")) return -1;
    return lane->faults();
}

int model_waveform(const char *params_path, int boost1, int boost2, const int *bits, int count, double dt,
                   double *out, int out_count) {
    if (!params_path || !bits || !out || count < 1 || out_count < 1 || !(dt > 0)) {
        std::fprintf(stderr, "model_waveform: missing input, or a count or step that is not positive\n");
        return 1;
    }
    if (boost1 < 0 || boost1 > 7 || boost2 < 0 || boost2 > 7) {
        std::fprintf(stderr, "model_waveform: boosts %d, %d are not in 0..7\n", boost1, boost2);
        return 1;
    }
    try {
        Parameters p = Parameters::read(params_path);
        vicinal::Schedule schedule;
        schedule.pattern = vicinal::Pattern::given;
        schedule.given.assign(bits, bits + count);
        for (int bit : schedule.given)
            if (bit != 0 && bit != 1) {
                std::fprintf(stderr, "model_waveform: bit %d is not 0 or 1\n", bit);
                return 1;
            }
        vicinal::Transmitter transmitter(p.ui, p.tx_start);
        vicinal::Waveform waveform(p, transmitter);
        waveform.set_boost(boost1, boost2);
        transmitter.restart(schedule, 0, 0);
        waveform.restart();
        for (int k = 0; k < out_count; ++k) out[k] = waveform.at(k * dt);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "model_waveform: %s\n", error.what());
        return 1;
    }
    return 0;
}

void model_close(void) { lane.reset(); }

}  // extern "C"

#ifndef VICINAL_MODEL_H
#define VICINAL_MODEL_H

#include <stdint.h>

/* the types match the prototypes that Verilator writes for the same imports
   (int, double, const char *, and svBitVecVal, which is uint32_t) */

#ifdef __cplusplus
extern "C" {
#endif

int model_open(const char *params_path);
void model_configure(int pattern, double ppm, double sj_uipp, double sj_hz, int train_words,
                     int align_words);
void model_boost(int boost1, int boost2);
void model_restart(int seed);
void model_transmitter_phase(double phase);
void model_cycle(int quad_d, const uint32_t *w_d, int quad_e, const uint32_t *w_e, uint32_t *data,
                 uint32_t *edges);
void model_codes(int quad_d, const uint32_t *w_d, int quad_e, const uint32_t *w_e);
void model_edge(uint32_t *data, uint32_t *edges);
double model_time(void);
double model_pad_time(int cycles_ago, int bit);
int model_code_faults(void);
int model_waveform(const char *params_path, int boost1, int boost2, const int *bits, int count,
                   double dt, double *out, int out_count);
void model_close(void);

#ifdef __cplusplus
}
#endif

#endif

// The command's modes.
#pragma once

#include "eye.hpp"
#include "fits.hpp"
#include "report.hpp"

namespace unaroll {

void run_centre(const Fits& fits, Options& opt, Figures& figs);
void run_eye(const Fits& fits, Options& opt, Figures& figs);
void run_replay(const Fits& fits, Options& opt, Figures& figs);
void run_train(const Fits& fits, Options& opt, Figures& figs);
void run_sweep(const Fits& fits, Options& opt, Figures& figs);
void run_seeds(const Fits& fits, Options& opt, Figures& figs);
void run_bench(const Fits& fits, Options& opt, Figures& figs);

// Inner eye (PRBS7, PRBS31) and bathtub of a lane at its codes, added to figs as NAME_...
struct EyeReport {
    double inner_mv = 0;
    double width_ui = 0;
};
EyeReport report_eye(Lane& lane, Figures& figs, const std::string& prefix, long prbs31_bits, double window_ps,
                     const std::string& bathtub_file);
double eye_window(Options& opt);

int ctle_code(Options& opt);

}  // namespace unaroll

// Training by the Verilated logic at one CTLE code.
#pragma once

#include <string>

#include "fits.hpp"
#include "logic.hpp"
#include "modes.hpp"

namespace unaroll {

struct TrainOptions {
    int latency = 3;          // L of doc/training.md: a code change to the first word sliced with it
    std::string pattern = "prbs31";
    long max_words = 100000;  // word clocks after reset before a run that is neither trained nor failed stops
    long settle_words = 4096; // word clocks run in TRAINED before the codes are read
    long check_words = 4096;  // word clocks of the PRBS check after that
    long reset_words = 8;
    bool from_reset = false;  // no start written: the logic trains at its control register's reset code
    long prbs31_bits = 1L << 16;
    bool eye = true;          // the eye and bathtub after the PRBS check
    double window_ps = kEyeWindowPs;  // the inner eye's window
    std::string trace;        // file of the codes over time
    std::string bathtub;      // file of the bathtub
};

struct TrainRun {
    bool trained = false;
    long train_cycles = 0;
    Flags flags;
    Codes codes;
    long bit_errors = 0, bits_checked = 0;
    bool prbs_locked = false;
    std::uint32_t prbs_errors = 0;
    EyeReport eye;
    Figures eye_figures;
};

TrainRun train(const Fits& fits, int code, double instant, const TrainOptions& t);

}  // namespace unaroll

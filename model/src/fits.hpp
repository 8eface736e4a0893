// A corner's fits: the model's only input about the transistors (format in doc/model.md).
#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace unaroll {

using cplx = std::complex<double>;

// A fit file or a model run that cannot be used: missing, garbled or inconsistent input.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] inline void fail(const std::string& why) { throw ModelError(why); }

constexpr int kCodes = 8;     // CTLE codes
constexpr int kSlices = 4;
constexpr int kSlicers = 9;   // s0P s0N s1P s1N s2P s2N s3P s3N, error slicer
constexpr int kH1Codes = 64;
constexpr int kErrCodes = 256;
constexpr int kTapCodes = 63;  // signed -31..31

// H(s) = gain * prod(1 - s/z) / prod(1 - s/p), s in GHz (s = j f for a sine of f GHz)
struct PoleZero {
    std::vector<cplx> poles_ghz;
    std::vector<cplx> zeros_ghz;
    double gain = 0;
};

struct Fits {
    std::string path;
    std::string corner;
    double ui_ps = 0;

    // pad pulse per CTLE code (the CTLE loads the pad): one symbol from idle, sample i at
    // pad_t0_ps + i * pad_dt_ps after the bit's centre at the source
    double pad_t0_ps = 0;
    double pad_dt_ps = 0;
    std::array<std::vector<double>, kCodes> pad_mv;
    double pad_end_ps() const { return pad_t0_ps + pad_dt_ps * static_cast<double>(pad_mv[0].size() - 1); }

    std::array<std::array<PoleZero, kSlices>, kCodes> chain;  // [CTLE code][slice]

    // compression y = x / (1 + |x / knee|^(2 order))^(1 / (2 order)), or none
    bool compression = false;
    double knee_mv = 0;
    double order = 0;

    // kickback at the aperture: v = gain * v_summer + offset, per slice
    bool kick = false;
    std::array<double, kSlices> kick_gain{};
    std::array<double, kSlices> kick_offset_mv{};

    std::array<std::vector<double>, 8> h1_mv;  // per speculative slicer, threshold magnitude per code 0..63
    std::vector<double> err_thr_mv;            // error slicer, threshold magnitude per code 0..255
    std::vector<double> tap_h2_mv;             // tap weight per signed code -31..31
    std::vector<double> tap_h3_mv;
    std::array<double, kSlicers> trim_step_mv{};

    // stated defaults: no offset or DAC gain error, 1 mV rms noise, 0.5 ps rms jitter
    std::array<double, kSlicers> offset_mv{};
    double offset_sigma_mv = 0;
    std::uint64_t offset_seed = 20261221;
    double dac_gain_sigma_pct = 0;
    std::uint64_t dac_gain_seed = 20261222;
    double noise_mv = 1.0;
    std::uint64_t noise_seed = 20261223;
    double jitter_ps = 0.5;
    std::uint64_t jitter_seed = 20261224;

    static Fits read(const std::string& path);

    double tap_mv(int tap, int code) const;  // tap 2 or 3, signed code
};

// Parses a whole token as a finite number; false on anything else.
bool parse_number(const std::string& token, double& value);

}  // namespace unaroll

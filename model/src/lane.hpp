// The lane around the logic, bit by bit at 16 Gb/s: pad pulse through the fitted chain, compression,
// taps 2 and 3, kickback, the speculative pair and its mux, the error slicer, the demux's bytes.
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <vector>

#include "fits.hpp"
#include "random.hpp"

namespace unaroll {

// The codes the logic drives, decoded from sign-magnitude into signed numbers.
struct Codes {
    int ctle = 0;
    bool cal = false;
    bool frc = false;
    bool fsel = false;
    int h1 = 0;   // 0..63
    int h2 = 0;   // -31..31
    int h3 = 0;   // -31..31
    int thr = 0;  // -255..255
    std::array<int, kSlicers> trim{};  // -63..63

    bool operator==(const Codes& o) const;
    bool operator!=(const Codes& o) const { return !(*this == o); }
};

// What a run leaves out: the replay for the comparison with the transistor lane takes none of them.
struct Impairments {
    bool noise = true;
    bool jitter = true;
    bool offsets = true;  // offsets and DAC gain errors
};

// Bits sent by the far end.
class BitSource {
public:
    virtual ~BitSource() = default;
    virtual int next() = 0;
};

// The pulse at one slicer input: one symbol from idle, linear chain only.
struct Pulse {
    double t0_ps = 0;  // relative to the bit's centre at the source
    double dt_ps = 0;
    std::vector<double> mv;
    double at(double t_ps) const;     // linear between samples, 0 outside
    double slope(double t_ps) const;  // mV/ps
};

// One decided bit.
struct Bit {
    int sent = 0;   // the bit the far end sent
    int d = 0;      // the mux's decision
    int e = -1;     // the error slicer's bit (slice 0 only), else -1
    double v = 0;   // slicer input at the aperture (mV), noise excluded
};

// One bit's sample with every earlier decision right, for the bathtub.
struct Probe {
    int slice = 0;
    int sent = 0;
    int previous = 0;  // the bit before, which selects the slicer
    double v = 0;          // slicer input at the aperture (mV)
    double v_lin = 0;      // the chain's linear sample there, before the summer's compression (mV)
    double slope_lin = 0;  // its time derivative (mV/ps); Lane::slope gives the slicer input's
};

class Lane {
public:
    Lane(const Fits& fits, double instant_ps, Impairments impairments);

    const Fits& fits() const { return fits_; }
    double instant_ps() const { return instant_ps_; }
    const Pulse& pulse(int code, int slice);

    // Sampling instant (ps after the bit's centre at the source); rebuilds the cursor tables.
    void set_instant(double instant_ps);
    void set_codes(const Codes& codes);
    const Codes& codes() const { return codes_; }
    // The far end's signal at the slicer inputs times this: 1 while it sends, falling to 0 as the AC coupling
    // of an idle far end decays (the logic bench's idle far end).
    void set_input_scale(double scale) { input_scale_ = scale; }

    // Fills the bit window from the source; the next bit decided is slice 0's.
    void start(BitSource& source);
    Bit next(BitSource& source);
    Probe probe(BitSource& source);
    // A probe's slicer input's time derivative (mV/ps), and a bound on its magnitude without the compression's
    // slope (at most 1), which costs two pow calls
    double slope(const Probe& p) const;
    double slope_bound(const Probe& p) const;
    long bits_decided() const { return n_; }

    // Summer and slicers, for the eye and bathtub figures.
    double compress(double x_mv) const;        // the memoryless compression, exact
    double compress_slope(double x_mv) const;  // its derivative
    double summer(int slice, double v_lin, int d2, int d3) const;  // at the aperture, d = 0/1 decisions
    double threshold(int slicer) const { return threshold_[static_cast<std::size_t>(slicer)]; }
    double h1_mv(int slicer, int code) const;  // table value, the meas/ eye's threshold
    int precursors() const { return pre_; }
    int postcursors() const { return post_; }

    // Offsets and DAC gain errors of this run (drawn from their seeds when their sigma is not zero).
    const std::array<double, kSlicers>& offsets() const { return offset_; }
    const std::array<double, kSlicers>& dac_gains() const { return dac_gain_; }

private:
    void build_tables();
    void push(BitSource& source);
    double table_sum(const std::vector<float>& table, int chunks) const;
    double compress_fast(double x_mv) const;
    double tap_mv(int tap, int code) const { return fits_.tap_mv(tap, code); }

    const Fits& fits_;
    Impairments imp_;
    double instant_ps_;
    std::array<std::array<std::unique_ptr<Pulse>, kSlices>, kCodes> pulses_;

    // cursor window: position i holds the bit sent i bits after the newest; position pre_ is the bit decided
    int pre_ = 0, post_ = 0, width_ = 0, chunks_ = 0, slope_chunks_ = 0;
    bool dirty_ = true;     // cursor tables to be rebuilt (instant or CTLE code changed)
    bool started_ = false;  // after start(), tables are rebuilt at once
    std::array<std::vector<float>, kSlices> value_table_, slope_table_;  // [nibble * 16 + pattern]
    std::array<std::vector<double>, kSlices> cursor_, cursor_slope_;    // [m + pre_]
    std::uint64_t lo_ = 0, hi_ = 0;

    Codes codes_;
    std::array<double, kSlicers> threshold_{};
    std::array<double, kSlicers> offset_{};
    std::array<double, kSlicers> dac_gain_{};
    double t2_ = 0, t3_ = 0;

    std::vector<double> compress_table_;
    double compress_step_ = 0, compress_span_ = 0;

    Random noise_, jitter_;
    double noise_mv_ = 0, jitter_ps_ = 0;
    double input_scale_ = 1.0;
    long n_ = 0;
    int d1_ = 0, d2_ = 0, d3_ = 0;  // decisions of the last three bits
};

}  // namespace unaroll

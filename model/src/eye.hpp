// The model's eye figures: the sampling instant, the inner eye at the selected slicer, the bathtub.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "lane.hpp"

namespace unaroll {

// Bits from a list (then the last bit held, as the bench driver holds its last level).
class ListSource : public BitSource {
public:
    explicit ListSource(std::vector<int> bits) : bits_(std::move(bits)) {}
    int next() override
    {
        if (bits_.empty()) fail("no bits to send");
        const int b = bits_[i_ < bits_.size() ? i_ : bits_.size() - 1];
        ++i_;
        return b;
    }

private:
    std::vector<int> bits_;
    std::size_t i_ = 0;
};

// What the pulse asks for at an instant: the codes that trained loops reach on the lane's equations.
// Per slice, with c0, c1 the pulse's cursor and first post-cursor, f the compression and G the kick gain,
// the levels of the error slicer's loop lie at G f(c0 + c1) and G f(c0 - c1) (plus the kick offset), so
// the speculative threshold is their half difference, h1 = G (f(c0 + c1) - f(c0 - c1)) / 2; a tap's loop
// balances where t = (f(L+ + c) - f(L+ - c) + f(L- + c) - f(L- - c)) / 4, with L+- = c0 +- c1 and c the
// pulse's h2 or h3. The codes are the nearest to the mean over the four slices (with no compression
// and no kick: the mean pulse's h1, h2 and h3).
struct Asked {
    double h1_mv = 0, h2_mv = 0, h3_mv = 0;
    int h1 = 0, h2 = 0, h3 = 0;
};
Asked asked_codes(Lane& lane, int ctle_code, double instant_ps);

// The sampling instant: the middle of the horizontal opening of the ISI-only eye at the slicer inputs,
// with h1 speculated and h2, h3 cancelled at the codes that the pulse asks for there.
struct Centre {
    double instant_ps = 0;
    double left_ps = 0, right_ps = 0;  // where the ISI-only eye closes, at the centre's codes
    double eye_mv = 0;                 // ISI-only eye at the instant, worst slice
    int h1 = 0, h2 = 0, h3 = 0;
    double h1_mv = 0, h2_mv = 0, h3_mv = 0;  // what the pulse asks for at the instant, before rounding
    int iterations = 0;
};
Centre find_centre(Lane& lane, int ctle_code);

// ISI-only eye (worst-case pattern) at an instant with given codes, worst slice: the summer's equation
// (compression, taps, kick) on the pulses' cursors, every sign of the three bits before the sampled one
// and every other cursor at its worst.
double isi_eye_mv(Lane& lane, int ctle_code, double instant_ps, int h1, int h2, int h3);

// The inner eye of meas/src/eye.cpp: per slice, min over 1s minus max over 0s of z = v - thr, where
// thr = +h1 of the P slicer after a sent 1, -h1 of the N slicer after a sent 0, and v is the slicer input's
// lowest (for a 1) or highest (for a 0) over a window of w around the instant; worst slice. The point
// eye takes v at the instant alone.
constexpr double kEyeWindowPs = 4.0;  // the lane's window (benches/lane.py, EYE_WINDOW_PS)
struct InnerEye {
    std::array<double, kSlices> slice_mv{};
    double inner_mv = 0;
    double point_mv = 0;
    long bits = 0;
    long errors = 0;  // decisions that differ from the sent bits
};
class EyeCollector {
public:
    explicit EyeCollector(const Lane& lane);
    // v_window: the lowest v over the window for a 1 sent, the highest for a 0; v_point: v at the instant
    void add(long n, int sent, int previous, double v_window, double v_point, int decided);
    InnerEye result() const;

private:
    const Lane& lane_;
    std::array<double, kSlices> low1_, high0_, point_low1_, point_high0_;
    std::array<long, kSlices> ones_{}, zeros_{};
    long bits_ = 0, errors_ = 0;
};

// Offsets from the instant at which the window is read: its ends and every point of the pulses' grid
// between them (the slicer input is linear between those points, so its extremes lie on them).
std::vector<double> window_offsets(const Lane& lane, double window_ps);

// Replay for the comparison with the transistor lane: the given bits (idle before the first), the lane's
// codes, no noise, jitter or offset; bits [warmup, nbits) judged.
// samples, when given, receives the slicer input at the instant of every bit 0..nbits-1 (mV).
InnerEye replay(Lane& lane, const std::vector<int>& bits, long warmup, long nbits, double window_ps,
                std::vector<double>* samples = nullptr);

// Inner eye of a pattern through a quiet lane at its codes (nbits judged after the window is filled).
InnerEye pattern_eye(Lane& lane, const std::string& pattern, long nbits, double window_ps);

// Bathtub: error rate against the sampling offset, from each bit's margin at its selected slicer (every
// earlier decision right) and Gaussian noise and jitter: BER = mean of Q(margin / sigma),
// sigma^2 = noise^2 + (slope * jitter)^2; worst slice.
struct Bathtub {
    std::vector<double> offset_ps;
    std::vector<double> log10_ber;
    double left_ps = 0, right_ps = 0;  // where the curve crosses the target, around offset 0
    double width_ui = 0;
};
Bathtub bathtub(Lane& lane, const std::string& pattern, long nbits, double target_ber, double step_ps);

}  // namespace unaroll

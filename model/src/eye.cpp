// Sampling instant, inner eye and bathtub (see eye.hpp and doc/model.md).
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "prbs.hpp"

namespace unaroll {

namespace {

// 0.5 erfc(x) is exactly 0 in double from x = 27.21 on (glibc)
constexpr double kErfcZero = 28.0;

class PatternSource : public BitSource {
public:
    explicit PatternSource(const std::string& name) : prbs_(Prbs::named(name)) {}
    int next() override { return prbs_.next(); }

private:
    Prbs prbs_;
};

double mean_h1_mv(const Fits& f, int code)
{
    double s = 0;
    for (const auto& t : f.h1_mv) s += t[static_cast<std::size_t>(code)];
    return s / 8;
}

int nearest_h1(const Fits& f, double h1)
{
    int best = 0;
    for (int c = 1; c < kH1Codes; ++c)
        if (std::abs(mean_h1_mv(f, c) - h1) < std::abs(mean_h1_mv(f, best) - h1)) best = c;
    return best;
}

int nearest_tap(const Fits& f, int tap, double h)
{
    int best = 0;
    for (int c = -31; c <= 31; ++c)
        if (std::abs(f.tap_mv(tap, c) - h) < std::abs(f.tap_mv(tap, best) - h)) best = c;
    return best;
}

constexpr double kLog10BerFloor = -40;  // the bathtub's floor: far inside the eye Q underflows to 0

// the time where a straight line through (t0, e0), (t1, e1) crosses zero
double crossing(double t0, double e0, double t1, double e1) { return t0 + (t1 - t0) * e0 / (e0 - e1); }

}  // namespace

double isi_eye_mv(Lane& lane, int code, double t, int h1, int h2, int h3)
{
    const Fits& f = lane.fits();
    const double ui = f.ui_ps, t2 = f.tap_mv(2, h2), t3 = f.tap_mv(3, h3);
    double worst = std::numeric_limits<double>::infinity();
    for (int k = 0; k < kSlices; ++k) {
        const Pulse& p = lane.pulse(code, k);
        const auto ks = static_cast<std::size_t>(k);
        const double c0 = p.at(t), c1 = p.at(t + ui), c2 = p.at(t + 2 * ui), c3 = p.at(t + 3 * ui);
        // after a 1 the P slicer at +h1P, after a 0 the N slicer at -h1N
        const double thr[2] = {-f.h1_mv[2 * ks + 1][static_cast<std::size_t>(h1)], f.h1_mv[2 * ks][static_cast<std::size_t>(h1)]};
        double rest = 0;
        const double t_first = p.t0_ps, t_last = p.t0_ps + p.dt_ps * static_cast<double>(p.mv.size() - 1);
        for (int m = -1; t + m * ui >= t_first; --m) rest += std::abs(p.at(t + m * ui));
        for (int m = 4; t + m * ui <= t_last; ++m) rest += std::abs(p.at(t + m * ui));
        // every sign of the bits before (a1, a2, a3), the others at their worst: the summer's equation
        double low_one = std::numeric_limits<double>::infinity(), high_zero = -low_one;
        for (int a1 = -1; a1 <= 1; a1 += 2)
            for (int a2 = -1; a2 <= 1; a2 += 2)
                for (int a3 = -1; a3 <= 1; a3 += 2) {
                    const double x = a1 * c1 + a2 * c2 + a3 * c3, taps = a2 * t2 + a3 * t3;
                    const double one = f.kick_gain[ks] * (lane.compress(c0 + x - rest) - taps) + f.kick_offset_mv[ks];
                    const double zero = f.kick_gain[ks] * (lane.compress(-c0 + x + rest) - taps) + f.kick_offset_mv[ks];
                    low_one = std::min(low_one, one - thr[(a1 + 1) / 2]);
                    high_zero = std::max(high_zero, zero - thr[(a1 + 1) / 2]);
                }
        worst = std::min(worst, low_one - high_zero);
    }
    return worst;
}

Asked asked_codes(Lane& lane, int code, double t)
{
    const Fits& f = lane.fits();
    const double ui = f.ui_ps;
    double h1 = 0, t2 = 0, t3 = 0;
    for (int k = 0; k < kSlices; ++k) {
        const Pulse& p = lane.pulse(code, k);
        const double c0 = p.at(t), c1 = std::max(0.0, p.at(t + ui)), c2 = p.at(t + 2 * ui), c3 = p.at(t + 3 * ui);
        // the levels T+ and T- of the error slicer's loop, and each tap where its loop balances on both
        const double up = c0 + c1, down = c0 - c1;
        const auto balance = [&](double c) {
            return (lane.compress(up + c) - lane.compress(up - c) + lane.compress(down + c) - lane.compress(down - c)) / 4;
        };
        h1 += f.kick_gain[static_cast<std::size_t>(k)] * (lane.compress(up) - lane.compress(down)) / 2;
        t2 += balance(c2);
        t3 += balance(c3);
    }
    Asked a;
    a.h1_mv = h1 / kSlices;
    a.h2_mv = t2 / kSlices;
    a.h3_mv = t3 / kSlices;
    a.h1 = nearest_h1(f, a.h1_mv);
    a.h2 = nearest_tap(f, 2, a.h2_mv);
    a.h3 = nearest_tap(f, 3, a.h3_mv);
    return a;
}

Centre find_centre(Lane& lane, int code)
{
    const Fits& f = lane.fits();
    const double ui = f.ui_ps, step = f.pad_dt_ps / 2;
    auto mean_pulse = [&](double t) {
        double s = 0;
        for (int k = 0; k < kSlices; ++k) s += lane.pulse(code, k).at(t);
        return s / kSlices;
    };

    // start at the peak of the mean pulse
    const Pulse& p0 = lane.pulse(code, 0);
    double t = p0.t0_ps, best = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < p0.mv.size(); ++i) {
        const double ti = p0.t0_ps + p0.dt_ps * static_cast<double>(i);
        const double v = mean_pulse(ti);
        if (v > best) {
            best = v;
            t = ti;
        }
    }

    Centre c;
    for (c.iterations = 1; c.iterations <= 20; ++c.iterations) {
        const Asked asked = asked_codes(lane, code, t);
        const int h1 = asked.h1, h2 = asked.h2, h3 = asked.h3;
        const double e_mid = isi_eye_mv(lane, code, t, h1, h2, h3);
        if (!(e_mid > 0))
            fail("CTLE code " + std::to_string(code) + ": the ISI-only eye is closed at " + std::to_string(t) + " ps");
        double left = t, right = t, e_prev = e_mid;
        for (;;) {
            const double e = isi_eye_mv(lane, code, left - step, h1, h2, h3);
            if (!(e > 0)) {
                left = crossing(left, e_prev, left - step, e);
                break;
            }
            left -= step;
            e_prev = e;
            if (t - left > ui) fail("CTLE code " + std::to_string(code) + ": the ISI-only eye is open over a UI");
        }
        e_prev = e_mid;
        for (;;) {
            const double e = isi_eye_mv(lane, code, right + step, h1, h2, h3);
            if (!(e > 0)) {
                right = crossing(right, e_prev, right + step, e);
                break;
            }
            right += step;
            e_prev = e;
            if (right - t > ui) fail("CTLE code " + std::to_string(code) + ": the ISI-only eye is open over a UI");
        }
        const double mid = (left + right) / 2;
        const bool same = c.iterations > 1 && h1 == c.h1 && h2 == c.h2 && h3 == c.h3;
        c.left_ps = left;
        c.right_ps = right;
        c.h1 = h1;
        c.h2 = h2;
        c.h3 = h3;
        if (same && std::abs(mid - t) < step / 4) {
            c.instant_ps = mid;
            c.eye_mv = isi_eye_mv(lane, code, mid, h1, h2, h3);
            const Asked at = asked_codes(lane, code, mid);
            c.h1_mv = at.h1_mv;
            c.h2_mv = at.h2_mv;
            c.h3_mv = at.h3_mv;
            return c;
        }
        t = mid;
    }
    fail("CTLE code " + std::to_string(code) + ": the eye centre did not settle in 20 iterations");
}

EyeCollector::EyeCollector(const Lane& lane) : lane_(lane)
{
    low1_.fill(std::numeric_limits<double>::infinity());
    high0_.fill(-std::numeric_limits<double>::infinity());
    point_low1_ = low1_;
    point_high0_ = high0_;
}

void EyeCollector::add(long n, int sent, int previous, double v_window, double v_point, int decided)
{
    const auto k = static_cast<std::size_t>(n & 3);
    const int h1 = lane_.codes().h1;
    const double thr = previous ? lane_.h1_mv(static_cast<int>(2 * k), h1) : -lane_.h1_mv(static_cast<int>(2 * k + 1), h1);
    if (sent) {
        low1_[k] = std::min(low1_[k], v_window - thr);
        point_low1_[k] = std::min(point_low1_[k], v_point - thr);
        ++ones_[k];
    } else {
        high0_[k] = std::max(high0_[k], v_window - thr);
        point_high0_[k] = std::max(point_high0_[k], v_point - thr);
        ++zeros_[k];
    }
    ++bits_;
    if (decided != sent) ++errors_;
}

InnerEye EyeCollector::result() const
{
    InnerEye e;
    e.inner_mv = e.point_mv = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < kSlices; ++k) {
        if (ones_[k] == 0 || zeros_[k] == 0)
            fail("no bits to judge: slice " + std::to_string(k) + " saw " + std::to_string(ones_[k]) + " ones and " +
                 std::to_string(zeros_[k]) + " zeros");
        e.slice_mv[k] = low1_[k] - high0_[k];
        e.inner_mv = std::min(e.inner_mv, e.slice_mv[k]);
        e.point_mv = std::min(e.point_mv, point_low1_[k] - point_high0_[k]);
    }
    e.bits = bits_;
    e.errors = errors_;
    return e;
}

std::vector<double> window_offsets(const Lane& lane, double window_ps)
{
    if (window_ps < 0) fail("the eye window must not be negative");
    const Fits& f = lane.fits();
    const double half = window_ps / 2, t = lane.instant_ps();
    std::vector<double> out = {0.0};
    if (half == 0) return out;
    out.push_back(-half);
    out.push_back(half);
    // grid points t0 + i dt inside (t - half, t + half); every cursor lands on the grid together (UI / dt whole)
    const double first = std::ceil((t - half - f.pad_t0_ps) / f.pad_dt_ps);
    for (double i = first; f.pad_t0_ps + i * f.pad_dt_ps < t + half; i += 1) {
        const double d = f.pad_t0_ps + i * f.pad_dt_ps - t;
        if (d > -half && d != 0.0) out.push_back(d);
    }
    return out;
}

InnerEye replay(Lane& lane, const std::vector<int>& bits, long warmup, long nbits, double window_ps,
                std::vector<double>* samples)
{
    if (warmup < 1) fail("warmup must be at least 1: bit 0 has no previous bit to select its threshold");
    if (nbits > static_cast<long>(bits.size())) fail("nbits exceeds the bits given");
    if (warmup >= nbits) fail("no bits to judge: warmup >= nbits");
    const Fits& f = lane.fits();
    const double ui = f.ui_ps, t_s = lane.instant_ps();
    const auto level = [&](long j) -> double {
        const auto i = static_cast<std::size_t>(std::min<long>(j, static_cast<long>(bits.size()) - 1));
        return bits[i] ? 1.0 : -1.0;
    };
    const Pulse* p[kSlices];
    for (int k = 0; k < kSlices; ++k) p[k] = &lane.pulse(lane.codes().ctle, k);
    const double t_last = p[0]->t0_ps + p[0]->dt_ps * static_cast<double>(p[0]->mv.size() - 1);
    const std::vector<double> offsets = window_offsets(lane, window_ps);

    EyeCollector eye(lane);
    int d1 = 0, d2 = 0, d3 = 0;
    for (long n = 0; n < nbits; ++n) {
        const int k = static_cast<int>(n & 3);
        const bool one = n < nbits && bits[static_cast<std::size_t>(n)] != 0;
        double v_point = 0, v_window = one ? std::numeric_limits<double>::infinity() : -std::numeric_limits<double>::infinity();
        for (double off : offsets) {
            // the driver idles before bit 0: no earlier bit adds to the sum
            double v_lin = 0;
            for (long j = n + lane.precursors(); j >= 0; --j) {
                const double t = t_s + off + static_cast<double>(n - j) * ui;
                if (t > t_last) break;
                v_lin += level(j) * p[k]->at(t);
            }
            const double v = lane.summer(k, v_lin, d2, d3);
            if (off == 0.0) v_point = v;
            v_window = one ? std::min(v_window, v) : std::max(v_window, v);
        }
        if (samples) samples->push_back(v_point);
        const bool take_p = lane.codes().frc ? lane.codes().fsel : d1 != 0;
        const int d = v_point - lane.threshold(2 * k + (take_p ? 0 : 1)) > 0 ? 1 : 0;
        if (n >= warmup)
            eye.add(n, bits[static_cast<std::size_t>(n)], bits[static_cast<std::size_t>(n - 1)], v_window, v_point, d);
        d3 = d2;
        d2 = d1;
        d1 = d;
    }
    return eye.result();
}

InnerEye pattern_eye(Lane& lane, const std::string& pattern, long nbits, double window_ps)
{
    const double centre = lane.instant_ps();
    const std::vector<double> offsets = window_offsets(lane, window_ps);
    std::vector<double> v_window(static_cast<std::size_t>(nbits)), v_point(static_cast<std::size_t>(nbits));
    std::vector<int> sent(static_cast<std::size_t>(nbits)), decided(static_cast<std::size_t>(nbits));
    for (std::size_t o = 0; o < offsets.size(); ++o) {
        lane.set_instant(centre + offsets[o]);
        PatternSource src(pattern);
        lane.start(src);
        for (std::size_t n = 0; n < static_cast<std::size_t>(nbits); ++n) {
            const Bit b = lane.next(src);
            if (o == 0) {
                sent[n] = b.sent;
                decided[n] = b.d;
                v_point[n] = v_window[n] = b.v;
            } else {
                v_window[n] = b.sent ? std::min(v_window[n], b.v) : std::max(v_window[n], b.v);
            }
        }
    }
    lane.set_instant(centre);
    EyeCollector eye(lane);
    for (std::size_t n = 1; n < static_cast<std::size_t>(nbits); ++n)
        eye.add(static_cast<long>(n), sent[n], sent[n - 1], v_window[n], v_point[n], decided[n]);
    return eye.result();
}

Bathtub bathtub(Lane& lane, const std::string& pattern, long nbits, double target_ber, double step_ps)
{
    const Fits& f = lane.fits();
    const double centre = lane.instant_ps(), half = f.ui_ps / 2;
    const double sn = f.noise_mv, sj = f.jitter_ps;
    Bathtub b;
    const int steps = static_cast<int>(std::floor(half / step_ps));
    for (int i = -steps; i <= steps; ++i) {
        const double off = i * step_ps;
        lane.set_instant(centre + off);
        PatternSource src(pattern);
        lane.start(src);
        std::array<double, kSlices> sum{};
        std::array<long, kSlices> count{};
        for (long n = 0; n < nbits; ++n) {
            const Probe p = lane.probe(src);
            const double thr = lane.threshold(2 * p.slice + (p.previous ? 0 : 1));
            const double margin = p.sent ? p.v - thr : thr - p.v;
            // a sample so far from its threshold that q is exactly 0 even at the largest slope adds nothing:
            // the compression's slope, most of the bathtub's time, is taken for the others only
            const double bound = lane.slope_bound(p);
            if (margin > 0 && margin / (std::sqrt(sn * sn + bound * bound * sj * sj) * std::sqrt(2.0)) > kErfcZero) {
                ++count[static_cast<std::size_t>(p.slice)];
                continue;
            }
            const double slope = lane.slope(p);
            const double sigma = std::sqrt(sn * sn + slope * slope * sj * sj);
            const double q = sigma > 0 ? 0.5 * std::erfc(margin / (sigma * std::sqrt(2.0))) : (margin > 0 ? 0.0 : 1.0);
            sum[static_cast<std::size_t>(p.slice)] += q;
            ++count[static_cast<std::size_t>(p.slice)];
        }
        double worst = 0;
        for (int k = 0; k < kSlices; ++k) worst = std::max(worst, sum[static_cast<std::size_t>(k)] / static_cast<double>(count[static_cast<std::size_t>(k)]));
        b.offset_ps.push_back(off);
        b.log10_ber.push_back(std::max(std::log10(worst), kLog10BerFloor));
    }
    lane.set_instant(centre);

    // the opening around offset 0, its edges where log10 BER crosses the target (linear between points)
    const double lt = std::log10(target_ber);
    const auto mid = static_cast<std::size_t>(steps);
    if (b.log10_ber[mid] > lt) {
        b.left_ps = b.right_ps = 0;
        b.width_ui = 0;
        return b;
    }
    std::size_t i = mid;
    while (i > 0 && b.log10_ber[i - 1] <= lt) --i;
    b.left_ps = i > 0 ? crossing(b.offset_ps[i], b.log10_ber[i] - lt, b.offset_ps[i - 1], b.log10_ber[i - 1] - lt)
                      : b.offset_ps[0];
    std::size_t j = mid;
    while (j + 1 < b.offset_ps.size() && b.log10_ber[j + 1] <= lt) ++j;
    b.right_ps = j + 1 < b.offset_ps.size()
                     ? crossing(b.offset_ps[j], b.log10_ber[j] - lt, b.offset_ps[j + 1], b.log10_ber[j + 1] - lt)
                     : b.offset_ps.back();
    b.width_ui = (b.right_ps - b.left_ps) / f.ui_ps;
    return b;
}

}  // namespace unaroll

// eye: the inner eye at the selected speculative slicer (doc/architecture.md, The eye; design review R8, L8).
//
//   bit n is sampled by slice k = n mod 4 on its own clock ck_k (ck0, ck90, ck180, ck270):
//   e(n)   = the rising vdd/2 crossing of ck_k nearest t_first + n*ui (linear between time points);
//            it must be the only one within ui/4 of that time
//   t(n)   = e(n) + aperture
//   y(t)   = v(sum_k_p) - v(sum_k_n)                                 (mV, linear between time points)
//   thr(n) = +h1p_k if d[n-1] = 1,  -h1n_k if d[n-1] = 0            (d: the transmitted bits)
//   z(n)   = the lowest y - thr over [t(n) - w/2, t(n) + w/2] if d[n] = 1, the highest if d[n] = 0
//            (w = eye_window_ps)
//   eye_k  = min{ z : d[n] = 1 } - max{ z : d[n] = 0 }   over warmup <= n < nbits
//   eye_inner_mv = min over k of eye_k;  eye_point_mv the same with w = 0
#include <algorithm>
#include <array>
#include <limits>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

namespace {

const std::array<const char*, 4> clock_keys = {"ck0", "ck90", "ck180", "ck270"};

// The lowest (or highest) of column p minus column n over [ta, tb]: its ends and every time point between.
double extreme(const Wave& wave, std::size_t p, std::size_t n, double ta, double tb, bool lowest)
{
    const auto& tv = wave.time();
    const auto& vp = wave.values(p);
    const auto& vn = wave.values(n);
    double x = wave.at(p, ta) - wave.at(n, ta);
    const double xb = wave.at(p, tb) - wave.at(n, tb);
    x = lowest ? std::min(x, xb) : std::max(x, xb);
    auto i = static_cast<std::size_t>(std::upper_bound(tv.begin(), tv.end(), ta) - tv.begin());
    for (; i < tv.size() && tv[i] < tb; ++i) x = lowest ? std::min(x, vp[i] - vn[i]) : std::max(x, vp[i] - vn[i]);
    return x;
}

}  // namespace

Figures eye(const Wave& wave, const Spec& spec)
{
    const double ui = spec.number("ui_ps") * ps;
    const double t_first = spec.number("t_first_ps") * ps;
    const double aperture = spec.number("aperture_ps") * ps;
    const double window = spec.number("eye_window_ps") * ps;
    const double vdd = spec.number("vdd");
    const long warmup = spec.count("warmup");
    const long nbits = spec.count("nbits");
    const std::vector<int> d = spec.bits("bits", nbits);
    if (!(ui > 0)) fail("ui_ps must be positive");
    if (!(vdd > 0)) fail("vdd must be positive");
    if (window < 0) fail("eye_window_ps must not be negative");
    if (warmup < 1) fail("warmup must be at least 1: bit 0 has no previous bit to select its threshold");
    if (warmup >= nbits) fail("no bits to judge: warmup " + std::to_string(warmup) + " >= nbits " +
                              std::to_string(nbits));

    struct Slice {
        std::size_t p, n;            // columns of the summer's outputs
        std::string clock;           // the clock's column name
        std::vector<double> edges;   // its rising crossings
        double h1p, h1n;             // mV
        double low1 = std::numeric_limits<double>::infinity();
        double high0 = -std::numeric_limits<double>::infinity();
        double point_low1 = std::numeric_limits<double>::infinity();
        double point_high0 = -std::numeric_limits<double>::infinity();
        double offset_sum = 0;       // of e(n) - (t_first + n*ui)
        long ones = 0, zeros = 0;
    };
    std::vector<Slice> sl;
    for (int k = 0; k < 4; ++k) {
        const std::string ks = std::to_string(k);
        Slice s;
        s.p = wave.column(spec, "sum" + ks + "p");
        s.n = wave.column(spec, "sum" + ks + "n");
        const std::string key = clock_keys[static_cast<std::size_t>(k)];
        const std::size_t c = wave.column(spec, key);
        s.clock = spec.has(key) ? spec.text(key) : key;
        for (const Crossing& x : wave.crossings(c, vdd / 2))
            if (x.rising) s.edges.push_back(x.t);
        s.h1p = spec.number("h1p_" + ks);
        s.h1n = spec.number("h1n_" + ks);
        sl.push_back(s);
    }

    // every window, wherever its slice's edge falls within ui/4 of its nominal time
    auto nominal = [&](long n) { return t_first + static_cast<double>(n) * ui; };
    wave.require_span(nominal(warmup) - ui / 4 + aperture - window / 2,
                      nominal(nbits - 1) + ui / 4 + aperture + window / 2,
                      "the eye's samples of bits " + std::to_string(warmup) + ".." + std::to_string(nbits - 1));

    for (long n = warmup; n < nbits; ++n) {
        Slice& s = sl[static_cast<std::size_t>(n % 4)];
        const double tn = nominal(n);
        const auto lo = std::lower_bound(s.edges.begin(), s.edges.end(), tn - ui / 4);
        const auto hi = std::upper_bound(s.edges.begin(), s.edges.end(), tn + ui / 4);
        if (hi - lo != 1)
            fail("slice " + std::to_string(n % 4) + ", bit " + std::to_string(n) + ": " +
                 std::to_string(hi - lo) + " rising edges of " + s.clock + " within ui/4 of " +
                 std::to_string(tn / ps) + " ps, not one (a stopped, swapped or glitching clock)");
        const double e = *lo;
        s.offset_sum += e - tn;

        const double t = e + aperture;
        const double thr = d[static_cast<std::size_t>(n - 1)] ? +s.h1p : -s.h1n;
        const bool one = d[static_cast<std::size_t>(n)] != 0;
        const double z = extreme(wave, s.p, s.n, t - window / 2, t + window / 2, one) * 1e3 - thr;
        const double zp = (wave.at(s.p, t) - wave.at(s.n, t)) * 1e3 - thr;
        if (one) {
            s.low1 = std::min(s.low1, z);
            s.point_low1 = std::min(s.point_low1, zp);
            ++s.ones;
        } else {
            s.high0 = std::max(s.high0, z);
            s.point_high0 = std::max(s.point_high0, zp);
            ++s.zeros;
        }
    }

    std::vector<double> eye_k, point_k;
    for (int k = 0; k < 4; ++k) {
        const Slice& s = sl[static_cast<std::size_t>(k)];
        if (s.ones == 0 || s.zeros == 0)
            fail("no bits to judge: slice " + std::to_string(k) + " saw " + std::to_string(s.ones) + " ones and " +
                 std::to_string(s.zeros) + " zeros");
        eye_k.push_back(s.low1 - s.high0);
        point_k.push_back(s.point_low1 - s.point_high0);
    }
    Figures f;
    f.add("eye_inner_mv", *std::min_element(eye_k.begin(), eye_k.end()));
    for (int k = 0; k < 4; ++k) f.add("eye_slice" + std::to_string(k) + "_mv", eye_k[static_cast<std::size_t>(k)]);
    f.add("eye_window_ps", window / ps);
    f.add("eye_point_mv", *std::min_element(point_k.begin(), point_k.end()));
    for (int k = 0; k < 4; ++k) {
        const Slice& s = sl[static_cast<std::size_t>(k)];
        f.add("eye_edge" + std::to_string(k) + "_ps", s.offset_sum / static_cast<double>(s.ones + s.zeros) / ps);
    }
    f.add("eye_bits", static_cast<double>(nbits - warmup));
    return f;
}

}  // namespace unaroll

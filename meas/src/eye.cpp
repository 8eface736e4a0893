// eye: the inner eye at the selected speculative slicer (architecture.md, "Model"; design review R8).
//
//   bit n is sampled by slice k = n mod 4 at   t(n) = t_first + n*ui + aperture
//   y(n)   = v(sum_k_p) - v(sum_k_n) at t(n)                        (mV, linear interpolation)
//   thr(n) = +h1p_k if d[n-1] = 1,  -h1n_k if d[n-1] = 0            (d: the transmitted bits)
//   eye_k  = min{ y - thr : d[n] = 1 } - max{ y - thr : d[n] = 0 }   over warmup <= n < nbits
//   eye_inner_mv = min over k of eye_k
#include <algorithm>
#include <limits>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

Figures eye(const Wave& wave, const Spec& spec)
{
    const double ui = spec.number("ui_ps") * ps;
    const double t_first = spec.number("t_first_ps") * ps;
    const double aperture = spec.number("aperture_ps") * ps;
    const long warmup = spec.count("warmup");
    const long nbits = spec.count("nbits");
    const std::vector<int> d = spec.bits("bits", nbits);
    if (!(ui > 0)) fail("ui_ps must be positive");
    if (warmup < 1) fail("warmup must be at least 1: bit 0 has no previous bit to select its threshold");
    if (warmup >= nbits) fail("no bits to judge: warmup " + std::to_string(warmup) + " >= nbits " +
                              std::to_string(nbits));

    struct Slice {
        std::size_t p, n;  // columns of the summer's outputs
        double h1p, h1n;   // mV
        double low1 = std::numeric_limits<double>::infinity();
        double high0 = -std::numeric_limits<double>::infinity();
        long ones = 0, zeros = 0;
    };
    std::vector<Slice> sl;
    for (int k = 0; k < 4; ++k) {
        const std::string ks = std::to_string(k);
        Slice s;
        s.p = wave.column(spec, "sum" + ks + "p");
        s.n = wave.column(spec, "sum" + ks + "n");
        s.h1p = spec.number("h1p_" + ks);
        s.h1n = spec.number("h1n_" + ks);
        sl.push_back(s);
    }

    auto t_sample = [&](long n) { return t_first + static_cast<double>(n) * ui + aperture; };
    wave.require_span(t_sample(warmup), t_sample(nbits - 1),
                      "the eye's samples of bits " + std::to_string(warmup) + ".." + std::to_string(nbits - 1));

    for (long n = warmup; n < nbits; ++n) {
        Slice& s = sl[static_cast<std::size_t>(n % 4)];
        const double t = t_sample(n);
        const double y = (wave.at(s.p, t) - wave.at(s.n, t)) * 1e3;
        const double thr = d[static_cast<std::size_t>(n - 1)] ? +s.h1p : -s.h1n;
        const double yp = y - thr;
        if (d[static_cast<std::size_t>(n)]) {
            s.low1 = std::min(s.low1, yp);
            ++s.ones;
        } else {
            s.high0 = std::max(s.high0, yp);
            ++s.zeros;
        }
    }

    std::vector<double> eye_k;
    for (int k = 0; k < 4; ++k) {
        const Slice& s = sl[static_cast<std::size_t>(k)];
        if (s.ones == 0 || s.zeros == 0)
            fail("no bits to judge: slice " + std::to_string(k) + " saw " + std::to_string(s.ones) + " ones and " +
                 std::to_string(s.zeros) + " zeros");
        eye_k.push_back(s.low1 - s.high0);
    }
    Figures f;
    f.add("eye_inner_mv", *std::min_element(eye_k.begin(), eye_k.end()));
    for (int k = 0; k < 4; ++k) f.add("eye_slice" + std::to_string(k) + "_mv", eye_k[static_cast<std::size_t>(k)]);
    f.add("eye_bits", static_cast<double>(nbits - warmup));
    return f;
}

}  // namespace unaroll

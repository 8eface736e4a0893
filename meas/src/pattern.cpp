// pattern: the worst-case-pattern inner eye from the pulse at the slicer inputs (design review L9), and the
// eye of the run's own bits through the same pulse.
//
//   h_j    = pulse_k at t_sample + j*ui (slice k's pulse, mV, linear between time points), for every j whose
//            time lies in the record
//   r_j    = h_j - tap_j for j = 2, 3 (tap2_mv, tap3_mv: what the summer subtracts), h_j for j < 0 and j > 3
//   isi_k  = sum of |r_j| over j != 0, 1
//   eye_worst_k = 2 (h_0 - isi_k) - |(h_1 - h1p_k) - (h1n_k - h_1)|
//   y(n)   = sum_j h_j b[n-j] - tap2 b[n-2] - tap3 b[n-3]     b = +-1 for the bits sent, 0 before bit 0
//   eye_linear_k = min{y - thr : d[n] = 1} - max{y - thr : d[n] = 0}, warmup <= n < nbits, thr as in 'eye'
#include <algorithm>
#include <cmath>
#include <limits>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

Figures pattern(const Wave& wave, const Spec& spec)
{
    const double ui = spec.number("ui_ps") * ps;
    const double t_sample = spec.number("t_sample_ps") * ps;
    const double tap2 = spec.number("tap2_mv");
    const double tap3 = spec.number("tap3_mv");
    const long warmup = spec.count("warmup");
    const long nbits = spec.count("nbits");
    const std::vector<int> sent = spec.bits("bits", static_cast<long>(spec.text("bits").size()));
    if (!(ui > 0)) fail("ui_ps must be positive");
    if (warmup < 1) fail("warmup must be at least 1: bit 0 has no previous bit to select its threshold");
    if (warmup >= nbits || nbits > static_cast<long>(sent.size()))
        fail("no bits to judge: warmup " + std::to_string(warmup) + ", nbits " + std::to_string(nbits) + ", " +
             std::to_string(sent.size()) + " bits sent");
    wave.require_span(t_sample, t_sample, "the pulse's cursor");

    // cursors: j from the first to the last sample inside the record
    const long j_first = static_cast<long>(std::ceil((wave.t_begin() - t_sample) / ui - 1e-9));
    const long j_last = static_cast<long>(std::floor((wave.t_end() - t_sample) / ui + 1e-9));
    if (j_first > -1 || j_last < 3)
        fail(wave.path() + ": the pulse record must hold at least one pre-cursor and three post-cursors");
    const long n_cursors = j_last - j_first + 1;

    std::vector<double> eye_worst, eye_linear;
    for (int k = 0; k < 4; ++k) {
        const std::string ks = std::to_string(k);
        const std::size_t c = wave.column(spec, "pulse" + ks);
        const double h1p = spec.number("h1p_" + ks), h1n = spec.number("h1n_" + ks);
        std::vector<double> h;  // h[j - j_first], mV
        for (long j = j_first; j <= j_last; ++j) {
            double v = wave.at(c, t_sample + static_cast<double>(j) * ui) * 1e3;
            if (j == 2) v -= tap2;
            if (j == 3) v -= tap3;
            h.push_back(v);
        }
        auto cursor = [&](long j) { return h[static_cast<std::size_t>(j - j_first)]; };

        // peak distortion
        double isi = 0;
        for (long j = j_first; j <= j_last; ++j)
            if (j != 0 && j != 1) isi += std::abs(cursor(j));
        const double h0 = cursor(0), h1 = cursor(1);
        eye_worst.push_back(2 * (h0 - isi) - std::abs((h1 - h1p) - (h1n - h1)));

        // the bits sent, by superposition
        double low1 = std::numeric_limits<double>::infinity(), high0 = -low1;
        for (long n = warmup + (k - warmup % 4 + 4) % 4; n < nbits; n += 4) {
            double y = 0;
            for (long j = j_first; j <= j_last; ++j) {
                const long m = n - j;
                if (m < 0) continue;  // idle before the first bit
                if (m >= static_cast<long>(sent.size()))
                    fail("bit " + std::to_string(n) + " needs bit " + std::to_string(m) +
                         " for its pre-cursors, past the bits sent");
                y += cursor(j) * (sent[static_cast<std::size_t>(m)] ? 1.0 : -1.0);
            }
            const double thr = sent[static_cast<std::size_t>(n - 1)] ? +h1p : -h1n;
            if (sent[static_cast<std::size_t>(n)])
                low1 = std::min(low1, y - thr);
            else
                high0 = std::max(high0, y - thr);
        }
        if (!std::isfinite(low1) || !std::isfinite(high0))
            fail("no bits to judge: slice " + ks + " has no ones or no zeros");
        eye_linear.push_back(low1 - high0);
    }

    Figures f;
    f.add("eye_worst_mv", *std::min_element(eye_worst.begin(), eye_worst.end()));
    for (int k = 0; k < 4; ++k)
        f.add("eye_worst_slice" + std::to_string(k) + "_mv", eye_worst[static_cast<std::size_t>(k)]);
    f.add("eye_linear_mv", *std::min_element(eye_linear.begin(), eye_linear.end()));
    f.add("pattern_cursors", static_cast<double>(n_cursors));
    return f;
}

}  // namespace unaroll

// latency: from a bit's centre at the pad to the demux output edge that carries it (doc/architecture.md,
// Clocking and the hand-over to the logic).
//
//   centre(i)  = t_launch_first + i*ui + pad_delay        (pad_delay: the pulse's peak at the pad after launch)
//   bit i is received as r[m], m = i + align_bits (the alignment of 'errors', recomputed), byte b = m/8,
//   position j = m mod 8; it has an edge when q_j differs between bytes b-1 and b, and the edge is the
//   last vdd/2 crossing of q_j between their clkb falling edges
//   latency(i) = (edge - centre(i)) / ui
//   latency_bj_ui = the worst over the bits at position j; latency_ui = the worst of all (the byte's first bit)
#include <algorithm>
#include <limits>

#include "errors.hpp"
#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

Figures latency(const Wave& wave, const Spec& spec)
{
    const double ui = spec.number("ui_ps") * ps;
    const double t_launch = spec.number("t_launch_first_ps") * ps;
    const double pad_delay = spec.number("pad_delay_ps") * ps;
    const long warmup = spec.count("warmup");
    const long nbits = spec.count("nbits");
    const long max_offset = spec.count("max_offset");
    const std::vector<int> bits = spec.bits("bits", nbits);
    if (!(ui > 0)) fail("ui_ps must be positive");
    const Demux dm = read_demux(wave, spec, false);
    const Alignment al = align(dm, bits, warmup, nbits, max_offset);

    std::array<std::vector<double>, 8> edges;  // crossing times of q0..q7
    for (std::size_t j = 0; j < 8; ++j)
        for (const Crossing& c : wave.crossings(dm.qcol[j], dm.vdd / 2)) edges[j].push_back(c.t);

    std::array<double, 8> worst;
    worst.fill(-std::numeric_limits<double>::infinity());
    std::array<long, 8> seen{};
    const long bytes = static_cast<long>(dm.q.size());
    for (long i = warmup; i < nbits; ++i) {
        const long m = i + al.offset, b = m / 8;
        const std::size_t j = static_cast<std::size_t>(m % 8);
        if (b < 1 || b >= bytes) continue;
        const std::size_t ub = static_cast<std::size_t>(b);
        if (dm.q[ub][j] == dm.q[ub - 1][j]) continue;  // no edge at this byte
        const double from = dm.fall[ub - 1], to = dm.fall[ub];
        const auto& e = edges[j];
        auto it = std::upper_bound(e.begin(), e.end(), to);  // first crossing after 'to'
        if (it == e.begin() || *(it - 1) <= from)
            fail("q" + std::to_string(j) + " changes between clkb edges at " + std::to_string(from / ps) + " and " +
                 std::to_string(to / ps) + " ps but no crossing was found");
        const double centre = t_launch + static_cast<double>(i) * ui + pad_delay;
        worst[j] = std::max(worst[j], (*(it - 1) - centre) / ui);
        ++seen[j];
    }

    Figures f;
    for (std::size_t j = 0; j < 8; ++j)
        if (seen[j] == 0) fail("no bits to judge: q" + std::to_string(j) + " has no edge in the checked bits");
    f.add("latency_ui", *std::max_element(worst.begin(), worst.end()));
    for (std::size_t j = 0; j < 8; ++j) f.add("latency_b" + std::to_string(j) + "_ui", worst[j]);
    long n = 0;
    for (long s : seen) n += s;
    f.add("latency_edges", static_cast<double>(n));
    return f;
}

}  // namespace unaroll

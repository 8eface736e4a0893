// errors: bit errors of the transistor lane against its known PRBS.
//
//   byte b = (q0..q7) at the b-th falling edge of clkb, logic 1 when v >= vdd/2; q0 is the earliest bit
//   received stream r[8*b + j] = q_j of byte b
//   at offset a, transmitted bit n is received as r[n + a]
//   align_bits = the a in 0..max_offset with the fewest errors over the bits every offset can check
//                (n in [warmup, nbits) and n + max_offset received); a tie at the best is undecided
//   bit_errors, bits_checked: at align_bits, over n in [warmup, nbits) with n + align_bits received
//   ebits_seen = eq0 and eq1 bits read (two per byte), ebits_ones = those at 1; no judgement
#include "errors.hpp"

#include <algorithm>
#include <cstdio>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

Demux read_demux(const Wave& wave, const Spec& spec, bool with_eq)
{
    Demux dm;
    dm.vdd = spec.number("vdd");
    if (!(dm.vdd > 0)) fail("vdd must be positive");
    const double half = dm.vdd / 2;
    wave.require_span(wave.t_begin(), spec.number("t_stop_ps") * ps, "the run's stop time t_stop_ps");

    const std::size_t clkb = wave.column(spec, "clkb");
    for (int j = 0; j < 8; ++j) dm.qcol[static_cast<std::size_t>(j)] = wave.column(spec, "q" + std::to_string(j));
    std::array<std::size_t, 2> ecol{};
    if (with_eq)
        for (int j = 0; j < 2; ++j) ecol[static_cast<std::size_t>(j)] = wave.column(spec, "eq" + std::to_string(j));

    long near = 0;  // samples within a tenth of vdd of the threshold: reported, not judged
    auto logic = [&](std::size_t c, double t) {
        const double v = wave.at(c, t);
        if (std::abs(v - half) < 0.1 * dm.vdd) ++near;
        return v >= half ? 1 : 0;
    };
    for (const Crossing& c : wave.crossings(clkb, half)) {
        if (c.rising) continue;
        dm.fall.push_back(c.t);
        std::array<int, 8> q{};
        for (std::size_t j = 0; j < 8; ++j) q[j] = logic(dm.qcol[j], c.t);
        dm.q.push_back(q);
        if (with_eq) dm.eq.push_back({logic(ecol[0], c.t), logic(ecol[1], c.t)});
    }
    if (near > 0)
        std::fprintf(stderr, "note: %ld demux samples lie within 0.1*vdd of vdd/2 at clkb's falling edge\n", near);
    return dm;
}

Alignment align(const Demux& dm, const std::vector<int>& bits, long warmup, long nbits, long max_offset)
{
    const long received = 8 * static_cast<long>(dm.q.size());
    auto r = [&](long m) { return dm.q[static_cast<std::size_t>(m / 8)][static_cast<std::size_t>(m % 8)]; };
    auto count = [&](long a, long n_end, std::vector<long>* wrong) {
        long e = 0;
        for (long n = warmup; n < n_end; ++n)
            if (r(n + a) != bits[static_cast<std::size_t>(n)]) {
                ++e;
                if (wrong) wrong->push_back(n);
            }
        return e;
    };

    // the common window: bits that every candidate offset can check
    const long common_end = std::min(nbits, received - max_offset);
    if (common_end <= warmup)
        fail("no bits to judge: " + std::to_string(dm.q.size()) + " bytes received, warmup " +
             std::to_string(warmup) + ", nbits " + std::to_string(nbits) + ", max_offset " +
             std::to_string(max_offset));
    std::vector<long> e(static_cast<std::size_t>(max_offset + 1));
    for (long a = 0; a <= max_offset; ++a) e[static_cast<std::size_t>(a)] = count(a, common_end, nullptr);
    const long best = *std::min_element(e.begin(), e.end());
    std::vector<long> at_best;
    for (long a = 0; a <= max_offset; ++a)
        if (e[static_cast<std::size_t>(a)] == best) at_best.push_back(a);
    if (at_best.size() > 1) {
        std::string list;
        for (long a : at_best) list += " " + std::to_string(a);
        fail("undecided alignment: offsets" + list + " tie at " + std::to_string(best) + " errors over bits " +
             std::to_string(warmup) + ".." + std::to_string(common_end - 1) +
             " (is max_offset below the pattern's period?)");
    }

    Alignment al;
    al.offset = at_best.front();
    const long end = std::min(nbits, received - al.offset);
    al.checked = end - warmup;
    al.errors = count(al.offset, end, &al.wrong);
    return al;
}

Figures errors(const Wave& wave, const Spec& spec)
{
    const long warmup = spec.count("warmup");
    const long nbits = spec.count("nbits");
    const long max_offset = spec.count("max_offset");
    const std::vector<int> bits = spec.bits("bits", nbits);
    const Demux dm = read_demux(wave, spec, true);
    const Alignment al = align(dm, bits, warmup, nbits, max_offset);

    for (std::size_t i = 0; i < al.wrong.size() && i < 20; ++i) {
        const long m = al.wrong[i] + al.offset;
        std::fprintf(stderr, "note: bit %ld received wrong (byte %ld, q%ld, clkb edge at %.6g ps)\n", al.wrong[i],
                     m / 8, m % 8, dm.fall[static_cast<std::size_t>(m / 8)] / ps);
    }
    long ones = 0;
    for (const auto& e : dm.eq) ones += e[0] + e[1];

    Figures f;
    f.add("bit_errors", static_cast<double>(al.errors));
    f.add("bits_checked", static_cast<double>(al.checked));
    f.add("align_bits", static_cast<double>(al.offset));
    f.add("ebits_seen", static_cast<double>(2 * dm.eq.size()));
    f.add("ebits_ones", static_cast<double>(ones));
    return f;
}

}  // namespace unaroll

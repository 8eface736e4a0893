// held: how far a held decision net moves from its rail while its mux-latch holds it (design review L5).
//
//   held_N = NET CLOCK          NET and CLOCK are column names; NET is held while CLOCK is low
//   a span: from a falling crossing of CLOCK through vdd/10 in [t_from, t_to] to its next rising crossing
//           of vdd/10 (below a tenth of vdd the latch's clocked devices are off)
//   rail  = vdd if NET >= vdd/2 where the span starts, else 0
//   held_N_sag_mv = the largest |NET - rail| over its spans (every grid point inside, the ends interpolated)
//   held_sag_mv   = the largest over all nets; held_worst_ps the time of that point; held_spans the count
#include <algorithm>
#include <cmath>
#include <sstream>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"
#include "window.hpp"

namespace unaroll {

Figures held(const Wave& wave, const Spec& spec)
{
    const Window w = read_window(wave, spec);
    const double vdd = w.vdd, t_from = w.t_from, t_to = w.t_to;
    const auto nets = spec.prefixed("held_");
    if (nets.empty()) fail(spec.path() + ": no held_N key");

    const auto& t = wave.time();
    double worst = 0, worst_t = 0;
    long spans = 0;
    std::vector<std::pair<std::string, double>> per;
    for (const auto& h : nets) {
        const std::string name = h.first.substr(5);
        if (name.empty()) fail(spec.path() + ": a held key needs a name after 'held_'");
        std::istringstream in(h.second);
        std::string net, clock, extra;
        if (!(in >> net >> clock) || (in >> extra))
            fail(spec.path() + ": " + h.first + " = " + h.second + " is not 'NET CLOCK'");
        const std::size_t cn = wave.column(net), cc = wave.column(clock);
        const auto& v = wave.values(cn);
        const auto x = wave.crossings(cc, vdd / 10);
        double sag = 0;
        long n = 0;
        for (std::size_t i = 0; i < x.size(); ++i) {
            if (x[i].rising || x[i].t < t_from || x[i].t > t_to) continue;
            if (i + 1 >= x.size()) break;  // the record ends inside the span
            const double a = x[i].t, b = x[i + 1].t;
            const double rail = wave.at(cn, a) >= vdd / 2 ? vdd : 0.0;
            auto consider = [&](double tt, double vv) {
                const double e = std::abs(vv - rail);
                if (e > sag) sag = e;
                if (e > worst) {
                    worst = e;
                    worst_t = tt;
                }
            };
            consider(a, wave.at(cn, a));
            consider(b, wave.at(cn, b));
            const auto k0 = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), a) - t.begin());
            for (std::size_t k = k0; k < t.size() && t[k] < b; ++k) consider(t[k], v[k]);
            ++n;
        }
        if (n == 0) fail("held " + name + ": no span of " + clock + " low in the window");
        per.emplace_back("held_" + name + "_sag_mv", sag * 1e3);
        spans += n;
    }

    Figures f;
    f.add("held_sag_mv", worst * 1e3);
    f.add("held_worst_ps", worst_t / ps);
    f.add("held_spans", static_cast<double>(spans));
    for (const auto& p : per) f.add(p.first, p.second);
    return f;
}

}  // namespace unaroll

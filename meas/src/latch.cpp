// latch: the runts and the resolution of an SR latch's output pair, cycle by cycle (design review L6).
//
//   a cycle: from a rising crossing of CLOCK through vdd/2 at t_e in [t_from, t_to] to the next one, t_n
//   final rail of each output = its rail at t_n (vdd if >= vdd/2, else 0); outp and outn must end on
//     opposite rails, or the cycle is undecided and the command fails
//   runt: an output that ends the cycle on the rail it started it on; its largest |v - rail| in the cycle
//   resolve: the time at which both outputs have last entered the band within vdd/10 of their final rails
//     (interpolated between grid points), less t_e (0 when neither ever leaves it)
//   latch_runt_mv = the largest runt; latch_resolve_ps = the largest resolve; latch_cycles the count;
//   latch_runt_cycles = the cycles with a runt past vdd/10
#include <algorithm>
#include <cmath>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"
#include "window.hpp"

namespace unaroll {

Figures latch(const Wave& wave, const Spec& spec)
{
    const Window w = read_window(wave, spec);
    const double vdd = w.vdd, t_from = w.t_from, t_to = w.t_to;
    const std::size_t cp = wave.column(spec, "outp"), cn = wave.column(spec, "outn");
    const std::size_t cc = wave.column(spec, "clock");

    std::vector<double> edges;
    for (const Crossing& c : wave.crossings(cc, vdd / 2))
        if (c.rising) edges.push_back(c.t);
    const auto& t = wave.time();
    double runt = 0, resolve = 0;
    long cycles = 0, runt_cycles = 0;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        const double te = edges[i], tn = edges[i + 1];
        if (te < t_from || te > t_to) continue;
        double end_rail[2], start_rail[2];
        const std::size_t col[2] = {cp, cn};
        for (int j = 0; j < 2; ++j) {
            end_rail[j] = wave.at(col[j], tn) >= vdd / 2 ? vdd : 0.0;
            start_rail[j] = wave.at(col[j], te) >= vdd / 2 ? vdd : 0.0;
        }
        if (end_rail[0] == end_rail[1]) {
            char buf[120];
            std::snprintf(buf, sizeof buf, "undecided: both outputs end the cycle at %.1f ps on one rail",
                          te / ps);
            fail(buf);
        }
        double cycle_runt = 0, last_far = te;
        for (int j = 0; j < 2; ++j) {
            const auto& v = wave.values(col[j]);
            const bool holds = start_rail[j] == end_rail[j];
            // the cycle's points: its ends interpolated, every grid point between
            std::vector<std::pair<double, double>> pts{{te, wave.at(col[j], te)}};
            const auto k0 = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), te) - t.begin());
            for (std::size_t k = k0; k < t.size() && t[k] < tn; ++k) pts.emplace_back(t[k], v[k]);
            pts.emplace_back(tn, wave.at(col[j], tn));
            const double band = vdd / 10;
            for (std::size_t k = 0; k < pts.size(); ++k) {
                const double e = std::abs(pts[k].second - end_rail[j]);
                if (holds) cycle_runt = std::max(cycle_runt, e);
                if (e <= band) continue;
                // far from the final rail here: resolved where the line to the next point enters the band
                double when = pts[k].first;
                if (k + 1 < pts.size()) {
                    const double e1 = std::abs(pts[k + 1].second - end_rail[j]);
                    if (e1 <= band) when += (pts[k + 1].first - pts[k].first) * (e - band) / (e - e1);
                }
                last_far = std::max(last_far, when);
            }
        }
        runt = std::max(runt, cycle_runt);
        resolve = std::max(resolve, last_far - te);
        if (cycle_runt > vdd / 10) ++runt_cycles;
        ++cycles;
    }
    if (cycles == 0) fail("no whole clock cycle in the window");

    Figures f;
    f.add("latch_runt_mv", runt * 1e3);
    f.add("latch_resolve_ps", resolve / ps);
    f.add("latch_cycles", static_cast<double>(cycles));
    f.add("latch_runt_cycles", static_cast<double>(runt_cycles));
    return f;
}

}  // namespace unaroll

// slack: setup and hold slack of the demux's captures (design review R2).
//
//   capture_N = DATA CLOCK EDGE       EDGE rise or fall; DATA and CLOCK are column names
//   for each EDGE crossing of CLOCK through vdd/2 at t_e in [t_from, t_to]:
//     setup = t_e - (last DATA crossing of vdd/2 at or before t_e) - t_setup
//     hold  = (first DATA crossing at or after t_e) - t_e - t_hold   (a crossing after t_to is far: ignored)
//   capture_N_slack_ps = the least of its setups and holds; capture_slack_ps = the least over all captures
#include <algorithm>
#include <limits>
#include <sstream>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"
#include "window.hpp"

namespace unaroll {

Figures slack(const Wave& wave, const Spec& spec)
{
    const Window w = read_window(wave, spec, "the capture window");
    const double vdd = w.vdd, t_from = w.t_from, t_to = w.t_to;
    const double t_setup = spec.number("t_setup_ps") * ps;
    const double t_hold = spec.number("t_hold_ps") * ps;
    const auto captures = spec.prefixed("capture_");
    if (captures.empty()) fail(spec.path() + ": no capture_N key");

    constexpr double none = std::numeric_limits<double>::infinity();
    double all_setup = none, all_hold = none;
    long edges_judged = 0;
    std::vector<std::pair<std::string, double>> per;  // capture_N_slack_ps
    for (const auto& cap : captures) {
        const std::string name = cap.first.substr(8);
        if (name.empty()) fail(spec.path() + ": a capture key needs a name after 'capture_'");
        std::istringstream in(cap.second);
        std::string data, clock, edge, extra;
        if (!(in >> data >> clock >> edge) || (in >> extra) || (edge != "rise" && edge != "fall"))
            fail(spec.path() + ": " + cap.first + " = " + cap.second + " is not 'DATA CLOCK rise|fall'");
        const bool rising = edge == "rise";

        std::vector<double> dx;  // DATA's crossings
        for (const Crossing& c : wave.crossings(wave.column(data), vdd / 2)) dx.push_back(c.t);
        double setup = none, hold = none;
        long n = 0;
        for (const Crossing& c : wave.crossings(wave.column(clock), vdd / 2)) {
            if (c.rising != rising || c.t < t_from || c.t > t_to) continue;
            ++n;
            // a data crossing exactly at the edge counts against both setup and hold
            const auto before = std::upper_bound(dx.begin(), dx.end(), c.t);  // one past the last at or before
            const auto after = std::lower_bound(dx.begin(), dx.end(), c.t);   // the first at or after
            if (before != dx.begin()) setup = std::min(setup, c.t - *(before - 1) - t_setup);
            if (after != dx.end() && *after <= t_to) hold = std::min(hold, *after - c.t - t_hold);
        }
        if (n == 0) fail("capture " + name + ": no " + edge + " edge of " + clock + " in the window");
        if (setup == none || hold == none)
            fail("no bits to judge: capture " + name + " (" + data + ") has no data crossing " +
                 (setup == none ? "before" : "after") + " its clock edges");
        per.emplace_back("capture_" + name + "_slack_ps", std::min(setup, hold) / ps);
        all_setup = std::min(all_setup, setup);
        all_hold = std::min(all_hold, hold);
        edges_judged += n;
    }

    Figures f;
    f.add("capture_slack_ps", std::min(all_setup, all_hold) / ps);
    f.add("capture_setup_ps", all_setup / ps);
    f.add("capture_hold_ps", all_hold / ps);
    f.add("capture_edges", static_cast<double>(edges_judged));
    for (const auto& p : per) f.add(p.first, p.second);
    return f;
}

}  // namespace unaroll

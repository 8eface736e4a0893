// energy: energy per bit drawn from the lane's supply (doc/architecture.md, Energy).
//
//   bits      = (t_b - t_a) / ui, a whole number
//   energy_pj = vdd * integral of ivdd dt over [t_a, t_b) / bits   (trapezoids on the simulator's own grid)
//   power_mw  = vdd * integral / (t_b - t_a)
// ivdd is the current drawn from the supply, positive into the circuit; a total that is not positive
// means the sign is wrong and fails.
#include <algorithm>
#include <cmath>
#include <cstdio>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

Figures energy(const Wave& wave, const Spec& spec)
{
    const double vdd = spec.number("vdd");
    const double ui = spec.number("ui_ps") * ps;
    const double ta = spec.number("t_a_ps") * ps;
    const double tb = spec.number("t_b_ps") * ps;
    if (!(vdd > 0)) fail("vdd must be positive");
    if (!(ui > 0)) fail("ui_ps must be positive");
    const double nb = (tb - ta) / ui;
    const double bits = std::round(nb);
    char buf[160];
    if (bits < 1 || std::abs(nb - bits) > 1e-6) {
        std::snprintf(buf, sizeof buf, "the window t_a_ps..t_b_ps holds %.9g UI, not a whole number of bits", nb);
        fail(buf);
    }
    const std::size_t c = wave.column(spec, "ivdd");
    wave.require_span(ta, tb, "the energy window t_a_ps..t_b_ps");

    // trapezoids over the grid points inside (ta, tb), with the ends interpolated
    const auto& t = wave.time();
    const auto& i = wave.values(c);
    const std::size_t k0 = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), ta) - t.begin());
    double q = 0, t_prev = ta, i_prev = wave.at(c, ta);
    for (std::size_t k = k0; k < t.size() && t[k] < tb; ++k) {
        q += 0.5 * (i_prev + i[k]) * (t[k] - t_prev);
        t_prev = t[k];
        i_prev = i[k];
    }
    q += 0.5 * (i_prev + wave.at(c, tb)) * (tb - t_prev);

    if (!(q > 0)) {
        std::snprintf(buf, sizeof buf,
                      "the supply delivered %.6g C over the window, not a positive charge: ivdd must be the "
                      "current into the circuit, positive", q);
        fail(buf);
    }
    Figures f;
    f.add("energy_pj", vdd * q / bits / 1e-12);
    f.add("power_mw", vdd * q / (tb - ta) * 1e3);
    f.add("energy_bits", bits);
    return f;
}

}  // namespace unaroll

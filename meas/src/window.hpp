// The supply and time window that held, latch and slack read from their spec.
#pragma once

#include <string>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace unaroll {

struct Window {
    double vdd;     // V
    double t_from;  // s
    double t_to;    // s
};

// vdd, t_from_ps and t_to_ps of SPEC, checked, and a record that covers the window; WHAT names it.
inline Window read_window(const Wave& wave, const Spec& spec, const std::string& what = "the window")
{
    const Window w{spec.number("vdd"), spec.number("t_from_ps") * ps, spec.number("t_to_ps") * ps};
    if (!(w.vdd > 0)) fail("vdd must be positive");
    if (!(w.t_to > w.t_from)) fail("t_to_ps must come after t_from_ps");
    wave.require_span(w.t_from, w.t_to, what + " t_from_ps..t_to_ps");
    return w;
}

}  // namespace unaroll

// worst: the worst of one figure over several corners; min for a floor (the eye), max for a ceiling
// (the latency). Every value must be a number.
#include <algorithm>

#include "meas.hpp"

namespace unaroll {

Figures worst(const std::string& kind, const std::vector<std::string>& values)
{
    if (kind != "min" && kind != "max") fail("worst: KIND must be min or max, not '" + kind + "'");
    if (values.empty()) fail("worst: no values");
    std::vector<double> v;
    for (const auto& s : values) {
        double x;
        if (!parse_number(s, x)) fail("worst: '" + s + "' is not a number");
        v.push_back(x);
    }
    Figures f;
    f.add("worst", kind == "min" ? *std::min_element(v.begin(), v.end()) : *std::max_element(v.begin(), v.end()));
    return f;
}

}  // namespace unaroll

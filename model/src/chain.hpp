// The CTLE and summer chain as poles and zeros: its response to a sampled input.
#pragma once

#include <vector>

#include "fits.hpp"

namespace unaroll {

// H(s) = gain * prod(1 - s/z) / prod(1 - s/p) as partial fractions: H(s) = direct + sum r_i / (s - p_i).
class Chain {
public:
    explicit Chain(const PoleZero& pz);

    cplx response(double f_ghz) const;  // H(j f)

    // The output for an input that is linear between its samples u[i] at t = i * dt_ps and starts from
    // rest: each pole's state is advanced exactly over every step.
    std::vector<double> filter(const std::vector<double>& u, double dt_ps) const;

private:
    PoleZero pz_;
    std::vector<cplx> poles_;     // rad/ps
    std::vector<cplx> residues_;  // rad/ps
    double direct_ = 0;
};

}  // namespace unaroll

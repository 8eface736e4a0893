// Partial fractions of a pole-zero chain, and its exact response to a piecewise-linear input.
#include "chain.hpp"

#include <cmath>

namespace unaroll {

namespace {

constexpr double kTwoPi = 6.283185307179586;
constexpr double kRadPerPsPerGhz = kTwoPi * 1e-3;

}  // namespace

Chain::Chain(const PoleZero& pz) : pz_(pz)
{
    const auto& p = pz.poles_ghz;
    const auto& z = pz.zeros_ghz;
    for (std::size_t i = 0; i < p.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (std::abs(p[i] - p[j]) <= 1e-9 * std::abs(p[i])) fail("chain: repeated pole " + std::to_string(p[i].real()));

    // residue at p_i: -p_i * gain * prod_j (1 - p_i/z_j) / prod_{l != i} (1 - p_i/p_l)
    for (std::size_t i = 0; i < p.size(); ++i) {
        cplx r = -p[i] * pz.gain;
        for (const cplx& zj : z) r *= 1.0 - p[i] / zj;
        for (std::size_t l = 0; l < p.size(); ++l)
            if (l != i) r /= 1.0 - p[i] / p[l];
        poles_.push_back(p[i] * kRadPerPsPerGhz);
        residues_.push_back(r * kRadPerPsPerGhz);
    }
    // as many zeros as poles: H(inf) = gain * prod p / prod z
    if (z.size() == p.size()) {
        cplx d = pz.gain;
        for (std::size_t i = 0; i < p.size(); ++i) d *= p[i] / z[i];
        if (std::abs(d.imag()) > 1e-6 * std::abs(d)) fail("chain: zeros or poles not in conjugate pairs");
        direct_ = d.real();
    }
}

cplx Chain::response(double f_ghz) const
{
    const cplx s(0, f_ghz);
    cplx h = pz_.gain;
    for (const cplx& z : pz_.zeros_ghz) h *= 1.0 - s / z;
    for (const cplx& p : pz_.poles_ghz) h /= 1.0 - s / p;
    return h;
}

std::vector<double> Chain::filter(const std::vector<double>& u, double dt_ps) const
{
    // x' = p x + u; over a step with u linear from u0 to u1:
    // x1 = e x0 + u0 (e - 1)/p + (u1 - u0)/dt (e - 1 - p dt)/p^2
    const std::size_t np = poles_.size();
    std::vector<cplx> e(np), a(np), b(np), x(np, 0.0);
    for (std::size_t i = 0; i < np; ++i) {
        const cplx pd = poles_[i] * dt_ps;
        e[i] = std::exp(pd);
        a[i] = (e[i] - 1.0) / poles_[i];
        b[i] = (e[i] - 1.0 - pd) / (poles_[i] * pd);
    }
    std::vector<double> y(u.size());
    for (std::size_t n = 0; n < u.size(); ++n) {
        if (n > 0) {
            const double u0 = u[n - 1], du = u[n] - u[n - 1];
            for (std::size_t i = 0; i < np; ++i) x[i] = e[i] * x[i] + a[i] * u0 + b[i] * du;
        }
        cplx out = direct_ * u[n];
        for (std::size_t i = 0; i < np; ++i) out += residues_[i] * x[i];
        y[n] = out.real();
    }
    return y;
}

}  // namespace unaroll

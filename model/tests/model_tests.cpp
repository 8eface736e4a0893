// Known-answer tests of the model: model_tests CASE WORKDIR [MODEL_COMMAND]
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "chain.hpp"
#include "eye.hpp"
#include "fits.hpp"
#include "lane.hpp"
#include "prbs.hpp"
#include "synthetic.hpp"

using namespace unaroll;

namespace {

std::string work;
std::string command;

[[noreturn]] void bad(const std::string& why)
{
    std::fprintf(stderr, "FAIL: %s\n", why.c_str());
    std::exit(1);
}

void near(const std::string& what, double got, double want, double tol)
{
    std::fprintf(stderr, "%s: %.6g (want %.6g +- %.3g)\n", what.c_str(), got, want, tol);
    if (!(std::abs(got - want) <= tol)) bad(what);
}

std::string file(const std::string& name) { return work + "/" + name; }

Fits load(const std::string& name, const test::Synthetic& s)
{
    test::write(file(name), s);
    return Fits::read(file(name));
}

// Q^-1 by bisection
double q_inverse(double p)
{
    double lo = -10, hi = 10;
    for (int i = 0; i < 200; ++i) {
        const double mid = (lo + hi) / 2;
        if (0.5 * std::erfc(mid / std::sqrt(2.0)) > p) lo = mid;
        else hi = mid;
    }
    return (lo + hi) / 2;
}

class Constant : public BitSource {
public:
    explicit Constant(int b) : b_(b) {}
    int next() override { return b_; }

private:
    int b_;
};

class Pattern : public BitSource {
public:
    explicit Pattern(const std::string& name) : p_(Prbs::named(name)) {}
    int next() override { return p_.next(); }

private:
    Prbs p_;
};

// Plateaus of +-20 ps at instant + m UI joined by straight ramps: cursor m has exactly the given value.
const double kInstant = 300.0;
test::Synthetic cursors(const std::map<int, double>& c)
{
    test::Synthetic s;
    s.t0 = -200;
    s.t1 = 1500;
    s.dt = 0.5;
    std::vector<std::pair<double, double>> pts;
    const int first = c.begin()->first - 1, last = c.rbegin()->first + 1;
    for (int m = first; m <= last; ++m) {
        const double v = c.count(m) ? c.at(m) : 0.0;
        pts.emplace_back(kInstant + m * 62.5 - 20, v);
        pts.emplace_back(kInstant + m * 62.5 + 20, v);
    }
    s.pad = test::segments(pts);
    return s;
}

const std::map<int, double> kIsi = {{-1, 3}, {0, 100}, {1, 30}, {2, 10}, {3, -5}, {4, 2}};

// ------------------------------------------------------------------ cases
void eye_known_isi()
{
    const Fits f = load("isi.fits", cursors(kIsi));
    Codes c;
    c.ctle = 3;
    c.h1 = 15;  // 30 mV
    c.h2 = 10;  // 10 mV
    c.h3 = -5;  // -5 mV
    Lane lane(f, kInstant, Impairments{false, false, false});
    lane.set_codes(c);
    // h1 speculated away, h2 and h3 cancelled: 2 (100 - 3 - 2)
    // inside the plateaus the window changes nothing
    near("prbs7 inner eye", pattern_eye(lane, "prbs7", 508, 4).inner_mv, 190.0, 0.05);
    near("prbs31 inner eye", pattern_eye(lane, "prbs31", 65536, 4).inner_mv, 190.0, 0.05);
    Prbs p(7, kSeedPrbs7Lane);
    std::vector<int> bits;
    for (int i = 0; i < 560; ++i) bits.push_back(p.next());
    const InnerEye r = replay(lane, bits, 40, 548, 4);
    near("replay inner eye", r.inner_mv, 190.0, 0.05);
    near("replay point eye", r.point_mv, 190.0, 0.05);
    near("replay errors", static_cast<double>(r.errors), 0, 0);
    // a tap of the wrong sign adds its ISI twice
    c.h2 = -10;
    lane.set_codes(c);
    near("prbs7 inner eye, h2 of the wrong sign", pattern_eye(lane, "prbs7", 508, 4).inner_mv, 150.0, 0.05);
    // h1 not speculated: the threshold's 30 mV come back
    c.h2 = 10;
    c.h1 = 0;
    lane.set_codes(c);
    near("prbs7 inner eye, h1 at 0", pattern_eye(lane, "prbs7", 508, 4).inner_mv, 130.0, 0.05);
    near("ISI-only eye of the pulse at these codes", isi_eye_mv(lane, 3, kInstant, 15, 10, -5), 190.0, 0.05);

    // the replay starts from idle: a 1 then 0s (taps at 0) gives c0 - c(-1) = 97, then -c0 + c1 - c(-1) = -73,
    // then -c0 - c1 + c2 - c(-1) = -123; bits from 4 on only give each slice its 1s and 0s to judge
    std::vector<int> one = bits;
    one[0] = 1;
    one[1] = one[2] = one[3] = 0;
    std::vector<double> v;
    c.h1 = 15;
    c.h2 = c.h3 = 0;
    lane.set_codes(c);
    replay(lane, one, 1, 64, 0, &v);
    near("replay from idle, bit 0", v[0], 97, 0.01);
    near("replay from idle, bit 1", v[1], -73, 0.01);
    near("replay from idle, bit 2", v[2], -123, 0.01);
}

void speculation_known()
{
    // h1 = 0.6 c0: a decision is right only if the mux passes P after a 1 and N after a 0
    const Fits f = load("spec.fits", cursors({{0, 100}, {1, 60}}));
    Codes c;
    c.h1 = 30;  // 60 mV
    Lane lane(f, kInstant, Impairments{false, false, false});
    lane.set_codes(c);
    Prbs p(7, kSeedPrbs7Lane);
    std::vector<int> bits;
    for (int i = 0; i < 560; ++i) bits.push_back(p.next());
    const InnerEye r = replay(lane, bits, 40, 548, 0);
    near("speculation: inner eye 2 c0", r.inner_mv, 200.0, 0.05);
    near("speculation: decision errors", static_cast<double>(r.errors), 0, 0);
    near("speculation: table path errors", static_cast<double>(pattern_eye(lane, "prbs31", 20000, 0).errors), 0, 0);

    // the error slicer: on slice 0 only, 1 above its signed threshold
    for (int thr : {35, -35}) {
        c.thr = thr;  // +-70 mV at 2 mV a code
        lane.set_codes(c);
        Pattern src("prbs31");
        lane.start(src);
        long ones = 0, n0 = 0;
        for (long n = 0; n < 40000; ++n) {
            const Bit b = lane.next(src);
            if ((n % 4 == 0) != (b.e >= 0)) bad("an error bit on slice " + std::to_string(n % 4));
            if (b.e < 0) continue;
            if (b.e != (b.v > 2.0 * thr ? 1 : 0)) bad("error bit against its threshold");
            ones += b.e;
            ++n0;
        }
        // v is 100 + 60 or 100 - 60 for a 1, the negatives for a 0: +70 mV passes only 1 after 1
        near("error slicer at " + std::to_string(2 * thr) + " mV: share of ones", static_cast<double>(ones) / n0,
             thr > 0 ? 0.25 : 0.75, 0.02);
    }
}

void noise_sigma()
{
    for (double sigma : {1.0, 2.0}) {
        test::Synthetic s = cursors(kIsi);
        s.err_step = 0.5;
        s.h1_step = 0.5;
        if (sigma != 1.0) s.extra["+noise"] = "noise_mv = 2";
        const Fits f = load("noise.fits", s);
        Lane lane(f, kInstant, Impairments{true, true, false});
        Codes c;
        c.cal = true;  // no data: the slicers see their noise alone
        c.frc = true;
        c.fsel = true;
        c.h1 = 2;   // P slicers at 1 mV
        c.thr = 2;  // error slicer at 1 mV
        lane.set_codes(c);
        Pattern src("prbs31");
        lane.start(src);
        long ones = 0, eones = 0, n = 0, ne = 0;
        for (long i = 0; i < 4000000; ++i) {
            const Bit b = lane.next(src);
            ones += b.d;
            ++n;
            if (b.e >= 0) {
                eones += b.e;
                ++ne;
            }
        }
        near("data slicer noise, mV rms", 1.0 / q_inverse(static_cast<double>(ones) / n), sigma, 0.01 * sigma);
        near("error slicer noise, mV rms", 1.0 / q_inverse(static_cast<double>(eones) / ne), sigma, 0.02 * sigma);
    }
}

void jitter_sigma()
{
    for (double sigma : {0.5, 1.0}) {
        // 50 mV at the instant on a 2 mV/ps ramp, nothing at the other cursors
        test::Synthetic s;
        s.t0 = -200;
        s.t1 = 1500;
        s.h1_step = 1.0;
        s.pad = test::segments({{kInstant - 25, 0}, {kInstant + 25, 100}, {kInstant + 40, 0}});
        s.extra["+noise"] = "noise_mv = 0";
        if (sigma != 0.5) s.extra["+jitter"] = "jitter_ps = 1";
        const Fits f = load("jitter.fits", s);
        Lane lane(f, kInstant, Impairments{true, true, false});
        Codes c;
        c.frc = true;
        c.fsel = true;
        c.h1 = 51;  // 1 mV above the sample: a 1 is 0.5 ps late
        lane.set_codes(c);
        Constant ones_src(1);
        lane.start(ones_src);
        long ones = 0;
        const long n = 2000000;
        for (long i = 0; i < n; ++i) ones += lane.next(ones_src).d;
        near("jitter, ps rms", 0.5 / q_inverse(static_cast<double>(ones) / n), sigma, 0.01 * sigma);
    }
}

void chain_known()
{
    // one real pole at 10 GHz: a ramp over the first step, then 1
    PoleZero pz;
    pz.poles_ghz = {cplx(-10, 0)};
    pz.gain = 1;
    const double dt = 0.5, tau = 1 / (2 * M_PI * 10e-3);
    std::vector<double> u(400, 1.0);
    u[0] = 0;
    const std::vector<double> y = Chain(pz).filter(u, dt);
    double worst = 0;
    for (std::size_t n = 1; n < u.size(); ++n) {
        const double t = static_cast<double>(n) * dt;
        const double want = 1 - tau / dt * (std::exp(-(t - dt) / tau) - std::exp(-t / tau));
        worst = std::max(worst, std::abs(y[n] - want));
    }
    near("one pole: worst error against the closed form", worst, 0, 1e-12);

    // a complex pair and a zero against a fine Runge-Kutta solution of the same ODE
    const cplx p1(-5, 20), p2(-5, -20), z(-50, 0);
    pz.poles_ghz = {p1, p2};
    pz.zeros_ghz = {z};
    pz.gain = 2;
    const Chain ch(pz);
    const double w = 2 * M_PI * 1e-3;  // rad/ps per GHz
    const double a1 = -(1.0 / (p1 * w) + 1.0 / (p2 * w)).real(), a2 = (1.0 / (p1 * p2 * w * w)).real();
    const double zw = z.real() * w;
    auto input = [&](double t) { return t < 20 ? 0.0 : (t < 40 ? (t - 20) / 20 : 1.0); };
    auto slope = [&](double t) { return (t >= 20 && t < 40) ? 1.0 / 20 : 0.0; };
    std::vector<double> uu;
    for (int n = 0; n < 1200; ++n) uu.push_back(input(n * dt));
    const std::vector<double> yy = ch.filter(uu, dt);
    // a2 x'' + a1 x' + x = u ;  y = gain (x - x'/z)
    double x = 0, v = 0, t = 0;
    const double h = 0.001;
    worst = 0;
    auto acc = [&](double tt, double xx, double vv) { return (input(tt) - xx - a1 * vv) / a2; };
    for (int n = 0; n < 1200; ++n) {
        const double want = 2 * (x - v / zw);
        worst = std::max(worst, std::abs(yy[static_cast<std::size_t>(n)] - want));
        for (int k = 0; k < 500; ++k) {
            const double k1x = v, k1v = acc(t, x, v);
            const double k2x = v + h / 2 * k1v, k2v = acc(t + h / 2, x + h / 2 * k1x, v + h / 2 * k1v);
            const double k3x = v + h / 2 * k2v, k3v = acc(t + h / 2, x + h / 2 * k2x, v + h / 2 * k2v);
            const double k4x = v + h * k3v, k4v = acc(t + h, x + h * k3x, v + h * k3v);
            x += h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x);
            v += h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
            t += h;
        }
    }
    (void)slope;
    near("pair and zero: worst error against Runge-Kutta", worst, 0, 1e-6);
    near("pair and zero: final value is the DC gain", yy.back(), 2.0, 1e-6);
    const cplx h8 = ch.response(8);
    const cplx want8 = 2.0 * (1.0 - cplx(0, 8) / z) / ((1.0 - cplx(0, 8) / p1) * (1.0 - cplx(0, 8) / p2));
    near("response at 8 GHz", std::abs(h8 - want8), 0, 1e-12);

    bool threw = false;
    try {
        pz.poles_ghz = {cplx(-5, 0), cplx(-5, 0)};
        pz.zeros_ghz = {};
        Chain c2(pz);
    } catch (const ModelError&) {
        threw = true;
    }
    if (!threw) bad("a repeated pole was taken");
}

void prbs_properties()
{
    // the first 64 bits of benches/prbs.py's generators (prbs7(64), prbs31(64, SEED_PRBS31_LANE))
    const std::string want7 = "1011101110011001010101111111000000100000110000101000111100100010";
    const std::string want31 = "0110100101101100011101100101011001000100000111111000100111001000";
    Prbs a(7, kSeedPrbs7Lane), b(31, kSeedPrbs31Lane);
    std::string got7, got31;
    for (int i = 0; i < 64; ++i) got7 += static_cast<char>('0' + a.next());
    for (int i = 0; i < 64; ++i) got31 += static_cast<char>('0' + b.next());
    if (got7 != want7) bad("prbs7 differs from the benches' generator: " + got7);
    if (got31 != want31) bad("prbs31 differs from the benches' generator: " + got31);

    Prbs p7(7, kSeedPrbs7Lane);
    std::vector<int> s;
    for (int i = 0; i < 3 * 127; ++i) s.push_back(p7.next());
    int ones = 0;
    for (int i = 0; i < 127; ++i) ones += s[static_cast<std::size_t>(i)];
    if (ones != 64) bad("prbs7: " + std::to_string(ones) + " ones a period, not 64");
    for (int i = 0; i < 2 * 127; ++i)
        if (s[static_cast<std::size_t>(i)] != s[static_cast<std::size_t>(i + 127)]) bad("prbs7: period is not 127");
    for (int per : {1, 7, 63})
        if (std::equal(s.begin(), s.begin() + per, s.begin() + per)) bad("prbs7 repeats early");

    Prbs p31(31, kSeedPrbs31Lane);
    std::vector<int> t;
    long n1 = 0;
    for (int i = 0; i < 100000; ++i) {
        t.push_back(p31.next());
        n1 += t.back();
    }
    for (std::size_t i = 31; i < t.size(); ++i)
        if (t[i] != (t[i - 31] ^ t[i - 28])) bad("prbs31: recurrence broken at bit " + std::to_string(i));
    near("prbs31 share of ones", static_cast<double>(n1) / 100000, 0.5, 0.01);
    bool threw = false;
    try {
        Prbs z(7, 0);
    } catch (const ModelError&) {
        threw = true;
    }
    if (!threw) bad("a zero PRBS seed was taken");
}

void bathtub_known()
{
    // a trapezoid: 50 mV over +-11.25 ps, ramps of 2.5 mV/ps to 0 at +-31.25 ps; thresholds at 0
    for (double jitter : {0.0, 0.5}) {
        test::Synthetic s;
        s.t0 = -200;
        s.t1 = 1500;
        s.pad = test::segments({{kInstant - 31.25, 0}, {kInstant - 11.25, 50}, {kInstant + 11.25, 50}, {kInstant + 31.25, 0}});
        s.extra["+jitter"] = "jitter_ps = " + std::to_string(jitter);
        const Fits f = load("tub.fits", s);
        Lane lane(f, kInstant, Impairments{});
        lane.set_codes(Codes{});
        const Bathtub b = bathtub(lane, "prbs7", 508, 1e-12, 0.5);
        // 1e-12 where the cursor is 7.0345 sigma, sigma^2 = 1 + (2.5 jitter)^2
        const double sigma = std::sqrt(1 + 2.5 * 2.5 * jitter * jitter);
        const double edge = 31.25 - 7.034484 * sigma / 2.5;
        near("bathtub left edge, jitter " + std::to_string(jitter), b.left_ps, -edge, 0.15);
        near("bathtub right edge", b.right_ps, edge, 0.15);
        near("eye width, UI", b.width_ui, 2 * edge / 62.5, 0.005);
        // the ISI-only eye 2 c0(t) closes where the trapezoid ends: its centre is the trapezoid's
        const Centre ce = find_centre(lane, 0);
        near("centre instant", ce.instant_ps, kInstant, 0.1);
        near("centre opening, left", ce.left_ps - kInstant, -31.25, 0.1);
        near("centre opening, right", ce.right_ps - kInstant, 31.25, 0.1);
        near("centre ISI eye", ce.eye_mv, 100.0, 0.05);
        near("centre codes", std::abs(ce.h1) + std::abs(ce.h2) + std::abs(ce.h3), 0, 0);
    }
    // the window: 5 ps onto the ramp the point eye is 2 x 2.5 x (31.25 - 16.25) = 75 mV; +-2 ps takes the
    // ones at their lowest 2 ps later and the zeros at their highest (no ISI): 10 mV less
    test::Synthetic s;
    s.t0 = -200;
    s.t1 = 1500;
    s.pad = test::segments({{kInstant - 31.25, 0}, {kInstant - 11.25, 50}, {kInstant + 11.25, 50}, {kInstant + 31.25, 0}});
    const Fits f = load("window.fits", s);
    Lane lane(f, kInstant + 16.25, Impairments{false, false, false});
    lane.set_codes(Codes{});
    Prbs p(7, kSeedPrbs7Lane);
    std::vector<int> bits;
    for (int i = 0; i < 560; ++i) bits.push_back(p.next());
    const InnerEye r = replay(lane, bits, 40, 548, 4);
    near("window: point eye", r.point_mv, 75.0, 0.01);
    near("window: inner eye over +-2 ps", r.inner_mv, 65.0, 0.01);
    near("window: table path", pattern_eye(lane, "prbs7", 508, 4).inner_mv, 65.0, 0.01);
}

void summer_known()
{
    test::Synthetic s = cursors(kIsi);
    s.compression = "compression = rapp\ncompression.knee_mv = 200\ncompression.order = 2";
    s.kick = "kick = line\nkick.gain[4] = 0.9 0.8 0.7 0.6\nkick.offset_mv[4] = 1 2 3 4";
    const Fits f = load("summer.fits", s);
    Lane lane(f, kInstant, Impairments{false, false, false});
    Codes c;
    c.h2 = 7;   // 7 mV
    c.h3 = -3;  // -3 mV
    lane.set_codes(c);
    // Rapp at the knee: x / 2^(1/(2 order))
    near("compression at the knee", lane.compress(200), 200 / std::pow(2.0, 0.25), 1e-9);
    near("compression is odd", lane.compress(-123) + lane.compress(123), 0, 1e-9);
    // summer: A x - t2 D2 - t3 D3, D = +1 for a 1; then the kick line of the slice
    const double x = 80, cx = lane.compress(80);
    near("summer, d2 = 1, d3 = 0", lane.summer(1, x, 1, 0), 0.8 * (cx - 7 - 3) + 2, 1e-3);
    near("summer, d2 = 0, d3 = 1", lane.summer(3, x, 0, 1), 0.6 * (cx + 7 + 3) + 4, 1e-3);
    // thresholds: positive trim raises, P at +h1, N at -h1, error slicer signed
    c.h1 = 10;
    c.thr = -20;
    c.trim = {3, -2, 0, 0, 0, 0, 0, 0, 5};
    lane.set_codes(c);
    near("s0P threshold", lane.threshold(0), 20 + 3, 1e-9);
    near("s0N threshold", lane.threshold(1), -20 - 2, 1e-9);
    near("error threshold", lane.threshold(8), -40 + 5, 1e-9);
}

// What the pulse asks for under compression and kick: h1 the half difference of the compressed levels
// times the kick gain, each tap where its loop balances on both levels; the ISI-only eye equals the
// PRBS7 inner eye at the instant (PRBS7 holds every pattern of the six cursors), both through the summer
void asked_compressed()
{
    test::Synthetic s = cursors(kIsi);
    s.compression = "compression = rapp\ncompression.knee_mv = 150\ncompression.order = 1";
    s.kick = "kick = line\nkick.gain[4] = 0.9 0.8 0.7 0.6\nkick.offset_mv[4] = 1 2 3 4";
    const Fits f = load("asked.fits", s);
    Lane lane(f, kInstant, Impairments{false, false, false});
    const auto g = [&](double x) { return x / std::sqrt(1 + x * x / (150.0 * 150.0)); };
    const Asked a = asked_codes(lane, 3, kInstant);
    near("asked h1, mV", a.h1_mv, 0.75 * (g(130) - g(70)) / 2, 1e-6);
    near("asked h2, mV", a.h2_mv, (g(140) - g(120) + g(80) - g(60)) / 4, 1e-6);
    near("asked h3, mV", a.h3_mv, (g(125) - g(135) + g(65) - g(75)) / 4, 1e-6);
    near("asked h1 code (2 mV a code)", a.h1, std::round(a.h1_mv / 2), 0);
    near("asked h2 code (1 mV a code)", a.h2, std::round(a.h2_mv), 0);
    near("asked h3 code", a.h3, std::round(a.h3_mv), 0);
    for (const int h1 : {a.h1, 15, 0}) {
        Codes c;
        c.ctle = 3;
        c.h1 = h1;
        c.h2 = a.h2;
        c.h3 = a.h3;
        lane.set_codes(c);
        near("ISI-only eye against the PRBS7 eye at h1 " + std::to_string(h1), isi_eye_mv(lane, 3, kInstant, h1, a.h2, a.h3),
             pattern_eye(lane, "prbs7", 508, 0).inner_mv, 0.05);
    }
    // with neither, the mean pulse's cursors as before
    const Fits lin = load("asked_linear.fits", cursors(kIsi));
    Lane plain(lin, kInstant, Impairments{false, false, false});
    const Asked b = asked_codes(plain, 3, kInstant);
    near("linear: h1", b.h1_mv, 30, 1e-9);
    near("linear: h2", b.h2_mv, 10, 1e-9);
    near("linear: h3", b.h3_mv, -5, 1e-9);
}

void fits_refused()
{
    test::Synthetic good = cursors(kIsi);
    load("good.fits", good);  // reads
    struct Variant {
        std::string name;
        std::function<void(test::Synthetic&)> change;
    };
    const std::vector<Variant> variants = {
        {"missing corner", [](test::Synthetic& s) { s.drop.push_back("corner"); }},
        {"missing h1 table", [](test::Synthetic& s) { s.drop.push_back("h1.s2n_mv"); }},
        {"missing pad pulse", [](test::Synthetic& s) { s.drop.push_back("pad5.pulse_mv"); }},
        {"missing chain gain", [](test::Synthetic& s) { s.drop.push_back("chain6.s3.gain"); }},
        {"missing compression", [](test::Synthetic& s) { s.drop.push_back("compression"); }},
        {"garbled number", [](test::Synthetic& s) { s.extra["ui_ps"] = "ui_ps = 62.5x"; }},
        {"garbled array item", [](test::Synthetic& s) { s.extra["trim_step_mv"] = "trim_step_mv[9] = 1 1 1 1 one 1 1 1 1"; }},
        {"array too short", [](test::Synthetic& s) { s.extra["trim_step_mv"] = "trim_step_mv[9] = 1 1 1 1 1 1 1 1"; }},
        {"array length wrong", [](test::Synthetic& s) { s.extra["trim_step_mv"] = "trim_step_mv[8] = 1 1 1 1 1 1 1 1"; }},
        {"unknown key", [](test::Synthetic& s) { s.extra["+unknown"] = "noise_sigma = 1"; }},
        {"key twice", [](test::Synthetic& s) { s.extra["+twice"] = "corner = tt"; }},
        {"unparsed line", [](test::Synthetic& s) { s.extra["+junk"] = "this is not a key"; }},
        {"unstable pole", [](test::Synthetic& s) { s.extra["chain2.poles_ghz"] = "chain2.poles_ghz[1] = 5"; }},
        {"complex garbled", [](test::Synthetic& s) { s.extra["chain2.poles_ghz"] = "chain2.poles_ghz[1] = -5+3i"; }},
        {"wrong format", [](test::Synthetic& s) { s.extra["format"] = "format = unaroll-fits-0"; }},
        {"compression unknown", [](test::Synthetic& s) { s.compression = "compression = tanh"; }},
        {"compression without knee", [](test::Synthetic& s) { s.compression = "compression = rapp\ncompression.order = 2"; }},
        {"kick without gains", [](test::Synthetic& s) { s.kick = "kick = line\nkick.offset_mv[4] = 0 0 0 0"; }},
        {"negative noise", [](test::Synthetic& s) { s.extra["+noise"] = "noise_mv = -1"; }},
        {"seed not whole", [](test::Synthetic& s) { s.extra["+seed"] = "noise_seed = 1.5"; }},
        {"continuation after scalar", [](test::Synthetic& s) { s.extra["ui_ps"] = "ui_ps = 62.5\n+ 3"; }},
    };
    for (const auto& v : variants) {
        test::Synthetic s = cursors(kIsi);
        v.change(s);
        bool threw = false;
        try {
            load("bad.fits", s);
        } catch (const ModelError& e) {
            threw = true;
            std::fprintf(stderr, "refused (%s): %s\n", v.name.c_str(), e.what());
        }
        if (!threw) bad("a fit file with " + v.name + " was taken");
    }
    bool threw = false;
    try {
        Fits::read(file("no_such.fits"));
    } catch (const ModelError&) {
        threw = true;
    }
    if (!threw) bad("a missing fit file was taken");
}

// the command's figures, name -> value
std::map<std::string, double> command_figures(const std::string& args)
{
    const std::string cmd = command + " " + args;
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) bad("cannot run " + cmd);
    std::map<std::string, double> figs;
    char line[256];
    while (std::fgets(line, sizeof line, p)) {
        char name[128];
        double v;
        if (std::sscanf(line, "%127s = %lf", name, &v) != 2) bad(std::string("unparsed output line: ") + line);
        figs[name] = v;
    }
    if (pclose(p) != 0) bad(cmd + " failed");
    return figs;
}

double figure(std::map<std::string, double>& figs, const std::string& name)
{
    if (!figs.count(name)) bad("no " + name + " in the command's output");
    return figs[name];
}

void command_eye_known()
{
    load("command.fits", cursors(kIsi));
    auto figs = command_figures("eye " + file("command.fits") +
                                " --code 2 --instant 300 --h1 15 --h2 10 --h3 -5 --prbs31-bits 4096");
    for (const char* k : {"instant_ps", "eye_width_ui", "h1_code"}) figure(figs, k);  // present
    near("command: inner eye", figure(figs, "eye_inner_mv"), 190.0, 0.05);
}

// Seed n of the seeds mode is a training run on the fit file with noise seed 1000 + n and jitter seed
// 2000 + n; the worst is the longest, the flags the total.
void command_seeds_known()
{
    const std::string run = " --code 2 --instant 300 --settle-words 256 --check-words 64";
    load("seeds.fits", cursors(kIsi));
    auto seeds = command_figures("seeds " + file("seeds.fits") + run + " --seeds 3");
    near("seeds trained", figure(seeds, "seeds_trained"), 3, 0);
    near("seeds' flags", figure(seeds, "seeds_train_flags"), 0, 0);
    double worst = 0;
    int worst_seed = 0;
    for (int n = 1; n <= 3; ++n) {
        test::Synthetic s = cursors(kIsi);
        s.extra["+seeds"] = "noise_seed = " + std::to_string(1000 + n) + "\njitter_seed = " + std::to_string(2000 + n);
        load("seed" + std::to_string(n) + ".fits", s);
        auto one = command_figures("train " + file("seed" + std::to_string(n) + ".fits") + run);
        const std::string p = "seed" + std::to_string(n) + "_";
        for (const char* k : {"train_cycles", "h1_code", "h2_code", "h3_code", "thr_code", "trim_err", "bit_errors"})
            near(p + k, figure(seeds, p + k), figure(one, k), 0);
        if (one["train_cycles"] > worst) {
            worst = one["train_cycles"];
            worst_seed = n;
        }
    }
    near("worst train_cycles", figure(seeds, "seeds_worst_train_cycles"), worst, 0);
    near("worst seed", figure(seeds, "seeds_worst_seed"), worst_seed, 0);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 3) {
        std::fprintf(stderr, "usage: model_tests CASE WORKDIR [MODEL_COMMAND]\n");
        return 2;
    }
    const std::string name = argv[1];
    work = argv[2];
    if (argc > 3) command = argv[3];
    if (std::system(("mkdir -p '" + work + "'").c_str()) != 0) bad("cannot make " + work);
    const std::map<std::string, void (*)()> cases = {
        {"eye_known_isi", eye_known_isi},   {"speculation_known", speculation_known}, {"noise_sigma", noise_sigma},       {"jitter_sigma", jitter_sigma},
        {"chain_known", chain_known},       {"prbs_properties", prbs_properties}, {"bathtub_known", bathtub_known},
        {"summer_known", summer_known},     {"fits_refused", fits_refused},     {"command_eye_known", command_eye_known},
        {"asked_compressed", asked_compressed}, {"command_seeds_known", command_seeds_known},
    };
    const auto it = cases.find(name);
    if (it == cases.end()) bad("no case " + name);
    try {
        it->second();
    } catch (const std::exception& e) {
        bad(name + ": " + e.what());
    }
    std::fprintf(stderr, "ok: %s\n", name.c_str());
    return 0;
}

// The lane, bit by bit (see lane.hpp and doc/model.md).
#include "lane.hpp"

#include <algorithm>
#include <cmath>

#include "chain.hpp"

namespace unaroll {

namespace {

constexpr int kMaxWindow = 128;   // bits in the cursor window (two 64-bit words)
constexpr int kMaxPre = 7;
constexpr double kTailShare = 0.005;  // pulse left outside the window, share of the main cursor
// The jitter term takes the pulse's slope over the first post-cursors only: the slope beyond 16 UI sums to
// under 0.02 mV/ps on the lanes measured (0.01 mV at 0.5 ps).
constexpr int kSlopePost = 16;

int bit_at(std::uint64_t lo, std::uint64_t hi, int i)
{
    return static_cast<int>(i < 64 ? (lo >> i) & 1u : (hi >> (i - 64)) & 1u);
}

}  // namespace

bool Codes::operator==(const Codes& o) const
{
    return ctle == o.ctle && cal == o.cal && frc == o.frc && fsel == o.fsel && h1 == o.h1 && h2 == o.h2 &&
           h3 == o.h3 && thr == o.thr && trim == o.trim;
}

double Pulse::at(double t_ps) const
{
    const double x = (t_ps - t0_ps) / dt_ps;
    if (!(x >= 0) || x >= static_cast<double>(mv.size() - 1)) return 0.0;
    const auto i = static_cast<std::size_t>(x);
    const double f = x - static_cast<double>(i);
    return mv[i] + f * (mv[i + 1] - mv[i]);
}

double Pulse::slope(double t_ps) const
{
    const double x = (t_ps - t0_ps) / dt_ps;
    if (!(x >= 0) || x >= static_cast<double>(mv.size() - 1)) return 0.0;
    const auto i = static_cast<std::size_t>(x);
    return (mv[i + 1] - mv[i]) / dt_ps;
}

Lane::Lane(const Fits& fits, double instant_ps, Impairments impairments)
    : fits_(fits), imp_(impairments), instant_ps_(instant_ps), noise_(fits.noise_seed), jitter_(fits.jitter_seed)
{
    Random draw_offset(fits.offset_seed), draw_gain(fits.dac_gain_seed);
    for (std::size_t i = 0; i < kSlicers; ++i) {
        const double o = fits.offset_mv[i] + fits.offset_sigma_mv * draw_offset.gauss();
        const double g = 1.0 + fits.dac_gain_sigma_pct / 100 * draw_gain.gauss();
        offset_[i] = imp_.offsets ? o : 0.0;
        dac_gain_[i] = imp_.offsets ? g : 1.0;
    }
    noise_mv_ = imp_.noise ? fits.noise_mv : 0.0;
    jitter_ps_ = imp_.jitter ? fits.jitter_ps : 0.0;

    // compression as a table, 512 steps a knee out to 8 knees (exact beyond)
    if (fits.compression) {
        compress_step_ = fits.knee_mv / 512;
        compress_span_ = 8 * fits.knee_mv;
        const int n = 2 * 8 * 512 + 1;
        compress_table_.resize(static_cast<std::size_t>(n));
        for (int i = 0; i < n; ++i)
            compress_table_[static_cast<std::size_t>(i)] = compress(-compress_span_ + i * compress_step_);
    }

    // window: the precursors that the pad pulse holds before the instant, then post-cursors to its end
    const double t_first = fits.pad_t0_ps;
    const double t_last = fits.pad_end_ps();
    if (!(instant_ps > t_first && instant_ps < t_last))
        fail("sampling instant " + std::to_string(instant_ps) + " ps lies outside the pad pulse");
    pre_ = std::min(kMaxPre, static_cast<int>(std::ceil((instant_ps - t_first) / fits.ui_ps)));
    post_ = std::min(kMaxWindow - pre_ - 1, static_cast<int>(std::floor((t_last - instant_ps) / fits.ui_ps)));
    width_ = pre_ + 1 + post_;
    chunks_ = (width_ + 3) / 4;
    slope_chunks_ = std::min(chunks_, (pre_ + 1 + kSlopePost + 3) / 4);
    set_codes(codes_);
}

const Pulse& Lane::pulse(int code, int slice)
{
    auto& p = pulses_[static_cast<std::size_t>(code)][static_cast<std::size_t>(slice)];
    if (!p) {
        p = std::make_unique<Pulse>();
        p->t0_ps = fits_.pad_t0_ps;
        p->dt_ps = fits_.pad_dt_ps;
        p->mv = Chain(fits_.chain[static_cast<std::size_t>(code)][static_cast<std::size_t>(slice)])
                    .filter(fits_.pad_mv[static_cast<std::size_t>(code)], fits_.pad_dt_ps);
    }
    return *p;
}

void Lane::set_instant(double instant_ps)
{
    instant_ps_ = instant_ps;
    dirty_ = true;
    if (started_) build_tables();
}

void Lane::build_tables()
{
    dirty_ = false;
    const double ui = fits_.ui_ps;
    for (int k = 0; k < kSlices; ++k) {
        const Pulse& p = pulse(codes_.ctle, k);
        auto& c = cursor_[static_cast<std::size_t>(k)];
        auto& s = cursor_slope_[static_cast<std::size_t>(k)];
        c.assign(static_cast<std::size_t>(width_), 0.0);
        s.assign(static_cast<std::size_t>(width_), 0.0);
        for (int m = -pre_; m <= post_; ++m) {
            c[static_cast<std::size_t>(m + pre_)] = p.at(instant_ps_ + m * ui);
            s[static_cast<std::size_t>(m + pre_)] = p.slope(instant_ps_ + m * ui);
        }
        // what the window leaves out must be negligible
        double left = 0;
        for (double t = instant_ps_ + (post_ + 1) * ui; t < p.t0_ps + p.dt_ps * static_cast<double>(p.mv.size()); t += ui)
            left += std::abs(p.at(t));
        for (double t = instant_ps_ - (pre_ + 1) * ui; t > p.t0_ps; t -= ui) left += std::abs(p.at(t));
        const double main = c[static_cast<std::size_t>(pre_)];
        if (!(main > 0)) fail("the pulse at slice " + std::to_string(k) + " has no positive cursor at the instant");
        if (left > kTailShare * main)
            fail("the pulse outside the model's " + std::to_string(width_) + "-bit window sums to " +
                 std::to_string(left / main * 100) + " % of the cursor");

        // sums of the cursors over every pattern of a nibble of the window
        auto& vt = value_table_[static_cast<std::size_t>(k)];
        auto& st = slope_table_[static_cast<std::size_t>(k)];
        vt.assign(static_cast<std::size_t>(chunks_) * 16, 0.0f);
        st.assign(static_cast<std::size_t>(chunks_) * 16, 0.0f);
        for (int j = 0; j < chunks_; ++j)
            for (int b = 0; b < 16; ++b) {
                double v = 0, sl = 0;
                for (int q = 0; q < 4; ++q) {
                    const int i = 4 * j + q;
                    if (i >= width_) break;
                    const double a = ((b >> q) & 1) ? 1.0 : -1.0;
                    v += a * c[static_cast<std::size_t>(i)];
                    sl += a * s[static_cast<std::size_t>(i)];
                }
                vt[static_cast<std::size_t>(j * 16 + b)] = static_cast<float>(v);
                st[static_cast<std::size_t>(j * 16 + b)] = static_cast<float>(sl);
            }
    }
}

void Lane::set_codes(const Codes& c)
{
    auto need = [](bool ok, const std::string& what) {
        if (!ok) fail("code out of range: " + what);
    };
    need(c.ctle >= 0 && c.ctle < kCodes, "ctle " + std::to_string(c.ctle));
    need(c.h1 >= 0 && c.h1 < kH1Codes, "h1 " + std::to_string(c.h1));
    need(c.h2 >= -31 && c.h2 <= 31, "h2 " + std::to_string(c.h2));
    need(c.h3 >= -31 && c.h3 <= 31, "h3 " + std::to_string(c.h3));
    need(c.thr >= -255 && c.thr <= 255, "thr " + std::to_string(c.thr));
    for (int t : c.trim) need(t >= -63 && t <= 63, "trim " + std::to_string(t));
    if (c.ctle != codes_.ctle) dirty_ = true;
    codes_ = c;

    // a slicer decides 1 when v - threshold > 0: positive codes raise the threshold
    for (std::size_t i = 0; i < 8; ++i) {
        const double h = fits_.h1_mv[i][static_cast<std::size_t>(c.h1)] * dac_gain_[i];
        threshold_[i] = (i % 2 == 0 ? h : -h) + offset_[i] + c.trim[i] * fits_.trim_step_mv[i];
    }
    const double t = fits_.err_thr_mv[static_cast<std::size_t>(std::abs(c.thr))] * dac_gain_[8];
    threshold_[8] = (c.thr < 0 ? -t : t) + offset_[8] + c.trim[8] * fits_.trim_step_mv[8];
    t2_ = tap_mv(2, c.h2);
    t3_ = tap_mv(3, c.h3);
    if (dirty_ && started_) build_tables();
}

double Lane::h1_mv(int slicer, int code) const
{
    return fits_.h1_mv[static_cast<std::size_t>(slicer)][static_cast<std::size_t>(code)] *
           dac_gain_[static_cast<std::size_t>(slicer)];
}

double Lane::compress(double x) const
{
    if (!fits_.compression) return x;
    const double r = std::pow(std::abs(x) / fits_.knee_mv, 2 * fits_.order);
    return x / std::pow(1 + r, 1 / (2 * fits_.order));
}

double Lane::compress_slope(double x) const
{
    if (!fits_.compression) return 1.0;
    // d/dx x (1 + r)^(-1/2p), r = |x/knee|^2p:  (1 + r)^(-1/2p - 1)
    const double r = std::pow(std::abs(x) / fits_.knee_mv, 2 * fits_.order);
    return std::pow(1 + r, -1 / (2 * fits_.order) - 1);
}

double Lane::compress_fast(double x) const
{
    if (!fits_.compression) return x;
    const double u = (x + compress_span_) / compress_step_;
    if (!(u >= 0) || u >= static_cast<double>(compress_table_.size() - 1)) return compress(x);
    const auto i = static_cast<std::size_t>(u);
    const double f = u - static_cast<double>(i);
    return compress_table_[i] + f * (compress_table_[i + 1] - compress_table_[i]);
}

double Lane::summer(int slice, double v_lin, int d2, int d3) const
{
    const double x = compress_fast(v_lin) - t2_ * (d2 ? 1.0 : -1.0) - t3_ * (d3 ? 1.0 : -1.0);
    return fits_.kick_gain[static_cast<std::size_t>(slice)] * x + fits_.kick_offset_mv[static_cast<std::size_t>(slice)];
}

void Lane::start(BitSource& source)
{
    if (dirty_) build_tables();
    started_ = true;
    lo_ = hi_ = 0;
    for (int i = 0; i < width_ - 1; ++i) {
        hi_ = (hi_ << 1) | (lo_ >> 63);
        lo_ = (lo_ << 1) | static_cast<std::uint64_t>(source.next() & 1);
    }
    d1_ = bit_at(lo_, hi_, pre_);
    d2_ = bit_at(lo_, hi_, pre_ + 1);
    d3_ = bit_at(lo_, hi_, pre_ + 2);
    n_ = 0;
}

void Lane::push(BitSource& source)
{
    hi_ = (hi_ << 1) | (lo_ >> 63);
    lo_ = (lo_ << 1) | static_cast<std::uint64_t>(source.next() & 1);
}

double Lane::table_sum(const std::vector<float>& table, int chunks) const
{
    // two sums, so that the additions overlap; the nibbles of the low word, then of the high word
    const float* t = table.data();
    float even = 0, odd = 0;
    std::uint64_t w = lo_;
    const int low = std::min(chunks, 16);
    int j = 0;
    for (; j + 1 < low; j += 2, w >>= 8) {
        even += t[16 * j + static_cast<int>(w & 15u)];
        odd += t[16 * (j + 1) + static_cast<int>((w >> 4) & 15u)];
    }
    if (j < low) even += t[16 * j + static_cast<int>(w & 15u)];
    w = hi_;
    for (j = 16; j < chunks; ++j, w >>= 4) odd += t[16 * j + static_cast<int>(w & 15u)];
    return static_cast<double>(even) + static_cast<double>(odd);
}

Bit Lane::next(BitSource& source)
{
    push(source);
    const int k = static_cast<int>(n_ & 3);
    Bit out;
    out.sent = bit_at(lo_, hi_, pre_);

    double v_lin = 0;
    if (!codes_.cal) {
        v_lin = table_sum(value_table_[static_cast<std::size_t>(k)], chunks_);
        if (jitter_ps_ > 0)
            v_lin += jitter_ps_ * jitter_.gauss() * table_sum(slope_table_[static_cast<std::size_t>(k)], slope_chunks_);
        v_lin *= input_scale_;
    }
    out.v = summer(k, v_lin, d2_, d3_);

    // the mux passes P after a 1 and N after a 0, or the forced one; only that decision is drawn
    const bool take_p = codes_.frc ? codes_.fsel : d1_ != 0;
    const double noise = noise_mv_ > 0 ? noise_mv_ * noise_.gauss() : 0.0;
    out.d = out.v + noise - threshold_[static_cast<std::size_t>(2 * k + (take_p ? 0 : 1))] > 0 ? 1 : 0;
    if (k == 0) {
        const double ne = noise_mv_ > 0 ? noise_mv_ * noise_.gauss() : 0.0;
        out.e = out.v + ne - threshold_[8] > 0 ? 1 : 0;
    }
    d3_ = d2_;
    d2_ = d1_;
    d1_ = out.d;
    ++n_;
    return out;
}

Probe Lane::probe(BitSource& source)
{
    push(source);
    Probe p;
    p.slice = static_cast<int>(n_ & 3);
    p.sent = bit_at(lo_, hi_, pre_);
    p.previous = bit_at(lo_, hi_, pre_ + 1);
    const auto k = static_cast<std::size_t>(p.slice);
    p.v_lin = table_sum(value_table_[k], chunks_);
    p.v = summer(p.slice, p.v_lin, bit_at(lo_, hi_, pre_ + 2), bit_at(lo_, hi_, pre_ + 3));
    p.slope_lin = table_sum(slope_table_[k], slope_chunks_);
    ++n_;
    return p;
}

double Lane::slope(const Probe& p) const
{
    return fits_.kick_gain[static_cast<std::size_t>(p.slice)] * compress_slope(p.v_lin) * p.slope_lin;
}

double Lane::slope_bound(const Probe& p) const
{
    return std::abs(fits_.kick_gain[static_cast<std::size_t>(p.slice)] * p.slope_lin);
}

}  // namespace unaroll

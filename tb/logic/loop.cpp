// The logic bench's closed loop (loop.hpp).
#include "loop.hpp"

#include <cmath>
#include <cstdlib>

namespace bench {

namespace {

constexpr long kResetWords = 8;
constexpr std::size_t kHistory = 256;  // bits the far end keeps, more than a lane's window

}  // namespace

FarEnd::FarEnd(Pattern pattern)
    : pattern_(pattern), prbs7_(unaroll::Prbs::named("prbs7")), prbs31_(unaroll::Prbs::named("prbs31"))
{
}

int FarEnd::next()
{
    int bit;
    if (!again_.empty()) {
        bit = again_.front();
        again_.pop_front();
    } else {
        switch (pattern_) {
        case Pattern::prbs7: bit = prbs7_.next(); break;
        case Pattern::prbs31: bit = prbs31_.next(); break;
        case Pattern::zeros: bit = 0; break;
        default: bit = alternate_ ^= 1; break;
        }
    }
    sent_.push_back(bit);
    if (sent_.size() > kHistory) sent_.pop_front();
    return bit;
}

void FarEnd::repeat(int bits)
{
    if (bits < 0 || static_cast<std::size_t>(bits) > sent_.size()) unaroll::fail("the far end has not kept that many bits");
    std::deque<int> again(sent_.end() - bits, sent_.end());
    again.insert(again.end(), again_.begin(), again_.end());
    again_ = again;
    sent_.erase(sent_.end() - bits, sent_.end());
}

Loop::Loop(const Fits& fits, int ctle_code, double instant, FarEnd::Pattern pattern, int latency)
    : far_end(pattern), lane(std::make_unique<Lane>(fits, instant, unaroll::Impairments{})), ctle(ctle_code),
      latency_(latency)
{
    if (latency < 1) unaroll::fail("the loop's latency must be at least 1 word clock");
    for (int i = 1; i < latency; ++i) pipe_.push_back({0, 0, 0, 0});
    lane->start(far_end);
}

void Loop::start(bool restart)
{
    logic.set_reset(true);
    for (long i = 0; i < kResetWords; ++i) word();
    logic.set_reset(false);
    words = 0;
    if (restart) logic.write(unaroll::regs::control(), unaroll::regs::control_start_ctle(ctle));
}

void Loop::decay()
{
    if (idle_since_ < 0) return;
    const double t = static_cast<double>(words - idle_since_);
    lane->set_input_scale(tau_ > 0 ? std::exp(-t / tau_) : 0.0);
}

void Loop::word()
{
    const Codes c = logic.codes();
    if (c != lane->codes()) lane->set_codes(c);
    decay();
    unsigned d = 0, e = 0;
    for (int j = 0; j < 16; ++j) {
        const unaroll::Bit b = lane->next(far_end);
        d |= static_cast<unsigned>(b.d) << j;
        if (b.e >= 0) {
            e |= static_cast<unsigned>(b.e) << (j / 4);
            if (collecting && b.d == 1) (last_d_ ? plus_samples : minus_samples).push_back(b.v);
        }
        if (counting) {
            wrong += b.d != b.sent;
            ++decided;
        }
        last_d_ = b.d;
    }
    d ^= flip;
    flip = 0;
    pipe_.push_back({static_cast<std::uint8_t>(d & 0xff), static_cast<std::uint8_t>(e & 3),
                     static_cast<std::uint8_t>(d >> 8), static_cast<std::uint8_t>((e >> 2) & 3)});
    const auto w = pipe_.front();
    pipe_.pop_front();
    codes_before = c;
    flags_before = logic.flags();
    logic.clock(w[0], w[1], w[2], w[3]);
    ++words;
    const Flags f = logic.flags();
    if (f.trained && !ever_trained) trained_at = words;
    if (f.failed && !ever_failed) failed_at = words;
    ever_trained = ever_trained || f.trained;
    ever_failed = ever_failed || f.failed;
    if (observe) observe(*this);
}

void Loop::replace_lane(const Fits& fits, double instant)
{
    auto next = std::make_unique<Lane>(fits, instant, unaroll::Impairments{});
    next->set_codes(lane->codes());
    // the new lane's window is filled with the bits the old one holds, so that it decides the bit after the
    // old lane's last decision: its newest bit lies precursors() bits after the bit it decides next
    const int window = next->precursors() + 1 + next->postcursors();
    far_end.repeat(window - 1 - (next->precursors() - lane->precursors()));
    next->start(far_end);
    lane = std::move(next);
}

void Loop::go_idle(double tau_words)
{
    far_end.set(FarEnd::Pattern::zeros);
    idle_since_ = words;
    tau_ = tau_words;
}

void Loop::resume(FarEnd::Pattern pattern)
{
    far_end.set(pattern);
    idle_since_ = -1;
    lane->set_input_scale(1.0);
}

bool Loop::train(long limit)
{
    while (words < limit) {
        word();
        const Flags f = logic.flags();
        if (f.trained || f.failed) break;
    }
    return logic.flags().trained;
}

void Loop::run(long n)
{
    for (long i = 0; i < n; ++i) word();
}

void Loop::settle_bus()
{
    for (int i = 0; i < 64 && !logic.idle(); ++i) word();
    if (!logic.idle()) unaroll::fail("an APB transfer did not complete in 64 word clocks");
}

std::uint32_t Loop::read(std::uint32_t address)
{
    const std::size_t ticket = logic.read(address);
    settle_bus();
    return logic.result(ticket);
}

void Loop::write(std::uint32_t address, std::uint32_t data)
{
    logic.write(address, data);
    settle_bus();
}

double level_mv(const Lane& lane, int code)
{
    const Fits& f = lane.fits();
    const double t = f.err_thr_mv[static_cast<std::size_t>(std::abs(code))] * lane.dac_gains()[8];
    return (code < 0 ? -t : t) + lane.offsets()[8] + lane.codes().trim[8] * f.trim_step_mv[8];
}

}  // namespace bench

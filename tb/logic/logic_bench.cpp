// logic_bench: the Verilated logic (rtl/) in closed loop with the model's lane, scenario by scenario.
//
//   logic_bench [--tt FITS] [--cold FITS] [--hot FITS] [--lsb FITS] [--case NAME]
//
// Each scenario prints one line, "case NAME: pass" or "case NAME: FAIL", with its checks and the figures
// that decided them; then the figures failures, scenarios and register_cycles (doc/training.md, the logic
// bench). Every run is seeded and every limit is a count of word clocks or bits.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "eye.hpp"
#include "loop.hpp"
#include "register_table.hpp"

using namespace bench;
using unaroll::ModelError;

namespace {

// --- what every scenario shares ---
constexpr int kCtle = 7;                 // the model sweep's code on the tt and ss_hot_rlo fit files
constexpr long kTrainLimit = 50000;      // word clocks from reset to TRAINED (row train_time)
constexpr long kSettleWords = 4096;      // word clocks run in TRAINED before the codes are judged
constexpr long kPrbs7EyeBits = 4 * 127;  // every bit of the period at every slice
constexpr long kPrbs31EyeBits = 65536;
constexpr int kSlicers = unaroll::kSlicers;
const char* const kSlicerNames[kSlicers] = {"s0P", "s0N", "s1P", "s1N", "s2P", "s2N", "s3P", "s3N", "err"};

std::string state_name(const Flags& f)
{
    return f.trained ? "TRAINED" : f.failed ? "FAILED" : "neither TRAINED nor FAILED";
}

std::string fixed(double v, int digits = 1)
{
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.*f", digits, v);
    return buf;
}

// One scenario's checks. A check that cannot be made is a failed check.
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}
    bool check(bool ok, const std::string& what)
    {
        parts_.push_back(what + (ok ? "" : " FAILED"));
        if (!ok) ++failures_;
        return ok;
    }
    void note(const std::string& what) { parts_.push_back(what); }
    int failures() const { return failures_; }
    void print() const
    {
        std::string line = "case " + name_ + ": " + (failures_ ? "FAIL" : "pass");
        for (std::size_t i = 0; i < parts_.size(); ++i) line += (i ? "; " : " (") + parts_[i];
        if (!parts_.empty()) line += ")";
        std::printf("%s\n", line.c_str());
    }

private:
    std::string name_;
    std::vector<std::string> parts_;
    int failures_ = 0;
};

// A corner's fit file and what the pulse asks for at the bench's CTLE code.
struct Corner {
    std::unique_ptr<Fits> fits;
    unaroll::Centre centre;
    std::string error;  // why there are no fits

    const Fits& need() const
    {
        if (!fits) unaroll::fail(error);
        return *fits;
    }
};

void load(Corner& c, const std::string& path)
{
    try {
        c.fits = std::make_unique<Fits>(Fits::read(path));
        Lane probe(*c.fits, (c.fits->pad_t0_ps + c.fits->pad_end_ps()) / 2, unaroll::Impairments{});
        c.centre = unaroll::find_centre(probe, kCtle);
    } catch (const ModelError& e) {
        c.error = e.what();
        c.fits.reset();
    }
}

// Inner eye at the lane's codes (the model's definition: PRBS7 and PRBS31, noise, jitter and offsets out).
double inner_eye(const Lane& lane)
{
    Lane quiet(lane.fits(), lane.instant_ps(), unaroll::Impairments{false, false, false});
    quiet.set_codes(lane.codes());
    const double e7 = unaroll::pattern_eye(quiet, "prbs7", kPrbs7EyeBits, unaroll::kEyeWindowPs).inner_mv;
    const double e31 = unaroll::pattern_eye(quiet, "prbs31", kPrbs31EyeBits, unaroll::kEyeWindowPs).inner_mv;
    return std::min(e7, e31);
}

double median(std::vector<double> v)
{
    if (v.empty()) return NAN;
    std::nth_element(v.begin(), v.begin() + static_cast<long>(v.size() / 2), v.end());
    return v[v.size() / 2];
}

// --- registers, from rtl/regs.rdl ---
const Register& reg(const std::string& name)
{
    for (const Register& r : register_table())
        if (name == r.name) return r;
    unaroll::fail("no register " + name + " in rtl/regs.rdl");
}

std::uint32_t mask(const RegisterField& f)
{
    return static_cast<std::uint32_t>(((1ull << (f.high - f.low + 1)) - 1) << f.low);
}

const RegisterField& field(const Register& r, const std::string& name)
{
    for (const RegisterField& f : r.fields)
        if (name == f.name) return f;
    unaroll::fail("no field " + name + " in register " + r.name);
}

std::uint32_t put(const Register& r, const std::string& name, std::uint32_t value)
{
    const RegisterField& f = field(r, name);
    return (value << f.low) & mask(f);
}

std::uint32_t get(const Register& r, const std::string& name, std::uint32_t value)
{
    const RegisterField& f = field(r, name);
    return (value & mask(f)) >> f.low;
}

std::uint32_t address(const std::string& name) { return reg(name).address; }

// sign-magnitude, as the ports and registers carry codes
std::uint32_t sign_magnitude(int value, int bits)
{
    const std::uint32_t magnitude = static_cast<std::uint32_t>(std::abs(value));
    return (value < 0 ? 1u << (bits - 1) : 0u) | magnitude;
}

int signed_value(std::uint32_t code, int bits)
{
    const int magnitude = static_cast<int>(code & ((1u << (bits - 1)) - 1));
    return ((code >> (bits - 1)) & 1u) ? -magnitude : magnitude;
}

// T+ and T- from the levels register
std::pair<int, int> levels(Loop& loop)
{
    const Register& r = reg("levels");
    const std::uint32_t v = loop.read(r.address);
    return {signed_value(get(r, "plus", v), 9), signed_value(get(r, "minus", v), 9)};
}

// An APB transfer expected to end with pslverr (the model's logic driver raises it as an error).
bool ends_in_slave_error(Loop& loop, bool write, std::uint32_t addr)
{
    try {
        if (write) loop.write(addr, 0xffffffffu);
        else loop.read(addr);
    } catch (const ModelError& e) {
        return std::string(e.what()).find("pslverr") != std::string::npos;
    }
    return false;
}

// Training within the row's 50,000 word clocks, then kSettleWords word clocks with the samples collected.
void train_and_collect(Case& c, Loop& loop)
{
    loop.start();
    loop.train(kTrainLimit);
    c.check(loop.trained_at > 0 && loop.trained_at <= kTrainLimit,
            "trained at word clock " + std::to_string(loop.trained_at) + " (at most 50000)");
    loop.collecting = true;
    loop.run(kSettleWords);
    loop.collecting = false;
}

// TRAINED with no flag and no FAILED on the way.
void check_trained(Case& c, Loop& loop)
{
    const Flags f = loop.logic.flags();
    c.check(f.count() == 0 && !loop.ever_failed && f.trained,
            "flags " + std::to_string(f.count()) + " (0), state " + state_name(f) + " (TRAINED)");
}

// --- scenarios ---

// Training at the tt fits: TRAINED within the row's 50,000 word clocks, no flag, h1 within a code of the
// pulse's, the inner eye open.
void training_tt(Case& c, const Corner& tt)
{
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    train_and_collect(c, loop);
    const auto lv = levels(loop);
    c.note("T+ " + std::to_string(lv.first) + " (" + fixed(level_mv(*loop.lane, lv.first)) + " mV, samples' median " +
           fixed(median(loop.plus_samples)) + " mV of " + std::to_string(loop.plus_samples.size()) + "), T- " +
           std::to_string(lv.second) + " (" + fixed(level_mv(*loop.lane, lv.second)) + " mV, median " +
           fixed(median(loop.minus_samples)) + " mV of " + std::to_string(loop.minus_samples.size()) + ")");
    check_trained(c, loop);
    const Codes k = loop.logic.codes();
    c.check(std::abs(k.h1 - tt.centre.h1) <= 1,
            "h1 " + std::to_string(k.h1) + " (pulse " + std::to_string(tt.centre.h1) + ", within 1)");
    c.note("h2 " + std::to_string(k.h2) + " (pulse " + std::to_string(tt.centre.h2) + "), h3 " + std::to_string(k.h3) +
           " (pulse " + std::to_string(tt.centre.h3) + ")");
    const double eye = inner_eye(*loop.lane);
    c.check(eye > 0, "inner eye " + fixed(eye) + " mV (open)");
}

// Design review R6: three word clocks from a code change to the words sliced with it (error bits
// included), and noise at twice the fit file's; at each of four noise seeds training converges: TRAINED
// within the row's word clocks with no flag, and T+, T- and h1 within a code of where they stood at
// TRAINED over the next 8,192 word clocks (error bits sliced against a stale threshold walk a level).
void latency_noise(Case& c, const Corner& tt)
{
    const double noise_mv = 2.0;
    const long steady_words = 8192;
    int converged = 0;
    std::string seen;
    for (std::uint64_t seed = 1; seed <= 4; ++seed) {
        Fits f = tt.need();
        f.noise_mv = noise_mv;
        f.noise_seed = 1000 + seed;
        f.jitter_seed = 2000 + seed;
        Loop loop(f, kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31, 3);
        loop.start();
        const bool trained = loop.train(kTrainLimit);
        int walk = 0;
        std::string codes;
        if (trained) {
            const auto at = levels(loop);
            const int h1 = loop.logic.codes().h1;
            for (long w = 0; w < steady_words; w += 512) {
                loop.run(512);
                const auto now = levels(loop);
                walk = std::max({walk, std::abs(now.first - at.first), std::abs(now.second - at.second),
                                 std::abs(loop.logic.codes().h1 - h1)});
            }
            codes = ", T+ " + std::to_string(at.first) + ", T- " + std::to_string(at.second) + ", h1 " + std::to_string(h1) +
                    ", walk " + std::to_string(walk);
        }
        const Flags fl = loop.logic.flags();
        const bool ok = trained && fl.trained && fl.count() == 0 && !loop.ever_failed && walk <= 1;
        converged += ok;
        seen += (seen.empty() ? "" : "; ") + std::string("seed ") + std::to_string(seed) + " " +
                (trained ? "trained at " + std::to_string(loop.trained_at) : std::string("not trained")) + ", flags " +
                std::to_string(fl.count()) + codes;
    }
    c.check(converged == 4, "latency 3 word clocks, noise " + fixed(noise_mv) + " mV rms: " + std::to_string(converged) +
                                " of 4 seeds trained with no flag and no code walking over 1 (" + seen + ")");
}

// Design review R3: a pair at +20 and -20 mV of offset (every pair, alternating), each trimmed to within
// 8 mV by the calibration with the muxes forced.
void calibration_pair(Case& c, const Corner& tt)
{
    Fits f = tt.need();
    const double offsets[kSlicers] = {20, -20, -20, 20, 20, -20, -20, 20, 0};
    for (int i = 0; i < kSlicers; ++i) f.offset_mv[static_cast<std::size_t>(i)] = offsets[i];
    Loop loop(f, kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start();
    // to the end of calibration: the first word clock with cal off
    loop.run(4);
    while (loop.words < 10000 && loop.logic.codes().cal && !loop.logic.flags().failed) loop.word();
    const Codes k = loop.logic.codes();
    c.check(!k.cal && loop.logic.flags().cal_fail == 0,
            "calibration ended at word clock " + std::to_string(loop.words) + ", cal_fail " +
                std::to_string(loop.logic.flags().cal_fail) + " (0)");
    double worst = 0;
    int at = 0;
    for (int i = 0; i < 8; ++i) {
        const double r = offsets[i] + k.trim[static_cast<std::size_t>(i)] * f.trim_step_mv[static_cast<std::size_t>(i)];
        if (std::abs(r) > std::abs(worst)) {
            worst = r;
            at = i;
        }
    }
    c.check(std::abs(worst) <= 8.0, "worst residual of the eight data slicers " + fixed(worst, 2) + " mV at " +
                                        kSlicerNames[at] + " (within 8 mV)");
}

// A slicer beyond the trim's reach: its cal_fail alone, FAILED, never TRAINED.
void calibration_out_of_reach(Case& c, const Corner& tt)
{
    Fits f = tt.need();
    const int slicer = 4;  // s2P
    f.offset_mv[slicer] = -90;
    Loop loop(f, kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start();
    loop.train(kTrainLimit);
    loop.run(kSettleWords);
    const Flags fl = loop.logic.flags();
    const double reach = 63 * f.trim_step_mv[slicer];
    c.check(fl.cal_fail == (1u << slicer), "cal_fail 0x" + [&] {
        std::ostringstream s;
        s << std::hex << fl.cal_fail << " (0x" << (1u << slicer) << ", s2P at -90 mV against a reach of " << std::dec
          << fixed(reach) << " mV)";
        return s.str();
    }());
    c.check(fl.failed, "state " + state_name(fl) + " (FAILED), reached at word clock " + std::to_string(loop.failed_at));
    c.check(!loop.ever_trained, std::string("TRAINED ") + (loop.ever_trained ? "seen" : "never seen"));
}

// An idle far end from the start: adapt_fail, FAILED, never TRAINED. Zeros reach the slicers as 0 (the
// AC-coupled input has decayed), 1010 at full swing.
void idle_far_end(Case& c, const Corner& tt, FarEnd::Pattern pattern)
{
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, pattern);
    if (pattern == FarEnd::Pattern::zeros) loop.go_idle(0);
    loop.start();
    loop.train(kTrainLimit);
    loop.run(kSettleWords);
    const Flags fl = loop.logic.flags();
    c.check(fl.adapt_fail, std::string("adapt_fail ") + (fl.adapt_fail ? "1" : "0") + " (1)");
    c.check(fl.failed && fl.cal_fail == 0, "state " + state_name(fl) + " (FAILED), reached at word clock " +
                                               std::to_string(loop.failed_at) + "; cal_fail " +
                                               std::to_string(fl.cal_fail) + " (0)");
    c.check(!loop.ever_trained, std::string("TRAINED ") + (loop.ever_trained ? "seen" : "never seen"));
}

// Training at tt with a PRBS pattern, then the logic's checker on it: locked, then errors injected into the
// decisions on their way to the logic, counted exactly.
void prbs_errors(Case& c, const Corner& tt, bool prbs31)
{
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, prbs31 ? FarEnd::Pattern::prbs31 : FarEnd::Pattern::prbs7);
    loop.start();
    const bool trained = loop.train(kTrainLimit);
    if (!c.check(trained, "trained at word clock " + std::to_string(loop.trained_at))) return;
    loop.run(1024);
    const Register& control = reg("prbs_control");
    const Register& status = reg("prbs_status");
    loop.counting = true;
    loop.run(16);
    loop.write(control.address, put(control, "select", prbs31) | put(control, "clear", 1));
    loop.run(16);
    const bool locked = get(status, "lock", loop.read(status.address)) != 0;
    c.check(locked, std::string("checker ") + (locked ? "locked" : "not locked") + " on the data");
    // errors in 64 words, one word in 16, of 1, 2, 3 and 5 bits at moving positions
    long injected = 0;
    for (int i = 0; i < 64; ++i) {
        const int n = (i % 4 == 3) ? 5 : i % 4 + 1;
        std::uint16_t flip = 0;
        for (int b = 0; b < n; ++b) flip |= static_cast<std::uint16_t>(1u << ((i * 5 + b * 3) % 16));
        loop.flip = flip;
        injected += __builtin_popcount(flip);
        loop.run(16);
    }
    loop.run(16);
    const std::uint32_t counted = loop.read(reg("prbs_errors").address);
    const bool still = get(status, "lock", loop.read(status.address)) != 0;
    loop.counting = false;
    c.check(loop.wrong == 0, "decision errors of the lane " + std::to_string(loop.wrong) + " in " +
                                 std::to_string(loop.decided) + " bits (0)");
    c.check(counted == static_cast<std::uint32_t>(injected),
            "errors counted " + std::to_string(counted) + " (injected " + std::to_string(injected) + ")");
    c.check(still, std::string("lock ") + (still ? "held" : "lost") + " through the errors");
}

// PRBS lock refused on zeros: in manual mode with cal on and the P slicers forced at the top h1 code,
// every decision is 0; neither checker may lock, nor count.
void prbs_zeros(Case& c, const Corner& tt)
{
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start(false);
    const Register& control = reg("control");
    const Register& thr = reg("manual_threshold");
    const Register& taps = reg("manual_taps");
    const Register& pc = reg("prbs_control");
    const Register& status = reg("prbs_status");
    loop.write(thr.address, put(thr, "cal", 1) | put(thr, "frc", 1) | put(thr, "fsel", 1));
    loop.write(taps.address, put(taps, "h1", 63));
    loop.write(control.address, put(control, "manual", 1) | put(control, "ctle", kCtle));
    loop.run(16);
    long nonzero = 0, words = 0;
    loop.observe = [&](Loop& l) {
        ++words;
        nonzero += l.logic.word() != 0;
    };
    // the lock read back to back, one read each two word clocks, 512 reads of each checker
    int locks = 0, reads = 0;
    std::uint32_t counted = 0;
    for (int which = 0; which < 2; ++which) {
        loop.write(pc.address, put(pc, "select", static_cast<std::uint32_t>(which)));
        for (int i = 0; i < 512; ++i, ++reads) locks += get(status, "lock", loop.read(status.address)) != 0;
        counted += loop.read(reg("prbs_errors").address);
    }
    loop.observe = nullptr;
    c.check(nonzero == 0, "words with a 1 " + std::to_string(nonzero) + " of " + std::to_string(words) + " (0)");
    c.check(locks == 0, "PRBS7 and PRBS31 locked in " + std::to_string(locks) + " of " + std::to_string(reads) +
                            " reads (0)");
    c.check(counted == 0, "errors counted " + std::to_string(counted) + " (0)");
}

// Design review C3: the far end goes idle after TRAINED (zeros, the AC-coupled input decaying) and returns:
// los raised, the codes held while idle, the eye kept when data returns.
void idle_after_trained(Case& c, const Corner& tt)
{
    const long idle_words = 40000, back_words = 40000;
    const double tau_words = 1000;
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start();
    const bool trained = loop.train(kTrainLimit);
    if (!c.check(trained, "trained at word clock " + std::to_string(loop.trained_at))) return;
    loop.run(kSettleWords);
    const Codes before = loop.logic.codes();
    const auto levels_before = levels(loop);
    const double eye_before = inner_eye(*loop.lane);

    // idle: from the first los, no code may move while los stays high
    long los_at = -1, los_dropped = 0, moved = 0;
    Codes held;
    const long idle_from = loop.words;
    loop.observe = [&](Loop& l) {
        const Flags f = l.logic.flags();
        const Codes k = l.logic.codes();
        if (f.los && los_at < 0) {
            los_at = l.words;
            held = k;
        } else if (los_at >= 0) {
            if (!f.los) ++los_dropped;
            else if (k.h1 != held.h1 || k.h2 != held.h2 || k.h3 != held.h3) ++moved;
        }
    };
    loop.go_idle(tau_words);
    loop.run(idle_words);
    loop.observe = nullptr;
    const auto levels_idle = levels(loop);
    const Codes idle = loop.logic.codes();
    const Flags f_idle = loop.logic.flags();
    const double eye_idle = inner_eye(*loop.lane);
    c.check(los_at >= 0 && los_dropped == 0 && f_idle.los,
            "los raised " + (los_at >= 0 ? std::to_string(los_at - idle_from) + " word clocks into the idle"
                                         : std::string("never")) +
                ", dropped in " + std::to_string(los_dropped) + " word clocks of the idle (0)");
    const int drift = std::max({std::abs(idle.h1 - before.h1), std::abs(idle.h2 - before.h2),
                                std::abs(idle.h3 - before.h3), std::abs(levels_idle.first - levels_before.first),
                                std::abs(levels_idle.second - levels_before.second)});
    c.check(moved == 0 && drift <= 1,
            "codes moved in " + std::to_string(moved) + " word clocks under los (0); after " +
                std::to_string(idle_words) + " idle word clocks h1 " + std::to_string(before.h1) + " to " +
                std::to_string(idle.h1) + ", T+ " + std::to_string(levels_before.first) + " to " +
                std::to_string(levels_idle.first) + ", T- " + std::to_string(levels_before.second) + " to " +
                std::to_string(levels_idle.second) + " (within 1)");

    // data again
    long los_clear = -1;
    const long back_from = loop.words;
    loop.observe = [&](Loop& l) {
        if (los_clear < 0 && !l.logic.flags().los) los_clear = l.words - back_from;
    };
    loop.resume(FarEnd::Pattern::prbs31);
    loop.run(back_words);
    loop.observe = nullptr;
    const Flags f = loop.logic.flags();
    c.check(los_clear >= 0 && los_clear <= 512 && !f.los,
            "los cleared " + (los_clear >= 0 ? std::to_string(los_clear) : std::string("never")) +
                " word clocks after data returned (at most 512)");
    c.check(f.trained && f.count() == 0, std::string("state ") + (f.trained ? "TRAINED" : "not TRAINED") + ", flags " +
                                             std::to_string(f.count()) + " (0)");
    const double eye_after = inner_eye(*loop.lane);
    c.check(eye_idle >= 0.95 * eye_before && eye_after >= 0.95 * eye_before,
            "inner eye " + fixed(eye_before) + " mV before the idle, " + fixed(eye_idle) + " mV on the codes that data returns to, " +
                fixed(eye_after) + " mV " + std::to_string(back_words) + " word clocks later (each at least 95 %)");
}

// Design review R4: at the corner of the least error-threshold LSB, a lane whose level T+ (c + h1 at the
// error slicer, slice 0) lies near 250 mV, its pad pulses scaled to put it there. The error threshold must
// reach that level (T+ below its rail and within two codes of its qualifying samples' median) and h1 end
// within one code of what the pulse asks for, though the logic takes h1 = (T+ - T-) / 2 in the error
// DAC's codes and the error DAC's table is not linear near its top.
void error_threshold_reach(Case& c, const Corner& lsb)
{
    const double target_mv = 250;
    const Fits& base = lsb.need();
    const auto scaled = [&](double scale) {
        Fits g = base;
        for (auto& pulse : g.pad_mv)
            for (double& v : pulse) v *= scale;
        return g;
    };
    // T+'s level on slice 0 at the instant, G f(c0 + c1) + O, and the instant
    const auto level = [&](const Fits& g, double& instant) {
        Lane probe(g, (g.pad_t0_ps + g.pad_end_ps()) / 2, unaroll::Impairments{});
        instant = unaroll::find_centre(probe, kCtle).instant_ps;
        const unaroll::Pulse& p = probe.pulse(kCtle, 0);
        const double c0 = p.at(instant), c1 = std::max(0.0, p.at(instant + g.ui_ps));
        return g.kick_gain[0] * probe.compress(c0 + c1) + g.kick_offset_mv[0];
    };
    double low = 1, high = 4, instant = 0;
    if (level(scaled(low), instant) > target_mv || level(scaled(high), instant) < target_mv)
        unaroll::fail("no pulse scale of 1 to 4 puts T+ at 250 mV");
    for (int i = 0; i < 30; ++i) {
        const double mid = (low + high) / 2;
        (level(scaled(mid), instant) < target_mv ? low : high) = mid;
    }
    const Fits f = scaled((low + high) / 2);
    const double aimed = level(f, instant);
    Lane probe(f, instant, unaroll::Impairments{});
    const unaroll::Asked asked = unaroll::asked_codes(probe, kCtle, instant);
    c.note(f.corner + ", pad pulses times " + fixed((low + high) / 2, 3) + ": T+ level " + fixed(aimed) +
           " mV, h1 asked " + fixed(asked.h1_mv, 2) + " mV (code " + std::to_string(asked.h1) + ")");

    Loop loop(f, kCtle, instant, FarEnd::Pattern::prbs31);
    train_and_collect(c, loop);
    check_trained(c, loop);

    // T+ against its samples, in codes of the error DAC's local step
    const auto lv = levels(loop);
    const int plus = lv.first;
    const auto step = [&](int code) {
        const int at = std::min(std::max(std::abs(code), 1), unaroll::kErrCodes - 2);
        return (f.err_thr_mv[static_cast<std::size_t>(at + 1)] - f.err_thr_mv[static_cast<std::size_t>(at - 1)]) / 2;
    };
    const double plus_median = median(loop.plus_samples), minus_median = median(loop.minus_samples);
    const double plus_off = (level_mv(*loop.lane, plus) - plus_median) / step(plus);
    c.check(plus < 255 && std::abs(plus_off) <= 2,
            "T+ " + std::to_string(plus) + " (" + fixed(level_mv(*loop.lane, plus)) + " mV, step there " +
                fixed(step(plus), 3) + " mV) against its samples' median " + fixed(plus_median) + " mV of " +
                std::to_string(loop.plus_samples.size()) + ": " + fixed(plus_off, 2) + " codes (within 2, below 255)");
    c.note("T- " + std::to_string(lv.second) + " (" + fixed(level_mv(*loop.lane, lv.second)) + " mV, step " +
           fixed(step(lv.second), 3) + " mV; median " + fixed(minus_median) + " mV)");

    // h1 in the logic's arithmetic against the pulse's
    const Codes k = loop.logic.codes();
    double h1_mv = 0;
    for (int i = 0; i < 8; ++i) h1_mv += probe.h1_mv(i, k.h1) / 8;
    c.check(std::abs(k.h1 - asked.h1) <= 1, "h1 " + std::to_string(k.h1) + " (" + fixed(h1_mv, 2) + " mV; asked " +
                                                std::to_string(asked.h1) + ", within 1)");
    c.note("(T+ - T-)/2 of the samples' medians " + fixed((plus_median - minus_median) / 2, 2) + " mV");
}

// A pulse over-equalised at the far end: the tt pad pulses de-emphasised, p(t) - a p(t - UI), with `a`
// chosen so that the first post-cursor c1 at the instant lies at -10 mV. T- then settles above T+, and
// h1 = (T+ - T- + 1)/2 must be held at 0, where the pulse asks for 0: TRAINED with no flag, the inner eye open.
void negative_first_post_cursor(Case& c, const Corner& tt)
{
    // -10 mV, some 4 % of c0, sets T- about five error-DAC codes above T+ at tt after the compression: past
    // the 2 codes from which (T+ - T- + 1)/2 is negative and must be held at 0, and the eye stays wide open
    const double target_mv = -10;
    const Fits& base = tt.need();
    const double shift = base.ui_ps / base.pad_dt_ps;
    const auto whole = static_cast<std::size_t>(shift);
    const double part = shift - static_cast<double>(whole);
    const auto emphasised = [&](double a) {
        Fits g = base;
        for (std::size_t k = 0; k < g.pad_mv.size(); ++k) {
            const std::vector<double>& p = base.pad_mv[k];
            // p(t - UI), linear between samples, 0 before the first
            const auto before = [&](std::size_t i, std::size_t back) { return back <= i ? p[i - back] : 0.0; };
            for (std::size_t i = 0; i < p.size(); ++i)
                g.pad_mv[k][i] = p[i] - a * ((1 - part) * before(i, whole) + part * before(i, whole + 1));
        }
        return g;
    };
    // the instant on that pulse, and slice 0's cursor and first post-cursor there
    const auto cursors = [&](const Fits& g, double& instant, double& c0) {
        Lane probe(g, (g.pad_t0_ps + g.pad_end_ps()) / 2, unaroll::Impairments{});
        instant = unaroll::find_centre(probe, kCtle).instant_ps;
        const unaroll::Pulse& p = probe.pulse(kCtle, 0);
        c0 = p.at(instant);
        return p.at(instant + g.ui_ps);
    };
    double low = 0, high = 0.5, instant = 0, c0 = 0;
    if (cursors(emphasised(low), instant, c0) < target_mv || cursors(emphasised(high), instant, c0) > target_mv)
        unaroll::fail("no de-emphasis of 0 to 0.5 puts c1 at -10 mV");
    for (int i = 0; i < 30; ++i) {
        const double mid = (low + high) / 2;
        (cursors(emphasised(mid), instant, c0) > target_mv ? low : high) = mid;
    }
    const double a = (low + high) / 2;
    const Fits f = emphasised(a);
    const double c1 = cursors(f, instant, c0);
    Lane probe(f, instant, unaroll::Impairments{});
    const unaroll::Asked asked = unaroll::asked_codes(probe, kCtle, instant);
    const double apart = f.kick_gain[0] * (probe.compress(c0 - c1) - probe.compress(c0 + c1));
    c.note(f.corner + ", de-emphasis a " + fixed(a, 4) + ": c0 " + fixed(c0, 2) + " mV, c1 " + fixed(c1, 2) +
           " mV at " + fixed(instant, 2) + " ps (slice 0); T- above T+ by " + fixed(apart, 1) +
           " mV on the lane's equations");
    c.check(asked.h1 == 0, "h1 asked " + fixed(asked.h1_mv, 2) + " mV (code " + std::to_string(asked.h1) + ", 0)");

    Loop loop(f, kCtle, instant, FarEnd::Pattern::prbs31);
    train_and_collect(c, loop);
    check_trained(c, loop);
    const auto lv = levels(loop);
    c.check(lv.second - lv.first >= 2, "T+ " + std::to_string(lv.first) + " (" + fixed(level_mv(*loop.lane, lv.first)) +
                                           " mV), T- " + std::to_string(lv.second) + " (" +
                                           fixed(level_mv(*loop.lane, lv.second)) + " mV): T- above T+ by " +
                                           std::to_string(lv.second - lv.first) + " codes (at least 2)");
    const Codes k = loop.logic.codes();
    const Flags fl = loop.logic.flags();
    c.check(k.h1 == 0,
            "h1 " + std::to_string(k.h1) + " (0, the code asked); adapt_fail " + std::to_string(fl.adapt_fail));
    const double eye = inner_eye(*loop.lane);
    c.check(eye > 0, "inner eye " + fixed(eye) + " mV (open)");
}

// The second review's S3: trained on the 0 C fits, then run on the 105 C fits with the loops running: the
// eye held, against the eye of training at 105 C from reset.
void cold_to_hot(Case& c, const Corner& cold, const Corner& hot)
{
    const long hot_words = 100000;
    const Fits& fc = cold.need();
    const Fits& fh = hot.need();
    Loop loop(fc, kCtle, cold.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start();
    const bool trained = loop.train(kTrainLimit);
    if (!c.check(trained, "trained on " + fc.corner + " at word clock " + std::to_string(loop.trained_at))) return;
    loop.run(kSettleWords);
    const Codes cold_codes = loop.logic.codes();

    // the same codes on the hot lane, frozen
    Lane frozen(fh, hot.centre.instant_ps, unaroll::Impairments{});
    frozen.set_codes(cold_codes);
    const double eye_frozen = inner_eye(frozen);

    loop.replace_lane(fh, hot.centre.instant_ps);
    loop.run(hot_words);
    const Flags f = loop.logic.flags();
    const Codes k = loop.logic.codes();
    const double eye_followed = inner_eye(*loop.lane);

    Loop fresh(fh, kCtle, hot.centre.instant_ps, FarEnd::Pattern::prbs31);
    fresh.start();
    const bool fresh_trained = fresh.train(kTrainLimit);
    fresh.run(kSettleWords);
    const double eye_fresh = inner_eye(*fresh.lane);

    c.check(f.trained && f.count() == 0 && !loop.ever_failed,
            std::string("after ") + std::to_string(hot_words) + " word clocks on " + fh.corner + " " +
                (f.trained ? "TRAINED" : "not TRAINED") + ", flags " + std::to_string(f.count()) + " (0)");
    c.check(std::abs(k.h1 - hot.centre.h1) <= 1, "h1 " + std::to_string(cold_codes.h1) + " cold, " +
                                                     std::to_string(k.h1) + " hot (pulse " +
                                                     std::to_string(hot.centre.h1) + ", within 1)");
    c.check(fresh_trained && eye_followed >= 0.95 * eye_fresh,
            "inner eye hot " + fixed(eye_followed) + " mV with the loops running, " + fixed(eye_fresh) +
                " mV trained hot from reset (at least 95 %); " + fixed(eye_frozen) + " mV on the cold codes");
}

// Every register after reset against rtl/regs.rdl: fields with a reset value read it, bits outside the
// fields read 0, and the fields that the logic writes read its ports.
void registers_reset(Case& c, const Corner& tt)
{
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start(false);
    int wrong = 0, compared = 0;
    std::string first;
    auto expect = [&](const std::string& what, std::uint32_t got, std::uint32_t want) {
        ++compared;
        if (got != want) {
            if (!wrong++) first = what + " read " + std::to_string(got) + ", not " + std::to_string(want);
        }
    };
    for (const Register& r : register_table()) {
        std::uint32_t v;
        try {
            v = loop.read(r.address);
        } catch (const ModelError& e) {
            expect(std::string(r.name) + " (" + e.what() + ")", 1, 0);
            continue;
        }
        std::uint32_t used = 0;
        for (const RegisterField& f : r.fields) used |= mask(f);
        expect(std::string(r.name) + " outside its fields", v & ~used, 0);
        const Codes& k = loop.codes_before;
        const Flags& fl = loop.flags_before;
        const std::string name = r.name;
        for (const RegisterField& f : r.fields) {
            const std::uint32_t got = (v & mask(f)) >> f.low;
            const std::string what = name + "." + f.name;
            if (f.has_reset) {
                expect(what, got, f.reset);
            } else if (name == "status") {
                const std::string fn = f.name;
                if (fn == "state") expect(what + " (1, calibration with P forced)", got, 1);
                if (fn == "trained") expect(what, got, fl.trained);
                if (fn == "failed") expect(what, got, fl.failed);
                if (fn == "los") expect(what, got, fl.los);
                if (fn == "adapt_fail") expect(what, got, fl.adapt_fail);
                if (fn == "cal_fail") expect(what, got, fl.cal_fail);
            } else if (name == "taps") {
                const std::string fn = f.name;
                if (fn == "h1") expect(what, got, static_cast<std::uint32_t>(k.h1));
                if (fn == "h2") expect(what, got, sign_magnitude(k.h2, 6));
                if (fn == "h3") expect(what, got, sign_magnitude(k.h3, 6));
            } else if (name == "threshold") {
                expect(what, got, sign_magnitude(k.thr, 9));
            } else if (name.rfind("trim[", 0) == 0) {
                const int i = std::stoi(name.substr(5));
                expect(what, got, sign_magnitude(k.trim[static_cast<std::size_t>(i)], 7));
            } else if (name == "levels" || name == "prbs_status" || name == "prbs_errors") {
                expect(what + " (0: no adaptation or lock yet)", got, 0);
            } else if (name == "train_cycles") {
                expect(what + " (counting from reset)", got <= static_cast<std::uint32_t>(loop.words) && got > 0, 1);
            } else {
                expect(what + " (no rule in the bench)", 1, 0);
            }
        }
    }
    c.check(wrong == 0, std::to_string(register_table().size()) + " registers, " + std::to_string(compared) +
                            " fields and spare ranges read after reset, " + std::to_string(wrong) + " wrong" +
                            (wrong ? " (first: " + first + ")" : std::string()));
}

// Register access: every writable field written with two patterns and read back, the manual registers on
// the ports and in the read-only registers, the control sequence, and pslverr.
void registers_access(Case& c, const Corner& tt)
{
    Loop loop(tt.need(), kCtle, tt.centre.instant_ps, FarEnd::Pattern::prbs31);
    loop.start(false);
    const Register& control = reg("control");
    const Register& status = reg("status");
    const std::uint32_t manual = put(control, "manual", 1);
    loop.write(control.address, manual);

    // write and read back
    int wrong = 0, written = 0;
    std::string first;
    for (const Register& r : register_table()) {
        std::uint32_t writable = 0, pulses = 0;
        for (const RegisterField& f : r.fields) {
            if (f.writable) writable |= mask(f);
            if (f.singlepulse) pulses |= mask(f);
        }
        if (!writable) continue;
        for (const std::uint32_t pattern : {0xffffffffu, 0x55555555u, 0xaaaaaaaau}) {
            std::uint32_t value = pattern & writable;
            if (r.address == control.address) value = (value & ~put(control, "start", 1)) | manual;
            loop.write(r.address, value);
            const std::uint32_t got = loop.read(r.address);
            const std::uint32_t want = value & ~pulses;
            ++written;
            if (got != want && !wrong++)
                first = std::string(r.name) + " wrote " + std::to_string(value) + ", read " + std::to_string(got);
        }
    }
    c.check(wrong == 0, std::to_string(written) + " writes read back, " + std::to_string(wrong) + " wrong" +
                            (wrong ? " (first: " + first + ")" : std::string()));

    // the manual registers drive the ports, and the read-only registers show them
    const Register& mt = reg("manual_taps");
    const Register& mth = reg("manual_threshold");
    loop.write(mt.address, put(mt, "h1", 42) | put(mt, "h2", sign_magnitude(-5, 6)) | put(mt, "h3", sign_magnitude(19, 6)));
    loop.write(mth.address, put(mth, "thr", sign_magnitude(-165, 9)) | put(mth, "cal", 1) | put(mth, "fsel", 1));
    for (int i = 0; i < kSlicers; ++i) {
        const Register& r = reg("manual_trim[" + std::to_string(i) + "]");
        loop.write(r.address, put(r, "code", sign_magnitude((i % 2 ? -1 : 1) * (7 * i + 1), 7)));
    }
    loop.write(control.address, manual | put(control, "ctle", 2));
    loop.run(2);
    const Codes k = loop.logic.codes();
    bool ports = k.h1 == 42 && k.h2 == -5 && k.h3 == 19 && k.thr == -165 && k.cal && !k.frc && k.fsel && k.ctle == 2;
    for (int i = 0; i < kSlicers; ++i) ports = ports && k.trim[static_cast<std::size_t>(i)] == (i % 2 ? -1 : 1) * (7 * i + 1);
    const Register& taps = reg("taps");
    const std::uint32_t tv = loop.read(taps.address);
    bool shown = get(taps, "h1", tv) == 42 && get(taps, "h2", tv) == sign_magnitude(-5, 6) &&
                 get(taps, "h3", tv) == sign_magnitude(19, 6) &&
                 get(reg("threshold"), "thr", loop.read(address("threshold"))) == sign_magnitude(-165, 9);
    for (int i = 0; i < kSlicers; ++i) {
        const Register& r = reg("trim[" + std::to_string(i) + "]");
        shown = shown && get(r, "code", loop.read(r.address)) == sign_magnitude((i % 2 ? -1 : 1) * (7 * i + 1), 7);
    }
    const std::uint32_t state_manual = get(status, "state", loop.read(status.address));
    c.check(ports && shown && state_manual == 0,
            std::string("manual codes ") + (ports ? "on" : "NOT on") + " the ports, " + (shown ? "shown" : "NOT shown") +
                " in taps, threshold and trim; state " + std::to_string(state_manual) + " (0, idle)");

    // manual cleared: idle until start; start: calibration with P forced
    loop.write(control.address, put(control, "ctle", kCtle));
    loop.run(4);
    const std::uint32_t state_cleared = get(status, "state", loop.read(status.address));
    loop.write(control.address, put(control, "ctle", kCtle) | put(control, "start", 1));
    loop.run(4);
    const std::uint32_t state_started = get(status, "state", loop.read(status.address));
    c.check(state_cleared == 0 && state_started == 1, "state " + std::to_string(state_cleared) +
                                                          " after manual cleared (0), " + std::to_string(state_started) +
                                                          " after start (1)");

    // pslverr: an address with no register, and a write to a read-only register
    const bool unmapped = ends_in_slave_error(loop, false, 0x34);
    const std::uint32_t before = loop.read(address("train_cycles"));
    const bool read_only = ends_in_slave_error(loop, true, address("train_cycles"));
    c.check(unmapped && read_only, std::string("pslverr ") + (unmapped ? "on" : "NOT on") + " a read of 0x34, " +
                                       (read_only ? "on" : "NOT on") + " a write to train_cycles (read " +
                                       std::to_string(before) + ")");
}

// The 8:16 pipeline: a word's earlier byte, taken on the falling edge of clk, and its later byte, on the
// rising edge, reach the word register together. register_cycles counts word clocks from the demux's edge
// that delivers the earlier byte to the word at the logic's output: clk falls a quarter of a word clock
// after that edge (clkw toggles on clkb's falling edge, in the middle of the byte), and the logic's part is
// counted here in half word clocks, from that falling edge to the rising edge that loads the word.
void word_pipeline(Case& c, double& register_cycles)
{
    Logic logic;
    logic.set_reset(true);
    for (int i = 0; i < 4; ++i) logic.clock(0, 0, 0, 0);
    logic.set_reset(false);
    for (int i = 0; i < 4; ++i) logic.clock(0, 0, 0, 0);
    logic.clock(0xa5, 1, 0x3c, 2);  // the marked word: its falling edge is half clock 0
    int half_clocks = -1;
    for (int i = 0; i < 8 && half_clocks < 0; ++i) {
        if (logic.word() == 0x3ca5 && logic.eword() == 0x9) half_clocks = 2 * i + 1;
        logic.clock(0, 0, 0, 0);
    }
    const bool next_clean = logic.word() == 0 && logic.eword() == 0;
    if (c.check(half_clocks > 0 && next_clean, "word 0x3ca5, eword 0x9 (earlier byte low) after " +
                                                   std::to_string(half_clocks) + " half word clocks" +
                                                   (next_clean ? "" : ", the next word not clean")))
        register_cycles = 0.25 + half_clocks / 2.0;
    c.note("register_cycles " + fixed(register_cycles, 2) + " word clocks (0.25 to the falling edge, then " +
           std::to_string(half_clocks) + " half)");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string tt_path = "tests/cases/fits_tt.txt", cold_path = "tests/cases/fits_ss_cold.txt",
                hot_path = "tests/cases/fits_ss_hot.txt", lsb_path = "tests/cases/fits_ss_hot_rlo.txt", only;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (i + 1 >= argc) {
            std::fprintf(stderr, "logic_bench: option %s has no value\n", a.c_str());
            return 2;
        }
        const std::string v = argv[++i];
        if (a == "--tt") tt_path = v;
        else if (a == "--cold") cold_path = v;
        else if (a == "--hot") hot_path = v;
        else if (a == "--lsb") lsb_path = v;
        else if (a == "--case") only = v;
        else {
            std::fprintf(stderr, "usage: logic_bench [--tt FITS] [--cold FITS] [--hot FITS] [--lsb FITS] [--case NAME]\n");
            return 2;
        }
    }
    Corner tt, cold, hot, lsb;
    load(tt, tt_path);
    load(cold, cold_path);
    load(hot, hot_path);
    load(lsb, lsb_path);

    double register_cycles = -1;
    const std::vector<std::pair<std::string, std::function<void(Case&)>>> cases = {
        {"word_pipeline", [&](Case& c) { word_pipeline(c, register_cycles); }},
        {"training_tt", [&](Case& c) { training_tt(c, tt); }},
        {"latency3_noise", [&](Case& c) { latency_noise(c, tt); }},
        {"calibration_pair_20mv", [&](Case& c) { calibration_pair(c, tt); }},
        {"calibration_out_of_reach", [&](Case& c) { calibration_out_of_reach(c, tt); }},
        {"idle_zeros", [&](Case& c) { idle_far_end(c, tt, FarEnd::Pattern::zeros); }},
        {"idle_1010", [&](Case& c) { idle_far_end(c, tt, FarEnd::Pattern::alternating); }},
        {"prbs_zeros", [&](Case& c) { prbs_zeros(c, tt); }},
        {"prbs7_errors", [&](Case& c) { prbs_errors(c, tt, false); }},
        {"prbs31_errors", [&](Case& c) { prbs_errors(c, tt, true); }},
        {"idle_after_trained", [&](Case& c) { idle_after_trained(c, tt); }},
        {"cold_to_hot", [&](Case& c) { cold_to_hot(c, cold, hot); }},
        {"error_threshold_reach", [&](Case& c) { error_threshold_reach(c, lsb); }},
        {"negative_first_post_cursor", [&](Case& c) { negative_first_post_cursor(c, tt); }},
        {"registers_reset", [&](Case& c) { registers_reset(c, tt); }},
        {"registers_access", [&](Case& c) { registers_access(c, tt); }},
    };
    int failures = 0, scenarios = 0;
    for (const auto& entry : cases) {
        if (!only.empty() && entry.first != only) continue;
        Case c(entry.first);
        try {
            entry.second(c);
        } catch (const std::exception& e) {
            c.check(false, std::string("could not run: ") + e.what());
        }
        c.print();
        std::fflush(stdout);
        failures += c.failures();
        ++scenarios;
    }
    if (scenarios == 0) {
        std::fprintf(stderr, "logic_bench: no case %s\n", only.c_str());
        return 2;
    }
    std::printf("failures = %d\n", failures);
    std::printf("scenarios = %d\n", scenarios);
    if (register_cycles >= 0) std::printf("register_cycles = %g\n", register_cycles);
    return std::fflush(stdout) == 0 ? 0 : 1;
}

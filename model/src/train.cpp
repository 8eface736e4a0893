// Training by the Verilated logic: one CTLE code, the sweep over the eight, and the speed bench.
#include <algorithm>
#include <array>
#include <cstdio>
#include <ctime>
#include <deque>
#include <fstream>
#include <memory>
#include <sstream>

#include "logic.hpp"
#include "modes.hpp"
#include "prbs.hpp"
#include "train.hpp"

namespace unaroll {

namespace {

class PatternSource : public BitSource {
public:
    explicit PatternSource(const std::string& name) : prbs_(Prbs::named(name)) {}
    int next() override { return prbs_.next(); }

private:
    Prbs prbs_;
};

TrainOptions read_options(Options& opt)
{
    TrainOptions t;
    t.latency = static_cast<int>(opt.whole("latency", t.latency));
    if (t.latency < 1 || t.latency > 64) fail("--latency must be 1 to 64 word clocks");
    t.pattern = opt.text("pattern", t.pattern);
    Prbs::named(t.pattern);
    t.max_words = opt.whole("max-words", t.max_words);
    t.settle_words = opt.whole("settle-words", t.settle_words);
    t.check_words = opt.whole("check-words", t.check_words);
    t.prbs31_bits = opt.whole("prbs31-bits", t.prbs31_bits);
    t.window_ps = eye_window(opt);
    if (t.max_words < 1 || t.settle_words < 0 || t.check_words < 1 || t.prbs31_bits < 1024)
        fail("word and bit counts must be positive (prbs31-bits at least 1024)");
    return t;
}

// The lane, the pipeline of `latency` word clocks and the logic, one word clock a call.
class Harness {
public:
    Harness(const Fits& fits, double instant, const TrainOptions& t)
        : lane(fits, instant, Impairments{}), source_(t.pattern)
    {
        // a word sliced after a code change reaches the logic's word register L word clocks after the change
        for (int i = 1; i < t.latency; ++i) pipe_.push_back({0, 0, 0, 0});
        lane.start(source_);
    }

    void word()
    {
        const Codes c = logic.codes();
        if (c != lane.codes()) lane.set_codes(c);
        unsigned d = 0, e = 0;
        for (int j = 0; j < 16; ++j) {
            const Bit b = lane.next(source_);
            d |= static_cast<unsigned>(b.d) << j;
            if (b.e >= 0) e |= static_cast<unsigned>(b.e) << (j / 4);
            if (counting) {
                errors += b.d != b.sent;
                ++checked;
            }
        }
        pipe_.push_back({static_cast<std::uint8_t>(d & 0xff), static_cast<std::uint8_t>(e & 3),
                         static_cast<std::uint8_t>(d >> 8), static_cast<std::uint8_t>((e >> 2) & 3)});
        const auto w = pipe_.front();
        pipe_.pop_front();
        logic.clock(w[0], w[1], w[2], w[3]);
        ++words;
    }

    Lane lane;
    Logic logic;
    long words = 0;
    bool counting = false;
    long errors = 0, checked = 0;

private:
    PatternSource source_;
    std::deque<std::array<std::uint8_t, 4>> pipe_;
};

void trace_line(std::ofstream& out, long word, const Codes& c, const Flags& f)
{
    out << word << " " << c.cal << " " << c.frc << " " << c.fsel << " " << f.trained << " " << f.failed << " " << c.h1
        << " " << c.h2 << " " << c.h3 << " " << c.thr;
    for (int t : c.trim) out << " " << t;
    out << "\n";
}

void add_run(Figures& figs, const std::string& prefix, const TrainRun& r)
{
    if (r.trained) figs.add(prefix + "train_cycles", static_cast<double>(r.train_cycles));
    figs.add(prefix + "train_flags", r.flags.count());
    figs.add(prefix + "trained", r.flags.trained && r.trained ? 1 : 0);
    figs.add(prefix + "failed", r.flags.failed ? 1 : 0);
    figs.add(prefix + "cal_fail", r.flags.cal_fail);
    figs.add(prefix + "adapt_fail", r.flags.adapt_fail ? 1 : 0);
    figs.add(prefix + "h1_code", r.codes.h1);
    figs.add(prefix + "h2_code", r.codes.h2);
    figs.add(prefix + "h3_code", r.codes.h3);
    figs.add(prefix + "thr_code", r.codes.thr);
    static const char* names[kSlicers] = {"s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "err"};
    for (std::size_t i = 0; i < kSlicers; ++i) figs.add(prefix + "trim_" + names[i], r.codes.trim[i]);
    if (r.trained && r.flags.trained) {
        figs.add(prefix + "bits_checked", static_cast<double>(r.bits_checked));
        figs.add(prefix + "bit_errors", static_cast<double>(r.bit_errors));
        figs.add(prefix + "prbs_locked", r.prbs_locked ? 1 : 0);
        figs.add(prefix + "prbs_errors", r.prbs_errors);
    }
}

}  // namespace

TrainRun train(const Fits& fits, int code, double instant, const TrainOptions& t)
{
    Harness h(fits, instant, t);
    std::ofstream trace;
    if (!t.trace.empty()) {
        trace.open(t.trace);
        if (!trace) fail(t.trace + ": cannot write the trace");
        trace << "# word cal frc fsel trained failed h1 h2 h3 thr trim_s0p s0n s1p s1n s2p s2n s3p s3n err\n";
    }

    // reset with data flowing, then training restarted at this CTLE code
    h.logic.set_reset(true);
    for (long i = 0; i < t.reset_words; ++i) h.word();
    h.logic.set_reset(false);
    h.words = 0;
    if (!t.from_reset) h.logic.write(regs::control(), regs::control_start_ctle(code));

    TrainRun r;
    long settled = -1;
    Codes last_codes;
    while (h.words < t.max_words) {
        h.word();
        const Flags f = h.logic.flags();
        if (trace.is_open() && (h.words % 16 == 0 || h.logic.codes() != last_codes)) {
            last_codes = h.logic.codes();
            trace_line(trace, h.words, last_codes, f);
        }
        if (f.trained && !r.trained) {
            r.trained = true;
            r.train_cycles = h.words;
            settled = h.words + t.settle_words;
        }
        if (f.failed || (r.trained && h.words >= settled)) break;
    }
    r.flags = h.logic.flags();
    r.codes = h.logic.codes();
    if (r.trained && r.flags.trained && !r.flags.failed) {
        // the logic's PRBS checker against the model's own count of wrong decisions
        h.logic.write(regs::prbs_control(), regs::prbs_select_clear(t.pattern == "prbs31"));
        while (!h.logic.idle()) h.word();
        h.counting = true;
        for (long i = 0; i < t.check_words; ++i) h.word();
        h.counting = false;
        const std::size_t lock = h.logic.read(regs::prbs_status());
        const std::size_t errs = h.logic.read(regs::prbs_errors());
        while (!h.logic.idle()) h.word();
        r.prbs_locked = regs::prbs_locked(h.logic.result(lock));
        r.prbs_errors = h.logic.result(errs);
        r.bit_errors = h.errors;
        r.bits_checked = h.checked;
        r.flags = h.logic.flags();
        r.codes = h.logic.codes();
        h.lane.set_codes(r.codes);
        if (t.eye) r.eye = report_eye(h.lane, r.eye_figures, "", t.prbs31_bits, t.window_ps, t.bathtub);
    }
    return r;
}

// The CTLE code on the logic's port while it is held in reset: the control register's reset value.
int reset_code()
{
    Logic logic;
    logic.set_reset(true);
    logic.clock(0, 0, 0, 0);
    return logic.codes().ctle;
}

void run_train(const Fits& fits, Options& opt, Figures& figs)
{
    TrainOptions t = read_options(opt);
    t.from_reset = opt.text("code") == "reset";
    const int code = t.from_reset ? reset_code() : ctle_code(opt);
    const bool given = opt.has("instant");
    const double instant_given = given ? opt.number("instant") : 0.0;
    t.trace = opt.text("trace", "");
    t.bathtub = opt.text("bathtub", "");
    opt.done();
    double instant = instant_given;
    if (!given) {
        Lane probe(fits, (fits.pad_t0_ps + fits.pad_end_ps()) / 2, Impairments{});
        instant = find_centre(probe, code).instant_ps;
    }
    const TrainRun r = train(fits, code, instant, t);
    figs.add("ctle_code", code);
    figs.add("instant_ps", instant);
    add_run(figs, "", r);
    for (const auto& f : r.eye_figures.entries()) figs.add(f.first, f.second);
}

void run_sweep(const Fits& fits, Options& opt, Figures& figs)
{
    TrainOptions t = read_options(opt);
    const std::string trace = opt.text("trace", "");
    const std::string tub = opt.text("bathtub", "");
    opt.done();
    Lane probe(fits, (fits.pad_t0_ps + fits.pad_end_ps()) / 2, Impairments{});
    std::array<std::unique_ptr<TrainRun>, kCodes> runs;
    std::array<double, kCodes> instants{};
    int best = -1;
    for (int c = 0; c < kCodes; ++c) {
        try {
            instants[static_cast<std::size_t>(c)] = find_centre(probe, c).instant_ps;
        } catch (const ModelError& e) {
            std::fprintf(stderr, "sweep: CTLE code %d not trained: %s\n", c, e.what());
            continue;
        }
        runs[static_cast<std::size_t>(c)] = std::make_unique<TrainRun>(train(fits, c, instants[static_cast<std::size_t>(c)], t));
        const TrainRun& r = *runs[static_cast<std::size_t>(c)];
        if (!(r.trained && r.flags.trained)) continue;
        if (best < 0) {
            best = c;
            continue;
        }
        const TrainRun& b = *runs[static_cast<std::size_t>(best)];
        if (r.eye.width_ui > b.eye.width_ui || (r.eye.width_ui == b.eye.width_ui && r.eye.inner_mv > b.eye.inner_mv))
            best = c;
    }
    for (int c = 0; c < kCodes; ++c) {
        const std::string p = "code" + std::to_string(c) + "_";
        const auto& r = runs[static_cast<std::size_t>(c)];
        figs.add(p + "trained", r && r->trained && r->flags.trained ? 1 : 0);
        if (!r) continue;
        figs.add(p + "instant_ps", instants[static_cast<std::size_t>(c)]);
        if (r->trained) figs.add(p + "train_cycles", static_cast<double>(r->train_cycles));
        figs.add(p + "train_flags", r->flags.count());
        if (r->trained && r->flags.trained) {
            figs.add(p + "eye_width_ui", r->eye.width_ui);
            figs.add(p + "eye_inner_mv", r->eye.inner_mv);
        }
    }
    if (best < 0) fail("no CTLE code trained");
    // the chosen code once more, with its trace and bathtub files
    TrainOptions tc = t;
    tc.trace = trace;
    tc.bathtub = tub;
    const TrainRun& r = trace.empty() && tub.empty() ? *runs[static_cast<std::size_t>(best)]
                                                     : *(runs[static_cast<std::size_t>(best)] = std::make_unique<TrainRun>(
                                                             train(fits, best, instants[static_cast<std::size_t>(best)], tc)));
    figs.add("ctle_code", best);
    figs.add("instant_ps", instants[static_cast<std::size_t>(best)]);
    add_run(figs, "", r);
    for (const auto& f : r.eye_figures.entries()) figs.add(f.first, f.second);
}

// Seed n of the noise and jitter: noise seed 1000 + n, jitter seed 2000 + n.
void run_seeds(const Fits& fits, Options& opt, Figures& figs)
{
    const int code = ctle_code(opt);
    const bool given = opt.has("instant");
    const double instant_given = given ? opt.number("instant") : 0.0;
    const long count = opt.whole("seeds");
    if (count < 1 || count > 999) fail("--seeds must be 1 to 999");
    TrainOptions t = read_options(opt);
    t.eye = false;
    opt.done();
    double instant = instant_given;
    if (!given) {
        Lane probe(fits, (fits.pad_t0_ps + fits.pad_end_ps()) / 2, Impairments{});
        instant = find_centre(probe, code).instant_ps;
    }
    figs.add("ctle_code", code);
    figs.add("instant_ps", instant);
    figs.add("seeds", static_cast<double>(count));

    long trained = 0, flags = 0, longest = -1, longest_seed = 0, untrained_seed = 0;
    long bit_errors = 0, prbs_errors = 0, locked = 0;
    for (long n = 1; n <= count; ++n) {
        Fits f = fits;
        f.noise_seed = 1000 + static_cast<std::uint64_t>(n);
        f.jitter_seed = 2000 + static_cast<std::uint64_t>(n);
        const TrainRun r = train(f, code, instant, t);
        add_run(figs, "seed" + std::to_string(n) + "_", r);
        flags += r.flags.count();
        if (!(r.trained && r.flags.trained)) {
            if (!untrained_seed) untrained_seed = n;
            continue;
        }
        ++trained;
        if (r.train_cycles > longest) {
            longest = r.train_cycles;
            longest_seed = n;
        }
        bit_errors += r.bit_errors;
        prbs_errors += r.prbs_errors;
        locked += r.prbs_locked;
    }
    figs.add("seeds_trained", static_cast<double>(trained));
    figs.add("seeds_train_flags", static_cast<double>(flags));
    // the worst seed: the first that did not train, or else the longest training
    if (trained == count) figs.add("seeds_worst_train_cycles", static_cast<double>(longest));
    figs.add("seeds_worst_seed", static_cast<double>(untrained_seed ? untrained_seed : longest_seed));
    figs.add("seeds_prbs_locked", static_cast<double>(locked));
    figs.add("seeds_prbs_errors", static_cast<double>(prbs_errors));
    figs.add("seeds_bit_errors", static_cast<double>(bit_errors));
}

void run_bench(const Fits& fits, Options& opt, Figures& figs)
{
    const std::string dir = opt.text("lane-run");
    const int code = opt.has("code") ? ctle_code(opt) : 5;
    const long words = opt.whole("words", 200000);
    opt.done();

    // the transistor lane's run: CPU time from GNU time -v, bits sent from the lane's meas.spec
    double user = -1, system = -1;
    {
        std::ifstream in(dir + "/time.txt");
        if (!in) fail(dir + "/time.txt: cannot open (GNU time -v output of the lane run)");
        std::string line;
        while (std::getline(in, line)) {
            const auto colon = line.rfind(':');
            if (colon == std::string::npos) continue;
            double v;
            std::string value = line.substr(colon + 1);
            value.erase(0, value.find_first_not_of(' '));
            if (line.find("User time (seconds)") != std::string::npos && parse_number(value, v)) user = v;
            if (line.find("System time (seconds)") != std::string::npos && parse_number(value, v)) system = v;
        }
        if (user < 0 || system < 0) fail(dir + "/time.txt: no user and system time");
    }
    long lane_bits = -1;
    {
        std::ifstream in(dir + "/lane/meas.spec");
        if (!in) fail(dir + "/lane/meas.spec: cannot open");
        std::string line;
        while (std::getline(in, line))
            if (line.rfind("bits = ", 0) == 0) lane_bits = static_cast<long>(line.size() - 7);
        if (lane_bits <= 0) fail(dir + "/lane/meas.spec: no bits");
    }

    // the model: lane alone, then lane with the logic, each for the same number of word clocks
    Lane probe(fits, (fits.pad_t0_ps + fits.pad_end_ps()) / 2, Impairments{});
    const double instant = find_centre(probe, code).instant_ps;
    TrainOptions t;
    std::clock_t c0 = std::clock();
    {
        Lane lane(fits, instant, Impairments{});
        Codes c;
        c.ctle = code;
        lane.set_codes(c);
        PatternSource src("prbs31");
        lane.start(src);
        long ones = 0;
        for (long i = 0; i < 16 * words; ++i) ones += lane.next(src).d;
        if (ones == 0) fail("bench: the lane decided no 1");
    }
    const double cpu_lane = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    c0 = std::clock();
    {
        Harness h(fits, instant, t);
        h.logic.set_reset(true);
        for (int i = 0; i < 8; ++i) h.word();
        h.logic.set_reset(false);
        h.logic.write(regs::control(), regs::control_start_ctle(code));
        for (long i = 0; i < words; ++i) h.word();
    }
    const double cpu = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    if (!(cpu > 0 && cpu_lane > 0)) fail("bench: CPU time too short to measure; give more --words");
    const double bits = 16.0 * static_cast<double>(words);
    const double lane_cpu = user + system;
    figs.add("model_bits", bits);
    figs.add("model_cpu_s", cpu);
    figs.add("model_bits_per_cpu_s", bits / cpu);
    figs.add("model_no_logic_bits_per_cpu_s", bits / cpu_lane);
    figs.add("lane_cpu_s", lane_cpu);
    figs.add("lane_bits", static_cast<double>(lane_bits));
    figs.add("lane_cpu_s_per_bit", lane_cpu / static_cast<double>(lane_bits));
    figs.add("model_speedup", bits / cpu * lane_cpu / static_cast<double>(lane_bits));
}

}  // namespace unaroll

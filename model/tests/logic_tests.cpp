// Known answers of training by the Verilated logic: logic_tests CASE WORKDIR
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

#include "eye.hpp"
#include "synthetic.hpp"
#include "train.hpp"

using namespace unaroll;

namespace {

std::string work;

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

// cursors 3 / 100 / h1 / 10 / -5 / 2 mV on plateaus of +-20 ps around 300 ps + m UI
const double kInstant = 300.0;
test::Synthetic isi_pulse(double h1 = 30)
{
    const std::map<int, double> c = {{-1, 3}, {0, 100}, {1, h1}, {2, 10}, {3, -5}, {4, 2}};
    test::Synthetic s;
    s.t0 = -200;
    s.t1 = 1500;
    s.dt = 0.5;
    std::vector<std::pair<double, double>> pts;
    for (int m = -2; m <= 5; ++m) {
        const double v = c.count(m) ? c.at(m) : 0.0;
        pts.emplace_back(kInstant + m * 62.5 - 20, v);
        pts.emplace_back(kInstant + m * 62.5 + 20, v);
    }
    s.pad = test::segments(pts);
    return s;
}

// training at CTLE code 3 (the register's reset value is 5: the write must land), or from reset
TrainRun run(const std::string& name, const test::Synthetic& s, bool from_reset = false)
{
    test::write(work + "/" + name, s);
    const Fits f = Fits::read(work + "/" + name);
    TrainOptions t;
    t.prbs31_bits = 4096;
    t.from_reset = from_reset;
    return train(f, 3, kInstant, t);
}

const char* const kNames[kSlicers] = {"s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "err"};

void train_known_codes()
{
    // h1 30 mV is code 15 at 2 mV a code; taps at 1 mV a code cancel h2 = 10 and h3 = -5 mV
    const TrainRun r = run("known.fits", isi_pulse());
    if (!r.trained) bad("not trained");
    near("train_flags", r.flags.count(), 0, 0);
    near("train_cycles under the row's 50,000", r.train_cycles < 50000 ? 0 : 1, 0, 0);
    near("h1 code", r.codes.h1, 15, 1);
    near("h2 code", r.codes.h2, 10, 1);
    near("h3 code", r.codes.h3, -5, 1);
    near("CTLE code as written", r.codes.ctle, 3, 0);
    near("PRBS checker locked", r.prbs_locked, 1, 0);
    near("PRBS checker errors", r.prbs_errors, 0, 0);
    near("model's own errors", static_cast<double>(r.bit_errors), 0, 0);
}

void train_negative_h1()
{
    // a first post-cursor of -30 mV puts T- (130 mV) above T+ (70 mV): h1 held at 0, taps as before
    const TrainRun r = run("negative.fits", isi_pulse(-30));
    if (!r.trained) bad("not trained");
    near("train_flags", r.flags.count(), 0, 0);
    near("h1 code", r.codes.h1, 0, 0);
    near("h2 code", r.codes.h2, 10, 1);
    near("h3 code", r.codes.h3, -5, 1);
    near("PRBS checker errors", r.prbs_errors, 0, 0);
}

void train_from_reset()
{
    // no start written: the logic trains at the control register's reset code, 5
    const TrainRun r = run("reset.fits", isi_pulse(), true);
    if (!r.trained) bad("not trained");
    near("CTLE code from reset", r.codes.ctle, 5, 0);
    near("train_flags", r.flags.count(), 0, 0);
    near("h1 code", r.codes.h1, 15, 1);
}

void train_compressed()
{
    // the levels T+ and T- lie at G f(130) and G f(70): h1 is their half difference, 15.6 mV (code 8)
    test::Synthetic s = isi_pulse();
    s.compression = "compression = rapp\ncompression.knee_mv = 150\ncompression.order = 1";
    s.kick = "kick = line\nkick.gain[4] = 0.9 0.9 0.9 0.9\nkick.offset_mv[4] = 0 0 0 0";
    const TrainRun r = run("compressed.fits", s);
    const Fits f = Fits::read(work + "/compressed.fits");
    Lane lane(f, kInstant, Impairments{false, false, false});
    const Asked a = asked_codes(lane, 3, kInstant);
    if (!r.trained) bad("not trained");
    near("train_flags", r.flags.count(), 0, 0);
    near("h1 code", r.codes.h1, a.h1, 1);
    near("h2 code", r.codes.h2, a.h2, 1);
    near("h3 code", r.codes.h3, a.h3, 1);
    near("PRBS checker errors", r.prbs_errors, 0, 0);
}

void error_threshold_reach()
{
    // design review R4: at the smallest h1 LSB of the corners (1.88 mV) with c + h1 = 250 mV the error
    // threshold must reach T+ (133 codes) and h1 end within one code of its optimum, 50 / 1.88 = 26.6
    test::Synthetic s = isi_pulse();
    s.h1_step = s.err_step = 1.88;
    std::vector<std::pair<double, double>> pts;
    for (int m = -2; m <= 3; ++m) {
        const double v = m == 0 ? 200.0 : (m == 1 ? 50.0 : 0.0);
        pts.emplace_back(kInstant + m * 62.5 - 20, v);
        pts.emplace_back(kInstant + m * 62.5 + 20, v);
    }
    s.pad = test::segments(pts);
    const TrainRun r = run("reach250.fits", s);
    if (!r.trained) bad("not trained");
    near("train_flags", r.flags.count(), 0, 0);
    near("h1 code", r.codes.h1, 50 / 1.88, 1.0);
}

void trim_known_offsets()
{
    // offsets of both signs within the trim's 63 mV reach: each trimmed to within about a step (1 mV)
    const double off[kSlicers] = {20, -20, 13, -7, 0, 30, -30, 5, 10};
    test::Synthetic s = isi_pulse();
    std::string line = "offset_mv[9] =";
    for (double o : off) line += " " + std::to_string(o);
    s.extra["+offsets"] = line;
    const TrainRun r = run("offsets.fits", s);
    if (!r.trained) bad("not trained");
    for (std::size_t i = 0; i < kSlicers; ++i)
        near(std::string("residual offset of ") + kNames[i], off[i] + r.codes.trim[i] * 1.0, 0, 1.5);
}

void cal_fail_out_of_reach()
{
    // 80 mV on s1N, beyond the trim's 63 mV: that slicer's cal_fail, and no other
    test::Synthetic s = isi_pulse();
    s.extra["+offsets"] = "offset_mv[9] = 0 0 0 80 0 0 0 0 0";
    const TrainRun r = run("reach.fits", s);
    near("cal_fail", r.flags.cal_fail, 1u << 3, 0);
    if (r.flags.count() < 1) bad("no flag counted");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 3) {
        std::fprintf(stderr, "usage: logic_tests CASE WORKDIR\n");
        return 2;
    }
    work = argv[2];
    if (std::system(("mkdir -p '" + work + "'").c_str()) != 0) bad("cannot make " + work);
    const std::map<std::string, void (*)()> cases = {{"train_known_codes", train_known_codes},
                                                     {"train_negative_h1", train_negative_h1},
                                                     {"train_from_reset", train_from_reset},
                                                     {"train_compressed", train_compressed},
                                                     {"error_threshold_reach", error_threshold_reach},
                                                     {"trim_known_offsets", trim_known_offsets},
                                                     {"cal_fail_out_of_reach", cal_fail_out_of_reach}};
    const auto it = cases.find(argv[1]);
    if (it == cases.end()) bad(std::string("no case ") + argv[1]);
    try {
        it->second();
    } catch (const std::exception& e) {
        bad(std::string(argv[1]) + ": " + e.what());
    }
    std::fprintf(stderr, "ok: %s\n", argv[1]);
    return 0;
}

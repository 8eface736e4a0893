// The modes that need no logic: the sampling instant, the eye at given codes, the replay.
#include "modes.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace unaroll {

namespace {

constexpr long kPrbs7Bits = 4 * 127;  // every bit of the period at every slice
constexpr double kTargetBer = 1e-12;
constexpr double kBathtubStep = 0.5;  // ps

std::string signed_ps(double v)
{
    const long r = std::lround(v);
    return (r < 0 ? "m" : "p") + std::to_string(std::labs(r)) + "ps";
}

}  // namespace

int ctle_code(Options& opt)
{
    const long c = opt.whole("code");
    if (c < 0 || c >= kCodes) fail("--code " + std::to_string(c) + " is not a CTLE code 0..7");
    return static_cast<int>(c);
}

void run_centre(const Fits& fits, Options& opt, Figures& figs)
{
    const int code = ctle_code(opt);
    opt.done();
    Lane lane(fits, (fits.pad_t0_ps + fits.pad_end_ps()) / 2, Impairments{});
    const Centre c = find_centre(lane, code);
    figs.add("ctle_code", code);
    figs.add("instant_ps", c.instant_ps);
    figs.add("isi_eye_mv", c.eye_mv);
    figs.add("isi_left_ps", c.left_ps - c.instant_ps);
    figs.add("isi_right_ps", c.right_ps - c.instant_ps);
    figs.add("h1_code", c.h1);
    figs.add("h2_code", c.h2);
    figs.add("h3_code", c.h3);
}

double eye_window(Options& opt)
{
    const double w = opt.number("window", kEyeWindowPs);
    if (w < 0 || w > 20) fail("--window must be 0 to 20 ps");
    return w;
}

EyeReport report_eye(Lane& lane, Figures& figs, const std::string& prefix, long prbs31_bits, double window_ps,
                     const std::string& bathtub_file)
{
    // inner eye at the codes, noise, jitter and offsets left out (the meas/ definition)
    Lane quiet(lane.fits(), lane.instant_ps(), Impairments{false, false, false});
    quiet.set_codes(lane.codes());
    const InnerEye e7 = pattern_eye(quiet, "prbs7", kPrbs7Bits, window_ps);
    const InnerEye e31 = pattern_eye(quiet, "prbs31", prbs31_bits, window_ps);
    figs.add(prefix + "eye_inner_prbs7_mv", e7.inner_mv);
    figs.add(prefix + "eye_inner_prbs31_mv", e31.inner_mv);
    for (int k = 0; k < kSlices; ++k)
        figs.add(prefix + "eye_slice" + std::to_string(k) + "_prbs31_mv", e31.slice_mv[static_cast<std::size_t>(k)]);
    figs.add(prefix + "eye_inner_mv", std::min(e7.inner_mv, e31.inner_mv));
    figs.add(prefix + "eye_point_mv", std::min(e7.point_mv, e31.point_mv));
    figs.add(prefix + "eye_window_ps", window_ps);

    // bathtub with this lane's offsets and trims; noise and jitter as Gaussian tails
    const Bathtub b7 = bathtub(lane, "prbs7", kPrbs7Bits, kTargetBer, kBathtubStep);
    const Bathtub b31 = bathtub(lane, "prbs31", prbs31_bits, kTargetBer, kBathtubStep);
    for (const auto& pb : {std::make_pair(std::string("prbs7"), &b7), std::make_pair(std::string("prbs31"), &b31)}) {
        const Bathtub& b = *pb.second;
        for (std::size_t i = 0; i < b.offset_ps.size(); ++i)
            if (std::abs(std::remainder(b.offset_ps[i], 2.0)) < 1e-9)
                figs.add(prefix + "bathtub_" + pb.first + "_" + signed_ps(b.offset_ps[i]), b.log10_ber[i]);
        figs.add(prefix + "bathtub_" + pb.first + "_left_ps", b.left_ps);
        figs.add(prefix + "bathtub_" + pb.first + "_right_ps", b.right_ps);
        figs.add(prefix + "eye_width_" + pb.first + "_ui", b.width_ui);
    }
    EyeReport r;
    r.inner_mv = std::min(e7.inner_mv, e31.inner_mv);
    r.width_ui = std::min(b7.width_ui, b31.width_ui);
    figs.add(prefix + "eye_width_ui", r.width_ui);

    if (!bathtub_file.empty()) {
        std::ofstream out(bathtub_file);
        if (!out) fail(bathtub_file + ": cannot write the bathtub");
        out << "# offset_ps log10_ber_prbs7 log10_ber_prbs31 (noise " << lane.fits().noise_mv << " mV rms, jitter "
            << lane.fits().jitter_ps << " ps rms)\n";
        for (std::size_t i = 0; i < b7.offset_ps.size(); ++i)
            out << b7.offset_ps[i] << " " << b7.log10_ber[i] << " " << b31.log10_ber[i] << "\n";
        if (!out) fail(bathtub_file + ": write error");
    }
    return r;
}

void run_eye(const Fits& fits, Options& opt, Figures& figs)
{
    const int code = ctle_code(opt);
    Lane lane(fits, (fits.pad_t0_ps + fits.pad_end_ps()) / 2, Impairments{});
    Centre c;
    if (opt.has("instant")) {
        c.instant_ps = opt.number("instant");
    } else {
        c = find_centre(lane, code);
    }
    Codes codes;
    codes.ctle = code;
    codes.h1 = static_cast<int>(opt.whole("h1", c.h1));
    codes.h2 = static_cast<int>(opt.whole("h2", c.h2));
    codes.h3 = static_cast<int>(opt.whole("h3", c.h3));
    const long bits31 = opt.whole("prbs31-bits", 1L << 16);
    const std::string tub = opt.text("bathtub", "");
    const double window = eye_window(opt);
    opt.done();
    Lane run(fits, c.instant_ps, Impairments{});
    run.set_codes(codes);
    figs.add("ctle_code", code);
    figs.add("instant_ps", c.instant_ps);
    figs.add("h1_code", codes.h1);
    figs.add("h2_code", codes.h2);
    figs.add("h3_code", codes.h3);
    report_eye(run, figs, "", bits31, window, tub);
}

void run_replay(const Fits& fits, Options& opt, Figures& figs)
{
    Codes codes;
    codes.ctle = ctle_code(opt);
    codes.h1 = static_cast<int>(opt.whole("h1"));
    codes.h2 = static_cast<int>(opt.whole("h2"));
    codes.h3 = static_cast<int>(opt.whole("h3"));
    const double instant = opt.number("instant");
    const std::string text = opt.text("bits");
    const long warmup = opt.whole("warmup"), nbits = opt.whole("nbits");
    codes.thr = static_cast<int>(opt.whole("thr", 0));
    if (opt.has("trims")) {
        // the nine trims in the logic's order: s0p s0n s1p s1n s2p s2n s3p s3n err
        std::istringstream in(opt.text("trims"));
        std::string item;
        std::size_t i = 0;
        while (std::getline(in, item, ',')) {
            double v;
            if (i >= kSlicers || !parse_number(item, v) || v != std::floor(v)) fail("--trims must be nine whole numbers, comma-separated");
            codes.trim[i++] = static_cast<int>(v);
        }
        if (i != kSlicers) fail("--trims must be nine whole numbers, comma-separated");
    }
    const bool against = opt.has("against");
    const double lane_mv = against ? opt.number("against") : 0.0;
    const double window = eye_window(opt);
    const std::string samples_file = opt.text("samples", "");
    opt.done();
    std::vector<int> bits;
    for (char ch : text) {
        if (ch != '0' && ch != '1') fail("--bits holds '" + std::string(1, ch) + "', not only 0 and 1");
        bits.push_back(ch - '0');
    }
    Lane lane(fits, instant, Impairments{false, false, false});
    lane.set_codes(codes);
    std::vector<double> samples;
    const InnerEye e = replay(lane, bits, warmup, nbits, window, &samples);
    if (!samples_file.empty()) {
        // each bit's slicer input at the instant, for a comparison with the lane's own summer outputs
        std::ofstream out(samples_file);
        if (!out) fail(samples_file + ": cannot write the samples");
        out << "# bit slice sent previous v_mv (instant " << instant << " ps)\n";
        for (std::size_t n = 0; n < samples.size(); ++n)
            out << n << " " << (n & 3) << " " << bits[n] << " " << (n ? bits[n - 1] : 0) << " " << samples[n] << "\n";
        if (!out) fail(samples_file + ": write error");
    }
    figs.add("eye_inner_mv", e.inner_mv);
    for (int k = 0; k < kSlices; ++k) figs.add("eye_slice" + std::to_string(k) + "_mv", e.slice_mv[static_cast<std::size_t>(k)]);
    figs.add("eye_window_ps", window);
    figs.add("eye_point_mv", e.point_mv);
    figs.add("eye_bits", static_cast<double>(e.bits));
    figs.add("bit_errors", static_cast<double>(e.errors));
    if (against) {
        if (!(lane_mv > 0)) fail("--against must be the transistor lane's positive inner eye (mV)");
        figs.add("model_err_pct", 100 * std::abs(e.inner_mv - lane_mv) / lane_mv);
    }
}

}  // namespace unaroll

// unaroll_model: the bit-by-bit model of the lane around the Verilated logic (doc/model.md).
#include <cstdio>
#include <exception>
#include <string>

#include "eye.hpp"
#include "fits.hpp"
#include "modes.hpp"
#include "report.hpp"

namespace {

int usage()
{
    std::fprintf(stderr,
                 "usage: unaroll_model MODE FITS [--option value ...]\n"
                 "  centre  FITS --code C\n"
                 "  eye     FITS --code C [--instant PS] [--h1 N --h2 N --h3 N]\n"
                 "  replay  FITS --code C --h1 N --h2 N --h3 N --instant PS --bits 0110... --warmup N --nbits N\n"
                 "          [--thr N] [--trims N,...(9)] [--window PS] [--against MV] [--samples FILE]\n"
                 "  train   FITS --code C|reset [--instant PS] [--latency 3] [--pattern prbs31] [--max-words N]\n"
                 "          [--settle-words N] [--trace FILE] [--bathtub FILE]\n"
                 "  sweep   FITS [--latency 3] [--pattern prbs31] [--max-words N] [--settle-words N]\n"
                 "  seeds   FITS --code C --seeds N [--instant PS] [--latency 3] [--settle-words N]\n"
                 "  bench   FITS --lane-run DIR [--code C] [--words N]\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace unaroll;
    if (argc < 3) return usage();
    const std::string mode = argv[1];
    try {
        const Fits fits = Fits::read(argv[2]);
        Options opt(argc, argv, 3);
        Figures figs;
        if (mode == "centre") run_centre(fits, opt, figs);
        else if (mode == "eye") run_eye(fits, opt, figs);
        else if (mode == "replay") run_replay(fits, opt, figs);
        else if (mode == "train") run_train(fits, opt, figs);
        else if (mode == "sweep") run_sweep(fits, opt, figs);
        else if (mode == "seeds") run_seeds(fits, opt, figs);
        else if (mode == "bench") run_bench(fits, opt, figs);
        else return usage();
        opt.done();
        if (!figs.print()) {
            std::fprintf(stderr, "unaroll_model %s: cannot write the figures\n", mode.c_str());
            return 1;
        }
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "unaroll_model %s: FAILED: %s\n", mode.c_str(), e.what());
        return 1;
    }
}

// unaroll_meas: the lane bench's measurements (see meas/README.md).
//
//   unaroll_meas eye|errors|latency|slack|energy|held|latch WAVE SPEC
//   unaroll_meas pattern PULSE SPEC
//   unaroll_meas worst min|max V1 V2 ...
//
// Figures go to stdout as 'name = number', all of them or none; a failure goes to stderr with exit 1,
// a usage error with exit 2.
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "meas.hpp"
#include "spec.hpp"
#include "wave.hpp"

namespace {

int usage()
{
    std::fprintf(stderr,
                 "usage: unaroll_meas eye|errors|latency|slack|energy|held|latch WAVE SPEC\n"
                 "       unaroll_meas pattern PULSE SPEC\n"
                 "       unaroll_meas worst min|max V1 V2 ...\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace unaroll;
    if (argc < 2) return usage();
    const std::string cmd = argv[1];
    try {
        Figures f;
        if (cmd == "worst") {
            if (argc < 4) return usage();
            f = worst(argv[2], std::vector<std::string>(argv + 3, argv + argc));
        } else {
            Figures (*measure)(const Wave&, const Spec&) = nullptr;
            if (cmd == "eye") measure = eye;
            else if (cmd == "errors") measure = errors;
            else if (cmd == "latency") measure = latency;
            else if (cmd == "slack") measure = slack;
            else if (cmd == "energy") measure = energy;
            else if (cmd == "held") measure = held;
            else if (cmd == "latch") measure = latch;
            else if (cmd == "pattern") measure = pattern;
            if (!measure || argc != 4) return usage();
            const Spec spec = Spec::read(argv[3]);
            const Wave wave = Wave::read(argv[2]);
            f = measure(wave, spec);
        }
        if (!f.print()) {
            std::fprintf(stderr, "unaroll_meas %s: cannot write the figures\n", cmd.c_str());
            return 1;
        }
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "unaroll_meas %s: FAILED: %s\n", cmd.c_str(), e.what());
        return 1;
    }
}

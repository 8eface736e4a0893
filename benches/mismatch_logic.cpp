// The logic's own calibration on the mismatch bench's slicers: the Verilated unaroll_logic (model/build)
// from reset, with every slicer deciding in calibration as its measured offset and trim code say.
//
//   mismatch_logic NOISE_MV LATENCY < offsets > codes
//
// Each input line is one sample: a name, a noise seed, the nine offsets in mV at the slicer input and the
// nine trim steps in mV, in the trim order (s0P s0N s1P s1N s2P s2N s3P s3N, error slicer). A slicer
// decides 1 when noise - offset - trim * step > 0 (doc/training.md: a positive trim code raises the
// threshold), with NOISE_MV rms of noise on every decision and the codes reaching the decisions LATENCY
// word clocks late.
// The logic runs with its registers' reset values until it leaves calibration (cal falls); each output
// line is the name, the word clocks it took, the cal_fail bits and the nine trim codes.
#include <array>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <iostream>
#include <random>
#include <sstream>
#include <string>

#include "logic.hpp"

namespace {

constexpr long kMaxWords = 20000;  // past the sequencer's calibration time-out

}  // namespace

int main(int argc, char** argv)
{
    using namespace unaroll;
    if (argc != 3) {
        std::fprintf(stderr, "usage: mismatch_logic NOISE_MV LATENCY < offsets\n");
        return 2;
    }
    const double noise_mv = std::atof(argv[1]);
    const int latency = std::atoi(argv[2]);
    if (noise_mv < 0 || latency < 0) {
        std::fprintf(stderr, "mismatch_logic: bad arguments\n");
        return 2;
    }
    std::string line;
    int samples = 0;
    while (std::getline(std::cin, line)) {
        if (line.empty()) continue;
        std::istringstream in(line);
        std::string name;
        unsigned long seed = 0;
        std::array<double, kSlicers> offset{}, step{};
        in >> name >> seed;
        for (double& v : offset) in >> v;
        for (double& v : step) in >> v;
        bool steps_ok = true;
        for (double v : step) steps_ok = steps_ok && v > 0;
        if (!in || !steps_ok) {
            std::fprintf(stderr, "mismatch_logic: unreadable line: %s\n", line.c_str());
            return 1;
        }
        // one noise stream a slicer, so that a slicer's codes do not move with another slicer's inputs
        std::array<std::mt19937_64, kSlicers> rng;
        for (std::size_t i = 0; i < rng.size(); ++i) rng[i].seed(seed * 16 + i);
        std::normal_distribution<double> gauss(0.0, 1.0);
        Logic logic;
        logic.set_reset(true);
        logic.clock(0, 0, 0, 0);
        logic.clock(0, 0, 0, 0);
        logic.set_reset(false);

        // the codes as the decisions see them, LATENCY word clocks late
        std::deque<Codes> pipe(static_cast<std::size_t>(latency) + 1, logic.codes());
        auto decide = [&](const Codes& c, int slicer) {
            const double v = noise_mv * gauss(rng[static_cast<std::size_t>(slicer)]) - offset[static_cast<std::size_t>(slicer)] -
                             c.trim[static_cast<std::size_t>(slicer)] * step[static_cast<std::size_t>(slicer)];
            return v > 0 ? 1u : 0u;
        };
        bool seen_cal = false;
        long words = 0;
        for (; words < kMaxWords; ++words) {
            const Codes now = logic.codes();
            if (now.cal) seen_cal = true;
            if (seen_cal && !now.cal) break;
            pipe.push_back(now);
            pipe.pop_front();
            const Codes& c = pipe.front();
            // two bytes a word: bit j from slice j mod 4, its P slicer (fsel = 1) or its N slicer, as the
            // forced muxes give them in calibration
            std::uint8_t q[2] = {0, 0}, e[2] = {0, 0};
            for (int b = 0; b < 2; ++b) {
                for (int j = 0; j < 8; ++j) {
                    const int k = j % 4;
                    const int slicer = 2 * k + (c.fsel ? 0 : 1);
                    q[b] = static_cast<std::uint8_t>(q[b] | (decide(c, slicer) << j));
                }
                e[b] = static_cast<std::uint8_t>(decide(c, 8) | (decide(c, 8) << 1));
            }
            logic.clock(q[0], e[0], q[1], e[1]);
        }
        if (!seen_cal || words >= kMaxWords) {
            std::fprintf(stderr, "mismatch_logic: %s: calibration did not end within %ld word clocks\n",
                         name.c_str(), kMaxWords);
            return 1;
        }
        const Codes c = logic.codes();
        std::printf("%s %ld %u", name.c_str(), words, logic.flags().cal_fail);
        for (int t : c.trim) std::printf(" %d", t);
        std::printf("\n");
        ++samples;
    }
    if (samples == 0) {
        std::fprintf(stderr, "mismatch_logic: no sample on the input\n");
        return 1;
    }
    return 0;
}

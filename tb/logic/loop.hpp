// The logic bench's closed loop: far end, the model's lane, the word pipe and the Verilated logic.
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "fits.hpp"
#include "lane.hpp"
#include "logic.hpp"
#include "prbs.hpp"

namespace bench {

using unaroll::Codes;
using unaroll::Fits;
using unaroll::Flags;
using unaroll::Lane;
using unaroll::Logic;

// What the far end sends. It keeps the bits it sent last, so that a lane put in place of another can be
// started on the same stream.
class FarEnd : public unaroll::BitSource {
public:
    enum class Pattern { prbs7, prbs31, zeros, alternating };

    explicit FarEnd(Pattern pattern);
    void set(Pattern pattern) { pattern_ = pattern; }
    Pattern pattern() const { return pattern_; }
    int next() override;
    // the last `bits` bits sent are sent again before new ones
    void repeat(int bits);

private:
    Pattern pattern_;
    unaroll::Prbs prbs7_, prbs31_;
    int alternate_ = 0;
    std::deque<int> sent_;     // newest last
    std::deque<int> again_;    // bits to send again, first first
};

// One word clock a call: the lane decides 16 bits at the logic's codes of the last word clock, the word
// waits in a pipe of latency - 1 words (so that the first word sliced with a new code reaches the logic's
// word register `latency` word clocks after the code changed, doc/training.md), and the logic takes its
// earlier byte on the falling edge of clk and the later one on the rising edge.
class Loop {
public:
    Loop(const Fits& fits, int ctle, double instant, FarEnd::Pattern pattern, int latency = 3);

    // rst_n low for 8 word clocks with data flowing, then released, and (restart) training restarted at the
    // loop's CTLE code by a write of control.start; word clocks count from the release
    void start(bool restart = true);
    void word();

    // Another corner's lane in place of this one, on the same far end and logic.
    void replace_lane(const Fits& fits, double instant);

    // An idle far end: zeros, with the AC-coupled input falling as exp(-t / tau) (tau in word clocks; 0: at
    // once). Data again: the far end's pattern at full swing.
    void go_idle(double tau_words);
    void resume(FarEnd::Pattern pattern);

    // Runs until the logic is trained or failed, or `limit` word clocks from the release; true if trained.
    bool train(long limit);
    void run(long words);
    // APB: run word clocks until the queued transfers are done (at most 64)
    void settle_bus();
    std::uint32_t read(std::uint32_t address);
    void write(std::uint32_t address, std::uint32_t data);

    Logic logic;
    FarEnd far_end;
    std::unique_ptr<Lane> lane;
    int ctle;

    std::uint16_t flip = 0;   // bits of the next word inverted on their way to the logic (injected errors)
    long words = 0;           // word clocks since the release of reset
    long trained_at = -1;     // first word clock with trained high
    long failed_at = -1;      // first word clock with failed high
    bool ever_trained = false;
    bool ever_failed = false;
    long wrong = 0;           // decisions that differ from the bits sent, counted while `counting`
    long decided = 0;
    bool counting = false;

    // qualifying samples of the error slicer's slice (d[n] = 1; d[n-1] = 1 for T+, 0 for T-): their slicer
    // input at the aperture (noise excluded), collected while `collecting`
    bool collecting = false;
    std::vector<double> plus_samples, minus_samples;

    // the logic's ports before the last word clock's rising edge, which an APB read in it returns
    Codes codes_before;
    Flags flags_before;
    // called after every word clock
    std::function<void(Loop&)> observe;

private:
    void decay();

    int latency_;
    std::deque<std::array<std::uint8_t, 4>> pipe_;
    long idle_since_ = -1;
    double tau_ = 0;
    int last_d_ = 0;
};

// The error threshold in mV that a signed level code sets on this lane (offset and trim included).
double level_mv(const Lane& lane, int code);

}  // namespace bench

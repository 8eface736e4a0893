// The demux's bytes and their alignment with the transmitted bits: made by 'errors', reused by 'latency'.
#pragma once

#include <array>
#include <vector>

namespace unaroll {

class Spec;
class Wave;

// One byte per falling edge of clkb (mid-window of the byte register); q[0] is the earliest bit.
struct Demux {
    double vdd = 0;
    std::vector<double> fall;               // clkb falling edges, s
    std::vector<std::array<int, 8>> q;      // q0..q7 at each edge
    std::vector<std::array<int, 2>> eq;     // eq0, eq1 at each edge (when read)
    std::array<std::size_t, 8> qcol{};      // the columns of q0..q7
};

// Reads the bytes: keys vdd, t_stop_ps (the run must reach it), columns clkb, q0..q7 (and eq0, eq1).
Demux read_demux(const Wave& wave, const Spec& spec, bool with_eq);

// Received bit m = 8*byte + j carries transmitted bit n = m - offset.
struct Alignment {
    long offset = 0;
    long errors = 0;   // at that offset, over the bits in [warmup, nbits) whose byte was received
    long checked = 0;
    std::vector<long> wrong;  // the transmitted indexes received wrong
};

// The offset in 0..max_offset with the fewest errors over the bits that every offset can check; fails
// when two offsets tie at the best (undecided) or when there is no bit to judge.
Alignment align(const Demux& dm, const std::vector<int>& bits, long warmup, long nbits, long max_offset);

}  // namespace unaroll

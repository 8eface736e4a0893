// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), as the benches send them (benches/prbs.py):
// s[n] = s[n-order] xor s[n-tap], the seed being the first bits sent, MSB first.
#pragma once

#include <cstdint>
#include <string>

#include "fits.hpp"

namespace unaroll {

constexpr std::uint32_t kSeedPrbs7Lane = 0b1011101;
constexpr std::uint32_t kSeedPrbs31Lane = 0b0110100101101100011101100101011;

class Prbs {
public:
    Prbs(int order, std::uint32_t seed) : order_(order)
    {
        if (order == 7) tap_ = 6;
        else if (order == 31) tap_ = 28;
        else fail("PRBS order " + std::to_string(order) + " is neither 7 nor 31");
        mask_ = (order == 31) ? 0x7fffffffu : ((1u << order) - 1);
        if (seed == 0 || (seed & ~mask_) != 0) fail("PRBS seed is not a non-zero " + std::to_string(order) + "-bit number");
        state_ = seed;
    }

    static Prbs named(const std::string& name)
    {
        if (name == "prbs7") return Prbs(7, kSeedPrbs7Lane);
        if (name == "prbs31") return Prbs(31, kSeedPrbs31Lane);
        fail("pattern '" + name + "' is neither prbs7 nor prbs31");
    }

    int next()
    {
        int bit;
        if (sent_ < order_) {
            bit = static_cast<int>((state_ >> (order_ - 1 - sent_)) & 1u);
        } else {
            bit = static_cast<int>(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u);
            state_ = ((state_ << 1) | static_cast<std::uint32_t>(bit)) & mask_;
        }
        if (sent_ < order_) ++sent_;
        return bit;
    }

private:
    int order_, tap_;
    std::uint32_t mask_, state_;
    int sent_ = 0;
};

}  // namespace unaroll

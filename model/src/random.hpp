// Seeded random numbers of the model: the same stream from the same seed on every machine.
#pragma once

#include <array>
#include <cmath>
#include <cstdint>

namespace unaroll {

// xoshiro256** seeded through splitmix64; Gaussian by Marsaglia and Tsang's ziggurat (128 layers).
class Random {
public:
    explicit Random(std::uint64_t seed)
    {
        for (auto& w : s_) {
            seed += 0x9e3779b97f4a7c15ULL;
            std::uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
            w = z ^ (z >> 31);
        }
    }

    std::uint64_t next()
    {
        const std::uint64_t out = rotl(s_[1] * 5, 7) * 9;
        const std::uint64_t t = s_[1] << 17;
        s_[2] ^= s_[0];
        s_[3] ^= s_[1];
        s_[1] ^= s_[2];
        s_[0] ^= s_[3];
        s_[2] ^= t;
        s_[3] = rotl(s_[3], 45);
        return out;
    }

    double uniform() { return static_cast<double>(next() >> 11) * 0x1.0p-53; }  // [0, 1)

    double gauss()
    {
        const Layers& z = layers();
        for (;;) {
            const std::uint64_t r = next();
            const auto i = static_cast<std::size_t>(r & 127u);
            const double x = (static_cast<double>(r >> 11) * 0x1.0p-52 - 1.0) * z.x[i];
            if (std::abs(x) < z.x[i + 1]) return x;
            if (i == 0) {
                // the tail beyond r
                double a, b;
                do {
                    a = -std::log(1.0 - uniform()) / z.x[1];
                    b = -std::log(1.0 - uniform());
                } while (2 * b < a * a);
                return x > 0 ? z.x[1] + a : -z.x[1] - a;
            }
            const double y = z.f[i] + uniform() * (z.f[i + 1] - z.f[i]);
            if (y < std::exp(-0.5 * x * x)) return x;
        }
    }

private:
    struct Layers {
        std::array<double, 129> x{};  // x[0] the base layer's width, x[1] = r, ..., x[128] = 0
        std::array<double, 129> f{};  // exp(-x^2/2)
        Layers()
        {
            const double r = 3.442619855899, v = 9.91256303526217e-3;
            const double fr = std::exp(-0.5 * r * r);
            x[0] = v / fr;
            x[1] = r;
            for (std::size_t i = 2; i < 128; ++i) x[i] = std::sqrt(-2 * std::log(v / x[i - 1] + std::exp(-0.5 * x[i - 1] * x[i - 1])));
            x[128] = 0;
            for (std::size_t i = 0; i < 129; ++i) f[i] = std::exp(-0.5 * x[i] * x[i]);
        }
    };
    static const Layers& layers()
    {
        static const Layers z;
        return z;
    }
    static std::uint64_t rotl(std::uint64_t v, int k) { return (v << k) | (v >> (64 - k)); }

    std::uint64_t s_[4];
};

}  // namespace unaroll

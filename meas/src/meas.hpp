// Unaroll measurement code: the lane bench's figures from its waveforms (see meas/README.md).
// Every command reads a waveform written by ngspice's wrdata and a spec file of 'key = value' lines,
// and prints its figures as 'name = number' on stdout, or fails with a message on stderr and a
// non-zero exit. A figure that could not be computed is never printed.
#pragma once

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace unaroll {

constexpr double ps = 1e-12;  // spec times are in ps, waveform times in s

// A measurement that cannot be made (missing data, truncated run, undecided result).
struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] inline void fail(const std::string& why) { throw MeasError(why); }

// The figures of one command, in the order they were found; printed only when all were computed.
class Figures {
public:
    void add(const std::string& name, double value)
    {
        if (!std::isfinite(value)) fail("figure " + name + " is not a finite number");
        list_.emplace_back(name, value);
    }
    // Prints every figure; false if stdout could not be written.
    bool print() const
    {
        for (const auto& f : list_) std::printf("%s = %.6g\n", f.first.c_str(), f.second);
        return std::fflush(stdout) == 0 && !std::ferror(stdout);
    }

private:
    std::vector<std::pair<std::string, double>> list_;
};

class Wave;
class Spec;

Figures eye(const Wave& wave, const Spec& spec);
Figures errors(const Wave& wave, const Spec& spec);
Figures latency(const Wave& wave, const Spec& spec);
Figures slack(const Wave& wave, const Spec& spec);
Figures energy(const Wave& wave, const Spec& spec);
Figures held(const Wave& wave, const Spec& spec);
Figures latch(const Wave& wave, const Spec& spec);
Figures pattern(const Wave& wave, const Spec& spec);
Figures worst(const std::string& kind, const std::vector<std::string>& values);

// Parses a whole token as a finite number; false on anything else (text, NaN, infinity, trailing junk).
bool parse_number(const std::string& token, double& value);

}  // namespace unaroll

// A transient waveform as ngspice writes it with
//     set wr_singlescale
//     set wr_vecnames
//     wrdata FILE vec1 vec2 ...
// one header line of vector names (the scale, 'time', first), then one row of numbers per time point.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace unaroll {

class Spec;

// A crossing of a level, its time interpolated linearly between the two grid points around it.
struct Crossing {
    double t;
    bool rising;
};

class Wave {
public:
    // Reads the file; fails on a missing file, a missing header, an unparsed line, a NaN, time going back.
    static Wave read(const std::string& path);

    // The column of a vector by its header name (case-insensitive, as ngspice's names are);
    // 'name' also finds 'v(name)' when no column is called 'name'.
    std::size_t column(const std::string& name) const;
    // The column that SPEC names under KEY, or the column called KEY when SPEC has no such key.
    std::size_t column(const Spec& spec, const std::string& key) const;

    double t_begin() const { return cols_[0].front(); }
    double t_end() const { return cols_[0].back(); }
    // Fails unless the record covers [ta, tb]: a run that ends early is truncated.
    void require_span(double ta, double tb, const std::string& what) const;
    // Column c at time t, interpolated linearly; t must lie inside the record.
    double at(std::size_t c, double t) const;
    // Every crossing of LEVEL by column c: a point at or above the level counts as high.
    std::vector<Crossing> crossings(std::size_t c, double level) const;

    const std::vector<double>& time() const { return cols_[0]; }
    const std::vector<double>& values(std::size_t c) const { return cols_.at(c); }
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> cols_;  // cols_[0] is time
};

}  // namespace unaroll

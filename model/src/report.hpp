// Figures printed as 'name = number', all of them or none, and the command line's options.
#pragma once

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "fits.hpp"

namespace unaroll {

class Figures {
public:
    void add(const std::string& name, double value)
    {
        if (!std::isfinite(value)) fail("figure " + name + " is not a finite number");
        list_.emplace_back(name, value);
    }
    bool print() const
    {
        for (const auto& f : list_) std::printf("%s = %.6g\n", f.first.c_str(), f.second);
        return std::fflush(stdout) == 0 && !std::ferror(stdout);
    }
    const std::vector<std::pair<std::string, double>>& entries() const { return list_; }

private:
    std::vector<std::pair<std::string, double>> list_;
};

// --name value pairs; every option given must be read, or the run fails.
class Options {
public:
    Options(int argc, char** argv, int first)
    {
        for (int i = first; i < argc; ++i) {
            const std::string a = argv[i];
            if (a.size() < 3 || a.compare(0, 2, "--") != 0) fail("unexpected argument '" + a + "'");
            if (i + 1 >= argc) fail("option " + a + " has no value");
            if (values_.count(a.substr(2))) fail("option " + a + " given twice");
            values_[a.substr(2)] = argv[++i];
        }
    }
    bool has(const std::string& k) const { return values_.count(k) != 0; }
    std::string text(const std::string& k)
    {
        used_.insert(k);
        const auto it = values_.find(k);
        if (it == values_.end()) fail("option --" + k + " is required");
        return it->second;
    }
    std::string text(const std::string& k, const std::string& fallback) { return has(k) ? text(k) : fallback; }
    double number(const std::string& k)
    {
        double v;
        const std::string t = text(k);
        if (!parse_number(t, v)) fail("option --" + k + " = " + t + " is not a number");
        return v;
    }
    double number(const std::string& k, double fallback) { return has(k) ? number(k) : fallback; }
    long whole(const std::string& k)
    {
        const double v = number(k);
        if (v != std::floor(v) || std::abs(v) > 1e15) fail("option --" + k + " is not a whole number");
        return static_cast<long>(v);
    }
    long whole(const std::string& k, long fallback) { return has(k) ? whole(k) : fallback; }
    void done() const
    {
        for (const auto& kv : values_)
            if (!used_.count(kv.first)) fail("option --" + kv.first + " is not an option of this mode");
    }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> used_;
};

}  // namespace unaroll

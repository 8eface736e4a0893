// The spec file of a lane run: one 'key = value' per line; blank lines and lines starting with '#'
// are skipped, anything else fails. Times are in ps, thresholds in mV, levels in V.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace unaroll {

class Spec {
public:
    static Spec read(const std::string& path);

    bool has(const std::string& key) const { return index_.count(key) != 0; }
    const std::string& text(const std::string& key) const;
    double number(const std::string& key) const;  // a finite number
    long count(const std::string& key) const;     // a whole number, 0 or more
    // The string of 0s and 1s under KEY, at least N long; its first N bits.
    std::vector<int> bits(const std::string& key, long n) const;
    // Every key that starts with PREFIX, with its value, in file order.
    std::vector<std::pair<std::string, std::string>> prefixed(const std::string& prefix) const;
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::vector<std::pair<std::string, std::string>> items_;
    std::map<std::string, std::size_t> index_;
};

}  // namespace unaroll

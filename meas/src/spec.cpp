// The spec reader: 'key = value' lines, read strictly (see spec.hpp).
#include "spec.hpp"

#include <cctype>
#include <cmath>
#include <fstream>

#include "meas.hpp"

namespace unaroll {

namespace {

std::string trim(const std::string& s)
{
    std::size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

bool is_key(const std::string& k)
{
    if (k.empty() || !(std::isalpha(static_cast<unsigned char>(k[0])) || k[0] == '_')) return false;
    for (char c : k)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

}  // namespace

Spec Spec::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(path + ": cannot open the spec file");
    Spec s;
    s.path_ = path;
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        const std::string where = path + ":" + std::to_string(lineno) + ": ";
        const std::string t = trim(line);
        if (t.empty() || t[0] == '#') continue;
        const auto eq = t.find('=');
        if (eq == std::string::npos) fail(where + "unparsed line (not 'key = value'): " + t);
        const std::string key = trim(t.substr(0, eq)), value = trim(t.substr(eq + 1));
        if (!is_key(key)) fail(where + "unparsed line: '" + key + "' is not a key");
        if (value.empty()) fail(where + "key '" + key + "' has no value");
        if (s.has(key)) fail(where + "key '" + key + "' given twice");
        s.index_[key] = s.items_.size();
        s.items_.emplace_back(key, value);
    }
    if (in.bad()) fail(path + ": read error");
    return s;
}

const std::string& Spec::text(const std::string& key) const
{
    const auto it = index_.find(key);
    if (it == index_.end()) fail(path_ + ": no key '" + key + "'");
    return items_[it->second].second;
}

double Spec::number(const std::string& key) const
{
    double v;
    if (!parse_number(text(key), v)) fail(path_ + ": " + key + " = " + text(key) + " is not a finite number");
    return v;
}

long Spec::count(const std::string& key) const
{
    const double v = number(key);
    if (v < 0 || v != std::floor(v) || v > 1e15)
        fail(path_ + ": " + key + " = " + text(key) + " is not a whole number of 0 or more");
    return static_cast<long>(v);
}

std::vector<int> Spec::bits(const std::string& key, long n) const
{
    const std::string& s = text(key);
    if (static_cast<long>(s.size()) < n)
        fail(path_ + ": " + key + " holds " + std::to_string(s.size()) + " bits, fewer than " + std::to_string(n));
    std::vector<int> out;
    out.reserve(static_cast<std::size_t>(n));
    for (std::size_t i = 0; i < s.size(); ++i) {
        if (s[i] != '0' && s[i] != '1')
            fail(path_ + ": " + key + " holds '" + std::string(1, s[i]) + "' at bit " + std::to_string(i) +
                 ": only 0 and 1");
        if (static_cast<long>(i) < n) out.push_back(s[i] - '0');
    }
    return out;
}

std::vector<std::pair<std::string, std::string>> Spec::prefixed(const std::string& prefix) const
{
    std::vector<std::pair<std::string, std::string>> out;
    for (const auto& kv : items_)
        if (kv.first.compare(0, prefix.size(), prefix) == 0) out.push_back(kv);
    return out;
}

}  // namespace unaroll

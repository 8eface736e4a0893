// The waveform reader: wrdata's table, read strictly (see wave.hpp).
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <utility>

#include "meas.hpp"
#include "spec.hpp"

namespace unaroll {

namespace {

// Times closer than this to the end of the record count as inside it: wrdata prints a limited number of
// digits, so the last point of a run to tstop may read a few attoseconds short of it.
constexpr double t_slack = 1e-15;

// The whitespace-separated fields of a line, as [begin, end) offsets (no copies: a lane's file is large).
void split(const std::string& line, std::vector<std::pair<std::size_t, std::size_t>>& out)
{
    out.clear();
    const std::size_t n = line.size();
    std::size_t i = 0;
    while (true) {
        while (i < n && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        if (i == n) return;
        const std::size_t b = i;
        while (i < n && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        out.emplace_back(b, i);
    }
}

// A field as a finite number, parsed in place; false on anything else.
bool field_number(std::string& line, std::pair<std::size_t, std::size_t> f, double& value)
{
    const char saved = f.second < line.size() ? line[f.second] : '\0';
    if (f.second < line.size()) line[f.second] = '\0';  // end the field for strtod
    const char* begin = line.c_str() + f.first;
    char* end = nullptr;
    const double v = std::strtod(begin, &end);
    if (f.second < line.size()) line[f.second] = saved;
    if (end != line.c_str() + f.second || !std::isfinite(v)) return false;  // overflow is inf; underflow is fine
    value = v;
    return true;
}

std::string lower(std::string s)
{
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string ps_text(double t)
{
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6g ps", t / ps);
    return buf;
}

}  // namespace

bool parse_number(const std::string& token, double& value)
{
    if (token.empty()) return false;
    const char* begin = token.c_str();
    char* end = nullptr;
    const double v = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(v)) return false;  // overflow is inf; underflow is fine
    value = v;
    return true;
}

Wave Wave::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(path + ": cannot open the waveform file");
    Wave w;
    w.path_ = path;
    std::string line;
    long lineno = 0;
    std::vector<std::pair<std::size_t, std::size_t>> fields;
    while (std::getline(in, line)) {
        ++lineno;
        split(line, fields);
        if (fields.empty()) continue;  // wrdata separates sweeps by blank lines; time order is checked below
        if (w.names_.empty()) {
            const std::string where = path + ":" + std::to_string(lineno) + ": ";
            std::vector<std::string> tok;
            for (const auto& f : fields) tok.push_back(line.substr(f.first, f.second - f.first));
            double x;
            if (parse_number(tok[0], x))
                fail(where + "the first line holds numbers, not vector names (write it with 'set wr_vecnames')");
            if (lower(tok[0]) != "time")
                fail(where + "the first column is '" + tok[0] + "', not 'time': not a transient waveform");
            for (std::size_t i = 0; i < tok.size(); ++i)
                for (std::size_t j = 0; j < i; ++j)
                    if (lower(tok[i]) == lower(tok[j]))
                        fail(where + "vector '" + tok[i] + "' appears twice in the header"
                                     " (write it with 'set wr_singlescale')");
            w.names_ = tok;
            w.cols_.assign(tok.size(), {});
            continue;
        }
        if (fields.size() != w.names_.size())
            fail(path + ":" + std::to_string(lineno) + ": unparsed line: " + std::to_string(fields.size()) +
                 " fields where the header has " + std::to_string(w.names_.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double v;
            if (!field_number(line, fields[i], v)) {
                const std::string where = path + ":" + std::to_string(lineno) + ": ";
                const std::string tok = line.substr(fields[i].first, fields[i].second - fields[i].first);
                const std::string t = lower(tok);
                if (t.find("nan") != std::string::npos || t.find("inf") != std::string::npos)
                    fail(where + "vector '" + w.names_[i] + "' is not a number ('" + tok + "')");
                fail(where + "unparsed line: field " + std::to_string(i + 1) + " ('" + tok + "') is not a number");
            }
            w.cols_[i].push_back(v);
        }
        const auto& t = w.cols_[0];
        if (t.size() >= 2 && t[t.size() - 1] < t[t.size() - 2])
            fail(path + ":" + std::to_string(lineno) + ": time goes back (two runs in one file?)");
    }
    if (in.bad()) fail(path + ": read error");
    if (w.names_.empty()) fail(path + ": empty waveform file (no header, no data)");
    if (w.cols_[0].size() < 2) fail(path + ": fewer than two time points");
    return w;
}

std::size_t Wave::column(const std::string& name) const
{
    const std::string want = lower(name);
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == want) return i;
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == "v(" + want + ")") return i;
    std::string have;
    for (std::size_t i = 1; i < names_.size(); ++i) have += (i > 1 ? " " : "") + names_[i];
    fail(path_ + ": no column '" + name + "' (the file has: " + have + ")");
}

std::size_t Wave::column(const Spec& spec, const std::string& key) const
{
    return column(spec.has(key) ? spec.text(key) : key);
}

void Wave::require_span(double ta, double tb, const std::string& what) const
{
    if (ta < t_begin() - t_slack)
        fail(path_ + " begins at " + ps_text(t_begin()) + ", after t = " + ps_text(ta) + " that " + what + " needs");
    if (tb > t_end() + t_slack)
        fail(path_ + " ends at " + ps_text(t_end()) + ", before t = " + ps_text(tb) + " that " + what +
             " needs: a truncated run");
}

double Wave::at(std::size_t c, double t) const
{
    const auto& tv = cols_[0];
    const auto& v = cols_.at(c);
    if (t < tv.front() - t_slack || t > tv.back() + t_slack)
        require_span(t, t, "a sample of '" + names_.at(c) + "'");
    if (t <= tv.front()) return v.front();
    if (t >= tv.back()) return v.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(tv.begin(), tv.end(), t) - tv.begin());
    const std::size_t j = i - 1;  // tv[j] <= t < tv[i]
    return v[j] + (v[i] - v[j]) * (t - tv[j]) / (tv[i] - tv[j]);
}

std::vector<Crossing> Wave::crossings(std::size_t c, double level) const
{
    const auto& tv = cols_[0];
    const auto& v = cols_.at(c);
    std::vector<Crossing> out;
    for (std::size_t k = 1; k < v.size(); ++k) {
        const bool was = v[k - 1] >= level, now = v[k] >= level;
        if (was == now) continue;
        const double f = (level - v[k - 1]) / (v[k] - v[k - 1]);
        out.push_back({tv[k - 1] + f * (tv[k] - tv[k - 1]), now});
    }
    return out;
}

}  // namespace unaroll

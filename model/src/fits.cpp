// The fit file reader: strict, every key known, every required key present.
#include "fits.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>

namespace unaroll {

namespace {

const char* const kFormat = "unaroll-fits-1";
const char* const kSlicerNames[8] = {"s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n"};

std::string trim(const std::string& s)
{
    std::size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

std::vector<std::string> split(const std::string& s)
{
    std::vector<std::string> out;
    std::size_t i = 0;
    while (i < s.size()) {
        while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
        std::size_t j = i;
        while (j < s.size() && !std::isspace(static_cast<unsigned char>(s[j]))) ++j;
        if (j > i) out.push_back(s.substr(i, j - i));
        i = j;
    }
    return out;
}

bool is_key(const std::string& k)
{
    if (k.empty() || !std::isalpha(static_cast<unsigned char>(k[0]))) return false;
    for (char c : k)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.')) return false;
    return true;
}

// 'a', 'a+bj' or 'a-bj'
bool parse_complex(const std::string& t, cplx& v)
{
    if (t.empty()) return false;
    const char* s = t.c_str();
    char* end = nullptr;
    errno = 0;
    const double re = std::strtod(s, &end);
    if (end == s || errno != 0 || !std::isfinite(re)) return false;
    if (*end == '\0') {
        v = cplx(re, 0);
        return true;
    }
    if (*end != '+' && *end != '-') return false;
    const char* s2 = end;
    const double im = std::strtod(s2, &end);
    if (end == s2 || errno != 0 || !std::isfinite(im) || *end != 'j' || end[1] != '\0') return false;
    v = cplx(re, im);
    return true;
}

struct Entry {
    std::string value;           // scalar
    std::vector<std::string> items;  // array
    bool array = false;
    long line = 0;
};

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) { load(); }

    void done() const
    {
        for (const auto& kv : entries_)
            if (!used_.count(kv.first))
                fail(path_ + ":" + std::to_string(kv.second.line) + ": unknown key '" + kv.first + "'");
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    const std::string& text(const std::string& key)
    {
        const Entry& e = get(key, false);
        return e.value;
    }

    double number(const std::string& key)
    {
        const Entry& e = get(key, false);
        double v;
        if (!parse_number(e.value, v)) fail(where(e) + key + " = " + e.value + " is not a finite number");
        return v;
    }

    double number(const std::string& key, double fallback) { return has(key) ? number(key) : fallback; }

    std::uint64_t seed(const std::string& key, std::uint64_t fallback)
    {
        if (!has(key)) return fallback;
        const double v = number(key);
        if (v < 0 || v != std::floor(v) || v > 9.0e15)
            fail(where(get(key, false)) + key + " is not a whole number of 0 or more");
        return static_cast<std::uint64_t>(v);
    }

    std::vector<double> numbers(const std::string& key, std::size_t n)
    {
        const Entry& e = get(key, true);
        if (e.items.size() != n)
            fail(where(e) + key + " holds " + std::to_string(e.items.size()) + " values, not " + std::to_string(n));
        std::vector<double> out(n);
        for (std::size_t i = 0; i < n; ++i)
            if (!parse_number(e.items[i], out[i]))
                fail(where(e) + key + "[" + std::to_string(i) + "] = " + e.items[i] + " is not a finite number");
        return out;
    }

    std::vector<double> numbers(const std::string& key)
    {
        const Entry& e = get(key, true);
        return numbers(key, e.items.size());
    }

    std::vector<double> numbers(const std::string& key, std::size_t n, double fallback)
    {
        return has(key) ? numbers(key, n) : std::vector<double>(n, fallback);
    }

    std::vector<cplx> complexes(const std::string& key)
    {
        const Entry& e = get(key, true);
        std::vector<cplx> out(e.items.size());
        for (std::size_t i = 0; i < out.size(); ++i)
            if (!parse_complex(e.items[i], out[i]))
                fail(where(e) + key + "[" + std::to_string(i) + "] = " + e.items[i] + " is not a number");
        return out;
    }

    std::string where(const Entry& e) const { return path_ + ":" + std::to_string(e.line) + ": "; }

private:
    const Entry& get(const std::string& key, bool array)
    {
        const auto it = entries_.find(key);
        if (it == entries_.end()) fail(path_ + ": no key '" + key + "'" + (array ? " (an array)" : ""));
        if (it->second.array != array)
            fail(where(it->second) + key + (array ? " must be an array, name[N] = ..." : " must be a single value"));
        used_.insert(key);
        return it->second;
    }

    void load()
    {
        std::ifstream in(path_);
        if (!in) fail(path_ + ": cannot open the fit file");
        std::string line, last;
        long lineno = 0;
        while (std::getline(in, line)) {
            ++lineno;
            const std::string where = path_ + ":" + std::to_string(lineno) + ": ";
            const std::string t = trim(line);
            if (t.empty() || t[0] == '#') continue;
            if (t[0] == '+') {
                if (last.empty() || !entries_[last].array) fail(where + "continuation line after no array");
                for (auto& item : split(t.substr(1))) entries_[last].items.push_back(item);
                continue;
            }
            const auto eq = t.find('=');
            if (eq == std::string::npos) fail(where + "unparsed line (not 'key = value'): " + t);
            std::string key = trim(t.substr(0, eq));
            const std::string value = trim(t.substr(eq + 1));
            Entry e;
            e.line = lineno;
            long declared = -1;
            const auto br = key.find('[');
            if (br != std::string::npos) {
                if (key.back() != ']') fail(where + "unparsed array name '" + key + "'");
                const std::string count = key.substr(br + 1, key.size() - br - 2);
                double v;
                if (!parse_number(count, v) || v < 0 || v != std::floor(v) || v > 1e7)
                    fail(where + "array '" + key + "' has no valid length");
                declared = static_cast<long>(v);
                key = key.substr(0, br);
                e.array = true;
                e.items = split(value);
            } else {
                if (value.empty()) fail(where + "key '" + key + "' has no value");
                if (split(value).size() != 1) fail(where + "key '" + key + "' has more than one value");
                e.value = value;
            }
            if (!is_key(key)) fail(where + "'" + key + "' is not a key");
            if (entries_.count(key)) fail(where + "key '" + key + "' given twice");
            entries_[key] = e;
            declared_[key] = declared;
            last = key;
        }
        if (in.bad()) fail(path_ + ": read error");
        for (const auto& kv : entries_)
            if (kv.second.array && static_cast<long>(kv.second.items.size()) != declared_[kv.first])
                fail(path_ + ":" + std::to_string(kv.second.line) + ": array '" + kv.first + "' declares " +
                     std::to_string(declared_[kv.first]) + " values and holds " +
                     std::to_string(kv.second.items.size()));
    }

    std::string path_;
    std::map<std::string, Entry> entries_;
    std::map<std::string, long> declared_;
    std::set<std::string> used_;
};

void check_positive(const std::string& path, const std::string& what, double v)
{
    if (!(v > 0)) fail(path + ": " + what + " must be positive");
}

}  // namespace

bool parse_number(const std::string& token, double& value)
{
    if (token.empty()) return false;
    const char* s = token.c_str();
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || errno == ERANGE || !std::isfinite(v)) return false;
    value = v;
    return true;
}

Fits Fits::read(const std::string& path)
{
    Reader r(path);
    Fits f;
    f.path = path;
    if (r.text("format") != kFormat) fail(path + ": format is '" + r.text("format") + "', not " + kFormat);
    f.corner = r.text("corner");
    f.ui_ps = r.number("ui_ps");
    check_positive(path, "ui_ps", f.ui_ps);

    f.pad_t0_ps = r.number("pad.t0_ps");
    f.pad_dt_ps = r.number("pad.dt_ps");
    check_positive(path, "pad.dt_ps", f.pad_dt_ps);
    for (std::size_t c = 0; c < kCodes; ++c) {
        const std::string key = "pad" + std::to_string(c) + ".pulse_mv";
        f.pad_mv[c] = r.numbers(key);
        if (f.pad_mv[c].size() < 16) fail(path + ": " + key + " holds fewer than 16 samples");
        if (f.pad_mv[c].size() != f.pad_mv[0].size()) fail(path + ": " + key + " is not as long as pad0.pulse_mv");
    }

    for (int c = 0; c < kCodes; ++c) {
        const std::string pre = "chain" + std::to_string(c) + ".";
        const std::vector<cplx> poles = r.complexes(pre + "poles_ghz");
        for (int k = 0; k < kSlices; ++k) {
            const std::string key = pre + "s" + std::to_string(k) + ".";
            PoleZero& pz = f.chain[static_cast<std::size_t>(c)][static_cast<std::size_t>(k)];
            pz.poles_ghz = poles;
            pz.zeros_ghz = r.complexes(key + "zeros_ghz");
            pz.gain = r.number(key + "gain");
            if (pz.zeros_ghz.size() > pz.poles_ghz.size())
                fail(path + ": " + key + "zeros_ghz has more zeros than the chain has poles");
            if (pz.poles_ghz.empty()) fail(path + ": " + pre + "poles_ghz is empty");
            for (const cplx& p : pz.poles_ghz)
                if (!(p.real() < 0)) fail(path + ": " + pre + "poles_ghz holds a pole that is not stable");
            for (const cplx& z : pz.zeros_ghz)
                if (std::abs(z) == 0) fail(path + ": " + key + "zeros_ghz holds a zero at the origin");
            if (!(pz.gain > 0)) fail(path + ": " + key + "gain must be positive");
        }
    }

    const std::string comp = r.text("compression");
    if (comp == "rapp") {
        f.compression = true;
        f.knee_mv = r.number("compression.knee_mv");
        f.order = r.number("compression.order");
        check_positive(path, "compression.knee_mv", f.knee_mv);
        check_positive(path, "compression.order", f.order);
    } else if (comp != "none") {
        fail(path + ": compression = " + comp + " is neither rapp nor none");
    }
    const std::string kick = r.text("kick");
    if (kick == "line") {
        f.kick = true;
        const auto g = r.numbers("kick.gain", kSlices);
        const auto o = r.numbers("kick.offset_mv", kSlices);
        for (int k = 0; k < kSlices; ++k) {
            f.kick_gain[static_cast<std::size_t>(k)] = g[static_cast<std::size_t>(k)];
            f.kick_offset_mv[static_cast<std::size_t>(k)] = o[static_cast<std::size_t>(k)];
            check_positive(path, "kick.gain", g[static_cast<std::size_t>(k)]);
        }
    } else if (kick == "none") {
        f.kick_gain.fill(1.0);
        f.kick_offset_mv.fill(0.0);
    } else {
        fail(path + ": kick = " + kick + " is neither line nor none");
    }

    for (std::size_t i = 0; i < 8; ++i) f.h1_mv[i] = r.numbers(std::string("h1.") + kSlicerNames[i] + "_mv", kH1Codes);
    f.err_thr_mv = r.numbers("err_thr_mv", kErrCodes);
    f.tap_h2_mv = r.numbers("tap.h2_mv", kTapCodes);
    f.tap_h3_mv = r.numbers("tap.h3_mv", kTapCodes);
    const auto step = r.numbers("trim_step_mv", kSlicers);
    for (std::size_t i = 0; i < kSlicers; ++i) {
        f.trim_step_mv[i] = step[i];
        check_positive(path, "trim_step_mv", step[i]);
    }

    const auto off = r.numbers("offset_mv", kSlicers, 0.0);
    for (std::size_t i = 0; i < kSlicers; ++i) f.offset_mv[i] = off[i];
    f.offset_sigma_mv = r.number("offset_sigma_mv", f.offset_sigma_mv);
    f.offset_seed = r.seed("offset_seed", f.offset_seed);
    f.dac_gain_sigma_pct = r.number("dac_gain_sigma_pct", f.dac_gain_sigma_pct);
    f.dac_gain_seed = r.seed("dac_gain_seed", f.dac_gain_seed);
    f.noise_mv = r.number("noise_mv", f.noise_mv);
    f.noise_seed = r.seed("noise_seed", f.noise_seed);
    f.jitter_ps = r.number("jitter_ps", f.jitter_ps);
    f.jitter_seed = r.seed("jitter_seed", f.jitter_seed);
    if (f.offset_sigma_mv < 0 || f.dac_gain_sigma_pct < 0 || f.noise_mv < 0 || f.jitter_ps < 0)
        fail(path + ": a sigma (offset, DAC gain, noise, jitter) is negative");
    r.done();
    return f;
}

double Fits::tap_mv(int tap, int code) const
{
    if (code < -31 || code > 31) fail("tap code " + std::to_string(code) + " outside -31..31");
    const auto& t = tap == 2 ? tap_h2_mv : tap_h3_mv;
    return t[static_cast<std::size_t>(code + 31)];
}

}  // namespace unaroll

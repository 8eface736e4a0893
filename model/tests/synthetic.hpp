// Fit files of known content for the tests: a pad pulse made of straight segments, a chain that passes
// it unchanged (one pole at -1e5 GHz), linear DAC tables.
#pragma once

#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace test {

struct Synthetic {
    double ui = 62.5;
    double t0 = -200, dt = 0.25, t1 = 4500;  // pad pulse grid, ps after the bit's centre at the source
    std::function<double(double)> pad = [](double) { return 0.0; };  // mV at t
    double h1_step = 2.0;    // mV a code, every speculative slicer
    double err_step = 2.0;   // mV a code
    double tap_step = 1.0;   // mV a signed code
    double trim_step = 1.0;
    std::string compression = "compression = none";
    std::string kick = "kick = none";
    std::map<std::string, std::string> extra;  // further lines, key -> value text
    std::vector<std::string> drop;             // keys to leave out
};

inline std::string array_line(const std::string& name, const std::vector<double>& v)
{
    std::string s = name + "[" + std::to_string(v.size()) + "] =";
    char buf[40];
    for (std::size_t i = 0; i < v.size(); ++i) {
        if (i && i % 8 == 0) s += "\n+";
        std::snprintf(buf, sizeof buf, " %.10g", v[i]);
        s += buf;
    }
    return s + "\n";
}

inline bool dropped(const Synthetic& s, const std::string& key)
{
    for (const auto& d : s.drop)
        if (d == key) return true;
    return false;
}

// Writes the file; a line can be replaced afterwards with the extra map (key -> whole line).
inline void write(const std::string& path, const Synthetic& s)
{
    std::ofstream f(path);
    auto put = [&](const std::string& key, const std::string& line) {
        if (dropped(s, key)) return;
        const auto it = s.extra.find(key);
        f << (it != s.extra.end() ? it->second + "\n" : line);
    };
    put("format", "format = unaroll-fits-1\n");
    put("corner", "corner = test\n");
    put("ui_ps", "ui_ps = 62.5\n");
    char buf[80];
    std::snprintf(buf, sizeof buf, "pad.t0_ps = %.10g\n", s.t0);
    put("pad.t0_ps", buf);
    std::snprintf(buf, sizeof buf, "pad.dt_ps = %.10g\n", s.dt);
    put("pad.dt_ps", buf);
    std::vector<double> pad;
    for (double t = s.t0; t <= s.t1 + 1e-9; t += s.dt) pad.push_back(s.pad(t));
    for (int c = 0; c < 8; ++c) {
        const std::string k = "pad" + std::to_string(c) + ".pulse_mv";
        put(k, array_line(k, pad));
    }
    for (int c = 0; c < 8; ++c) {
        const std::string pre = "chain" + std::to_string(c) + ".";
        put(pre + "poles_ghz", pre + "poles_ghz[1] = -100000\n");
        for (int k = 0; k < 4; ++k) {
            const std::string key = pre + "s" + std::to_string(k) + ".";
            put(key + "zeros_ghz", key + "zeros_ghz[0] =\n");
            put(key + "gain", key + "gain = 1\n");
        }
    }
    put("compression", s.compression + "\n");
    put("kick", s.kick + "\n");
    std::vector<double> h1, err, tap, trim(9, s.trim_step);
    for (int c = 0; c < 64; ++c) h1.push_back(c * s.h1_step);
    for (int c = 0; c < 256; ++c) err.push_back(c * s.err_step);
    for (int c = -31; c <= 31; ++c) tap.push_back(c * s.tap_step);
    for (const char* n : {"s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n"}) {
        const std::string k = std::string("h1.") + n + "_mv";
        put(k, array_line(k, h1));
    }
    put("err_thr_mv", array_line("err_thr_mv", err));
    put("tap.h2_mv", array_line("tap.h2_mv", tap));
    put("tap.h3_mv", array_line("tap.h3_mv", tap));
    put("trim_step_mv", array_line("trim_step_mv", trim));
    for (const auto& kv : s.extra)
        if (kv.first.rfind("+", 0) == 0) f << kv.second << "\n";  // keys starting with + are appended lines
}

// Straight segments through (t, v) corners, 0 outside.
inline std::function<double(double)> segments(std::vector<std::pair<double, double>> pts)
{
    return [pts](double t) {
        if (t <= pts.front().first || t >= pts.back().first) return 0.0;
        for (std::size_t i = 1; i < pts.size(); ++i)
            if (t <= pts[i].first) {
                const double f = (t - pts[i - 1].first) / (pts[i].first - pts[i - 1].first);
                return pts[i - 1].second + f * (pts[i].second - pts[i - 1].second);
            }
        return 0.0;
    };
}

}  // namespace test

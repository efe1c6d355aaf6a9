#include "fingers.h"

#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <algorithm>
#include <utility>

namespace culvo {

namespace {

[[noreturn]] void fail(const std::string &why) { throw std::runtime_error("merge_fingers: " + why); }

std::vector<std::string> words(const std::string &line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    for (std::string word; in >> word;)
        out.push_back(word);
    return out;
}

std::string lower(std::string text) {
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// lines with their '+' continuations joined, comments and blank lines dropped
std::vector<std::string> logical_lines(const std::string &spice) {
    std::vector<std::string> lines;
    std::istringstream in(spice);
    for (std::string line; std::getline(in, line);) {
        std::size_t start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '*')
            continue;
        line = line.substr(start);
        // ngspice's inline comments, such as Magic's "$ **FLOATING"
        std::size_t comment = line.find(" $");
        if (comment != std::string::npos)
            line.erase(comment);
        if (line[0] == '+') {
            if (lines.empty())
                fail("a continuation line opens the file");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

// SPICE number with an optional scale suffix
double number(const std::string &text) {
    const char *begin = text.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin)
        fail("not a number: " + text);
    std::string suffix = lower(end);
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    if (suffix.empty())
        return value;
    for (const auto &[name, scale] : scales)
        if (suffix.compare(0, name.size(), name) == 0)
            return value * scale;
    fail("not a number: " + text);
}

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

struct Transistor {
    std::string model, drain, gate, source, bulk;
    std::map<std::string, std::string> other;  // every parameter but the four junction ones and m
    double ad = 0, as = 0, pd = 0, ps = 0, m = 1;
};

}  // namespace

std::string subckt_line(const std::string &spice, const std::string &name) {
    for (const auto &line : logical_lines(spice)) {
        auto w = words(line);
        if (w.size() >= 2 && lower(w[0]) == ".subckt" && w[1] == name)
            return line;
    }
    fail("no .subckt " + name);
}

std::string merge_fingers(const std::string &extracted, const std::string &schematic_subckt_line) {
    auto target = words(schematic_subckt_line);
    if (target.size() < 3 || lower(target[0]) != ".subckt")
        fail("not a .subckt line: " + schematic_subckt_line);
    const std::string name = target[1];
    const std::vector<std::string> ports(target.begin() + 2, target.end());

    std::vector<std::string> body, layout_ports;
    bool inside = false, ended = false;
    for (const auto &line : logical_lines(extracted)) {
        auto w = words(line);
        std::string first = lower(w[0]);
        if (first == ".subckt") {
            if (inside || ended)
                fail("more than one subcircuit in the extraction");
            inside = true;
            layout_ports.assign(w.begin() + 2, w.end());
        } else if (first == ".ends") {
            if (!inside)
                fail(".ends without .subckt");
            inside = false;
            ended = true;
        } else if (inside) {
            body.push_back(line);
        }
    }
    if (!ended)
        fail("no complete subcircuit in the extraction");

    std::set<std::string> layout_set(layout_ports.begin(), layout_ports.end()), port_set(ports.begin(), ports.end());
    for (const auto &port : ports)
        if (!layout_set.count(port))
            fail("port " + port + " of the schematic is not a port of the layout");
    for (const auto &port : layout_ports)
        if (!port_set.count(port))
            fail("port " + port + " of the layout is not in the schematic");

    // nets with characters that ngspice would misread get plain names
    std::map<std::string, std::string> renamed;
    std::set<std::string> taken(ports.begin(), ports.end());
    auto net = [&](const std::string &raw) {
        if (port_set.count(raw))
            return raw;
        auto found = renamed.find(raw);
        if (found != renamed.end())
            return found->second;
        std::string clean;
        for (char c : raw)
            clean += std::isalnum(static_cast<unsigned char>(c)) || c == '_' ? c : '_';
        std::string unique = clean;
        for (int k = 1; taken.count(unique); ++k)
            unique = clean + "_" + std::to_string(k);
        taken.insert(unique);
        renamed[raw] = unique;
        return unique;
    };

    std::ostringstream out;
    out << "* " << name << ", extracted by Magic with its fingers merged, written by merge_fingers\n";
    out << ".subckt " << name;
    for (const auto &port : ports)
        out << " " << port;
    out << "\n";

    std::vector<Transistor> merged;
    std::map<std::string, std::size_t> by_key;
    struct Capacitor {
        std::string a, b;
        double farads;
    };
    std::vector<Capacitor> wiring;
    std::set<std::string> terminals;
    int others = 0;
    for (const auto &line : body) {
        auto w = words(line);
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(w[0][0])));
        if (kind == 'c') {
            if (w.size() != 4)
                fail("capacitor line not of name, two nets and a value: " + line);
            double value = number(w[3]);
            if (value != 0)
                wiring.push_back({net(w[1]), net(w[2]), value});
            continue;
        }
        if (kind != 'x')
            fail("an element that Magic's C-only extraction does not write: " + line);

        std::size_t model_at = 1;
        while (model_at < w.size() && w[model_at].find('=') == std::string::npos &&
               w[model_at].rfind("sky130_fd_pr__", 0) != 0)
            ++model_at;
        if (model_at == w.size() || w[model_at].rfind("sky130_fd_pr__", 0) != 0)
            fail("no kit device on the line: " + line);
        const std::string model = w[model_at];

        if (model.find("fet_") == std::string::npos) {
            out << "xp" << others++;
            for (std::size_t k = 1; k < model_at; ++k) {
                terminals.insert(net(w[k]));
                out << " " << net(w[k]);
            }
            for (std::size_t k = model_at; k < w.size(); ++k)
                out << " " << w[k];
            out << "\n";
            continue;
        }

        if (model_at != 5)
            fail("a transistor needs four nets: " + line);
        Transistor t;
        t.model = model;
        t.drain = net(w[1]);
        t.gate = net(w[2]);
        t.source = net(w[3]);
        t.bulk = net(w[4]);
        terminals.insert({t.drain, t.gate, t.source, t.bulk});
        for (std::size_t k = 6; k < w.size(); ++k) {
            std::size_t equals = w[k].find('=');
            if (equals == std::string::npos || equals == 0)
                fail("parameter without a value: " + line);
            std::string key = lower(w[k].substr(0, equals)), value = w[k].substr(equals + 1);
            if (key == "ad") t.ad = number(value);
            else if (key == "as") t.as = number(value);
            else if (key == "pd") t.pd = number(value);
            else if (key == "ps") t.ps = number(value);
            else if (key == "m") t.m = number(value);
            else t.other[key] = value;
        }
        if (!t.other.count("w") || !t.other.count("l"))
            fail("a transistor without w and l: " + line);

        // source and drain in name order, with their junctions
        if (t.source < t.drain) {
            std::swap(t.source, t.drain);
            std::swap(t.as, t.ad);
            std::swap(t.ps, t.pd);
        }
        std::string key = t.model + " " + t.drain + " " + t.gate + " " + t.source + " " + t.bulk;
        for (const auto &[k, v] : t.other)
            key += " " + k + "=" + v;
        // junctions are kept as sums until the end
        t.ad *= t.m;
        t.as *= t.m;
        t.pd *= t.m;
        t.ps *= t.m;
        auto found = by_key.find(key);
        if (found == by_key.end()) {
            by_key[key] = merged.size();
            merged.push_back(t);
            continue;
        }
        Transistor &sum = merged[found->second];
        sum.ad += t.ad;
        sum.as += t.as;
        sum.pd += t.pd;
        sum.ps += t.ps;
        sum.m += t.m;
    }

    // A net with capacitors only (a poly dummy, say) has no dc path, which leaves ngspice's
    // matrix singular. Each is taken out exactly: its capacitors in series between every pair of
    // its neighbours (c_i c_j / sum c).
    std::set<std::string> floating;
    for (const auto &c : wiring)
        for (const auto &n : {c.a, c.b})
            if (!terminals.count(n) && !port_set.count(n))
                floating.insert(n);
    for (const auto &f : floating) {
        std::vector<Capacitor> kept, star;
        for (const auto &c : wiring) {
            if (c.a == f && c.b == f)
                continue;
            if (c.a == f || c.b == f)
                star.push_back(c.a == f ? c : Capacitor{c.b, c.a, c.farads});
            else
                kept.push_back(c);
        }
        double total = 0;
        for (const auto &c : star)
            total += c.farads;
        for (std::size_t i = 0; i < star.size(); ++i)
            for (std::size_t j = i + 1; j < star.size(); ++j)
                if (star[i].b != star[j].b)
                    kept.push_back({star[i].b, star[j].b, star[i].farads * star[j].farads / total});
        wiring = kept;
    }
    // one capacitor a pair of nets
    std::map<std::pair<std::string, std::string>, double> pairs;
    for (const auto &c : wiring)
        if (c.a != c.b)
            pairs[std::minmax(c.a, c.b)] += c.farads;
    int capacitors = 0;
    for (const auto &[nets, farads] : pairs)
        out << "cw" << capacitors++ << " " << nets.first << " " << nets.second << " " << format(farads) << "\n";

    int index = 0;
    for (const auto &t : merged) {
        out << "xm" << index++ << " " << t.drain << " " << t.gate << " " << t.source << " " << t.bulk << " " << t.model
            << " ad=" << format(t.ad / t.m) << " pd=" << format(t.pd / t.m) << " as=" << format(t.as / t.m)
            << " ps=" << format(t.ps / t.m);
        for (const auto &[k, v] : t.other)
            out << " " << k << "=" << v;
        // mult scales the kit's mismatch to the whole device, as one finger per line would average it
        if (t.m != 1)
            out << " mult=" << format(t.m) << " m=" << format(t.m);
        out << "\n";
    }
    out << ".ends " << name << "\n";
    return out.str();
}

}  // namespace culvo

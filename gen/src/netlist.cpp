#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace crgen {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

struct Statement {
    int line;
    std::string text;
};

std::vector<Statement> statements(const std::string& text) {
    std::vector<Statement> result;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*') continue;
        if (line[first] == '+') {
            if (result.empty()) throw InputError("line " + std::to_string(number), "continuation with nothing to continue");
            result.back().text += " " + line.substr(first + 1);
            continue;
        }
        result.push_back({number, line});
    }
    return result;
}

}

const char* model_name(Kind kind) {
    return kind == Kind::nmos ? "sg13_lv_nmos" : "sg13_lv_pmos";
}

long parse_length(const std::string& word, const std::string& where) {
    std::string text = lower(word);
    double scale = 1e9;
    if (!text.empty() && text.back() == 'u') {
        scale = 1e3;
        text.pop_back();
    } else if (!text.empty() && text.back() == 'n') {
        scale = 1.0;
        text.pop_back();
    }
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value) || value <= 0)
        throw InputError(where, "cannot read the length '" + word + "'");
    double nm = value * scale;
    long whole = std::lround(nm);
    if (std::fabs(nm - whole) > 1e-6 * std::max(1.0, nm))
        throw InputError(where, "'" + word + "' is not a whole number of nm");
    return whole;
}

Netlist parse_cdl(const std::string& text, const std::string& path) {
    Netlist netlist;
    netlist.path = path;
    bool inside = false, ended = false;
    std::set<std::string> names;

    // directions from the *.PININFO comment: an output's diffusion takes half of its contacts
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        auto words = split(line);
        if (words.empty() || lower(words[0]) != "*.pininfo") continue;
        for (size_t i = 1; i < words.size(); ++i) {
            auto colon = words[i].rfind(':');
            if (colon != std::string::npos && lower(words[i].substr(colon + 1)) == "o")
                netlist.outputs.push_back(words[i].substr(0, colon));
        }
    }

    for (const auto& statement : statements(text)) {
        std::string where = path + " line " + std::to_string(statement.line);
        auto words = split(statement.text);
        std::string keyword = lower(words[0]);

        if (keyword == ".subckt") {
            if (inside || ended) throw InputError(where, "a second .SUBCKT; one cell a file");
            if (words.size() < 2) throw InputError(where, ".SUBCKT without a name");
            netlist.cell = words[1];
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) throw InputError(where, "parameter on .SUBCKT: " + words[i]);
                netlist.ports.push_back(words[i]);
            }
            inside = true;
            continue;
        }
        if (keyword == ".ends") {
            if (!inside) throw InputError(where, ".ENDS without .SUBCKT");
            inside = false;
            ended = true;
            continue;
        }
        if (!inside) throw InputError(where, "statement outside the .SUBCKT: " + words[0]);
        if (keyword[0] != 'm') throw InputError(where, "only MOS devices are read, not '" + words[0] + "'");
        if (words.size() < 6) throw InputError(where, "a MOS line is: name drain gate source bulk model parameters");

        Device device;
        device.name = words[0];
        device.line = statement.line;
        if (!names.insert(device.name).second) throw InputError(where, "device " + device.name + " appears twice");
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.bulk = words[4];
        if (words[5] == "sg13_lv_nmos") {
            device.kind = Kind::nmos;
        } else if (words[5] == "sg13_lv_pmos") {
            device.kind = Kind::pmos;
        } else {
            throw InputError(where, "unknown model '" + words[5] + "' (sg13_lv_nmos or sg13_lv_pmos)");
        }

        std::map<std::string, std::string> values;
        for (size_t i = 6; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
                throw InputError(where, "cannot read the parameter '" + words[i] + "'");
            std::string key = lower(words[i].substr(0, equals));
            if (key != "w" && key != "l" && key != "ng")
                throw InputError(where, "parameter '" + key + "' is not read (only w, l and ng; m= is never used)");
            if (!values.emplace(key, words[i].substr(equals + 1)).second)
                throw InputError(where, "parameter '" + key + "' given twice");
        }
        for (const char* key : {"w", "l"})
            if (!values.count(key)) throw InputError(where, std::string("device ") + device.name + " has no " + key);
        device.width = parse_length(values["w"], where);
        device.length = parse_length(values["l"], where);
        if (values.count("ng")) {
            const std::string& word = values["ng"];
            if (word.empty() || word.size() > 3 || !std::all_of(word.begin(), word.end(), ::isdigit) || std::stoi(word) < 1)
                throw InputError(where, "ng must be a positive whole number, not '" + word + "'");
            device.cdl_fingers = std::stoi(word);
        }
        device.fingers = device.cdl_fingers;
        netlist.devices.push_back(device);
    }

    if (inside) throw InputError(path, ".SUBCKT " + netlist.cell + " has no .ENDS");
    if (!ended) throw InputError(path, "no .SUBCKT");
    if (netlist.devices.empty()) throw InputError(path, ".SUBCKT " + netlist.cell + " has no devices");

    std::set<std::string> used;
    for (const auto& device : netlist.devices)
        for (const auto& net : {device.drain, device.gate, device.source, device.bulk}) used.insert(net);
    std::set<std::string> seen;
    for (const auto& port : netlist.ports) {
        if (!seen.insert(port).second) throw InputError(path, "port " + port + " listed twice");
        if (!used.count(port)) throw InputError(path, "port " + port + " is not connected");
    }
    return netlist;
}

Netlist read_cdl(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw InputError(path, "cannot read the CDL");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_cdl(text.str(), path);
}

void fold(Netlist& netlist, const FoldLimits& limits) {
    for (auto& device : netlist.devices) {
        std::string where = netlist.path + " line " + std::to_string(device.line);
        long least = limits.least_finger;
        long grid = limits.finger_grid;
        if (device.width % device.cdl_fingers || (device.width / device.cdl_fingers) % grid ||
            device.width / device.cdl_fingers < least)
            throw InputError(where, device.name + ": finger width " + std::to_string(device.width) + "/" +
                                        std::to_string(device.cdl_fingers) + " nm is under " + std::to_string(least) +
                                        " nm or off the " + std::to_string(grid) + " nm grid");
        long widest = device.kind == Kind::nmos ? limits.nmos_finger : limits.pmos_finger;
        int fingers = device.cdl_fingers;
        while (device.width % fingers || device.width / fingers > widest || (device.width / fingers) % grid) {
            ++fingers;
            if (device.width / fingers < least)
                throw InputError(where, device.name + ": no finger count folds " + std::to_string(device.width) +
                                            " nm into fingers of at most " + std::to_string(widest) + " nm on the grid");
        }
        device.fingers = fingers;
    }
}

}

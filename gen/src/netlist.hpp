#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace crgen {

// a refused input; crgen exits with status 2 and writes nothing
class InputError : public std::runtime_error {
public:
    InputError(const std::string& where, const std::string& what) : std::runtime_error(where + ": " + what) {}
};

enum class Kind { nmos, pmos };

struct Device {
    std::string name;
    Kind kind = Kind::nmos;
    std::string drain, gate, source, bulk;
    long width = 0;   // total over all fingers, nm
    long length = 0;  // nm
    int fingers = 1;  // after folding
    int cdl_fingers = 1;
    int line = 0;
};

struct Netlist {
    std::string path;
    std::string cell;
    std::vector<std::string> ports;
    std::vector<std::string> outputs;  // ports marked O on the *.PININFO line
    std::vector<Device> devices;
};

struct FoldLimits {
    long nmos_finger = 740;
    long pmos_finger = 1120;
    long least_finger = 150;
    long finger_grid = 10;
};

Netlist read_cdl(const std::string& path);
Netlist parse_cdl(const std::string& text, const std::string& path);
long parse_length(const std::string& word, const std::string& where);
void fold(Netlist& netlist, const FoldLimits& limits = FoldLimits());
const char* model_name(Kind kind);

}

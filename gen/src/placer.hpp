#pragma once

#include "geometry.hpp"
#include "netlist.hpp"

#include <string>
#include <vector>
#include <z3++.h>

namespace crgen {

struct Slot {
    int device = 0;  // index into Netlist::devices
    int column = 0;
    bool drain_first = false;
};

struct Placement {
    std::vector<Slot> rows[2];  // nmos, pmos; left to right
    int columns = 0;
    int sites = 0;
    int breaks = 0;
};

struct Solve {
    Placement best;
    Placement greedy;
    std::vector<Placement> placements;  // the optimum first, then others of its width
    int lower_bound_sites = 0;
    long rlimit = 0;
    long rlimit_used = 0;
    long enumeration_rlimit = 0;       // the enumeration's own budget, within rlimit
    long enumeration_rlimit_used = 0;  // what it used
    bool enumeration_ended = false;    // its budget ran out before it had every placement it sought
    unsigned seed = 0;
    std::string solver;
};

std::vector<std::string> stripes(const Device& device, bool drain_first);
long rlimit_count(z3::solver& solver);
void measure(const Netlist& netlist, const Geometry& geometry, Placement& placement);
Placement greedy(const Netlist& netlist, const Geometry& geometry);
int lower_bound_columns(const Netlist& netlist);
// the most pairs of an nMOS and a pMOS device of one gate net and finger count that can share gate columns
int most_aligned(const Netlist& netlist);
Solve place(const Netlist& netlist, const Geometry& geometry, long rlimit, unsigned seed, int alternatives = 0,
            int wider = 0, long enumeration_rlimit = 50000000);

}

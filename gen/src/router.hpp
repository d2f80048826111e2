#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "placer.hpp"

#include <string>
#include <vector>

namespace crgen {

// a placement that has no routing on the grid; the next shift or placement may
class Unroutable : public InputError {
public:
    Unroutable(const std::string& where, const std::string& what, long used) : InputError(where, what), used(used) {}
    long used;
};

struct Rect {
    long x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

struct Shape {
    std::string layer;
    std::string net;
    Rect rect;
};

struct Pin {
    std::string name;
    std::vector<Rect> rects;
    long label_x = 0;
    long label_y = 0;
};

struct Routing {
    std::vector<Shape> shapes;
    std::vector<Pin> pins;
    int sites = 0;
    long shift = 0;  // devices moved right of the column model's origin
    long wire_length = 0;
    int metal2_segments = 0;
    long rlimit = 0;
    long rlimit_used = 0;
    bool proved = false;
    int attempts = 0;
    int placement = 0;  // index of the routed placement  // no shorter wiring on the grid
};

// sum over the Metal1 shapes of length less width
long wire_length(const std::vector<Shape>& shapes);

// the PCells' Activ and gate poly and the rails, beside which the guard checks the routed shapes; the
// stripes' Metal1 is drawn by the router, so the guard sees it among the routed shapes
std::vector<Shape> device_shapes(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites,
                                 long shift);

Routing route(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, long rlimit,
              unsigned seed);

// the cell's routing: each placement in turn until one routes, all within one rlimit
Routing route_cell(const Netlist& netlist, const Geometry& geometry, const std::vector<Placement>& placements, long rlimit,
                   unsigned seed);

bool is_rail(const std::string& net);

}

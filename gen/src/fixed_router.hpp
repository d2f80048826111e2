#pragma once

#include "router.hpp"

#include <ostream>
#include <vector>

// the fixed half-column grid of the second router, kept as the fallback of the solved columns: every device
// column at 255 k + shift, and vertical lines on the pin grid columns that no half-column covers
namespace crgen::fixed {

struct Routing {
    std::vector<Shape> shapes;
    std::vector<Terminal> terminals;
    std::vector<Pin> pins;
    int sites = 0;
    long shift = 0;  // devices moved right of the column model's origin
    long wire_length = 0;
    int metal2_segments = 0;
    long rlimit = 0;
    long rlimit_used = 0;
    long attempt_rlimit = 0;         // the limit of one placement's attempt on Metal1 alone, within rlimit
    long metal2_attempt_rlimit = 0;  // and with Metal2
    int width_placements = 0;   // placements tried at each width on Metal1 alone
    int metal2_placements = 0;  // and with Metal2
    int islands_excluded = 0;   // models refused for a Metal1 island under M1.d
    int guard_refusals = 0;     // routed attempts that the shape guard refused
    int cap_clashes = 0;        // placements not tried, whose gate end caps break Gat.d
    int walls = 0;              // placements not tried on Metal1 alone, which metal1_wall proves unroutable there
    long excluded_rlimit_used = 0;  // spent on the attempts whose placement was excluded
    bool proved = false;
    int attempts = 0;
    int placement = 0;  // index of the routed placement among those tried
    Placement routed;   // the routed placement
};

// the geometry less the gap's pin row, which this grid does not use (design review DR-20)
Geometry without_pin_row(const Geometry& geometry);

std::vector<Shape> device_shapes(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites,
                                 long shift);
Routing route(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, long rlimit,
              unsigned seed, bool use_metal2 = true);
Routing route_cell(const Netlist& netlist, const Geometry& geometry, const std::vector<Placement>& placements, long rlimit,
                   unsigned seed, int wider, long attempt_rlimit, long metal2_attempt_rlimit, int width_placements,
                   int metal2_placements, std::ostream* log = nullptr);
std::string gate_cap_clash(const Netlist& netlist, const Geometry& geometry, const Placement& placement);

}

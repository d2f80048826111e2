#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "placer.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace crgen {

// a placement that has no routing at a width; a wider one or the next placement may
class Unroutable : public InputError {
public:
    Unroutable(const std::string& where, const std::string& what, long used) : InputError(where, what), used(used) {}
    long used;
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
    std::vector<std::pair<long, long>> access;  // pin grid points where a Via1 of the technology LEF fits
};

// a diffusion stripe's contacts: the PCell's positions, those taken and the least it must take
struct Terminal {
    int row = 0, column = 0;
    std::string net;
    std::vector<long> positions;
    std::vector<int> contacts;
    int least = 0;
};

// a column's solved x, and the half-column of the placement that it carries, or -1
struct ColumnX {
    int half = -1;
    long x = 0;
};

// one routing attempt: the placement, its width, whether Metal2 was offered, and how it ended
struct Tried {
    int placement = 0;
    int sites = 0;
    bool metal2 = false;
    long rlimit_used = 0;
    int metal2_segments = -1;
    std::string result;
};

struct Routing {
    std::vector<Shape> shapes;
    std::vector<Terminal> terminals;
    std::vector<Pin> pins;
    int sites = 0;
    std::vector<ColumnX> columns;
    std::vector<long> origins[2];  // each row's devices' x, in the placement's order
    long wire_length = 0;
    long grid_length = 0;  // the objective's length: every drawn edge and pad at its least length
    int metal2_segments = 0;
    long rlimit = 0;
    long rlimit_used = 0;
    long attempt_rlimit = 0;         // the limit of one placement's attempt on Metal1 alone, within rlimit
    long metal2_attempt_rlimit = 0;  // and with Metal2
    int width_placements = 0;   // placements tried at each width on Metal1 alone
    int metal2_placements = 0;  // and with Metal2
    int islands_excluded = 0;   // models refused for a Metal1 island under M1.d
    int guard_refusals = 0;     // routed attempts that the shape guard refused
    int walls = 0;              // placements not tried on Metal1 alone, which metal1_wall proves unroutable there
    long excluded_rlimit_used = 0;  // spent on the attempts whose placement was excluded
    bool proved = false;
    int attempts = 0;
    int placement = 0;  // index of the routed placement among those tried
    Placement routed;   // the routed placement
    std::vector<Tried> tried;
    bool fixed_grid = false;  // routed on the fixed half-column grid, the solved columns having found nothing
};

// Metal2 rects of one net, one direction and one cross extent that overlap, drawn as one line
std::vector<Shape> straight_metal2(const std::vector<Shape>& shapes);

// a pin grid point inside the rect and the cell, lowest first
bool grid_point(const Rect& rect, const Geometry& geometry, long width, long& x, long& y);

// sum over the Metal1 shapes of length less width
long wire_length(const std::vector<Shape>& shapes);

// the PCells' Activ and gate poly and the rails, beside which the guard checks the routed shapes; the
// stripes' Metal1 is drawn by the router, so the guard sees it among the routed shapes
std::vector<Shape> device_shapes(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites,
                                 const std::vector<long> (&origins)[2]);

// one placement at a width of `sites`
Routing route(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, long rlimit,
              unsigned seed, bool use_metal2 = true, int lines_below = -1, bool shortest = true);

// the cell's routing, all within one rlimit: each width from the least to `wider` sites more in turn, its
// placements and the narrower ones widened, width_placements of them on Metal1 alone, then metal2_placements
// with Metal2; an attempt that finds no routing within attempt_rlimit excludes its placement
Routing route_cell(const Netlist& netlist, const Geometry& geometry, const std::vector<Placement>& placements, long rlimit,
                   unsigned seed, int wider = 4, long attempt_rlimit = 20000000, long metal2_attempt_rlimit = 60000000,
                   int width_placements = 8, int metal2_placements = 2, std::ostream* log = nullptr);

bool is_rail(const std::string& net);

// why Metal1 alone cannot route the placement, or nothing. Every stripe involved is held to its rail (no track
// passes between a contact and its rail). Either a net joined only by diffusion has stripes either side of
// another such net that joins the rows, whose Metal1 parts the cell in two; or a stripe of a net with a stripe
// in the other row lies between two stripes of a diffusion-only net, whose Metal1 closes it in, with no gate
// of the enclosed net within a column of the span
std::string metal1_wall(const Netlist& netlist, const Geometry& geometry, const Placement& placement);

// pin grid points inside the cell that the net's Metal1 covers and where one of the template's Via1 fits with
// its Metal1 landing M1.b from other nets' Metal1 and the rails, its cut V1.b from every Via1, and its
// Metal2 landing M2.b from other nets' Metal2
std::vector<std::pair<long, long>> access_points(const std::vector<Shape>& shapes, const Geometry& geometry, long width,
                                                 const std::string& net);

}

#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "fixed_router.hpp"

#include <map>
#include <string>
#include <vector>
#include <z3++.h>

namespace crgen::fixed {

Rect around(long x, long y, long half_x, long half_y);
long distance2(const Rect& a, const Rect& b);
bool contains(const Rect& outer, const Rect& inner);

// a Metal1 rect that at most one net draws
struct Site {
    enum Kind { node, horizontal, vertical, pad, rail, landing } kind = node;
    Rect rect;
    int column = -1;  // x index of a node or a vertical edge, the left node's of a horizontal edge
    long y = 0;
    int from = -1, to = -1;  // end nodes of an edge
    long length = 0;         // counted in the wire length
    std::vector<z3::expr> net;  // one literal a model net, false where the net may not draw it
    z3::expr occupied;
    explicit Site(z3::context& context) : occupied(context.bool_val(false)) {}
};

// a diffusion stripe of a routed net: contact positions along the finger, of which the router takes one run
struct Stripe {
    int row = 0, column = 0, x_index = 0, n = -1;
    std::string net;
    long x = 0;
    std::vector<long> positions;  // contact centres
    std::vector<int> nodes;       // the node site over each position
    std::vector<z3::expr> contact;
    int least = 1;
    z3::expr depth;
    explicit Stripe(z3::context& context) : depth(context.int_val(0)) {}
};

// a gate, or an nMOS and a pMOS gate of one net joined straight across the rows
struct Group {
    int column = 0, n = -1;
    std::string net;
    bool nmos = false, pmos = false;
    z3::expr depth;
    explicit Group(z3::context& context) : depth(context.int_val(0)) {}
};

// a poly contact on a gap track, over its group's column or jogged aside in poly
struct Pad {
    int group = 0, x_index = 0, track = 0, site = -1;
    std::vector<Rect> poly;
    z3::expr chosen;
    explicit Pad(z3::context& context) : chosen(context.bool_val(false)) {}
};

// poly joining gates of one net in neighbouring gate columns of a row
struct Bar {
    int a = 0, b = 0;
    Rect rect;
    z3::expr used;
    explicit Bar(z3::context& context) : used(context.bool_val(false)) {}
};

// a Via1 on a track node at a Metal2 column: its Metal1 landing is a site of the Metal1 grid
struct Via {
    int node = -1, node2 = -1, landing = -1;
    Rect cut;
};

struct Model {
    Model(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, bool metal2);

    const Netlist& netlist;
    const Geometry& geometry;
    const Placement& placement;
    int sites;
    long width;
    long shift = 0;
    bool metal2;

    z3::context context;
    z3::solver solver;
    z3::expr no, yes;

    // nets: the routed signal nets first, then the rails that a stripe uses
    std::vector<std::string> nets;
    std::vector<bool> port, rail;
    std::vector<long> low_x, high_x;  // where each net may draw
    int index(const std::string& net) const;

    // the grid: half-column x positions, and at each the y of its nodes
    std::vector<long> xs;
    std::vector<bool> half_column;  // on the half-column grid, not only a pin grid column
    std::vector<std::vector<long>> ys;
    std::map<std::pair<int, long>, int> node_at;
    std::vector<Site> grid;

    // Metal2: vertical lines on the stripe columns, joined to the tracks by Via1
    std::vector<Site> grid2;
    std::map<std::pair<int, long>, int> node2_at;
    std::vector<Via> vias;
    z3::expr lines;  // Metal2 lines drawn

    // what the rows hold, at the shift
    std::map<int, std::string> row_stripes[2];
    std::map<int, std::string> row_gates[2];
    std::map<int, long> finger_of[2];  // widest finger on each stripe
    std::vector<Shape> devices;

    std::vector<Stripe> stripes;
    std::vector<Group> groups;
    std::vector<Pad> pads;
    std::vector<Bar> bars;
    std::vector<Shape> joins;

    z3::expr one(const z3::expr& literal);
    z3::expr any_of(const std::vector<z3::expr>& parts);
    std::string name(const std::string& kind, int a, int b = 0, int c = 0) const;
};

// nets and terminals (route_nets.cpp)
void choose_nets(Model& model);
void add_access(Model& model);

// the grid and its nodes (route_grid.cpp)
void build_grid(Model& model);

// rules that make every drawn shape legal (route_rules.cpp)
void add_metal1_rules(Model& model);
void add_metal2_rules(Model& model);
void add_poly(Model& model);

}

#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "router.hpp"

#include <map>
#include <string>
#include <vector>
#include <z3++.h>

namespace crgen::routing {

Rect around(long x, long y, long half_x, long half_y);
long distance2(const Rect& a, const Rect& b);
bool contains(const Rect& outer, const Rect& inner);

// a rect whose left side follows column c0 and whose right side follows column c1
struct XRect {
    int c0 = 0, c1 = 0;
    long o0 = 0, o1 = 0;
    long y0 = 0, y1 = 0;
};

XRect at_column(int column, long half_x, long y0, long y1);

// how two XRects lie apart in x: fixed, or x(right) - x(left) + constant where the columns are solved
struct Gap {
    bool solved = false;
    int left = 0, right = 0;
    long constant = 0;  // the whole gap when fixed; negative where the rects overlap in x
};

// a column: a stripe or a gate of the rows, a column for wiring alone, or a side of the cell
struct Column {
    int half = -1;        // half-column of the placement (stripe of column c at 2c + 1, gate at 2c + 2), or -1
    bool side = false;    // the cell's left or right side, at a fixed x
    long low = 0, high = 0;  // the least and the greatest x that the device rules allow
    z3::expr unit;        // x in 5 nm units
    explicit Column(z3::context& context) : unit(context.int_val(0)) {}
};

// a Metal1 or Metal2 rect that at most one net draws
struct Site {
    enum Kind { node, horizontal, vertical, pad, rail, landing } kind = node;
    XRect rect;
    int column = -1;  // column of a node, a vertical edge or a pad, the left node's of a horizontal edge
    long y = 0;
    int from = -1, to = -1;  // end nodes of an edge
    long length = 0;         // counted in the wire length, at the columns' least spacing
    std::vector<z3::expr> net;  // one literal a model net, false where the net may not draw it
    z3::expr occupied;
    explicit Site(z3::context& context) : occupied(context.bool_val(false)) {}
};

// a diffusion stripe of a routed net: contact positions along the finger, of which the router takes one run
struct Stripe {
    int row = 0, column = 0, x_index = 0, n = -1;
    std::string net;
    std::vector<long> positions;  // contact centres
    std::vector<int> nodes;       // the node site over each position
    std::vector<z3::expr> contact;
    int least = 1;
    z3::expr depth;
    explicit Stripe(z3::context& context) : depth(context.int_val(0)) {}
};

// a gate, or an nMOS and a pMOS gate of one net joined straight across the rows
struct Group {
    int column = 0, x_index = 0, n = -1;
    std::string net;
    bool nmos = false, pmos = false;
    z3::expr depth;
    explicit Group(z3::context& context) : depth(context.int_val(0)) {}
};

// a poly contact on a gap track, over its group's column or jogged aside in poly
struct Pad {
    int group = 0, x_index = 0, track = 0, site = -1;
    std::vector<XRect> poly;
    z3::expr chosen;
    explicit Pad(z3::context& context) : chosen(context.bool_val(false)) {}
};

// poly joining gates of one net in neighbouring gate columns of a row
struct Bar {
    int a = 0, b = 0;
    XRect rect;
    z3::expr used;
    explicit Bar(z3::context& context) : used(context.bool_val(false)) {}
};

// a Via1 on a track node at a Metal2 column: its Metal1 landing is a site of the Metal1 grid
struct Via {
    int node = -1, node2 = -1, landing = -1;
    XRect cut;
};

// a device shape that routed poly keeps its rules from
struct DeviceShape {
    std::string layer;
    std::string net;
    XRect rect;
};

struct Model {
    Model(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, bool metal2);

    const Netlist& netlist;
    const Geometry& geometry;
    const Placement& placement;
    int sites;
    long width;
    bool metal2;

    z3::context context;
    z3::solver solver;
    z3::expr no, yes;

    // nets: the routed signal nets first, then the rails that a stripe uses
    std::vector<std::string> nets;
    std::vector<bool> port, rail;
    std::vector<int> low_column, high_column;  // the columns each net may draw in
    int index(const std::string& net) const;

    // columns, the sides first and last, and the least x distance between any two
    std::vector<Column> columns;
    std::map<int, int> column_of_half;
    std::vector<std::vector<long>> least;
    int left_side = 0, right_side = 0;
    void at_least(int left, int right, long distance);  // a device rule, recorded for the least distances
    z3::expr apart(int left, int right, long distance);  // x(right) - x(left) >= distance
    z3::expr exactly(int left, int right, long distance);

    // the grid: nodes at every column, at the y of each
    std::vector<std::vector<long>> ys;
    std::map<std::pair<int, long>, int> node_at;
    std::vector<Site> grid;

    // Metal2: vertical lines on the stripe columns, joined to the tracks by Via1
    std::vector<Site> grid2;
    std::map<std::pair<int, long>, int> node2_at;
    std::vector<Via> vias;
    z3::expr lines;  // Metal2 lines drawn

    // what the rows hold, by half-column
    std::map<int, std::string> row_stripes[2];
    std::map<int, std::string> row_gates[2];
    std::map<int, long> finger_of[2];  // widest finger on each stripe
    std::vector<DeviceShape> devices;

    std::vector<Stripe> stripes;
    std::vector<Group> groups;
    std::vector<Pad> pads;
    std::vector<Bar> bars;
    std::vector<DeviceShape> joins;

    z3::expr one(const z3::expr& literal);
    z3::expr any_of(const std::vector<z3::expr>& parts);
    std::string name(const std::string& kind, int a, int b = 0, int c = 0) const;

    Gap gap(const XRect& a, const XRect& b) const;
    // the least x gap that the columns allow, or the fixed gap
    long least_gap(const Gap& gap) const;
    // when `when` holds, the two rects keep `space` apart, measured as the kit's deck does (euclidean at corners);
    // false where they cannot
    z3::expr kept_apart(const XRect& a, const XRect& b, long space);
    // the same from a rect at a fixed place, on whichever side of it the solved rect lies
    z3::expr kept_from(const XRect& a, const Rect& fixed, long space);
    Rect evaluate(const XRect& rect, const std::vector<long>& x) const;
};

// columns and their spacing (route_columns.cpp)
void build_columns(Model& model);
void add_device_rules(Model& model);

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

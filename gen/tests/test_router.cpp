#include "geometry.hpp"
#include "guard.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "router.hpp"

#include <boost/test/unit_test.hpp>
#include <functional>

using namespace crgen;

namespace {

const long budget = 50000000;

Netlist read(const std::string& name) {
    auto netlist = read_cdl(std::string(CASES) + "/" + name);
    fold(netlist);
    return netlist;
}

Guard guard() { return Guard(read_geometry(TEMPLATE).rules); }

// a case placed with `alternatives` further placements a width, up to four sites wider, and routed
struct Routed {
    Netlist netlist;
    Geometry g;
    Solve solve;
    Routing routing;
};

Routed place_and_route(const std::string& name, int alternatives) {
    Routed r;
    r.netlist = read(name);
    r.g = read_geometry(TEMPLATE);
    r.solve = place(r.netlist, r.g, budget, 1, alternatives, 4);
    r.routing = route_cell(r.netlist, r.g, r.solve.placements, budget - r.solve.rlimit_used, 1);
    return r;
}

std::vector<Rect> two(Rect a, Rect b) { return {a, b}; }

bool refused(const std::function<void()>& work, const std::string& words) {
    try {
        work();
    } catch (const InputError& error) {
        return std::string(error.what()).find(words) != std::string::npos;
    }
    return false;
}

}

BOOST_AUTO_TEST_CASE(tracks_from_the_template) {
    auto g = read_geometry(TEMPLATE);
    // nMOS: pSD band top 180 + pSD.j 300 + 740 finger; pMOS: pSD band top 3600 - pSD.i 300 - 1120 finger
    BOOST_TEST(g.nmos_top == 1220);
    BOOST_TEST(g.pmos_bottom == 2180);
    // stripe Metal1 ends 20 nm inside the Activ, a line over it keeps M1.b, so 1200 + 180 + 80
    BOOST_TEST(g.track[0] == 1460);
    BOOST_TEST(g.track[2] == 1900 + 40);
    BOOST_TEST(g.track[1] == 1680);
}

// the inverter's Metal1, counted shape by shape: fixed parts plus the shortest wiring on the grid. A needs
// two access points, which on the one pin grid row between the rows (track 1, y 1680) are 480 nm apart;
// at 3 sites the only two grid points lie either side of Y's column, so the cell takes 4 sites
BOOST_AUTO_TEST_CASE(inverter_wire_length_by_hand) {
    auto [netlist, g, solve, routing] = place_and_route("inverter.cdl", 31);

    // stripes, length less width: VSS 0 to 1200, Y 620 to 1200, VDD 2200 to 3780, Y 2200 to 3120
    long stripes = (1200 - 160) + (580 - 160) + (1580 - 160) + (920 - 160);
    // Y's two stubs from 80 inside their stripe to 80 past their track: 1120 to 1540 and 1860 to 2280
    long stubs = 2 * (420 - 160);
    // A's one contact pad, 260 by 160
    long pad = 100;
    // Y joins its stubs across the three tracks (220 + 260); A's line covers two grid points 480 nm apart
    // on track 1, two steps of 255
    long wiring = (220 + 260) + (255 + 255);
    BOOST_TEST(routing.wire_length == stripes + stubs + pad + wiring);
    BOOST_TEST(routing.sites == 4);
    BOOST_TEST(routing.metal2_segments == 0);
    BOOST_TEST(routing.proved);
    BOOST_TEST(routing.wire_length == wire_length(routing.shapes));
    for (const auto& pin : routing.pins) BOOST_TEST(pin.access.size() >= 2u);
}

// Metal2 where Metal1 cannot finish: nand2, which the kit draws in 4 sites, routes in 6 with Metal2 lines;
// every Metal2 shape is a line of one of its nets, and the plan's count is the lines'
BOOST_AUTO_TEST_CASE(nand2_routes_with_metal2) {
    auto [netlist, g, solve, routing] = place_and_route("nand2.cdl", 8);
    BOOST_TEST(routing.sites == 6);
    BOOST_TEST(routing.metal2_segments > 0);
    int cuts = 0, lines = 0;
    for (const auto& shape : routing.shapes) {
        if (shape.layer == "Via1") ++cuts;
        if (shape.layer == "Metal2") ++lines;
    }
    BOOST_TEST(cuts > 0);
    BOOST_TEST(lines >= routing.metal2_segments);
    for (const auto& pin : routing.pins) BOOST_TEST(pin.access.size() >= 2u);
}

// the fallback: the inverter's optimum of 3 sites does not route with two access points a pin, 4 does
BOOST_AUTO_TEST_CASE(inverter_falls_back_one_site) {
    auto [netlist, g, solve, routing] = place_and_route("inverter.cdl", 31);
    BOOST_TEST(solve.best.sites == 3);
    BOOST_TEST(routing.sites == 4);
    BOOST_TEST(routing.attempts > 1);
    BOOST_TEST(routing.excluded_rlimit_used > 0);
}

// D1 has one stripe, in the nMOS row, whose Metal1 covers one pin grid row (y 840); the stripe reaches on
// to the next grid row (y 1260) short of the nMOS track, which gives D1 its second access point without
// a track, and the pair routes at 4 sites
BOOST_AUTO_TEST_CASE(pass_pair_reaches_past_its_activ) {
    auto [netlist, g, solve, routing] = place_and_route("pass_pair.cdl", 8);
    BOOST_TEST(routing.sites == 4);
    bool found = false;
    for (const auto& pin : routing.pins) {
        BOOST_TEST(pin.access.size() >= 2u);
        if (pin.name != "D1") continue;
        for (const auto& [x, y] : pin.access) found = found || (y > g.nmos_top && y < g.track[0]);
    }
    BOOST_TEST(found);
    // the model keeps each reach M1.b from every other net's Metal1, so the shape guard refuses no attempt
    BOOST_TEST(routing.guard_refusals == 0);
    // the reach ends M1.b short of the nMOS track's Metal1 of every other net
    for (const auto& shape : routing.shapes)
        if (shape.layer == "Metal1" && shape.net == "D1") BOOST_TEST(shape.rect.y1 <= g.track[0] - g.metal1_width / 2 - 40);
}

// each pair of gates of one net facing each other across the rows is drawn joined straight, whether it
// takes a contact or is reached by a poly bar
BOOST_AUTO_TEST_CASE(joined_pairs_drawn_straight) {
    auto [netlist, g, solve, routing] = place_and_route("inverter_2.cdl", 8);
    int pairs = 0;
    for (const auto& slot : routing.routed.rows[0])
        for (int f = 0; f < netlist.devices[slot.device].fingers; ++f) {
            long x = g.gate_x(slot.column + f) + routing.shift;
            bool straight = false;
            for (const auto& shape : routing.shapes)
                straight = straight || (shape.layer == "GatPoly" && shape.rect.x0 <= x - g.gate_width / 2 &&
                                        shape.rect.x1 >= x + g.gate_width / 2 && shape.rect.y0 <= g.nmos_top &&
                                        shape.rect.y1 >= g.pmos_bottom);
            BOOST_TEST(straight);
            ++pairs;
        }
    BOOST_TEST(pairs == 2);
}

BOOST_AUTO_TEST_CASE(garbled_placement_is_refused) {
    auto netlist = read("inverter.cdl");
    auto g = read_geometry(TEMPLATE);
    auto solve = place(netlist, g, budget, 1);

    // both devices on one row puts VSS and VDD on one stripe
    auto mixed = solve.best;
    mixed.rows[0].push_back(mixed.rows[1].front());
    mixed.rows[1].clear();
    BOOST_TEST(refused([&] { route(netlist, g, mixed, mixed.sites, budget, 1); }, "carries"));

    // a placement wider than the cell
    BOOST_TEST(refused([&] { route(netlist, g, solve.best, 1, budget, 1); }, "wider than"));

    // no budget left
    BOOST_TEST(refused([&] { route(netlist, g, solve.best, solve.best.sites, 0, 1); }, "rlimit"));

    // a placement with its rows missing leaves the ports unconnected
    Placement empty = solve.best;
    empty.rows[0].clear();
    empty.rows[1].clear();
    BOOST_TEST(refused([&] { route(netlist, g, empty, empty.sites, budget, 1); }, "reaches no device"));
}

BOOST_AUTO_TEST_CASE(guard_width_at_and_under_the_limit) {
    auto check = guard();
    check.width({{0, 0, 160, 1000}}, "M1.a");
    BOOST_TEST(refused([&] { check.width({{0, 0, 155, 1000}}, "M1.a"); }, "M1.a"));
    check.width({{0, 0, 130, 1000}}, "Gat.a");
    BOOST_TEST(refused([&] { check.width({{0, 0, 125, 1000}}, "Gat.a"); }, "Gat.a"));
}

BOOST_AUTO_TEST_CASE(guard_space_at_and_under_the_limit) {
    auto check = guard();
    check.space(two({0, 0, 160, 1000}, {340, 0, 500, 1000}), "M1.b");
    BOOST_TEST(refused([&] { check.space(two({0, 0, 160, 1000}, {335, 0, 495, 1000}), "M1.b"); }, "M1.b"));
    check.space(two({0, 0, 130, 1000}, {310, 0, 440, 1000}), "Gat.b");
    BOOST_TEST(refused([&] { check.space(two({0, 0, 130, 1000}, {305, 0, 435, 1000}), "Gat.b"); }, "Gat.b"));

    // corners measure straight across: 108 and 144 is 180, 105 and 140 is 175
    check.space(two({0, 0, 160, 160}, {268, 304, 428, 464}), "M1.b");
    BOOST_TEST(refused([&] { check.space(two({0, 0, 160, 160}, {265, 300, 425, 460}), "M1.b"); }, "M1.b"));

    // a notch of one shape counts as a space, an inner corner does not
    BOOST_TEST(refused([&] { check.space({{0, 0, 600, 160}, {0, 0, 160, 600}, {335, 0, 495, 600}}, "M1.b"); }, "M1.b"));
    check.space({{0, 0, 600, 160}, {0, 0, 160, 600}}, "M1.b");

    // a step of one line: its inner corners are 171 nm apart across the line itself, which fills the
    // space between them (shielded); the same corners with the step cut out are a space
    check.space({{0, 220, 415, 380}, {255, 0, 415, 380}, {255, 0, 925, 160}}, "M1.b");
    BOOST_TEST(refused([&] { check.space({{0, 220, 415, 380}, {415, 0, 925, 160}}, "M1.b"); }, "M1.b"));

    check.space(two({0, 0, 200, 1000}, {410, 0, 610, 1000}), "M2.b");
    BOOST_TEST(refused([&] { check.space(two({0, 0, 200, 1000}, {405, 0, 605, 1000}), "M2.b"); }, "M2.b"));
    check.space(two({0, 0, 190, 190}, {410, 0, 600, 190}), "V1.b");
    BOOST_TEST(refused([&] { check.space(two({0, 0, 190, 190}, {405, 0, 595, 190}), "V1.b"); }, "V1.b"));
}

// a Via1 on a line: its landings at the limits of V1.c, V1.c1 and M2.c pass, 5 nm short fails
BOOST_AUTO_TEST_CASE(guard_via_landings) {
    auto check = guard();
    // m2_side: Metal2 beyond the cut on its left; the line is 200 nm wide whatever it is
    auto shapes = [](long m1_side, long m1_end, long m2_side) {
        std::vector<Shape> drawn;
        drawn.push_back({"Via1", "A", {1000, 1000, 1190, 1190}});
        drawn.push_back({"Metal1", "A", {1000 - m1_end, 1000 - m1_side, 1190 + m1_end, 1190 + m1_side}});
        drawn.push_back({"Metal1", "A", {1000 - m1_end, 1000 - m1_side, 1500, 1190 + m1_side}});  // long enough for M1.d
        drawn.push_back({"Metal2", "A", {1000 - m2_side, 400, 1000 - m2_side + 200, 1190 + 50}});
        return drawn;
    };
    check.check({}, shapes(10, 50, 5));
    BOOST_TEST(refused([&] { check.check({}, shapes(5, 50, 5)); }, "V1.c"));
    BOOST_TEST(refused([&] { check.check({}, shapes(10, 45, 5)); }, "V1.c1"));
    BOOST_TEST(refused([&] { check.check({}, shapes(10, 50, 0)); }, "M2.c"));
}

BOOST_AUTO_TEST_CASE(guard_nets_touching) {
    auto check = guard();
    std::vector<Shape> shapes = {{"Metal1", "A", {0, 0, 160, 1000}}, {"Metal1", "Y", {160, 0, 320, 1000}}};
    BOOST_TEST(refused([&] { check.nets(shapes, "Metal1"); }, "A touches Y"));
    shapes[1].net = "A";
    check.nets(shapes, "Metal1");
}

BOOST_AUTO_TEST_CASE(guard_needs_its_rules) {
    auto rules = read_geometry(TEMPLATE).rules;
    rules.erase("M1.b");
    Guard check(rules);
    BOOST_TEST(refused([&] { check.space({{0, 0, 160, 160}}, "M1.b"); }, "template has no rule M1.b"));
}

BOOST_AUTO_TEST_CASE(template_missing_a_rule_is_refused) {
    BOOST_TEST(refused([] { read_geometry(std::string(CASES) + "/template_without_psd_j.json"); }, "pSD.j"));
}

#include "geometry.hpp"
#include "guard.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "route_model.hpp"
#include "router.hpp"
#include "refused.hpp"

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

}

BOOST_AUTO_TEST_CASE(tracks_from_the_template) {
    auto g = read_geometry(TEMPLATE);
    // nMOS: pSD band top 180 + pSD.j 300 + 740 finger; pMOS: pSD band top 3600 - pSD.i 300 - 1120 finger
    BOOST_TEST(g.nmos_top == 1220);
    BOOST_TEST(g.pmos_bottom == 2180);
    // the gap's contact tracks: M1.b plus half a line from a contact's Metal1, 20 nm inside the Activ, and
    // the pin row 1680 between them; over each row a line pitch (340) from the gap's, M1.b clear of the
    // contact nearest the rail on a 740 nm finger (Metal1 to 760) and a 1120 nm one (from 3020)
    BOOST_TEST(g.tracks == (std::vector<long>{1120, 1460, 1680, 1940, 2280, 2620}), boost::test_tools::per_element());
    BOOST_TEST(g.gap_track[0] == 1);
    BOOST_TEST(g.pin_track == 2);
    BOOST_TEST(g.gap_track[1] == 3);
}

BOOST_AUTO_TEST_CASE(gap_too_narrow_for_two_contact_tracks) {
    // a 900 nm nMOS finger lifts the nMOS row to 1380, and the gap holds only one contact track
    BOOST_TEST(refused([] { read_geometry(TEMPLATE, 900, 1120); }, "cannot hold two poly contact tracks"));
}

// the kit PCell's contact positions: the ends kept Cnt.c inside the Activ, the rest spread evenly
BOOST_AUTO_TEST_CASE(contact_offsets_follow_the_pcell) {
    auto g = read_geometry(TEMPLATE);
    BOOST_TEST(contact_offsets(g, 740) == (std::vector<long>{70, 510}), boost::test_tools::per_element());
    BOOST_TEST(contact_offsets(g, 1120) == (std::vector<long>{70, 480, 890}), boost::test_tools::per_element());
    BOOST_TEST(contact_offsets(g, 550) == (std::vector<long>{195}), boost::test_tools::per_element());
    BOOST_TEST(contact_offsets(g, 640) == (std::vector<long>{70, 410}), boost::test_tools::per_element());
    BOOST_TEST(contact_offsets(g, 1000) == (std::vector<long>{70, 420, 770}), boost::test_tools::per_element());
}

// the inverter routes at its 3-site optimum on Metal1, each pin with two access points
BOOST_AUTO_TEST_CASE(inverter_routes_at_its_optimum) {
    auto [netlist, g, solve, routing] = place_and_route("inverter.cdl", 8);
    BOOST_TEST(solve.best.sites == 3);
    BOOST_TEST(routing.sites == 3);
    BOOST_TEST(routing.metal2_segments == 0);
    BOOST_TEST(routing.proved);
    BOOST_TEST(routing.wire_length == wire_length(routing.shapes));
    for (const auto& pin : routing.pins) BOOST_TEST(pin.access.size() >= 2u);
}

// nand2 routes at the kit's 4 sites; its series node takes no contact and VSS half of its positions
BOOST_AUTO_TEST_CASE(nand2_routes_at_four_sites) {
    auto [netlist, g, solve, routing] = place_and_route("nand2.cdl", 8);
    BOOST_TEST(routing.sites == 4);
    BOOST_TEST(routing.metal2_segments == 0);
    BOOST_TEST(routing.proved);
    for (const auto& pin : routing.pins) BOOST_TEST(pin.access.size() >= 2u);
    int series = 0;
    for (const auto& terminal : routing.terminals) {
        BOOST_TEST(int(terminal.contacts.size()) >= terminal.least);
        if (terminal.net == "n1") {
            ++series;
            BOOST_TEST(terminal.least == 0);
            BOOST_TEST(terminal.contacts.empty());
        }
        if (terminal.net == "VSS") BOOST_TEST(terminal.least == int(terminal.positions.size() + 1) / 2);
    }
    BOOST_TEST(series == 1);
    // every taken contact is drawn, on Activ, and nothing else of the stripes
    int drawn = 0, taken = 0;
    for (const auto& shape : routing.shapes) drawn += shape.layer == "Cont" && shape.rect.y1 <= g.nmos_top + 1;
    for (const auto& terminal : routing.terminals) taken += terminal.row == 0 ? int(terminal.contacts.size()) : 0;
    BOOST_TEST(drawn == taken);
}

// an output takes half of its contact positions at least, rounded up: the pMOS X of 1120 nm takes two of three
BOOST_AUTO_TEST_CASE(output_takes_half_its_contacts) {
    auto [netlist, g, solve, routing] = place_and_route("pass_pair.cdl", 8);
    bool seen = false;
    for (const auto& terminal : routing.terminals) {
        if (terminal.net != "X" || terminal.row != 1) continue;
        seen = true;
        BOOST_TEST(terminal.positions.size() == 3u);
        BOOST_TEST(terminal.least == 2);
        BOOST_TEST(terminal.contacts.size() >= 2u);
        // one unbroken run
        for (size_t j = 1; j < terminal.contacts.size(); ++j) BOOST_TEST(terminal.contacts[j] == terminal.contacts[j - 1] + 1);
    }
    BOOST_TEST(seen);
}

// the fallback's live case: pass_pair's 3-site optimum cannot route, because its four ports need two access
// points each and a 3-site cell has two pin grid columns, both over stripes; it routes wider, and the plan
// keeps the optimum's rows
BOOST_AUTO_TEST_CASE(pass_pair_falls_back) {
    auto [netlist, g, solve, routing] = place_and_route("pass_pair.cdl", 8);
    BOOST_TEST(solve.best.sites == 3);
    BOOST_TEST(routing.sites > 3);
    BOOST_TEST(routing.attempts > 1);
    BOOST_TEST(routing.excluded_rlimit_used > 0);
    for (const auto& pin : routing.pins) BOOST_TEST(pin.access.size() >= 2u);
}

// a placement's device rules alone, with two of its half-columns held `distance` apart
bool columns_allow(const std::string& name, const Placement& placement, int sites, int left_half, int right_half, long distance) {
    auto netlist = read(name);
    // the ports that the placed devices reach, so that the others are not asked for
    std::vector<std::string> ports;
    for (const auto& port : netlist.ports) {
        bool reached = is_rail(port);
        for (int r = 0; r < 2; ++r)
            for (const auto& slot : placement.rows[r]) {
                const auto& device = netlist.devices[slot.device];
                reached = reached || device.drain == port || device.gate == port || device.source == port;
            }
        if (reached) ports.push_back(port);
    }
    netlist.ports = ports;
    auto g = read_geometry(TEMPLATE);
    routing::Model model(netlist, g, placement, sites, false);
    routing::build_columns(model);
    routing::choose_nets(model);
    routing::add_device_rules(model);
    int left = model.column_of_half.at(left_half), right = model.column_of_half.at(right_half);
    model.solver.add(model.exactly(left, right, distance));
    return model.solver.check() == z3::sat;
}

// one row of two single-finger devices, the right one `gap` columns on, each given by device index
Placement pair(int row, int left, int right, bool left_drain_first, bool right_drain_first, int gap) {
    Placement placement;
    placement.rows[row] = {{left, 0, left_drain_first}, {right, gap, right_drain_first}};
    placement.columns = gap + 2;
    return placement;
}

// device rules between columns at their limits and one 5 nm step inside, in both orders of the devices;
// columns.cdl: MN1 and MN2 in series on n1 (no contact), MN3 beside MN2 on Y, MN4 of 420 nm beside MN3 on Z
BOOST_AUTO_TEST_CASE(device_rules_between_columns) {
    // Cnt.f: a contacted stripe shared by fingers of one width lies at least 255 from each gate
    auto shared = pair(0, 1, 2, true, true, 1);  // MN2 then MN3 on Y
    BOOST_TEST(columns_allow("columns.cdl", shared, 6, 2, 3, 255));
    BOOST_TEST(!columns_allow("columns.cdl", shared, 6, 2, 3, 250));
    BOOST_TEST(columns_allow("columns.cdl", shared, 6, 3, 4, 255));
    BOOST_TEST(!columns_allow("columns.cdl", shared, 6, 3, 4, 250));
    // Gat.b: gates over a stripe that takes no contact stand Gat.a + Gat.b apart, in either order
    auto series = pair(0, 0, 1, true, true, 1);  // MN1 then MN2 on n1
    BOOST_TEST(columns_allow("columns.cdl", series, 6, 2, 4, 310));
    BOOST_TEST(!columns_allow("columns.cdl", series, 6, 2, 4, 305));
    auto reversed = pair(0, 1, 0, false, false, 1);  // MN2 then MN1 on n1
    BOOST_TEST(columns_allow("columns.cdl", reversed, 6, 2, 4, 310));
    BOOST_TEST(!columns_allow("columns.cdl", reversed, 6, 2, 4, 305));
    // Act.b: across a break the stripes stand 2 x 150 + 210 apart
    auto apart = pair(0, 2, 3, true, true, 2);  // MN3, a break, MN4
    BOOST_TEST(columns_allow("columns.cdl", apart, 6, 3, 5, 510));
    BOOST_TEST(!columns_allow("columns.cdl", apart, 6, 3, 5, 505));
    // Gat.d: a 420 nm finger sharing Z with a 740 nm one keeps its end cap 70 from the wider Activ, so
    // the gates stand 405 + 65 + 70 apart, the wider one on the left or on the right
    auto step = pair(0, 2, 3, true, true, 1);  // MN3 (740) then MN4 (420) on Z
    BOOST_TEST(columns_allow("columns.cdl", step, 6, 2, 4, 540));
    BOOST_TEST(!columns_allow("columns.cdl", step, 6, 2, 4, 535));
    auto mirrored = pair(0, 3, 2, false, false, 1);  // MN4 then MN3 on Z
    BOOST_TEST(columns_allow("columns.cdl", mirrored, 6, 2, 4, 540));
    BOOST_TEST(!columns_allow("columns.cdl", mirrored, 6, 2, 4, 535));
}

// the pin row holds pads of straight gates only: facing.cdl's columns of facing gates of two nets
// get pads on the two contact tracks alone, the inverter's straight gate on all three
int pin_row_pads(const std::string& name) {
    auto netlist = read(name);
    auto g = read_geometry(TEMPLATE);
    auto solve = place(netlist, g, budget, 1);
    routing::Model model(netlist, g, solve.best, solve.best.sites + 1, false);
    routing::build_columns(model);
    routing::choose_nets(model);
    routing::add_device_rules(model);
    routing::build_grid(model);
    routing::add_poly(model);
    int pads = 0;
    for (const auto& pad : model.pads) {
        const auto& group = model.groups[pad.group];
        if (pad.track == g.pin_track) {
            BOOST_TEST((group.nmos && group.pmos), group.net << " has a pad on the pin row over facing gates");
            ++pads;
        }
    }
    return pads;
}

BOOST_AUTO_TEST_CASE(pin_row_pads_on_straight_gates_only) {
    BOOST_TEST(pin_row_pads("facing.cdl") == 0);
    BOOST_TEST(pin_row_pads("inverter.cdl") > 0);
}

// a rule between routed shapes of different columns is a distance between the columns: two vertical
// lines at exactly M1.b are legal, 5 nm closer they are not, and the same two columns apart across an
// empty one
BOOST_AUTO_TEST_CASE(routed_rules_across_columns) {
    auto netlist = read("inverter.cdl");
    auto g = read_geometry(TEMPLATE);
    auto solve = place(netlist, g, budget, 1);
    routing::Model model(netlist, g, solve.best, 4, false);
    routing::build_columns(model);
    routing::choose_nets(model);
    routing::add_device_rules(model);
    long half = g.metal1_width / 2;
    auto line = [&](int column) { return routing::at_column(column, half, 1000, 2000); };
    for (int right : {2, 3}) {
        auto kept = model.kept_apart(line(1), line(right), g.metal1_space);
        for (auto [distance, legal] : std::vector<std::pair<long, bool>>{{340, true}, {335, false}}) {
            model.solver.push();
            model.solver.add(kept && model.exactly(1, right, distance));
            BOOST_TEST((model.solver.check() == z3::sat) == legal, "columns 1 and " << right << " at " << distance);
            model.solver.pop();
        }
    }
    auto check = guard();
    check.space(two({0, 1000, 160, 2000}, {340, 1000, 500, 2000}), "M1.b");
    BOOST_TEST(refused([&] { check.space(two({0, 1000, 160, 2000}, {335, 1000, 495, 2000}), "M1.b"); }, "M1.b"));
}

// each pair of gates of one net facing each other across the rows is drawn joined straight, whether it
// takes a contact or is reached by a poly bar
BOOST_AUTO_TEST_CASE(joined_pairs_drawn_straight) {
    auto [netlist, g, solve, routing] = place_and_route("inverter_2.cdl", 8);
    int pairs = 0;
    for (size_t i = 0; i < routing.routed.rows[0].size(); ++i)
        for (int f = 0; f < netlist.devices[routing.routed.rows[0][i].device].fingers; ++f) {
            long x = routing.origins[0][i] + g.stripe_edge + g.pitch / 2 + g.pitch * f;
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

// two_outputs in a placement written here: MN1, MN2, MP1 and MP2 are devices 0 to 3, each one finger; `crossed` puts X and
// Y in opposite orders in the two rows, `flipped` mirrors both rows
Placement two_outputs(bool crossed, bool flipped) {
    Placement placement;
    auto row = [&](int r, int left, int right) {
        placement.rows[r] = {{left, 0, true}, {right, 1, false}};
    };
    int x[2] = {0, 2}, y[2] = {1, 3};
    for (int r = 0; r < 2; ++r) {
        bool x_first = (r == 1 && crossed) ? flipped : !flipped;
        if (x_first) row(r, x[r], y[r]);
        else row(r, y[r], x[r]);
    }
    placement.columns = 3;
    return placement;
}

// F-29: a net joined only by diffusion whose stripes lie either side of another such net that joins the rows
BOOST_AUTO_TEST_CASE(metal1_wall_of_crossed_outputs) {
    auto netlist = read("two_outputs.cdl");
    auto g = read_geometry(TEMPLATE);
    BOOST_TEST(metal1_wall(netlist, g, two_outputs(false, false)).empty());
    BOOST_TEST(metal1_wall(netlist, g, two_outputs(false, true)).empty());
    auto why = metal1_wall(netlist, g, two_outputs(true, false));
    BOOST_TEST(why.find("Y's stripes at column 0 of the pMOS row and column 2 of the nMOS row lie either side of X") == 0);
    why = metal1_wall(netlist, g, two_outputs(true, true));
    BOOST_TEST(why.find("Y's stripes at column 0 of the nMOS row and column 2 of the pMOS row lie either side of X") == 0);
}

// DR-26: given its crossed placement first, two_outputs comes back in the uncrossed one with no Metal2,
// because a placement that Metal1 alone cannot route is tried after the others at the same width
BOOST_AUTO_TEST_CASE(crossed_placement_first_comes_back_uncrossed) {
    auto netlist = read("two_outputs.cdl");
    auto g = read_geometry(TEMPLATE);
    std::vector<Placement> placements = {two_outputs(true, false), two_outputs(false, false)};
    for (auto& placement : placements) measure(netlist, g, placement);
    auto routing = route_cell(netlist, g, placements, budget, 1);
    BOOST_TEST(routing.placement == 1);
    BOOST_TEST(routing.metal2_segments == 0);
}

// poly may carry a net that drives a gate across the rows, so such a net is no wall
BOOST_AUTO_TEST_CASE(metal1_wall_not_claimed_for_a_gate_net) {
    auto netlist = read("output_to_gate.cdl");
    auto g = read_geometry(TEMPLATE);
    BOOST_TEST(metal1_wall(netlist, g, two_outputs(true, false)).empty());
}

// a track on a contact's rail side, M1.b from the Metal1 of the contact nearest the gap, lets a net pass
// between the stripe and its rail, and the claim is dropped; one nm nearer the contact it stands
BOOST_AUTO_TEST_CASE(metal1_wall_needs_stripes_held_to_their_rails) {
    auto netlist = read("two_outputs.cdl");
    auto g = read_geometry(TEMPLATE);
    long half = g.metal1_width / 2, contact_half = g.contact / 2 + g.metal1_endcap;
    long nmos_highest = contact_positions(g, 0, 740).back();
    long pmos_lowest = contact_positions(g, 1, 1120).front();
    long nmos_track = nmos_highest - contact_half - g.metal1_space - half;
    long pmos_track = pmos_lowest + contact_half + g.metal1_space + half;
    for (auto [track, passes] : std::vector<std::pair<long, bool>>{
             {nmos_track, true}, {nmos_track + 1, false}, {pmos_track, true}, {pmos_track - 1, false}}) {
        auto moved = g;
        moved.tracks.push_back(track);
        BOOST_TEST(metal1_wall(netlist, moved, two_outputs(true, false)).empty() == passes, "track at " << track);
    }
}

// pocket.cdl in a placement written here: MP1 and MP2 give the pMOS row Y X Y on columns 0 to 2, MN1 puts X on nMOS column
// 1, and the inverter on X (MN2, MP3) has its gate on column `inverter`, with a break before it in each row
Placement pocket(int inverter) {
    Placement placement;
    placement.rows[1] = {{0, 0, true}, {1, 1, true}, {4, inverter, true}};
    placement.rows[0] = {{2, 1, true}, {3, inverter, false}};
    placement.columns = inverter + 2;
    return placement;
}

// F-29: a stripe of a net that joins the rows, closed in by a diffusion-only net's two stripes about it
BOOST_AUTO_TEST_CASE(metal1_wall_of_a_closed_in_stripe) {
    auto netlist = read("pocket.cdl");
    auto g = read_geometry(TEMPLATE);
    // Y's stripes are on columns 0 and 2; X's gate on column 4 is two columns past the span, on column 3 one
    auto why = metal1_wall(netlist, g, pocket(4));
    BOOST_TEST(why == "X's stripe at column 1 of the pMOS row lies between Y's stripes at columns 0 and 2, and X has a "
                      "stripe in the nMOS row");
    BOOST_TEST(metal1_wall(netlist, g, pocket(3)).empty());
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

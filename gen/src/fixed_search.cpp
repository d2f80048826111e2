#include "fixed_model.hpp"
#include "route_trees.hpp"

#include "guard.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <memory>
#include <set>

namespace crgen::fixed {

namespace {

constexpr unsigned access_least = 2;
constexpr int metal2_weight = 1000000;  // nm of Metal1 that one Metal2 line is worth: more than any cell's wiring

// a shape that a model may draw, and the literal that draws it
struct Piece {
    std::string layer;
    std::string net;
    Rect rect;
    z3::expr used;
};

std::vector<Piece> pieces_of(Model& model) {
    const auto& g = model.geometry;
    std::vector<Piece> pieces;
    for (const auto& site : model.grid) {
        if (site.kind == Site::rail) continue;
        for (int n = 0; n < int(model.nets.size()); ++n)
            if (!site.net[n].is_false()) pieces.push_back({"Metal1", model.nets[n], site.rect, site.net[n]});
    }
    for (const auto& stripe : model.stripes)
        for (size_t j = 0; j < stripe.positions.size(); ++j)
            pieces.push_back({"Cont", stripe.net, around(stripe.x, stripe.positions[j], g.contact / 2, g.contact / 2),
                              stripe.contact[j]});
    for (const auto& pad : model.pads) {
        const auto& net = model.groups[pad.group].net;
        long x = model.xs[pad.x_index], y = g.tracks[pad.track];
        pieces.push_back({"Cont", net, around(x, y, g.contact / 2, g.contact / 2), pad.chosen});
        for (const auto& rect : pad.poly) pieces.push_back({"GatPoly", net, rect, pad.chosen});
    }
    for (const auto& bar : model.bars) pieces.push_back({"GatPoly", model.groups[bar.a].net, bar.rect, bar.used});
    for (const auto& join : model.joins) pieces.push_back({"GatPoly", join.net, join.rect, model.yes});
    for (const auto& site : model.grid2)
        for (int n = 0; n < int(model.nets.size()); ++n)
            if (!site.net[n].is_false() && site.from >= 0) pieces.push_back({"Metal2", model.nets[n], site.rect, site.net[n]});
    for (const auto& via : model.vias)
        for (int n = 0; n < int(model.nets.size()); ++n)
            if (!model.grid[via.landing].net[n].is_false()) pieces.push_back({"Via1", model.nets[n], via.cut, model.grid[via.landing].net[n]});
    return pieces;
}

// Metal1 islands of a model: the drawn pieces joined where they touch; an island under M1.d gives a clause
// that it may not be drawn alone
std::vector<z3::expr> small_islands(Model& model, const std::vector<Piece>& pieces, const z3::model& found) {
    std::vector<int> drawn;
    for (int i = 0; i < int(pieces.size()); ++i)
        if (pieces[i].layer == "Metal1" && found.eval(pieces[i].used, true).is_true()) drawn.push_back(i);
    auto touches = [](const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; };
    std::vector<int> parent(drawn.size());
    for (size_t i = 0; i < drawn.size(); ++i) parent[i] = int(i);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (size_t i = 0; i < drawn.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (pieces[drawn[i]].net == pieces[drawn[j]].net && touches(pieces[drawn[i]].rect, pieces[drawn[j]].rect))
                parent[find(int(i))] = find(int(j));
    std::map<int, std::vector<int>> members;
    for (size_t i = 0; i < drawn.size(); ++i) members[find(int(i))].push_back(drawn[i]);
    std::vector<z3::expr> clauses;
    for (const auto& [root, island] : members) {
        const auto& net = pieces[island.front()].net;
        if (is_rail(net)) {
            bool on_rail = false;
            long rail_y = net == "VSS" ? 0 : model.geometry.cell_height;
            for (int i : island) on_rail = on_rail || (pieces[i].rect.y0 <= rail_y && rail_y <= pieces[i].rect.y1);
            if (on_rail) continue;
        }
        std::vector<Rect> rects;
        for (int i : island) rects.push_back(pieces[i].rect);
        if (union_area(rects) >= model.geometry.metal1_area) continue;
        std::vector<z3::expr> alone, grown;
        std::set<int> inside(island.begin(), island.end());
        for (int i : island) alone.push_back(pieces[i].used);
        for (int j = 0; j < int(pieces.size()); ++j) {
            if (inside.count(j) || pieces[j].layer != "Metal1" || pieces[j].net != net) continue;
            for (int i : island)
                if (touches(pieces[i].rect, pieces[j].rect)) {
                    grown.push_back(pieces[j].used);
                    break;
                }
        }
        z3::expr all = model.yes;
        for (const auto& part : alone) all = all && part;
        clauses.push_back(z3::implies(all, model.any_of(grown)));
    }
    return clauses;
}


}

std::string gate_cap_clash(const Netlist& netlist, const Geometry& geometry, const Placement& placement) {
    auto devices = device_shapes(netlist, geometry, placement, placement.sites, 0);
    long poly_to_activ = geometry.rules.at("Gat.d").value;
    std::vector<Rect> activ;
    for (const auto& shape : devices)
        if (shape.layer == "Activ") activ.push_back(shape.rect);
    for (const auto& shape : devices) {
        if (shape.layer != "GatPoly") continue;
        Rect caps[2] = {{shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y0 + geometry.gate_extension},
                        {shape.rect.x0, shape.rect.y1 - geometry.gate_extension, shape.rect.x1, shape.rect.y1}};
        for (const auto& area : activ) {
            long beside = std::max(area.x0 - shape.rect.x1, shape.rect.x0 - area.x1);
            for (const auto& cap : caps)
                if (std::min(cap.y1, area.y1) > std::max(cap.y0, area.y0) && beside >= 0 && beside < poly_to_activ)
                    return "the gate end cap at x " + std::to_string(shape.rect.x0) + " nm lies " + std::to_string(beside) +
                           " nm from a neighbour's Activ (Gat.d)";
        }
    }
    return "";
}

std::vector<Shape> device_shapes(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites,
                                 long shift) {
    std::vector<Shape> shapes;
    long width = sites * geometry.site_width;
    for (int r = 0; r < 2; ++r)
        for (const auto& slot : placement.rows[r]) {
            const auto& device = netlist.devices[slot.device];
            long finger = device.width / device.fingers;
            long y0 = r == 0 ? geometry.nmos_top - finger : geometry.pmos_bottom;
            long x0 = geometry.device_x(slot.column) + shift;
            shapes.push_back({"Activ", "", {x0, y0, x0 + 2 * geometry.stripe_edge + geometry.pitch * device.fingers, y0 + finger}});
            for (int s = 0; s < device.fingers; ++s) {
                long g = geometry.gate_x(slot.column + s) + shift;
                shapes.push_back({"GatPoly", device.gate,
                                  {g - geometry.gate_width / 2, y0 - geometry.gate_extension, g + geometry.gate_width / 2,
                                   y0 + finger + geometry.gate_extension}});
            }
        }
    shapes.push_back({"Metal1", "VSS", {0, -geometry.rail_half, width, geometry.rail_half}});
    shapes.push_back({"Metal1", "VDD", {0, geometry.cell_height - geometry.rail_half, width, geometry.cell_height + geometry.rail_half}});
    return shapes;
}

Routing route(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, long rlimit,
              unsigned seed, bool use_metal2) {
    if (rlimit <= 0) throw InputError(netlist.path, "rlimit spent before routing");
    Routing result;
    result.sites = sites;
    result.rlimit = rlimit;

    Model model(netlist, geometry, placement, sites, use_metal2);
    choose_nets(model);
    build_grid(model);
    add_poly(model);
    add_metal1_rules(model);
    add_metal2_rules(model);
    trees::add_terminals(model);
    trees::add_trees(model);
    add_access(model);
    // the objective: Metal2 lines first, then the length of every drawn edge and pad
    z3::expr_vector lengths(model.context);
    if (model.metal2) lengths.push_back(model.lines * metal2_weight);
    for (const auto& site : model.grid)
        if (site.length > 0 && !site.occupied.is_false())
            lengths.push_back(z3::ite(site.occupied, model.context.int_val(int(site.length)), model.context.int_val(0)));
    z3::expr total = lengths.empty() ? model.context.int_val(0) : z3::sum(lengths);
    auto pieces = pieces_of(model);

    // shortest first found, then shorter until none is left or the attempt's limit ends; an attempt that ends
    // undecided before its first routing leaves the placement unrouted
    auto& solver = model.solver;
    std::unique_ptr<z3::model> best;
    long best_total = -1;
    bool proved = true;
    for (;;) {
        long used = rlimit_count(solver);
        z3::check_result answer = z3::unknown;
        std::vector<z3::expr> islands;
        if (used < rlimit) {
            z3::params parameters(model.context);
            parameters.set("random_seed", seed);
            parameters.set("rlimit", unsigned(rlimit - used));
            solver.set(parameters);
            solver.push();
            if (best) solver.add(total < int(best_total));
            answer = solver.check();
            result.rlimit_used = rlimit_count(solver);
            if (answer == z3::sat && result.rlimit_used <= rlimit) {
                auto found = solver.get_model();
                islands = small_islands(model, pieces, found);
                if (islands.empty()) {
                    best = std::make_unique<z3::model>(found);
                    best_total = best->eval(total, true).get_numeral_int64();
                }
            }
            solver.pop();
            // a Metal1 island under M1.d, which the model does not see, is excluded and the search goes on
            for (const auto& clause : islands) solver.add(clause);
        }
        result.rlimit_used = std::max(result.rlimit_used, used);
        if (!islands.empty() && result.rlimit_used <= rlimit) {
            ++result.islands_excluded;
            continue;
        }
        if (answer == z3::sat && result.rlimit_used <= rlimit) continue;
        if (answer == z3::unsat && result.rlimit_used <= rlimit) break;
        if (!best)
            throw Unroutable(netlist.path, "routing at " + std::to_string(sites) + " sites undecided within its limit of " +
                                               std::to_string(rlimit), std::min(result.rlimit_used, rlimit));
        proved = false;
        result.rlimit_used = std::min(result.rlimit_used, rlimit);
        break;
    }
    if (!best) throw Unroutable(netlist.path, "does not route at " + std::to_string(sites) + " sites", result.rlimit_used);
    result.proved = proved;
    result.shift = model.shift;
    result.metal2_segments = int(best->eval(model.lines, true).get_numeral_int64());

    for (const auto& piece : pieces)
        if (best->eval(piece.used, true).is_true()) result.shapes.push_back({piece.layer, piece.net, piece.rect});
    result.shapes = straight_metal2(result.shapes);
    result.wire_length = crgen::wire_length(result.shapes);
    // every stripe has a record; one of a net that is not routed, such as a node between two devices in
    // series, takes no contact
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, net] : model.row_stripes[r]) {
            bool routed = false;
            for (const auto& stripe : model.stripes) routed = routed || (stripe.row == r && stripe.column == column);
            if (routed) continue;
            Terminal terminal;
            terminal.row = r;
            terminal.column = column;
            terminal.net = net;
            terminal.positions = contact_positions(geometry, r, model.finger_of[r].at(column));
            result.terminals.push_back(terminal);
        }
    for (const auto& stripe : model.stripes) {
        Terminal terminal;
        terminal.row = stripe.row;
        terminal.column = stripe.column;
        terminal.net = stripe.net;
        terminal.positions = stripe.positions;
        terminal.least = stripe.least;
        for (size_t j = 0; j < stripe.contact.size(); ++j)
            if (best->eval(stripe.contact[j], true).is_true()) terminal.contacts.push_back(int(j));
        result.terminals.push_back(terminal);
    }

    // pins: every Metal1 shape of the port's net, labelled at its first access point
    long width = model.width;
    for (const auto& port : netlist.ports) {
        if (is_rail(port)) continue;
        Pin pin;
        pin.name = port;
        bool labelled = false;
        for (const auto& shape : result.shapes) {
            if (shape.layer != "Metal1" || shape.net != port) continue;
            pin.rects.push_back(shape.rect);
            long x, y;
            if (!labelled && grid_point(shape.rect, geometry, width, x, y)) labelled = true;
        }
        if (!labelled) throw InputError(netlist.path, "port " + port + " was routed off the pin grid");
        pin.access = crgen::access_points(result.shapes, geometry, width, port);
        if (pin.access.size() < access_least)
            throw InputError(netlist.path, "port " + port + " has " + std::to_string(pin.access.size()) +
                                               " access points in the drawn shapes, where the routing model gave two");
        pin.label_x = pin.access.front().first;
        pin.label_y = pin.access.front().second;
        result.pins.push_back(pin);
    }
    return result;
}

Routing route_cell(const Netlist& netlist, const Geometry& geometry, const std::vector<Placement>& placements, long rlimit,
                   unsigned seed, int wider, long attempt_rlimit, long metal2_attempt_rlimit, int width_placements,
                   int metal2_placements, std::ostream* log) {
    if (placements.empty()) throw InputError(netlist.path, "no placement to route");
    int least = placements.front().sites, most = least;
    for (const auto& placement : placements) {
        least = std::min(least, placement.sites);
        most = std::max(most, placement.sites);
    }
    most = std::max(most, least + wider);

    // the placer's placements, then the optimum spread by one or two empty columns wherever no device
    // spans the gap, which leaves room between the devices for access points and crossings
    std::vector<Placement> tried = placements;
    std::set<std::string> seen;
    auto signature = [&](const Placement& placement) {
        std::string text;
        for (const auto& row : placement.rows)
            for (const auto& slot : row)
                text += std::to_string(slot.device) + ":" + std::to_string(slot.column) + (slot.drain_first ? "d;" : "s;");
        return text;
    };
    for (const auto& placement : placements) seen.insert(signature(placement));

    // a narrower finger sharing a stripe with a wider one leaves its gate's end cap beside the wider Activ,
    // which breaks Gat.d; such placements are not tried
    auto spread = [&](const Placement& base, int gap) {
        for (const auto& row : base.rows)
            for (const auto& slot : row)
                if (slot.column < gap && gap < slot.column + netlist.devices[slot.device].fingers) return;
        Placement wide = base;
        for (auto& row : wide.rows)
            for (auto& slot : row)
                if (slot.column >= gap) ++slot.column;
        measure(netlist, geometry, wide);
        if (wide.sites > most || !seen.insert(signature(wide)).second) return;
        tried.push_back(wide);
    };
    for (int gap = 1; gap < placements.front().columns; ++gap) spread(placements.front(), gap);
    size_t single = tried.size();
    for (size_t i = placements.size(); i < single; ++i)
        for (int gap = 1; gap < tried[i].columns; ++gap) spread(Placement(tried[i]), gap);

    std::vector<bool> clear, walled;
    int cap_clashes = 0, walls = 0;
    for (const auto& placement : tried) {
        clear.push_back(gate_cap_clash(netlist, geometry, placement).empty());
        cap_clashes += !clear.back();
        // a placement that Metal1 alone cannot route is tried with Metal2 only
        walled.push_back(clear.back() && !crgen::metal1_wall(netlist, geometry, placement).empty());
        walls += walled.back();
    }

    // each width in turn: its placements and the narrower ones widened, width_placements of them on Metal1
    // alone, then metal2_placements of them with Metal2, whose attempts cost far more
    long used = 0;
    int attempts = 0, guard_refusals = 0;
    for (int sites = least; sites <= most; ++sites)
      for (bool use_metal2 : {false, true}) {
        std::vector<int> order, exact, narrower;
        for (int p = 0; p < int(tried.size()); ++p)
            if (tried[p].sites <= sites && clear[p] && (use_metal2 || !walled[p]))
                (tried[p].sites == sites ? exact : narrower).push_back(p);
        for (size_t i = 0; i < std::max(exact.size(), narrower.size()); ++i) {
            if (i < exact.size()) order.push_back(exact[i]);
            if (i < narrower.size()) order.push_back(narrower[i]);
        }
        int tries = use_metal2 ? metal2_placements : width_placements;
        if (int(order.size()) > tries) order.resize(tries);
        for (int p : order) {
            ++attempts;
            try {
                long limit = use_metal2 ? metal2_attempt_rlimit : attempt_rlimit;
                auto routing = fixed::route(netlist, geometry, tried[p], sites, std::min(rlimit - used, limit), seed, use_metal2);
                // a routing that the shape guard refuses excludes its placement too, and is counted
                try {
                    Guard(geometry.rules).check(fixed::device_shapes(netlist, geometry, tried[p], sites, routing.shift), routing.shapes);
                } catch (const InputError& refused) {
                    ++guard_refusals;
                    throw Unroutable(netlist.path, std::string("shape guard refused the routing: ") + refused.what(),
                                     routing.rlimit_used);
                }
                routing.guard_refusals = guard_refusals;
                routing.cap_clashes = cap_clashes;
                routing.walls = walls;
                routing.excluded_rlimit_used = used;
                routing.attempt_rlimit = attempt_rlimit;
                routing.metal2_attempt_rlimit = metal2_attempt_rlimit;
                routing.width_placements = width_placements;
                routing.metal2_placements = metal2_placements;
                routing.rlimit_used += used;
                routing.rlimit = rlimit;
                routing.attempts = attempts;
                routing.placement = p;
                routing.routed = tried[p];
                return routing;
            } catch (const Unroutable& failed) {
                used += failed.used;
                if (log)
                    *log << "attempt " << attempts << ": placement " << p << " at " << sites << " sites"
                         << (use_metal2 ? " with Metal2" : "") << ", rlimit used " << failed.used << ": " << failed.what() << "\n";
                if (used >= rlimit)
                    throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent on routing after " +
                                                       std::to_string(attempts) + " attempts (last: " + failed.what() + ")");
            }
        }
    }
    throw InputError(netlist.path, "does not route in " + std::to_string(attempts) + " attempts on " +
                                       std::to_string(tried.size() - cap_clashes) + " placements (" +
                                       std::to_string(cap_clashes) + " more break Gat.d; " + std::to_string(walls) +
                                       " tried with Metal2 only, which Metal1 alone cannot route) of " + std::to_string(least) + " to " +
                                       std::to_string(most) + " sites (rlimit used " + std::to_string(used) + ")");
}

Geometry without_pin_row(const Geometry& geometry) {
    Geometry grid = geometry;
    if (grid.pin_track >= 0) {
        grid.tracks.erase(grid.tracks.begin() + grid.pin_track);
        if (grid.gap_track[1] > grid.pin_track) --grid.gap_track[1];
        grid.pin_track = -1;
    }
    return grid;
}

}

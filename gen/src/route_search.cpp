#include "route_model.hpp"
#include "route_trees.hpp"

#include "fixed_router.hpp"
#include "guard.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <memory>
#include <set>

namespace crgen {

using routing::Model;
using routing::Site;

namespace {

constexpr unsigned access_least = 2;
constexpr int metal2_weight = 1000000;  // nm of Metal1 that one Metal2 line is worth: more than any cell's wiring

// a shape that a model may draw, and the literal that draws it
struct Piece {
    std::string layer;
    std::string net;
    routing::XRect rect;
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
            pieces.push_back({"Cont", stripe.net,
                              routing::at_column(stripe.x_index, g.contact / 2, stripe.positions[j] - g.contact / 2,
                                                 stripe.positions[j] + g.contact / 2),
                              stripe.contact[j]});
    for (const auto& pad : model.pads) {
        const auto& net = model.groups[pad.group].net;
        long y = g.tracks[pad.track];
        pieces.push_back({"Cont", net, routing::at_column(pad.x_index, g.contact / 2, y - g.contact / 2, y + g.contact / 2), pad.chosen});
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

// every column's x in a model
std::vector<long> column_x(const Model& model, const z3::model& found) {
    std::vector<long> x;
    for (const auto& column : model.columns) x.push_back(5 * found.eval(column.unit, true).get_numeral_int64());
    return x;
}

// Metal1 islands of a model: the drawn pieces joined where they touch; an island under M1.d gives a clause
// that it may not be drawn alone
std::vector<z3::expr> small_islands(Model& model, const std::vector<Piece>& pieces, const z3::model& found) {
    auto x = column_x(model, found);
    std::vector<Rect> rect_of(pieces.size());
    for (size_t i = 0; i < pieces.size(); ++i) rect_of[i] = model.evaluate(pieces[i].rect, x);
    std::vector<int> drawn;
    for (int i = 0; i < int(pieces.size()); ++i)
        if (pieces[i].layer == "Metal1" && found.eval(pieces[i].used, true).is_true()) drawn.push_back(i);
    auto touches = [](const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; };
    std::vector<int> parent(drawn.size());
    for (size_t i = 0; i < drawn.size(); ++i) parent[i] = int(i);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (size_t i = 0; i < drawn.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (pieces[drawn[i]].net == pieces[drawn[j]].net && touches(rect_of[drawn[i]], rect_of[drawn[j]]))
                parent[find(int(i))] = find(int(j));
    std::map<int, std::vector<int>> members;
    for (size_t i = 0; i < drawn.size(); ++i) members[find(int(i))].push_back(drawn[i]);
    std::vector<z3::expr> clauses;
    for (const auto& [root, island] : members) {
        const auto& net = pieces[island.front()].net;
        if (is_rail(net)) {
            bool on_rail = false;
            long rail_y = net == "VSS" ? 0 : model.geometry.cell_height;
            for (int i : island) on_rail = on_rail || (rect_of[i].y0 <= rail_y && rail_y <= rect_of[i].y1);
            if (on_rail) continue;
        }
        std::vector<Rect> rects;
        for (int i : island) rects.push_back(rect_of[i]);
        if (union_area(rects) >= model.geometry.metal1_area) continue;
        std::vector<z3::expr> alone, grown;
        std::set<int> inside(island.begin(), island.end());
        for (int i : island) alone.push_back(pieces[i].used);
        for (int j = 0; j < int(pieces.size()); ++j) {
            if (inside.count(j) || pieces[j].layer != "Metal1" || pieces[j].net != net) continue;
            for (int i : island)
                if (touches(rect_of[i], rect_of[j])) {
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

bool is_rail(const std::string& net) { return net == "VDD" || net == "VSS"; }

// Metal2 edges of one net, one direction and one cross extent that overlap are drawn as one line
std::vector<Shape> straight_metal2(const std::vector<Shape>& shapes) {
    std::vector<Shape> kept, lines;
    for (const auto& shape : shapes) (shape.layer == "Metal2" ? lines : kept).push_back(shape);
    bool merged = true;
    while (merged) {
        merged = false;
        for (size_t a = 0; a < lines.size() && !merged; ++a)
            for (size_t b = a + 1; b < lines.size() && !merged; ++b) {
                auto& one = lines[a].rect;
                const auto& other = lines[b].rect;
                if (lines[a].net != lines[b].net) continue;
                bool vertical = one.x0 == other.x0 && one.x1 == other.x1 && one.y1 - one.y0 > one.x1 - one.x0 &&
                                other.y1 - other.y0 > other.x1 - other.x0 && one.y0 <= other.y1 && other.y0 <= one.y1;
                bool horizontal = one.y0 == other.y0 && one.y1 == other.y1 && one.x1 - one.x0 > one.y1 - one.y0 &&
                                  other.x1 - other.x0 > other.y1 - other.y0 && one.x0 <= other.x1 && other.x0 <= one.x1;
                if (!vertical && !horizontal) continue;
                one = {std::min(one.x0, other.x0), std::min(one.y0, other.y0), std::max(one.x1, other.x1), std::max(one.y1, other.y1)};
                lines.erase(lines.begin() + long(b));
                merged = true;
            }
    }
    kept.insert(kept.end(), lines.begin(), lines.end());
    return kept;
}

// a pin grid point inside the rect and the cell, lowest first
bool grid_point(const Rect& rect, const Geometry& geometry, long width, long& x, long& y) {
    for (long gy = (rect.y0 + geometry.pin_y_pitch - 1) / geometry.pin_y_pitch * geometry.pin_y_pitch; gy <= rect.y1;
         gy += geometry.pin_y_pitch)
        for (long gx = (rect.x0 + geometry.pin_x_pitch - 1) / geometry.pin_x_pitch * geometry.pin_x_pitch; gx <= rect.x1;
             gx += geometry.pin_x_pitch) {
            if (gx <= 0 || gx >= width) continue;
            x = gx;
            y = gy;
            return true;
        }
    return false;
}


// whether Metal1 on the grid can pass between a stripe's contact and its rail: a track on the rail side of
// the contact position nearest the gap, M1.b from that contact's Metal1
bool passes_railward(const Geometry& geometry, int row, long finger) {
    long half = geometry.metal1_width / 2, contact_half = geometry.contact / 2 + geometry.metal1_endcap;
    auto positions = contact_positions(geometry, row, finger);
    if (positions.empty()) return true;
    for (long track : geometry.tracks) {
        if (row == 0 && positions.back() - contact_half - (track + half) >= geometry.metal1_space) return true;
        if (row == 1 && track - half - (positions.front() + contact_half) >= geometry.metal1_space) return true;
    }
    return false;
}

std::string metal1_wall(const Netlist& netlist, const Geometry& geometry, const Placement& placement) {
    std::set<std::string> gates;
    for (const auto& device : netlist.devices) gates.insert(device.gate);
    // each row's stripes by column, with the widest finger on each
    std::map<int, std::string> nets[2];
    std::map<int, long> finger[2];
    for (int r = 0; r < 2; ++r)
        for (const auto& slot : placement.rows[r]) {
            const auto& device = netlist.devices[slot.device];
            auto names = stripes(device, slot.drain_first);
            for (int s = 0; s < int(names.size()); ++s) {
                nets[r][slot.column + s] = names[s];
                finger[r][slot.column + s] = std::max(finger[r][slot.column + s], device.width / device.fingers);
            }
        }
    // a net that only diffusion terminals join, every stripe of it held to its rail
    auto walled = [&](const std::string& net) {
        if (is_rail(net) || gates.count(net)) return false;
        for (int r = 0; r < 2; ++r)
            for (const auto& [column, name] : nets[r])
                if (name == net && passes_railward(geometry, r, finger[r].at(column))) return false;
        return true;
    };
    std::set<std::string> names;
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, name] : nets[r]) names.insert(name);
    std::map<std::string, std::vector<int>> gate_columns;  // gate column c lies between stripes c and c + 1
    for (int r = 0; r < 2; ++r)
        for (const auto& slot : placement.rows[r]) {
            const auto& device = netlist.devices[slot.device];
            for (int f = 0; f < device.fingers; ++f) gate_columns[device.gate].push_back(slot.column + f);
        }
    const char* row_name[2] = {"nMOS", "pMOS"};

    // a stripe of a net that has a stripe in the other row, between two stripes of a diffusion-only net:
    // that net's Metal1 between its two stripes, held to the rail, closes the stripe in with the rail, and
    // no poly of the enclosed net comes within a column of the span, where a jog or a join could carry it out
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, enclosed] : nets[r]) {
            if (is_rail(enclosed) || passes_railward(geometry, r, finger[r].at(column))) continue;
            bool other_row = false;
            for (const auto& [c, name] : nets[1 - r]) other_row = other_row || name == enclosed;
            if (!other_row) continue;
            for (const auto& around : names) {
                if (around == enclosed || !walled(around)) continue;
                int left = -1, right = -1;
                for (const auto& [c, name] : nets[r]) {
                    if (name != around) continue;
                    if (c < column) left = c;
                    if (c > column && right < 0) right = c;
                }
                if (left < 0 || right < 0) continue;
                bool poly_near = false;
                for (int g : gate_columns[enclosed]) poly_near = poly_near || (g >= left - 2 && g <= right + 1);
                if (poly_near) continue;
                return enclosed + "'s stripe at column " + std::to_string(column) + " of the " + row_name[r] +
                       " row lies between " + around + "'s stripes at columns " + std::to_string(left) + " and " +
                       std::to_string(right) + ", and " + enclosed + " has a stripe in the " + row_name[1 - r] + " row";
            }
        }

    for (const auto& crossing : names) {
        if (!walled(crossing)) continue;
        for (const auto& [top, top_net] : nets[1]) {
            if (top_net != crossing) continue;
            for (const auto& [bottom, bottom_net] : nets[0]) {
                if (bottom_net != crossing) continue;
                // the crossing net's Metal1 from its pMOS stripe at `top` to its nMOS stripe at `bottom`, with
                // both stripes held to their rails, parts the cell into a left and a right side
                for (const auto& other : names) {
                    if (other == crossing || !walled(other)) continue;
                    int left = -1, right = -1, left_row = 0, right_row = 0;
                    for (int r = 0; r < 2; ++r)
                        for (const auto& [column, name] : nets[r]) {
                            if (name != other) continue;
                            int line = r == 1 ? top : bottom;
                            if (column < line && left < 0) left = column, left_row = r;
                            if (column > line && right < 0) right = column, right_row = r;
                        }
                    if (left >= 0 && right >= 0) {
                        return other + "'s stripes at column " + std::to_string(left) + " of the " + row_name[left_row] +
                               " row and column " + std::to_string(right) + " of the " + row_name[right_row] +
                               " row lie either side of " + crossing + ", which joins its pMOS stripe at column " +
                               std::to_string(top) + " to its nMOS stripe at column " + std::to_string(bottom);
                    }
                }
            }
        }
    }
    return "";
}

std::vector<std::pair<long, long>> access_points(const std::vector<Shape>& shapes, const Geometry& geometry, long width,
                                                 const std::string& net) {
    auto at = [](const Rect& shape, long x, long y) { return Rect{x + shape.x0, y + shape.y0, x + shape.x1, y + shape.y1}; };
    std::vector<Shape> all = shapes;
    all.push_back({"Metal1", "VSS", {0, -geometry.rail_half, width, geometry.rail_half}});
    all.push_back({"Metal1", "VDD", {0, geometry.cell_height - geometry.rail_half, width, geometry.cell_height + geometry.rail_half}});
    long m1 = geometry.metal1_space * geometry.metal1_space, m2 = geometry.metal2_space * geometry.metal2_space,
         v1 = geometry.via_space * geometry.via_space;
    std::vector<std::pair<long, long>> points;
    for (long y = geometry.pin_y_pitch; y < geometry.cell_height; y += geometry.pin_y_pitch)
        for (long x = geometry.pin_x_pitch; x < width; x += geometry.pin_x_pitch) {
            bool covered = false;
            for (const auto& shape : all)
                covered = covered || (shape.layer == "Metal1" && shape.net == net && shape.rect.x0 <= x && x <= shape.rect.x1 &&
                                      shape.rect.y0 <= y && y <= shape.rect.y1);
            if (!covered) continue;
            for (const auto& via : geometry.vias) {
                bool clear = true;
                for (const auto& shape : all) {
                    if (shape.layer == "Metal1" && shape.net != net && routing::distance2(shape.rect, at(via.metal1, x, y)) < m1) clear = false;
                    if (shape.layer == "Via1" && routing::distance2(shape.rect, at(via.cut, x, y)) < v1) clear = false;
                    if (shape.layer == "Metal2" && shape.net != net && routing::distance2(shape.rect, at(via.metal2, x, y)) < m2) clear = false;
                }
                if (clear) {
                    points.push_back({x, y});
                    break;
                }
            }
        }
    return points;
}

long wire_length(const std::vector<Shape>& shapes) {
    long total = 0;
    for (const auto& shape : shapes) {
        if (shape.layer != "Metal1") continue;
        long width = shape.rect.x1 - shape.rect.x0, height = shape.rect.y1 - shape.rect.y0;
        total += std::max(width, height) - std::min(width, height);
    }
    return total;
}

std::vector<Shape> device_shapes(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites,
                                 const std::vector<long> (&origins)[2]) {
    std::vector<Shape> shapes;
    long width = sites * geometry.site_width;
    for (int r = 0; r < 2; ++r)
        for (size_t i = 0; i < placement.rows[r].size(); ++i) {
            const auto& slot = placement.rows[r][i];
            const auto& device = netlist.devices[slot.device];
            long finger = device.width / device.fingers;
            long y0 = r == 0 ? geometry.nmos_top - finger : geometry.pmos_bottom;
            long x0 = i < origins[r].size() ? origins[r][i] : geometry.device_x(slot.column);
            shapes.push_back({"Activ", "", {x0, y0, x0 + 2 * geometry.stripe_edge + geometry.pitch * device.fingers, y0 + finger}});
            for (int s = 0; s < device.fingers; ++s) {
                long g = x0 + geometry.stripe_edge + geometry.pitch / 2 + geometry.pitch * s;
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
              unsigned seed, bool use_metal2, int lines_below, bool shortest) {
    if (rlimit <= 0) throw InputError(netlist.path, "rlimit spent before routing");
    Routing result;
    result.sites = sites;
    result.rlimit = rlimit;

    Model model(netlist, geometry, placement, sites, use_metal2);
    routing::build_columns(model);
    routing::choose_nets(model);
    routing::add_device_rules(model);
    routing::build_grid(model);
    routing::add_poly(model);
    routing::add_metal1_rules(model);
    routing::add_metal2_rules(model);
    trees::add_terminals(model);
    trees::add_trees(model);
    routing::add_access(model);
    if (lines_below >= 0) model.solver.add(model.lines < lines_below);

    // the objective: Metal2 lines first, then the least length of every drawn edge and pad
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
        if (answer == z3::sat && result.rlimit_used <= rlimit && !shortest) {
            proved = false;
            break;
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
    result.metal2_segments = int(best->eval(model.lines, true).get_numeral_int64());

    // the solved columns and the devices' origins
    auto x = column_x(model, *best);
    for (size_t c = 0; c < model.columns.size(); ++c)
        if (!model.columns[c].side) result.columns.push_back({model.columns[c].half, x[c]});
    long reach = geometry.pitch / 2 + geometry.stripe_edge;
    for (int r = 0; r < 2; ++r)
        for (const auto& slot : placement.rows[r]) result.origins[r].push_back(x[model.column_of_half.at(2 * slot.column + 2)] - reach);

    for (const auto& piece : pieces)
        if (best->eval(piece.used, true).is_true()) result.shapes.push_back({piece.layer, piece.net, model.evaluate(piece.rect, x)});
    result.shapes = straight_metal2(result.shapes);
    result.wire_length = wire_length(result.shapes);
    result.grid_length = best_total - (model.metal2 ? long(result.metal2_segments) * metal2_weight : 0);
    // every stripe has a record; one of a net that is not routed, such as a node between two devices in
    // series, takes no contact
    for (int r = 0; r < 2; ++r)
        for (const auto& [half, net] : model.row_stripes[r]) {
            bool routed = false;
            for (const auto& stripe : model.stripes) routed = routed || (stripe.row == r && stripe.column == (half - 1) / 2);
            if (routed) continue;
            Terminal terminal;
            terminal.row = r;
            terminal.column = (half - 1) / 2;
            terminal.net = net;
            terminal.positions = contact_positions(geometry, r, model.finger_of[r].at(half));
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
            long px, py;
            if (!labelled && grid_point(shape.rect, geometry, width, px, py)) labelled = true;
        }
        if (!labelled) throw InputError(netlist.path, "port " + port + " was routed off the pin grid");
        pin.access = access_points(result.shapes, geometry, width, port);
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

    std::vector<bool> walled;
    int walls = 0;
    for (const auto& placement : placements) {
        // a placement that Metal1 alone cannot route is tried with Metal2 only
        walled.push_back(!metal1_wall(netlist, geometry, placement).empty());
        walls += walled.back();
    }

    // one attempt within what is left of the budget; a routing that the shape guard refuses excludes its
    // placement too, and is counted
    long used = 0;
    int attempts = 0, guard_refusals = 0;
    std::vector<Tried> tried;
    std::unique_ptr<Routing> best;
    long ceiling = rlimit / 2;  // the solved columns' share until they have routed, the fixed grid's after
    auto attempt = [&](int p, int sites, bool use_metal2, bool shortest) {
        // an attempt that failed is not made again
        for (const auto& record : tried)
            if (!shortest && record.placement == p && record.sites == sites && record.metal2 == use_metal2 && record.result != "routed")
                return;
        ++attempts;
        Tried record{p, sites, use_metal2, 0, -1, ""};
        bool narrower = best && sites < best->sites;
        try {
            // the search for the shortest wiring takes the larger of the two limits
            long limit = use_metal2 || shortest ? std::max(metal2_attempt_rlimit, attempt_rlimit) : attempt_rlimit;
            auto routing = route(netlist, geometry, placements[p], sites, std::min(ceiling - used, limit), seed, use_metal2,
                                 best && !narrower ? best->metal2_segments : -1, shortest);
            try {
                Guard(geometry.rules).check(device_shapes(netlist, geometry, placements[p], sites, routing.origins), routing.shapes);
            } catch (const InputError& refused) {
                ++guard_refusals;
                throw Unroutable(netlist.path, std::string("shape guard refused the routing: ") + refused.what(), routing.rlimit_used);
            }
            used += routing.rlimit_used;
            record.rlimit_used = routing.rlimit_used;
            record.metal2_segments = routing.metal2_segments;
            record.result = "routed";
            tried.push_back(record);
            routing.placement = p;
            routing.routed = placements[p];
            best = std::make_unique<Routing>(routing);
        } catch (const Unroutable& failed) {
            used += failed.used;
            record.rlimit_used = failed.used;
            record.result = failed.what();
            tried.push_back(record);
            if (log)
                *log << "attempt " << attempts << ": placement " << p << " at " << sites << " sites" << (use_metal2 ? " with Metal2" : "")
                     << ", rlimit used " << failed.used << ": " << failed.what() << "\n";
        }
    };
    auto finish = [&]() {
        best->guard_refusals = guard_refusals;
        best->walls = walls;
        best->attempt_rlimit = attempt_rlimit;
        best->metal2_attempt_rlimit = metal2_attempt_rlimit;
        best->width_placements = width_placements;
        best->metal2_placements = metal2_placements;
        best->rlimit_used = used;
        best->rlimit = rlimit;
        best->attempts = attempts;
        best->tried = tried;
        long excluded = 0;
        for (const auto& record : tried)
            if (record.result != "routed") excluded += record.rlimit_used;
        best->excluded_rlimit_used = excluded;
        return *best;
    };

    // placements at a width: its own and the narrower ones widened, alternately, at most `tries` of them
    auto order_at = [&](int sites, bool use_metal2, int tries) {
        std::vector<int> order, exact, narrower;
        for (int p = 0; p < int(placements.size()); ++p)
            if (placements[p].sites <= sites && (use_metal2 || !walled[p])) (placements[p].sites == sites ? exact : narrower).push_back(p);
        for (size_t i = 0; i < std::max(exact.size(), narrower.size()); ++i) {
            if (i < exact.size()) order.push_back(exact[i]);
            if (i < narrower.size()) order.push_back(narrower[i]);
        }
        if (int(order.size()) > tries) order.resize(tries);
        return order;
    };

    // the least width with its first two placements, which routes the simple cells at once; then the widest
    // width, where a routing is found soonest, and one site narrower at a time while a placement still
    // routes there: on Metal1 alone, and failing that with Metal2, whose lines count after the width; a
    // width where nothing routes ends the search
    for (int p : order_at(least, false, 2)) {
        if (best || used >= ceiling) break;
        attempt(p, least, false, false);
    }
    for (int p : order_at(most, false, width_placements)) {
        if (best || used >= ceiling) break;
        attempt(p, most, false, false);
    }
    for (int p : order_at(most, true, metal2_placements)) {
        if (best || used >= ceiling) break;
        attempt(p, most, true, false);
    }
    if (best) ceiling = rlimit;
    while (best && best->sites > least && used < rlimit) {
        int sites = best->sites - 1;
        for (bool use_metal2 : {false, true})
            for (int p : order_at(sites, use_metal2, use_metal2 ? metal2_placements : width_placements)) {
                if (used >= rlimit || best->sites == sites) break;
                attempt(p, sites, use_metal2, false);
            }
        if (best->sites != sites) break;
    }

    // the narrowest routing found, again with the shortest wiring sought
    if (best && used < rlimit) {
        auto found = std::move(best);
        attempt(found->placement, found->sites, found->metal2_segments > 0, true);
        if (!best || best->sites != found->sites) best = std::move(found);
    }
    if (best) return finish();

    if (used >= rlimit)
        throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent on routing after " + std::to_string(attempts) +
                                           " attempts (last: " + tried.back().result + ")");

    // the fixed half-column grid with what is left, where the solved columns found no routing
    {
        Geometry grid = fixed::without_pin_row(geometry);
        try {
            auto found = fixed::route_cell(netlist, grid, placements, rlimit - used, seed, wider, attempt_rlimit, metal2_attempt_rlimit,
                                           width_placements, metal2_placements, log);
            Routing routing;
            routing.shapes = found.shapes;
            routing.terminals = found.terminals;
            routing.pins = found.pins;
            routing.sites = found.sites;
            routing.wire_length = found.wire_length;
            routing.grid_length = found.wire_length;
            routing.metal2_segments = found.metal2_segments;
            routing.proved = found.proved;
            routing.placement = -1;
            routing.routed = found.routed;
            routing.fixed_grid = true;
            std::set<int> halves;
            for (int r = 0; r < 2; ++r)
                for (const auto& slot : found.routed.rows[r]) {
                    const auto& device = netlist.devices[slot.device];
                    for (int k = 2 * slot.column + 1; k <= 2 * (slot.column + device.fingers) + 1; ++k) halves.insert(k);
                    routing.origins[r].push_back(geometry.device_x(slot.column) + found.shift);
                }
            for (int k : halves) routing.columns.push_back({k, geometry.pitch / 2 * k + found.shift});
            Tried record{-1, found.sites, found.metal2_segments > 0, found.rlimit_used, found.metal2_segments,
                         "routed on the fixed half-column grid, placement " + std::to_string(found.placement) + " of its own list"};
            tried.push_back(record);
            used += found.rlimit_used;
            attempts += found.attempts;
            best = std::make_unique<Routing>(routing);
            return finish();
        } catch (const InputError& failed) {
            throw InputError(netlist.path, std::string("no routing on solved columns in ") + std::to_string(attempts) +
                                               " attempts, and none on the fixed grid: " + failed.what());
        }
    }
}

}

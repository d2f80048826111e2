#include "route_model.hpp"

#include <algorithm>
#include <set>

namespace crgen::routing {

namespace {

constexpr int span_margin = 3;  // half-columns that an internal net may reach past its terminals
constexpr int port_margin = 6;  // the same for a port
constexpr unsigned access_least = 2;

bool listed(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

}

void choose_nets(Model& model) {
    const auto& g = model.geometry;
    const auto& netlist = model.netlist;

    // nets to route: two or more terminals, or a port; a pair of gates joined straight is one terminal
    std::map<std::string, int> terminals;
    for (int r = 0; r < 2; ++r) {
        for (const auto& [half, net] : model.row_stripes[r]) terminals[net] += 1;
        for (const auto& [half, net] : model.row_gates[r]) {
            if (is_rail(net)) throw InputError(netlist.path, "a gate on " + net + " is not routed");
            bool joined = r == 1 && model.row_gates[0].count(half) && model.row_gates[0].at(half) == net;
            if (!joined) terminals[net] += 1;
        }
    }
    for (const auto& port : netlist.ports)
        if (!is_rail(port) && !terminals.count(port)) throw InputError(netlist.path, "port " + port + " reaches no device");
    for (const auto& [net, count] : terminals)
        if (!is_rail(net) && (count >= 2 || listed(netlist.ports, net))) model.nets.push_back(net);
    model.nets.push_back("VSS");
    model.nets.push_back("VDD");
    int count = int(model.nets.size());
    for (const auto& net : model.nets) {
        model.port.push_back(listed(netlist.ports, net) && !is_rail(net));
        model.rail.push_back(is_rail(net));
    }

    // each signal net keeps near its terminals; a wiring column lies between two half-columns
    int columns = int(model.columns.size());
    model.low_column.assign(count, columns);
    model.high_column.assign(count, 0);
    auto widen = [&](const std::string& net, int half) {
        int n = model.index(net);
        if (n >= count || model.rail[n]) return;
        int c = model.column_of_half.at(half);
        model.low_column[n] = std::min(model.low_column[n], c);
        model.high_column[n] = std::max(model.high_column[n], c);
    };
    for (int r = 0; r < 2; ++r) {
        for (const auto& [half, net] : model.row_stripes[r]) widen(net, half);
        for (const auto& [half, net] : model.row_gates[r]) widen(net, half);
    }
    for (int n = 0; n < count; ++n) {
        int margin = 2 * (model.port[n] ? port_margin : span_margin);
        model.low_column[n] = std::max(1, model.low_column[n] - margin);
        model.high_column[n] = std::min(columns - 2, model.high_column[n] + margin);
    }

    // stripes of the routed nets, each with the PCell's contact positions of its widest finger
    for (int r = 0; r < 2; ++r)
        for (const auto& [half, net] : model.row_stripes[r]) {
            int n = model.index(net);
            if (n >= count) continue;
            if ((net == "VSS" && r == 1) || (net == "VDD" && r == 0))
                throw InputError(netlist.path, net + " on a stripe of the " + (r == 0 ? "nMOS" : "pMOS") + " row is not routed");
            Stripe stripe(model.context);
            stripe.row = r;
            stripe.column = (half - 1) / 2;
            stripe.x_index = model.column_of_half.at(half);
            stripe.net = net;
            stripe.n = n;
            stripe.positions = contact_positions(g, r, model.finger_of[r].at(half));
            // a rail or an output drives current through its contacts: half of them at least, rounded up
            bool strong = model.rail[n] || listed(netlist.outputs, net);
            stripe.least = strong ? int((stripe.positions.size() + 1) / 2) : 1;
            model.stripes.push_back(stripe);
        }

    std::set<int> gate_halves;
    for (int r = 0; r < 2; ++r)
        for (const auto& [half, net] : model.row_gates[r]) gate_halves.insert(half);
    for (int half : gate_halves) {
        bool has_n = model.row_gates[0].count(half), has_p = model.row_gates[1].count(half);
        std::string n_net = has_n ? model.row_gates[0].at(half) : "", p_net = has_p ? model.row_gates[1].at(half) : "";
        auto add = [&](const std::string& net, bool nmos, bool pmos) {
            Group group(model.context);
            group.column = half;
            group.x_index = model.column_of_half.at(half);
            group.net = net;
            group.n = model.index(net);
            group.nmos = nmos;
            group.pmos = pmos;
            if (group.n >= count) throw InputError(netlist.path, "gate net " + net + " has one terminal and is not a port");
            model.groups.push_back(group);
        };
        if (has_n && has_p && n_net == p_net) {
            add(n_net, true, true);
        } else {
            if (has_n) add(n_net, true, false);
            if (has_p) add(p_net, false, true);
        }
    }
}

void add_access(Model& model) {
    const auto& g = model.geometry;
    int count = int(model.nets.size());

    // the Via1 landings that differ on the layers in use
    std::vector<const crgen::Via*> shapes;
    auto same = [](const Rect& a, const Rect& b) { return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1; };
    for (const auto& via : g.vias) {
        bool seen = false;
        for (const auto* other : shapes) seen = seen || (same(other->metal1, via.metal1) && (model.grid2.empty() || same(other->metal2, via.metal2)));
        if (!seen) shapes.push_back(&via);
    }
    auto at = [](const Rect& shape, long x, long y) { return Rect{x + shape.x0, y + shape.y0, x + shape.x1, y + shape.y1}; };
    auto near = [&](const XRect& rect, const Rect& fixed, long space) {
        return rect.y0 < fixed.y1 + space && fixed.y0 < rect.y1 + space && model.columns[rect.c0].low + rect.o0 < fixed.x1 + space &&
               fixed.x0 < model.columns[rect.c1].high + rect.o1 + space;
    };

    for (int n = 0; n < count; ++n) {
        if (!model.port[n]) continue;
        z3::expr_vector points(model.context);
        for (long gy = g.pin_y_pitch; gy < g.cell_height; gy += g.pin_y_pitch)
            for (long gx = g.pin_x_pitch; gx < model.width; gx += g.pin_x_pitch) {
                // Metal1 of the net over the point: a column standing exactly on the pin grid column, or a track on
                // the pin row passing over it
                std::vector<z3::expr> covered;
                z3::expr unit = model.context.int_val(int(gx / 5));
                for (const auto& site : model.grid) {
                    if (site.net[n].is_false() || site.rect.y0 > gy || site.rect.y1 < gy) continue;
                    const auto& left = model.columns[site.rect.c0];
                    const auto& right = model.columns[site.rect.c1];
                    if (site.rect.c0 == site.rect.c1 && !left.side && site.rect.o0 <= 0 && site.rect.o1 >= 0) {
                        if (left.low <= gx && gx <= left.high) covered.push_back(site.net[n] && left.unit == unit);
                    } else if (site.kind == Site::horizontal && left.low <= gx && gx <= right.high) {
                        covered.push_back(site.net[n] && left.unit <= unit && right.unit >= unit);
                    }
                }
                if (covered.empty()) continue;

                // each point and each via at it a literal of its own, whose clauses the solver sees apart
                z3::expr point = model.context.bool_const(model.name("access", n, int(gx), int(gy)).c_str());
                model.solver.add(z3::implies(point, model.any_of(covered)));
                std::vector<z3::expr> fits;
                for (const auto* via : shapes) {
                    Rect metal1 = at(via->metal1, gx, gy), metal2 = at(via->metal2, gx, gy), cut = at(via->cut, gx, gy);
                    z3::expr fit = model.context.bool_const((model.name("fit", n, int(gx), int(gy)) + via->name).c_str());
                    bool possible = true;
                    for (const auto& site : model.grid) {
                        if (site.net[n].is_true() || site.occupied.is_false() || !near(site.rect, metal1, g.metal1_space)) continue;
                        z3::expr kept = model.kept_from(site.rect, metal1, g.metal1_space);
                        if (kept.is_true()) continue;
                        if (kept.is_false() && site.occupied.is_true() && site.net[n].is_false()) possible = false;
                        model.solver.add(z3::implies(fit && site.occupied && !site.net[n], kept));
                    }
                    // the block's via keeps M2.b from the cell's Metal2 of other nets and V1.b from every via of the cell
                    for (const auto& site : model.grid2) {
                        if (site.occupied.is_false() || !near(site.rect, metal2, g.metal2_space)) continue;
                        z3::expr kept = model.kept_from(site.rect, metal2, g.metal2_space);
                        if (!kept.is_true()) model.solver.add(z3::implies(fit && site.occupied && !site.net[n], kept));
                    }
                    for (const auto& own : model.vias) {
                        if (!near(own.cut, cut, g.via_space)) continue;
                        z3::expr kept = model.kept_from(own.cut, cut, g.via_space);
                        if (!kept.is_true()) model.solver.add(z3::implies(fit && model.grid[own.landing].occupied, kept));
                    }
                    if (possible) fits.push_back(fit);
                    else model.solver.add(!fit);
                }
                model.solver.add(z3::implies(point, model.any_of(fits)));
                if (!fits.empty()) points.push_back(point);
                else model.solver.add(!point);
            }
        if (points.size() < access_least)
            throw Unroutable(model.netlist.path, "port " + model.nets[n] + " can reach no two access points at " +
                                                     std::to_string(model.sites) + " sites", 0);
        model.solver.add(z3::atleast(points, access_least));
    }
}

}

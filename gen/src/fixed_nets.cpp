#include "fixed_model.hpp"

#include <algorithm>
#include <set>

namespace crgen::fixed {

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
    long step = g.pitch / 2;
    auto stripe_x = [&](int column) { return step * (2 * column + 1) + model.shift; };
    auto gate_x = [&](int column) { return step * (2 * column + 2) + model.shift; };

    // nets to route: two or more terminals, or a port; a pair of gates joined straight is one terminal
    std::map<std::string, int> terminals;
    for (int r = 0; r < 2; ++r) {
        for (const auto& [column, net] : model.row_stripes[r]) terminals[net] += 1;
        for (const auto& [column, net] : model.row_gates[r]) {
            if (is_rail(net)) throw InputError(netlist.path, "a gate on " + net + " is not routed");
            bool joined = r == 1 && model.row_gates[0].count(column) && model.row_gates[0].at(column) == net;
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

    // each signal net keeps near its terminals
    model.low_x.assign(count, model.width);
    model.high_x.assign(count, 0);
    auto widen = [&](const std::string& net, long x) {
        int n = model.index(net);
        if (n >= count || model.rail[n]) return;
        model.low_x[n] = std::min(model.low_x[n], x);
        model.high_x[n] = std::max(model.high_x[n], x);
    };
    for (int r = 0; r < 2; ++r) {
        for (const auto& [column, net] : model.row_stripes[r]) widen(net, stripe_x(column));
        for (const auto& [column, net] : model.row_gates[r]) widen(net, gate_x(column));
    }
    for (int n = 0; n < count; ++n) {
        long margin = step * (model.port[n] ? port_margin : span_margin);
        model.low_x[n] -= margin;
        model.high_x[n] += margin;
    }

    // stripes of the routed nets, each with the PCell's contact positions of its widest finger
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, net] : model.row_stripes[r]) {
            int n = model.index(net);
            if (n >= count) continue;
            if ((net == "VSS" && r == 1) || (net == "VDD" && r == 0))
                throw InputError(netlist.path, net + " on a stripe of the " + (r == 0 ? "nMOS" : "pMOS") + " row is not routed");
            Stripe stripe(model.context);
            stripe.row = r;
            stripe.column = column;
            stripe.net = net;
            stripe.n = n;
            stripe.x = stripe_x(column);
            stripe.positions = contact_positions(g, r, model.finger_of[r].at(column));
            // a rail or an output drives current through its contacts: half of them at least, rounded up
            bool strong = model.rail[n] || listed(netlist.outputs, net);
            stripe.least = strong ? int((stripe.positions.size() + 1) / 2) : 1;
            model.stripes.push_back(stripe);
        }

    std::set<int> gate_columns;
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, net] : model.row_gates[r]) gate_columns.insert(column);
    for (int column : gate_columns) {
        bool has_n = model.row_gates[0].count(column), has_p = model.row_gates[1].count(column);
        std::string n_net = has_n ? model.row_gates[0].at(column) : "", p_net = has_p ? model.row_gates[1].at(column) : "";
        auto add = [&](const std::string& net, bool nmos, bool pmos) {
            Group group(model.context);
            group.column = column;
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
    long m1 = g.metal1_space * g.metal1_space, m2 = g.metal2_space * g.metal2_space, v1 = g.via_space * g.via_space;
    auto landing = [](const Rect& shape, long x, long y) { return Rect{x + shape.x0, y + shape.y0, x + shape.x1, y + shape.y1}; };
    for (int n = 0; n < int(model.nets.size()); ++n) {
        if (!model.port[n]) continue;
        z3::expr_vector points(model.context);
        for (long gy = g.pin_y_pitch; gy < g.cell_height; gy += g.pin_y_pitch)
            for (long gx = g.pin_x_pitch; gx < model.width; gx += g.pin_x_pitch) {
                if (gx < model.low_x[n] || gx > model.high_x[n]) continue;
                std::vector<z3::expr> covered;
                for (const auto& site : model.grid)
                    if (!site.net[n].is_false() && site.rect.x0 <= gx && gx <= site.rect.x1 && site.rect.y0 <= gy && gy <= site.rect.y1)
                        covered.push_back(site.net[n]);
                if (covered.empty()) continue;
                std::vector<z3::expr> fits;
                for (const auto& via : g.vias) {
                    Rect metal1 = landing(via.metal1, gx, gy);
                    bool free = true;
                    std::vector<z3::expr> blocked;
                    for (const auto& site : model.grid) {
                        if (distance2(site.rect, metal1) >= m1 || site.net[n].is_true()) continue;
                        bool other_fixed = false;
                        for (int m = 0; m < int(model.nets.size()); ++m)
                            if (m != n && site.net[m].is_true()) other_fixed = true;
                        if (other_fixed) free = false;
                        else if (!site.occupied.is_false()) blocked.push_back(site.occupied && !site.net[n]);
                    }
                    // the block's via keeps M2.b from the cell's Metal2 of other nets and V1.b from every via of the cell
                    Rect metal2 = landing(via.metal2, gx, gy), cut = landing(via.cut, gx, gy);
                    for (const auto& site : model.grid2)
                        if (distance2(site.rect, metal2) < m2 && !site.occupied.is_false()) blocked.push_back(site.occupied && !site.net[n]);
                    for (const auto& own : model.vias)
                        if (distance2(own.cut, cut) < v1) blocked.push_back(model.grid[own.landing].occupied);
                    if (free) fits.push_back(!model.any_of(blocked));
                }
                if (!fits.empty()) points.push_back(model.any_of(covered) && model.any_of(fits));
            }
        if (points.size() < access_least)
            throw Unroutable(model.netlist.path, "port " + model.nets[n] + " can reach no two access points at " +
                                                     std::to_string(model.sites) + " sites", 0);
        model.solver.add(z3::atleast(points, access_least));
    }
}

}

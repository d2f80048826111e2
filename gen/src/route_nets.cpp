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

void add_terminals(Model& model) {
    for (size_t s = 0; s < model.stripes.size(); ++s) {
        auto& stripe = model.stripes[s];
        z3::expr_vector taken(model.context);
        for (size_t j = 0; j < stripe.positions.size(); ++j) {
            int node = model.node_at.at({stripe.x_index, stripe.positions[j]});
            stripe.nodes.push_back(node);
            stripe.contact.push_back(model.context.bool_const(model.name("contact", int(s), int(j)).c_str()));
            taken.push_back(stripe.contact.back());
            model.solver.add(z3::implies(stripe.contact[j], model.grid[node].net[stripe.n]));
        }
        // one unbroken run, whose Metal1 covers it from end to end
        int positions = int(stripe.positions.size());
        for (int a = 0; a < positions; ++a)
            for (int b = a + 2; b < positions; ++b)
                for (int c = a + 1; c < b; ++c)
                    model.solver.add(z3::implies(stripe.contact[a] && stripe.contact[b], stripe.contact[c]));
        for (int a = 0; a + 1 < positions; ++a)
            for (const auto& site : model.grid)
                if (site.kind == Site::vertical && site.column == stripe.x_index && site.y >= stripe.positions[a] &&
                    site.y < stripe.positions[a + 1])
                    model.solver.add(z3::implies(stripe.contact[a] && stripe.contact[a + 1], site.net[stripe.n]));
        model.solver.add(z3::atleast(taken, unsigned(stripe.least)));
    }
}

void add_trees(Model& model) {
    int count = int(model.nets.size());
    int limit = int(model.grid.size() + model.grid2.size() + model.stripes.size() + model.groups.size());

    // depth of every node site a net may draw; a rail's own nodes are its roots
    std::map<std::pair<int, int>, z3::expr> depth;
    for (int id = 0; id < int(model.grid.size()); ++id) {
        const auto& site = model.grid[id];
        if (site.kind != Site::node && site.kind != Site::rail) continue;
        for (int n = 0; n < count; ++n) {
            if (site.net[n].is_false()) continue;
            if (site.net[n].is_true()) {
                depth.emplace(std::make_pair(id, n), model.context.int_val(0));
                continue;
            }
            auto d = model.context.int_const(model.name("depth", id, n).c_str());
            model.solver.add(d >= 1 && d <= limit);
            depth.emplace(std::make_pair(id, n), d);
        }
    }
    for (size_t s = 0; s < model.stripes.size(); ++s) {
        model.stripes[s].depth = model.context.int_const(model.name("stripe_depth", int(s)).c_str());
        model.solver.add(model.stripes[s].depth >= 0 && model.stripes[s].depth <= limit);
    }
    for (size_t gi = 0; gi < model.groups.size(); ++gi) {
        model.groups[gi].depth = model.context.int_const(model.name("group_depth", int(gi)).c_str());
        model.solver.add(model.groups[gi].depth >= 0 && model.groups[gi].depth <= limit);
    }

    // the first stripe or gate of a signal net is its root
    std::vector<int> root_stripe(count, -1), root_group(count, -1);
    for (int s = 0; s < int(model.stripes.size()); ++s) {
        int n = model.stripes[s].n;
        if (!model.rail[n] && root_stripe[n] < 0) root_stripe[n] = s;
    }
    for (int gi = 0; gi < int(model.groups.size()); ++gi) {
        int n = model.groups[gi].n;
        if (root_stripe[n] < 0 && root_group[n] < 0) root_group[n] = gi;
    }
    for (int n = 0; n < count; ++n)
        if (!model.rail[n] && root_stripe[n] < 0 && root_group[n] < 0)
            throw InputError(model.netlist.path, "net " + model.nets[n] + " has no terminal");

    // every drawn node has a parent nearer its root: a neighbour by an edge, a stripe by a contact, a gate by a pad
    std::map<int, std::vector<z3::expr>> parents;  // (site * count + n) -> choices
    auto key = [&](int id, int n) { return id * count + n; };
    // an edge drawn by a net makes either end the other's parent
    auto edge_parents = [&](const std::vector<Site>& grid, const std::map<std::pair<int, int>, z3::expr>& depths,
                            std::map<int, std::vector<z3::expr>>& choices) {
        for (const auto& site : grid) {
            if (site.from < 0) continue;
            for (int n = 0; n < count; ++n) {
                if (site.net[n].is_false()) continue;
                const auto& a = depths.at({site.from, n});
                const auto& b = depths.at({site.to, n});
                choices[key(site.to, n)].push_back(site.net[n] && a < b);
                choices[key(site.from, n)].push_back(site.net[n] && b < a);
            }
        }
    };
    edge_parents(model.grid, depth, parents);
    for (const auto& stripe : model.stripes)
        for (size_t j = 0; j < stripe.nodes.size(); ++j)
            parents[key(stripe.nodes[j], stripe.n)].push_back(stripe.contact[j] && stripe.depth < depth.at({stripe.nodes[j], stripe.n}));
    for (const auto& pad : model.pads) {
        const auto& group = model.groups[pad.group];
        int node = model.node_at.at({pad.x_index, model.geometry.tracks[pad.track]});
        parents[key(node, group.n)].push_back(pad.chosen && group.depth < depth.at({node, group.n}));
    }

    // Metal2 nodes, reached along their line or through a via
    std::map<std::pair<int, int>, z3::expr> depth2;
    std::map<int, std::vector<z3::expr>> parents2;
    for (int id = 0; id < int(model.grid2.size()); ++id) {
        if (model.grid2[id].from >= 0) continue;
        for (int n = 0; n < count; ++n) {
            if (model.grid2[id].net[n].is_false()) continue;
            auto d = model.context.int_const(model.name("depth2", id, n).c_str());
            model.solver.add(d >= 1 && d <= limit);
            depth2.emplace(std::make_pair(id, n), d);
        }
    }
    edge_parents(model.grid2, depth2, parents2);
    for (const auto& via : model.vias)
        for (int n = 0; n < count; ++n) {
            const auto& drawn = model.grid[via.landing].net[n];
            if (drawn.is_false()) continue;
            const auto& lower = depth.at({via.node, n});
            const auto& upper = depth2.at({via.node2, n});
            parents[key(via.node, n)].push_back(drawn && upper < lower);
            parents2[key(via.node2, n)].push_back(drawn && lower < upper);
        }
    for (const auto& [id_n, d] : depth2) {
        const auto& [id, n] = id_n;
        model.solver.add(z3::implies(model.grid2[id].net[n], model.any_of(parents2[key(id, n)])));
    }

    for (const auto& [id_n, d] : depth) {
        const auto& [id, n] = id_n;
        if (model.grid[id].net[n].is_true()) continue;
        model.solver.add(z3::implies(model.grid[id].net[n], model.any_of(parents[key(id, n)])));
    }

    for (int s = 0; s < int(model.stripes.size()); ++s) {
        const auto& stripe = model.stripes[s];
        if (s == root_stripe[stripe.n]) {
            model.solver.add(stripe.depth == 0);
            continue;
        }
        std::vector<z3::expr> choices;
        for (size_t j = 0; j < stripe.nodes.size(); ++j)
            choices.push_back(stripe.contact[j] && depth.at({stripe.nodes[j], stripe.n}) < stripe.depth);
        model.solver.add(model.any_of(choices));
    }
    for (int gi = 0; gi < int(model.groups.size()); ++gi) {
        const auto& group = model.groups[gi];
        if (gi == root_group[group.n]) {
            model.solver.add(group.depth == 0);
            continue;
        }
        std::vector<z3::expr> choices;
        for (const auto& pad : model.pads) {
            if (pad.group != gi) continue;
            int node = model.node_at.at({pad.x_index, model.geometry.tracks[pad.track]});
            choices.push_back(pad.chosen && depth.at({node, group.n}) < group.depth);
        }
        for (const auto& bar : model.bars) {
            if (bar.a == gi) choices.push_back(bar.used && model.groups[bar.b].depth < group.depth);
            if (bar.b == gi) choices.push_back(bar.used && model.groups[bar.a].depth < group.depth);
        }
        model.solver.add(model.any_of(choices));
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

#include "router.hpp"

#include <algorithm>
#include <map>
#include <memory>
#include <set>
#include <z3++.h>

namespace crgen {

namespace {

constexpr int tracks = 3;

Rect around(long x, long y, long half_x, long half_y) { return {x - half_x, y - half_y, x + half_x, y + half_y}; }


// a pin grid point inside the rect and the cell, lowest first
bool grid_point(const Rect& rect, const Geometry& geometry, long width, long& x, long& y) {
    for (long gy = (rect.y0 + geometry.pin_y_pitch - 1) / geometry.pin_y_pitch * geometry.pin_y_pitch; gy <= rect.y1;
         gy += geometry.pin_y_pitch) {
        for (long gx = (rect.x0 + geometry.pin_x_pitch - 1) / geometry.pin_x_pitch * geometry.pin_x_pitch;
             gx <= rect.x1; gx += geometry.pin_x_pitch) {
            if (gx <= 0 || gx >= width) continue;
            x = gx;
            y = gy;
            return true;
        }
    }
    return false;
}

struct Row {
    std::map<int, std::string> stripes;  // column -> net
    std::map<int, std::string> gates;    // column of the stripe to the gate's left -> net
    std::map<int, long> bottom, top;     // Activ of the stripe's device
};

std::vector<Row> rows_of(const Netlist& netlist, const Geometry& geometry, const Placement& placement) {
    // only the nets and the Activ heights are read here, which no shift changes
    std::vector<Row> rows(2);
    for (int r = 0; r < 2; ++r) {
        for (const auto& slot : placement.rows[r]) {
            const auto& device = netlist.devices[slot.device];
            long finger = device.width / device.fingers;
            // narrower fingers are drawn by the PCell as a dog bone with another contact pitch
            if (finger < geometry.contact + 2 * geometry.activ_enclosure)
                throw InputError(netlist.path, device.name + ": finger of " + std::to_string(finger) +
                                                   " nm is under " +
                                                   std::to_string(geometry.contact + 2 * geometry.activ_enclosure) +
                                                   " nm, which the column model does not route");
            long y0 = r == 0 ? geometry.nmos_top - finger : geometry.pmos_bottom;
            auto nets = stripes(device, slot.drain_first);
            for (int s = 0; s < int(nets.size()); ++s) {
                int column = slot.column + s;
                auto found = rows[r].stripes.find(column);
                if (found != rows[r].stripes.end() && found->second != nets[s])
                    throw InputError(netlist.path, "stripe " + std::to_string(column) + " carries " + found->second +
                                                       " and " + nets[s]);
                rows[r].stripes[column] = nets[s];
                rows[r].bottom[column] = std::min(rows[r].bottom.count(column) ? rows[r].bottom[column] : y0, y0);
                rows[r].top[column] = std::max(rows[r].top.count(column) ? rows[r].top[column] : y0 + finger, y0 + finger);
                if (s < device.fingers) rows[r].gates[column] = device.gate;
            }
        }
    }
    return rows;
}

}

bool is_rail(const std::string& net) { return net == "VDD" || net == "VSS"; }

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
                                 long shift) {
    std::vector<Shape> shapes;
    long width = sites * geometry.site_width;
    for (int r = 0; r < 2; ++r) {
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
    }
    shapes.push_back({"Metal1", "VSS", {0, -geometry.rail_half, width, geometry.rail_half}});
    shapes.push_back({"Metal1", "VDD", {0, geometry.cell_height - geometry.rail_half, width, geometry.cell_height + geometry.rail_half}});
    return shapes;
}

Routing route(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, long rlimit,
              unsigned seed) {
    Routing result;
    result.sites = sites;
    result.rlimit = rlimit;
    if (rlimit <= 0) throw InputError(netlist.path, "rlimit spent before routing");

    long width = sites * geometry.site_width;
    long half = geometry.metal1_width / 2;
    long step = geometry.pitch / 2;
    long edge_margin = half + geometry.metal1_space / 2;
    // the devices may move right by any shift on a 15 nm step within the slack, which the solver picks with the
    // wiring; it changes only which nodes fit in the cell and which pin grid points the Metal1 covers
    long slack = width - geometry.width_nm(placement.columns);
    if (slack < 0) throw InputError(netlist.path, "placement wider than " + std::to_string(sites) + " sites");
    std::vector<long> shifts;
    for (long value = 0; value <= slack; value += 15) shifts.push_back(value);

    // nodes k = first .. columns at x = k * step + shift, every stripe and gate column among them
    long shift = 0;
    int columns = int((width - edge_margin) / step);
    int first = int(std::max(0L, (edge_margin - slack + step - 1) / step));
    auto node_x = [&](int k) { return step * k + shift; };

    // Metal1 on a poly contact, long enough across for M1.c1
    auto pad = [&](int k, int t) { return around(node_x(k), geometry.track[t], half + geometry.metal1_endcap, half); };
    auto rows = rows_of(netlist, geometry, placement);

    // nets to route: two or more terminals, or a port
    std::map<std::string, int> terminals;
    for (int r = 0; r < 2; ++r) {
        for (const auto& [column, net] : rows[r].stripes) terminals[net] += 1;
        for (const auto& [column, net] : rows[r].gates) {
            if (is_rail(net)) throw InputError(netlist.path, "a gate on " + net + " is not routed");
            bool joined = r == 1 && rows[0].gates.count(column) && rows[0].gates.at(column) == net;
            if (!joined) terminals[net] += 1;
        }
    }
    std::vector<std::string> nets;
    for (const auto& [net, count] : terminals) {
        bool port = std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
        if (!is_rail(net) && (count >= 2 || port)) nets.push_back(net);
    }
    for (const auto& port : netlist.ports)
        if (!is_rail(port) && !terminals.count(port))
            throw InputError(netlist.path, "port " + port + " reaches no device");
    int count = int(nets.size());
    auto index = [&](const std::string& net) {
        return int(std::find(nets.begin(), nets.end(), net) - nets.begin());
    };

    z3::context context;
    z3::solver solver(context);
    auto name = [](const std::string& kind, int a, int b, int c) {
        return kind + "_" + std::to_string(a) + "_" + std::to_string(b) + "_" + std::to_string(c);
    };

    // node k, track t, net n; edges to the right (h) and upwards (v)
    std::vector<std::vector<std::vector<z3::expr>>> use, h, v, depth, root;
    std::vector<std::vector<z3::expr>> occupied;
    for (int k = 0; k <= columns; ++k) {
        use.emplace_back(tracks);
        h.emplace_back(tracks);
        v.emplace_back(tracks);
        depth.emplace_back(tracks);
        root.emplace_back(tracks);
        occupied.emplace_back();
        for (int t = 0; t < tracks; ++t) {
            z3::expr_vector any(context);
            for (int n = 0; n < count; ++n) {
                bool exists = k >= first;
                use[k][t].push_back(exists ? context.bool_const(name("use", k, t, n).c_str()) : context.bool_val(false));
                h[k][t].push_back(exists && k < columns ? context.bool_const(name("h", k, t, n).c_str())
                                                        : context.bool_val(false));
                v[k][t].push_back(exists && t + 1 < tracks ? context.bool_const(name("v", k, t, n).c_str())
                                                           : context.bool_val(false));
                depth[k][t].push_back(context.int_const(name("depth", k, t, n).c_str()));
                root[k][t].push_back(context.bool_val(false));
                any.push_back(use[k][t][n]);
            }
            occupied[k].push_back(count ? z3::mk_or(any) : context.bool_val(false));
            if (count > 1) solver.add(z3::atmost(any, 1));
        }
    }

    std::vector<z3::expr> shifted;
    {
        z3::expr_vector one(context);
        for (size_t i = 0; i < shifts.size(); ++i) {
            shifted.push_back(context.bool_const(("shift_" + std::to_string(shifts[i])).c_str()));
            one.push_back(shifted[i]);
        }
        solver.add(z3::atmost(one, 1) && z3::atleast(one, 1));
    }
    for (int k = first; k <= columns; ++k) {
        z3::expr_vector fits(context);
        for (size_t i = 0; i < shifts.size(); ++i) {
            long x = step * k + shifts[i];
            if (x >= edge_margin && x <= width - edge_margin) fits.push_back(shifted[i]);
        }
        if (fits.size() == shifts.size()) continue;
        for (int t = 0; t < tracks; ++t) {
            z3::expr fitting = fits.empty() ? context.bool_val(false) : z3::mk_or(fits);
            solver.add(z3::implies(occupied[k][t], fitting));
        }
    }

    // edges need both ends on their net
    for (int k = first; k <= columns; ++k)
        for (int t = 0; t < tracks; ++t)
            for (int n = 0; n < count; ++n) {
                if (k < columns) solver.add(z3::implies(h[k][t][n], use[k][t][n] && use[k + 1][t][n]));
                if (t + 1 < tracks) solver.add(z3::implies(v[k][t][n], use[k][t][n] && use[k][t + 1][n]));
            }

    // neighbours closer than M1.b are joined by their edge, diagonal ones through a corner
    auto close = [&](long dx, long dy) {
        long gx = std::max(0L, dx - 2 * half), gy = std::max(0L, dy - 2 * half);
        return gx * gx + gy * gy < geometry.metal1_space * geometry.metal1_space;
    };
    for (int k = first; k <= columns; ++k) {
        for (int t = 0; t < tracks; ++t) {
            long rise = t + 1 < tracks ? geometry.track[t + 1] - geometry.track[t] : 0;
            for (int n = 0; n < count; ++n) {
                if (k < columns) {
                    solver.add(z3::implies(use[k][t][n] && occupied[k + 1][t], h[k][t][n]));
                    solver.add(z3::implies(use[k + 1][t][n] && occupied[k][t], h[k][t][n]));
                }
                if (t + 1 < tracks && close(0, rise)) {
                    solver.add(z3::implies(use[k][t][n] && occupied[k][t + 1], v[k][t][n]));
                    solver.add(z3::implies(use[k][t + 1][n] && occupied[k][t], v[k][t][n]));
                }
            }
            if (k < columns && t + 1 < tracks && close(step, rise)) {
                solver.add(z3::implies(occupied[k][t] && occupied[k + 1][t + 1], occupied[k + 1][t] || occupied[k][t + 1]));
                solver.add(z3::implies(occupied[k][t + 1] && occupied[k + 1][t], occupied[k][t] || occupied[k + 1][t + 1]));
            }
        }
    }

    // stripes reach their row's track through a stub; a port whose one terminal is a stripe may instead
    // take its pin on the stripe's own Metal1
    struct Stub {
        int row, column, k;
        std::string net;
        z3::expr used;
    };
    std::vector<Stub> stubs;
    std::map<std::string, std::pair<int, int>> first_node;
    std::map<std::string, z3::expr> wired;  // nets whose Metal1 between the rows is optional
    for (int r = 0; r < 2; ++r) {
        int t = r == 0 ? 0 : tracks - 1;
        for (const auto& [column, net] : rows[r].stripes) {
            if (std::find(nets.begin(), nets.end(), net) == nets.end()) continue;
            int k = 2 * column + 1;
            int n = index(net);
            if (terminals[net] == 1) {
                z3::expr used = context.bool_const(("stub_" + net).c_str());
                stubs.push_back({r, column, k, net, used});
                wired.emplace(net, used);
                solver.add(use[k][t][n] == used);
                for (int node = first; node <= columns; ++node)
                    for (int track = 0; track < tracks; ++track) solver.add(z3::implies(use[node][track][n], used));
            } else {
                stubs.push_back({r, column, k, net, context.bool_val(true)});
                solver.add(use[k][t][n]);
            }
            if (!first_node.count(net)) first_node[net] = {k, t};
        }
    }

    // gate contacts: each gate, or pair of gates joined straight, takes one contact on a track, over its own
    // column or jogged in poly to a neighbouring one, clear of the poly of every other gate by Gat.b
    struct Option {
        int group, k, t;
        std::string net;
        std::vector<Rect> poly;
        z3::expr chosen;
    };
    struct Group {
        int column;
        std::string net;
        bool nmos, pmos;
    };
    std::vector<Group> groups;
    std::set<int> gate_columns;
    for (const auto& row : rows)
        for (const auto& [column, net] : row.gates) gate_columns.insert(column);
    for (int column : gate_columns) {
        bool has_n = rows[0].gates.count(column), has_p = rows[1].gates.count(column);
        std::string n_net = has_n ? rows[0].gates.at(column) : "", p_net = has_p ? rows[1].gates.at(column) : "";
        if (has_n && has_p && n_net == p_net) {
            groups.push_back({column, n_net, true, true});
        } else {
            if (has_n) groups.push_back({column, n_net, true, false});
            if (has_p) groups.push_back({column, p_net, false, true});
        }
    }
    for (const auto& group : groups)
        if (std::find(nets.begin(), nets.end(), group.net) == nets.end())
            throw InputError(netlist.path, "gate net " + group.net + " has one terminal and is not a port");

    auto devices = device_shapes(netlist, geometry, placement, sites, 0);
    long gate_space = geometry.rules.at("Gat.b").value;
    long poly_to_activ = geometry.rules.at("Gat.d").value;
    auto distance2 = [](const Rect& a, const Rect& b) {
        long dx = std::max(0L, std::max(b.x0 - a.x1, a.x0 - b.x1)), dy = std::max(0L, std::max(b.y0 - a.y1, a.y0 - b.y1));
        return dx * dx + dy * dy;
    };
    auto overlaps = [](const Rect& a, const Rect& b) {
        return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
    };
    long gate_half = geometry.gate_width / 2;
    long poly_half = geometry.contact / 2 + geometry.poly_enclosure;

    std::vector<Option> options;
    for (int g = 0; g < int(groups.size()); ++g) {
        const auto& group = groups[g];
        int k = 2 * group.column + 2;
        long x = node_x(k);
        z3::expr_vector chosen(context);
        for (int kc = std::max(first, k - 2); kc <= std::min(columns, k + 2); ++kc) {
            for (int t = 0; t < tracks; ++t) {
                long y = geometry.track[t];
                long xc = node_x(kc);
                std::vector<Rect> poly;
                long low = group.nmos ? geometry.nmos_top : y, high = group.pmos ? geometry.pmos_bottom : y;
                if (high > low) poly.push_back({x - gate_half, low, x + gate_half, high});
                // a jog as tall as the pad, or the pad and the gate leave a notch under Gat.b
                if (kc != k) poly.push_back({std::min(x, xc) - gate_half, y - poly_half, std::max(x, xc) + gate_half, y + poly_half});
                poly.push_back(around(xc, y, poly_half, poly_half));

                bool legal = true;
                for (const auto& shape : devices) {
                    for (size_t i = 0; i < poly.size() && legal; ++i) {
                        bool own = shape.layer == "GatPoly" && shape.rect.x0 == x - gate_half &&
                                   ((group.nmos && shape.rect.y1 > geometry.nmos_top && shape.rect.y0 < geometry.nmos_top) ||
                                    (group.pmos && shape.rect.y0 < geometry.pmos_bottom && shape.rect.y1 > geometry.pmos_bottom));
                        if (shape.layer == "GatPoly" && !own && distance2(poly[i], shape.rect) < gate_space * gate_space)
                            legal = false;
                        bool line = i == 0 && high > low;
                        if (shape.layer == "Activ" && (line ? overlaps(poly[i], shape.rect)
                                                            : distance2(poly[i], shape.rect) < poly_to_activ * poly_to_activ))
                            legal = false;
                    }
                }
                if (!legal) continue;
                Option option{g, kc, t, group.net, poly,
                              context.bool_const(name("contact", g, kc, t).c_str())};
                z3::expr_vector inside(context);
                for (size_t i = 0; i < shifts.size(); ++i) {
                    bool fits = true;
                    for (const auto& rect : poly)
                        fits = fits && rect.x0 + shifts[i] >= gate_space / 2 && rect.x1 + shifts[i] <= width - gate_space / 2;
                    if (fits) inside.push_back(shifted[i]);
                }
                if (inside.empty()) continue;
                if (inside.size() < shifts.size()) solver.add(z3::implies(option.chosen, z3::mk_or(inside)));
                solver.add(z3::implies(option.chosen, use[kc][t][index(group.net)]));

                // the pad reaches past its node, which leaves a notch to a wire along a track closer than M1.b
                for (int other = 0; other < tracks; ++other) {
                    long rise = std::abs(geometry.track[other] - y);
                    if (other == t || !close(geometry.metal1_endcap, rise)) continue;
                    for (int n = 0; n < count; ++n) {
                        if (kc > first) solver.add(!(option.chosen && h[kc - 1][other][n]));
                        if (kc < columns) solver.add(!(option.chosen && h[kc][other][n]));
                    }
                }
                chosen.push_back(option.chosen);
                options.push_back(option);
            }
        }
        // two contacts on other tracks let the gate's poly join Metal1 across the rows
        solver.add(z3::atmost(chosen, 2));
    }
    // two contacts of one gate: other tracks, and no notch under Gat.b between their poly
    for (size_t a = 0; a < options.size(); ++a)
        for (size_t b = a + 1; b < options.size(); ++b) {
            if (options[a].group != options[b].group) continue;
            bool notch = options[a].t == options[b].t;
            for (const auto& one : options[a].poly)
                for (const auto& other : options[b].poly) {
                    long apart = distance2(one, other);
                    if (apart > 0 && apart < gate_space * gate_space) notch = true;
                }
            if (notch) solver.add(!(options[a].chosen && options[b].chosen));
        }

    // poly bars join gates of one net in neighbouring gate columns of a row, Gat.d clear of the Activ
    struct Bar {
        int a, b;  // groups
        Rect rect;
        z3::expr used;
    };
    std::vector<Bar> bars;
    for (int a = 0; a < int(groups.size()); ++a)
        for (int b = 0; b < int(groups.size()); ++b) {
            const auto& left = groups[a];
            const auto& right = groups[b];
            if (right.column != left.column + 1 || right.net != left.net) continue;
            for (int r = 0; r < 2; ++r) {
                if (!(r == 0 ? left.nmos && right.nmos : left.pmos && right.pmos)) continue;
                long x0 = node_x(2 * left.column + 2) - gate_half, x1 = node_x(2 * right.column + 2) + gate_half;
                long y = r == 0 ? geometry.nmos_top + poly_to_activ : geometry.pmos_bottom - poly_to_activ - geometry.gate_width;
                bars.push_back({a, b, {x0, y, x1, y + geometry.gate_width},
                                context.bool_const(name("bar", a, b, r).c_str())});
            }
        }

    // poly of two gates keeps Gat.b
    for (size_t a = 0; a < options.size(); ++a)
        for (size_t b = a + 1; b < options.size(); ++b) {
            if (options[a].group == options[b].group) continue;
            bool close = false;
            for (const auto& one : options[a].poly)
                for (const auto& other : options[b].poly)
                    if (distance2(one, other) < gate_space * gate_space) close = true;
            if (close) solver.add(!(options[a].chosen && options[b].chosen));
        }
    for (const auto& bar : bars) {
        for (const auto& option : options) {
            if (option.group == bar.a || option.group == bar.b) continue;
            for (const auto& rect : option.poly)
                if (distance2(rect, bar.rect) < gate_space * gate_space) {
                    solver.add(!(bar.used && option.chosen));
                    break;
                }
        }
        for (const auto& other : bars)
            if (&other != &bar && groups[other.a].net != groups[bar.a].net &&
                distance2(other.rect, bar.rect) < gate_space * gate_space)
                solver.add(!(bar.used && other.used));
    }

    // each net is one tree over its Metal1 nodes and its gates, grown from its first stripe or its first gate;
    // a chosen contact joins a gate to a node, a bar joins two gates
    int nodes = (columns - first + 1) * tracks + int(groups.size());
    std::vector<z3::expr> group_depth;
    for (int g = 0; g < int(groups.size()); ++g) {
        group_depth.push_back(context.int_const(("group_depth_" + std::to_string(g)).c_str()));
        solver.add(group_depth[g] >= 0 && group_depth[g] <= nodes);
    }
    for (int n = 0; n < count; ++n) {
        const auto& net = nets[n];
        int root_group = -1;
        if (first_node.count(net)) {
            auto [k, t] = first_node[net];
            root[k][t][n] = context.bool_val(true);
        } else {
            for (int g = 0; g < int(groups.size()) && root_group < 0; ++g)
                if (groups[g].net == net) root_group = g;
            if (root_group < 0) throw InputError(netlist.path, "net " + net + " has no terminal");
        }
        z3::expr_vector used_nodes(context), used_edges(context);
        for (int k = first; k <= columns; ++k) {
            for (int t = 0; t < tracks; ++t) {
                solver.add(depth[k][t][n] >= 0 && depth[k][t][n] <= nodes);
                used_nodes.push_back(z3::ite(use[k][t][n], context.int_val(1), context.int_val(0)));
                if (k < columns) used_edges.push_back(z3::ite(h[k][t][n], context.int_val(1), context.int_val(0)));
                if (t + 1 < tracks) used_edges.push_back(z3::ite(v[k][t][n], context.int_val(1), context.int_val(0)));
                z3::expr_vector parents(context);
                if (k > first) parents.push_back(h[k - 1][t][n] && depth[k - 1][t][n] < depth[k][t][n]);
                if (k < columns) parents.push_back(h[k][t][n] && depth[k + 1][t][n] < depth[k][t][n]);
                if (t > 0) parents.push_back(v[k][t - 1][n] && depth[k][t - 1][n] < depth[k][t][n]);
                if (t + 1 < tracks) parents.push_back(v[k][t][n] && depth[k][t + 1][n] < depth[k][t][n]);
                for (const auto& option : options)
                    if (option.net == net && option.k == k && option.t == t)
                        parents.push_back(option.chosen && group_depth[option.group] < depth[k][t][n]);
                solver.add(z3::implies(use[k][t][n] && !root[k][t][n], z3::mk_or(parents)));
            }
        }
        for (int g = 0; g < int(groups.size()); ++g) {
            if (groups[g].net != net) continue;
            used_nodes.push_back(context.int_val(1));
            if (g == root_group) continue;
            z3::expr_vector parents(context);
            for (const auto& option : options)
                if (option.group == g) parents.push_back(option.chosen && depth[option.k][option.t][n] < group_depth[g]);
            for (const auto& bar : bars) {
                if (bar.a == g) parents.push_back(bar.used && group_depth[bar.b] < group_depth[g]);
                if (bar.b == g) parents.push_back(bar.used && group_depth[bar.a] < group_depth[g]);
            }
            solver.add(parents.empty() ? context.bool_val(false) : z3::mk_or(parents));
        }
        for (const auto& option : options)
            if (option.net == net) used_edges.push_back(z3::ite(option.chosen, context.int_val(1), context.int_val(0)));
        for (const auto& bar : bars)
            if (groups[bar.a].net == net) used_edges.push_back(z3::ite(bar.used, context.int_val(1), context.int_val(0)));
        z3::expr any = wired.count(net) ? z3::ite(wired.at(net), context.int_val(1), context.int_val(0)) : context.int_val(1);
        solver.add(z3::sum(used_edges) + any == z3::sum(used_nodes));
    }

    // Metal1 of a net without a stripe must still meet M1.d
    std::set<std::string> striped;
    for (const auto& stub : stubs) striped.insert(stub.net);
    long least = (geometry.metal1_area + geometry.metal1_width - 1) / geometry.metal1_width - geometry.metal1_width;

    // lengths
    std::vector<z3::expr> length;
    for (int n = 0; n < count; ++n) {
        z3::expr_vector parts(context);
        for (int k = first; k <= columns; ++k)
            for (int t = 0; t < tracks; ++t) {
                if (k < columns) parts.push_back(z3::ite(h[k][t][n], context.int_val(int(step)), context.int_val(0)));
                if (t + 1 < tracks)
                    parts.push_back(z3::ite(v[k][t][n], context.int_val(int(geometry.track[t + 1] - geometry.track[t])),
                                            context.int_val(0)));
            }
        length.push_back(parts.empty() ? context.int_val(0) : z3::sum(parts));
        if (!striped.count(nets[n])) solver.add(length[n] >= int(least));
    }
    z3::expr total = context.int_val(0);
    for (auto& part : length) total = total + part;

    // every port covers a pin grid point with its Metal1
    for (int n = 0; n < count; ++n) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), nets[n]) == netlist.ports.end()) continue;
        z3::expr_vector cover(context);
        long x, y;
        for (size_t i = 0; i < shifts.size(); ++i) {
            shift = shifts[i];
            for (int k = first; k <= columns; ++k)
                for (int t = 0; t < tracks; ++t) {
                    long tx = node_x(k), ty = geometry.track[t];
                    if (grid_point(around(tx, ty, half, half), geometry, width, x, y)) cover.push_back(use[k][t][n] && shifted[i]);
                    if (k < columns && grid_point({tx - half, ty - half, node_x(k + 1) + half, ty + half}, geometry, width, x, y))
                        cover.push_back(h[k][t][n] && shifted[i]);
                    if (t + 1 < tracks &&
                        grid_point({tx - half, ty - half, tx + half, geometry.track[t + 1] + half}, geometry, width, x, y))
                        cover.push_back(v[k][t][n] && shifted[i]);
                }
            for (const auto& option : options)
                if (option.net == nets[n] && grid_point(pad(option.k, option.t), geometry, width, x, y))
                    cover.push_back(option.chosen && shifted[i]);
            for (const auto& stub : stubs) {
                if (stub.net != nets[n] || !wired.count(stub.net)) continue;
                long column_x = geometry.stripe_x(stub.column) + shift;
                long low = stub.row == 0 ? rows[0].bottom[stub.column] : rows[1].bottom[stub.column] + geometry.stripe_inset;
                long high = stub.row == 0 ? rows[0].top[stub.column] - geometry.stripe_inset : rows[1].top[stub.column];
                if (grid_point({column_x - half, low, column_x + half, high}, geometry, width, x, y)) cover.push_back(shifted[i]);
            }
        }
        shift = 0;
        if (cover.empty()) throw InputError(netlist.path, "port " + nets[n] + " can reach no pin grid point");
        solver.add(z3::mk_or(cover));
    }

    // shortest wiring: improve until no shorter one exists or the budget ends
    std::unique_ptr<z3::model> model;
    long best = -1;
    for (;;) {
        long used = rlimit_count(solver);
        if (used >= rlimit) throw InputError(netlist.path, "rlimit spent before routing was decided");
        z3::params parameters(context);
        parameters.set("random_seed", seed);
        parameters.set("rlimit", unsigned(rlimit - used));
        solver.set(parameters);
        solver.push();
        if (best >= 0) solver.add(total < int(best));
        auto answer = solver.check();
        result.rlimit_used = rlimit_count(solver);
        if (result.rlimit_used > rlimit)
            throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent on routing (" +
                                               std::to_string(result.rlimit_used) + " used)");
        if (answer == z3::unknown)
            throw InputError(netlist.path, "routing on Metal1 undecided (" + solver.reason_unknown() + ") within rlimit " +
                                               std::to_string(rlimit));
        if (answer == z3::unsat) {
            solver.pop();
            break;
        }
        model = std::make_unique<z3::model>(solver.get_model());
        best = model->eval(total, true).get_numeral_int64();
        solver.pop();
    }
    if (!model) throw Unroutable(netlist.path, "does not route on Metal1 at " + std::to_string(sites) + " sites", result.rlimit_used);
    result.proved = true;
    for (size_t i = 0; i < shifts.size(); ++i)
        if (model->eval(shifted[i], true).is_true()) shift = shifts[i];
    result.shift = shift;
    auto moved = [&](Rect rect) {
        rect.x0 += shift;
        rect.x1 += shift;
        return rect;
    };

    // shapes of the routed nets
    auto& shapes = result.shapes;
    auto is = [&](const z3::expr& e) { return model->eval(e, true).is_true(); };

    // stripe Metal1, run to the rail on VDD and VSS; the PCells' own is not drawn
    long inset = geometry.stripe_inset;
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, net] : rows[r].stripes) {
            long x = geometry.stripe_x(column) + shift;
            // trimmed on the side of the tracks only; a stripe alone is widened to M1.d
            long low = r == 0 ? rows[r].bottom[column] : rows[r].bottom[column] + inset;
            long high = r == 0 ? rows[r].top[column] - inset : rows[r].top[column];
            if (is_rail(net) && r == 0) low = 0;
            if (is_rail(net) && r == 1) high = geometry.cell_height;
            long side = half;
            bool alone = !is_rail(net) && std::find(nets.begin(), nets.end(), net) == nets.end();
            if (alone && (high - low) * 2 * side < geometry.metal1_area)
                side = ((geometry.metal1_area + 2 * (high - low) - 1) / (2 * (high - low)) + 4) / 5 * 5;
            shapes.push_back({"Metal1", net, {x - side, low, x + side, high}});
        }
    for (const auto& stub : stubs) {
        if (!is(stub.used)) continue;
        long x = node_x(stub.k);
        if (stub.row == 0)
            shapes.push_back({"Metal1", stub.net, {x - half, geometry.nmos_top - inset - half, x + half, geometry.track[0] + half}});
        else
            shapes.push_back({"Metal1", stub.net, {x - half, geometry.track[tracks - 1] - half, x + half, geometry.pmos_bottom + inset + half}});
    }
    for (int k = first; k <= columns; ++k)
        for (int t = 0; t < tracks; ++t)
            for (int n = 0; n < count; ++n) {
                long x = node_x(k), y = geometry.track[t];
                if (is(use[k][t][n])) shapes.push_back({"Metal1", nets[n], around(x, y, half, half)});
                if (k < columns && is(h[k][t][n])) shapes.push_back({"Metal1", nets[n], {x - half, y - half, node_x(k + 1) + half, y + half}});
                if (t + 1 < tracks && is(v[k][t][n]))
                    shapes.push_back({"Metal1", nets[n], {x - half, y - half, x + half, geometry.track[t + 1] + half}});
            }
    for (const auto& option : options) {
        if (!is(option.chosen)) continue;
        long x = node_x(option.k), y = geometry.track[option.t];
        shapes.push_back({"Metal1", option.net, pad(option.k, option.t)});
        shapes.push_back({"Cont", option.net, around(x, y, geometry.contact / 2, geometry.contact / 2)});
        for (const auto& rect : option.poly) shapes.push_back({"GatPoly", option.net, moved(rect)});
    }
    for (const auto& bar : bars)
        if (is(bar.used)) shapes.push_back({"GatPoly", groups[bar.a].net, moved(bar.rect)});
    result.wire_length = wire_length(shapes);

    // pins: every Metal1 shape of the port's net between the rows, labelled at a grid point
    for (const auto& port : netlist.ports) {
        if (is_rail(port)) continue;
        Pin pin;
        pin.name = port;
        bool labelled = false;
        for (const auto& shape : shapes) {
            if (shape.layer != "Metal1" || shape.net != port) continue;
            pin.rects.push_back(shape.rect);
            long x, y;
            if (!labelled && grid_point(shape.rect, geometry, width, x, y)) {
                pin.label_x = x;
                pin.label_y = y;
                labelled = true;
            }
        }
        if (!labelled) throw InputError(netlist.path, "port " + port + " was routed off the pin grid");
        result.pins.push_back(pin);
    }
    return result;
}

Routing route_cell(const Netlist& netlist, const Geometry& geometry, const std::vector<Placement>& placements, long rlimit,
                   unsigned seed) {
    long used = 0;
    int attempts = 0;
    for (int p = 0; p < int(placements.size()); ++p) {
        ++attempts;
        try {
            auto routing = route(netlist, geometry, placements[p], placements[p].sites, rlimit - used, seed);
            routing.rlimit_used += used;
            routing.rlimit = rlimit;
            routing.attempts = attempts;
            routing.placement = p;
            return routing;
        } catch (const Unroutable& failed) {
            used += failed.used;
            if (used >= rlimit) throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent on routing");
        }
    }
    int least = placements.front().sites, most = least;
    for (const auto& placement : placements) {
        least = std::min(least, placement.sites);
        most = std::max(most, placement.sites);
    }
    throw InputError(netlist.path, "does not route on Metal1 in " + std::to_string(attempts) + " placements of " +
                                       std::to_string(least) + " to " + std::to_string(most) + " sites (rlimit used " +
                                       std::to_string(used) + ")");
}

}

#include "router.hpp"

#include "guard.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <z3++.h>

namespace crgen {

namespace {

constexpr int tracks = 3;
constexpr unsigned access_least = 2;  // access points a signal pin needs
constexpr long shift_step = 30;      // nm between the device shifts that the solver may choose
constexpr int span_margin = 3;       // half-columns that an internal net may reach past its terminals
constexpr int port_margin = 6;       // the same for a port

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

// a shape that the routing may draw, and the literal that draws it
struct Piece {
    std::string layer;
    std::string net;
    Rect rect;
    z3::expr used;
};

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

std::vector<std::pair<long, long>> access_points(const std::vector<Shape>& shapes, const Geometry& geometry, long width,
                                                 const std::string& net) {
    auto distance2 = [](const Rect& a, const Rect& b) {
        long dx = std::max(0L, std::max(b.x0 - a.x1, a.x0 - b.x1)), dy = std::max(0L, std::max(b.y0 - a.y1, a.y0 - b.y1));
        return dx * dx + dy * dy;
    };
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
                    if (shape.layer == "Metal1" && shape.net != net && distance2(shape.rect, at(via.metal1, x, y)) < m1) clear = false;
                    if (shape.layer == "Via1" && distance2(shape.rect, at(via.cut, x, y)) < v1) clear = false;
                    if (shape.layer == "Metal2" && shape.net != net && distance2(shape.rect, at(via.metal2, x, y)) < m2) clear = false;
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
              unsigned seed, bool use_metal2) {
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
    for (long value = 0; value <= slack; value += shift_step) shifts.push_back(value);

    // nodes k = first .. columns at x = k * step + shift, every stripe and gate column among them; every
    // shape of the model is built at shift 0, and the solver's shift moves them all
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
    auto routed = [&](const std::string& net) { return index(net) < count; };

    // each internal net keeps to the columns of its terminals, widened by span_margin half-columns on each side
    std::vector<int> low_k(count, columns), high_k(count, 0);
    for (int r = 0; r < 2; ++r) {
        for (const auto& [column, net] : rows[r].stripes)
            if (routed(net)) {
                low_k[index(net)] = std::min(low_k[index(net)], 2 * column + 1);
                high_k[index(net)] = std::max(high_k[index(net)], 2 * column + 1);
            }
        for (const auto& [column, net] : rows[r].gates)
            if (routed(net)) {
                low_k[index(net)] = std::min(low_k[index(net)], 2 * column + 2);
                high_k[index(net)] = std::max(high_k[index(net)], 2 * column + 2);
            }
    }
    // ports reach further, to their access points
    std::vector<int> margin(count, span_margin);
    for (int n = 0; n < count; ++n)
        if (std::find(netlist.ports.begin(), netlist.ports.end(), nets[n]) != netlist.ports.end()) margin[n] = port_margin;
    auto spans = [&](int k, int n) { return k >= low_k[n] - margin[n] && k <= high_k[n] + margin[n]; };

    z3::context context;
    z3::solver solver(context);
    auto name = [](const std::string& kind, int a, int b, int c) {
        return kind + "_" + std::to_string(a) + "_" + std::to_string(b) + "_" + std::to_string(c);
    };
    auto no = context.bool_val(false);
    auto yes = context.bool_val(true);
    auto one = [&](const z3::expr& e) { return z3::ite(e, context.int_val(1), context.int_val(0)); };
    auto any_of = [&](const std::vector<z3::expr>& parts) {
        z3::expr_vector all(context);
        for (const auto& part : parts) all.push_back(part);
        return parts.empty() ? no : z3::mk_or(all);
    };

    // Metal1: node k, track t, net n; edges to the right (h) and upwards (v)
    std::vector<std::vector<std::vector<z3::expr>>> use, h, v, depth;
    std::vector<std::vector<z3::expr>> occupied, h_any, v_any;
    for (int k = 0; k <= columns; ++k) {
        use.emplace_back(tracks);
        h.emplace_back(tracks);
        v.emplace_back(tracks);
        depth.emplace_back(tracks);
        occupied.emplace_back();
        h_any.emplace_back();
        v_any.emplace_back();
        for (int t = 0; t < tracks; ++t) {
            z3::expr_vector any(context);
            std::vector<z3::expr> any_h, any_v;
            for (int n = 0; n < count; ++n) {
                bool exists = k >= first && spans(k, n);
                use[k][t].push_back(exists ? context.bool_const(name("use", k, t, n).c_str()) : no);
                h[k][t].push_back(exists && k < columns && spans(k + 1, n) ? context.bool_const(name("h", k, t, n).c_str()) : no);
                v[k][t].push_back(exists && t + 1 < tracks ? context.bool_const(name("v", k, t, n).c_str()) : no);
                depth[k][t].push_back(context.int_const(name("depth", k, t, n).c_str()));
                any.push_back(use[k][t][n]);
                any_h.push_back(h[k][t][n]);
                any_v.push_back(v[k][t][n]);
            }
            occupied[k].push_back(count ? z3::mk_or(any) : no);
            h_any[k].push_back(any_of(any_h));
            v_any[k].push_back(any_of(any_v));
            if (count > 1) solver.add(z3::atmost(any, 1));
        }
    }

    std::vector<z3::expr> shifted;
    {
        z3::expr_vector exactly(context);
        for (size_t i = 0; i < shifts.size(); ++i) {
            shifted.push_back(context.bool_const(("shift_" + std::to_string(shifts[i])).c_str()));
            exactly.push_back(shifted[i]);
        }
        solver.add(z3::atmost(exactly, 1) && z3::atleast(exactly, 1));
    }
    // a node at column k holds only for the shifts that keep it margin inside the cell
    auto fitting = [&](int k, long margin) {
        z3::expr_vector fits(context);
        for (size_t i = 0; i < shifts.size(); ++i) {
            long x = step * k + shifts[i];
            if (x >= margin && x <= width - margin) fits.push_back(shifted[i]);
        }
        if (fits.size() == shifts.size()) return yes;
        return fits.empty() ? no : z3::mk_or(fits);
    };
    for (int k = first; k <= columns; ++k) {
        auto fits = fitting(k, edge_margin);
        for (int t = 0; t < tracks; ++t) solver.add(z3::implies(occupied[k][t], fits));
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

    // every stripe of a routed net is a node of its net's tree; it reaches its row's track through a stub,
    // or Metal2 through a Via1 on its own Metal1
    struct Stripe {
        int row, column, k, n;
        z3::expr stub, via, depth;
        z3::expr reach;  // a port's stripe Metal1 drawn on to the pin grid row between its row and the tracks
    };
    std::vector<Stripe> stripe_nodes;
    for (int r = 0; r < 2; ++r) {
        for (const auto& [column, net] : rows[r].stripes) {
            if (!routed(net)) continue;
            int k = 2 * column + 1;
            int n = index(net);
            std::string tag = std::to_string(r) + "_" + std::to_string(column);
            bool port = std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
            stripe_nodes.push_back({r, column, k, n, context.bool_const(("stub_" + tag).c_str()),
                                    context.bool_const(("stripe_via_" + tag).c_str()),
                                    context.int_const(("stripe_depth_" + tag).c_str()),
                                    port ? context.bool_const(("reach_" + tag).c_str()) : no});
            solver.add(z3::implies(stripe_nodes.back().stub, use[k][r == 0 ? 0 : tracks - 1][n]));
        }
    }

    // Metal2 at five levels: over the nMOS stripes, the three tracks, over the pMOS stripes, on the stripe
    // columns only, which keep M2.b from each other. Lines run vertically, and horizontally over the rows for
    // the nets that have a stripe in the row; every line reaches a Via1's Metal2 endcap past its last node
    constexpr int levels = tracks + 2;
    long level_y[levels] = {geometry.stripe_level[0], geometry.track[0], geometry.track[1], geometry.track[2],
                            geometry.stripe_level[1]};
    auto over_row = [&](int l) { return l == 0 || l == levels - 1; };
    long m2_half = geometry.metal2_width / 2;
    long m2_end = geometry.track_via.metal2.y1;  // a line's end reaches as far as a Via1's landing
    long via_half = geometry.track_via.cut.x1;
    long m2_margin = std::max({geometry.track_via.metal1.x1 + geometry.metal1_space / 2, m2_end + geometry.metal2_space / 2,
                               via_half + geometry.via_space / 2});
    std::map<std::pair<int, int>, int> stripe_at;  // (k, level 0 or 4) -> stripe node
    std::set<std::pair<int, int>> row_nets;        // (level 0 or 4, net) with a stripe in the row
    for (int s = 0; s < int(stripe_nodes.size()); ++s) {
        int l = stripe_nodes[s].row == 0 ? 0 : levels - 1;
        stripe_at[{stripe_nodes[s].k, l}] = s;
        row_nets.insert({l, stripe_nodes[s].n});
    }
    std::vector<std::vector<std::vector<z3::expr>>> m2, seg, h2, m2_depth, via;
    std::vector<std::vector<z3::expr>> via_any;
    for (int k = 0; k <= columns; ++k) {
        m2.emplace_back(levels);
        seg.emplace_back(levels);
        h2.emplace_back(levels);
        m2_depth.emplace_back(levels);
        via.emplace_back(tracks);
        via_any.emplace_back();
        for (int l = 0; l < levels; ++l)
            for (int n = 0; n < count; ++n) {
                bool exists = use_metal2 && k >= first && k % 2 == 1 && spans(k, n) && (!over_row(l) || row_nets.count({l, n}));
                m2[k][l].push_back(exists ? context.bool_const(name("m2", k, l, n).c_str()) : no);
                m2_depth[k][l].push_back(context.int_const(name("m2_depth", k, l, n).c_str()));
            }
    }
    for (int k = 0; k <= columns; ++k) {
        for (int l = 0; l < levels; ++l) {
            z3::expr_vector any(context);
            for (int n = 0; n < count; ++n) {
                bool up = l + 1 < levels && !m2[k][l][n].is_false() && !m2[k][l + 1][n].is_false();
                bool along = over_row(l) && k + 2 <= columns && !m2[k][l][n].is_false() && !m2[k + 2][l][n].is_false();
                seg[k][l].push_back(up ? context.bool_const(name("seg", k, l, n).c_str()) : no);
                h2[k][l].push_back(along ? context.bool_const(name("h2", k, l, n).c_str()) : no);
                any.push_back(m2[k][l][n]);
            }
            if (count > 1) solver.add(z3::atmost(any, 1));
        }
        for (int t = 0; t < tracks; ++t) {
            std::vector<z3::expr> any;
            for (int n = 0; n < count; ++n) {
                bool exists = !m2[k][t + 1][n].is_false() && !use[k][t][n].is_false();
                via[k][t].push_back(exists ? context.bool_const(name("via", k, t, n).c_str()) : no);
                any.push_back(via[k][t][n]);
            }
            via_any[k].push_back(any_of(any));
        }
    }
    for (int k = first; k <= columns; ++k) {
        auto fits = fitting(k, m2_margin);
        for (int l = 0; l < levels; ++l)
            for (int n = 0; n < count; ++n) {
                if (m2[k][l][n].is_false()) continue;
                solver.add(z3::implies(m2[k][l][n], fits));
                if (!seg[k][l][n].is_false()) solver.add(z3::implies(seg[k][l][n], m2[k][l][n] && m2[k][l + 1][n]));
                if (!h2[k][l][n].is_false()) solver.add(z3::implies(h2[k][l][n], m2[k][l][n] && m2[k + 2][l][n]));
                // no node alone: each lies on a line
                std::vector<z3::expr> lines_here{seg[k][l][n], h2[k][l][n]};
                if (l > 0) lines_here.push_back(seg[k][l - 1][n]);
                if (k - 2 >= first) lines_here.push_back(h2[k - 2][l][n]);
                solver.add(z3::implies(m2[k][l][n], any_of(lines_here)));
            }
        for (int t = 0; t < tracks; ++t)
            for (int n = 0; n < count; ++n) solver.add(z3::implies(via[k][t][n], use[k][t][n] && m2[k][t + 1][n]));
    }
    for (const auto& stripe : stripe_nodes)
        solver.add(use_metal2 ? z3::implies(stripe.via, m2[stripe.k][stripe.row == 0 ? 0 : levels - 1][stripe.n]) : !stripe.via);

    auto distance2 = [](const Rect& a, const Rect& b) {
        long dx = std::max(0L, std::max(b.x0 - a.x1, a.x0 - b.x1)), dy = std::max(0L, std::max(b.y0 - a.y1, a.y0 - b.y1));
        return dx * dx + dy * dy;
    };
    // the drawn Metal2: each line piece with its endcaps, which overlap where pieces join
    struct Line {
        Rect rect;
        int n;
        z3::expr used;
    };
    std::vector<Line> metal2;
    for (int k = first; k <= columns; ++k)
        for (int l = 0; l < levels; ++l)
            for (int n = 0; n < count; ++n) {
                long x = step * k;
                if (!seg[k][l][n].is_false())
                    metal2.push_back({{x - m2_half, level_y[l] - m2_end, x + m2_half, level_y[l + 1] + m2_end}, n, seg[k][l][n]});
                if (!h2[k][l][n].is_false())
                    metal2.push_back({{x - m2_end, level_y[l] - m2_half, x + 2 * step + m2_end, level_y[l] + m2_half}, n, h2[k][l][n]});
            }
    // M2.b: pieces of two nets keep it; pieces of one net closer than it are joined by a third that covers the gap
    long m2_space2 = geometry.metal2_space * geometry.metal2_space;
    for (size_t a = 0; a < metal2.size(); ++a)
        for (size_t b = a + 1; b < metal2.size(); ++b) {
            const auto& one_line = metal2[a];
            const auto& other = metal2[b];
            long apart = distance2(one_line.rect, other.rect);
            if (apart >= m2_space2) continue;
            if (one_line.n != other.n) {
                solver.add(!(one_line.used && other.used));
                continue;
            }
            if (apart == 0) continue;
            Rect gap{std::min(one_line.rect.x1, other.rect.x1), std::min(one_line.rect.y1, other.rect.y1),
                     std::max(one_line.rect.x0, other.rect.x0), std::max(one_line.rect.y0, other.rect.y0)};
            if (gap.x0 > gap.x1) std::swap(gap.x0, gap.x1);
            if (gap.y0 > gap.y1) std::swap(gap.y0, gap.y1);
            std::vector<z3::expr> bridges;
            for (const auto& third : metal2)
                if (third.n == one_line.n && third.rect.x0 <= gap.x0 && third.rect.x1 >= gap.x1 && third.rect.y0 <= gap.y0 &&
                    third.rect.y1 >= gap.y1)
                    bridges.push_back(third.used);
            solver.add(z3::implies(one_line.used && other.used, any_of(bridges)));
        }
    // a Metal2 line meets M2.d: one that starts runs on until it is long enough
    std::vector<z3::expr> starts;  // the lines, counted where they start
    {
        long least = (geometry.metal2_area + geometry.metal2_width - 1) / geometry.metal2_width - 2 * m2_end;
        for (int k = first; k <= columns; ++k)
            for (int l = 0; l < levels; ++l)
                for (int n = 0; n < count; ++n) {
                    if (!seg[k][l][n].is_false()) {
                        z3::expr begins = l > 0 ? seg[k][l][n] && !seg[k][l - 1][n] : seg[k][l][n];
                        z3::expr runs = yes;
                        int m = l;
                        while (m < levels && level_y[m] - level_y[l] < least) runs = runs && seg[k][m++][n];
                        solver.add(z3::implies(begins, m < levels ? runs : no));
                        starts.push_back(one(begins));
                    }
                    if (!h2[k][l][n].is_false()) {
                        z3::expr begins = k - 2 >= first ? h2[k][l][n] && !h2[k - 2][l][n] : h2[k][l][n];
                        z3::expr runs = yes;
                        int m = k;
                        for (; m <= columns && step * (m - k) < least; m += 2) runs = runs && h2[m][l][n];
                        solver.add(z3::implies(begins, m <= columns ? runs : no));
                        starts.push_back(one(begins));
                    }
                }
    }

    // Via1: cuts keep V1.b; a cut on a track keeps its landing clear of Metal1 that would leave a notch
    struct Cut {
        Rect rect;
        z3::expr used;
    };
    std::vector<Cut> cuts;
    for (int k = first; k <= columns; ++k)
        for (int t = 0; t < tracks; ++t)
            if (!via_any[k][t].is_false())
                cuts.push_back({around(step * k, geometry.track[t], via_half, via_half), via_any[k][t]});
    for (const auto& stripe : stripe_nodes)
        cuts.push_back({around(step * stripe.k, level_y[stripe.row == 0 ? 0 : levels - 1], via_half, via_half), stripe.via});
    for (size_t a = 0; a < cuts.size(); ++a)
        for (size_t b = a + 1; b < cuts.size(); ++b)
            if (distance2(cuts[a].rect, cuts[b].rect) < geometry.via_space * geometry.via_space)
                solver.add(!(cuts[a].used && cuts[b].used));

    std::map<std::pair<int, int>, std::string> stripe_net;  // (k, row) -> net of every stripe, routed or not
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, net] : rows[r].stripes) stripe_net[{2 * column + 1, r}] = net;
    for (int k = first; k <= columns; ++k)
        for (int t = 0; t < tracks; ++t)
            for (int n = 0; n < count; ++n) {
                if (via[k][t][n].is_false()) continue;
                auto cut = via[k][t][n];
                // the landing is wider and taller than a track: no Metal1 on the diagonal nodes, no stub beside it
                for (int dk : {-1, 1})
                    for (int dt : {-1, 1})
                        if (k + dk >= first && k + dk <= columns && t + dt >= 0 && t + dt < tracks)
                            solver.add(!(cut && occupied[k + dk][t + dt]));
                for (const auto& stripe : stripe_nodes) {
                    int track = stripe.row == 0 ? 0 : tracks - 1;
                    if (track == t && std::abs(stripe.k - k) == 1) solver.add(!(cut && stripe.stub));
                }
                // a track beside a row: the landing comes within M1.b of the row's stripes' Metal1
                if (t == 0 || t == tracks - 1) {
                    int r = t == 0 ? 0 : 1;
                    for (int dk : {-1, 1})
                        if (stripe_net.count({k + dk, r})) solver.add(!cut);
                    if (stripe_net.count({k, r})) {
                        bool own = stripe_net.at({k, r}) == nets[n];
                        if (!own) solver.add(!cut);
                        for (const auto& stripe : stripe_nodes)
                            if (own && stripe.k == k && stripe.row == r) solver.add(z3::implies(cut, stripe.stub));
                    }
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
        if (!routed(group.net)) throw InputError(netlist.path, "gate net " + group.net + " has one terminal and is not a port");

    auto devices = device_shapes(netlist, geometry, placement, sites, 0);
    // gates of one net facing each other are joined straight across the rows whether or not the pair takes
    // a contact: a pair reached by a poly bar alone would otherwise leave its other gate open
    long gate_half = geometry.gate_width / 2;
    std::vector<Shape> joins;
    for (const auto& group : groups) {
        if (!group.nmos || !group.pmos) continue;
        long x = node_x(2 * group.column + 2);
        joins.push_back({"GatPoly", group.net, {x - gate_half, geometry.nmos_top, x + gate_half, geometry.pmos_bottom}});
        devices.push_back(joins.back());
    }
    long gate_space = geometry.rules.at("Gat.b").value;
    long poly_to_activ = geometry.rules.at("Gat.d").value;
    auto overlaps = [](const Rect& a, const Rect& b) {
        return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
    };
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
                                    (group.pmos && shape.rect.y0 < geometry.pmos_bottom && shape.rect.y1 > geometry.pmos_bottom) ||
                                    (group.nmos && group.pmos && shape.rect.y0 == geometry.nmos_top &&
                                     shape.rect.y1 == geometry.pmos_bottom));
                        if (shape.layer == "GatPoly" && !own && distance2(poly[i], shape.rect) < gate_space * gate_space)
                            legal = false;
                        bool line = i == 0 && high > low;
                        if (shape.layer == "Activ" && (line ? overlaps(poly[i], shape.rect)
                                                            : distance2(poly[i], shape.rect) < poly_to_activ * poly_to_activ))
                            legal = false;
                    }
                }
                if (!legal) continue;
                Option option{g, kc, t, group.net, poly, context.bool_const(name("contact", g, kc, t).c_str())};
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

                // the pad reaches past its node, which leaves a notch to a wire along a track closer than M1.b,
                // and to a Via1's landing on the next track
                for (int other = 0; other < tracks; ++other) {
                    long rise = std::abs(geometry.track[other] - y);
                    if (other == t || !close(geometry.metal1_endcap, rise)) continue;
                    for (int n = 0; n < count; ++n) {
                        if (kc > first) solver.add(!(option.chosen && h[kc - 1][other][n]));
                        if (kc < columns) solver.add(!(option.chosen && h[kc][other][n]));
                    }
                    if (std::abs(other - t) == 1) solver.add(!(option.chosen && via_any[kc][other]));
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
            for (const auto& one_rect : options[a].poly)
                for (const auto& other : options[b].poly) {
                    long apart = distance2(one_rect, other);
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
                bars.push_back({a, b, {x0, y, x1, y + geometry.gate_width}, context.bool_const(name("bar", a, b, r).c_str())});
            }
        }

    // poly of two gates keeps Gat.b
    for (size_t a = 0; a < options.size(); ++a)
        for (size_t b = a + 1; b < options.size(); ++b) {
            if (options[a].group == options[b].group) continue;
            bool near = false;
            for (const auto& one_rect : options[a].poly)
                for (const auto& other : options[b].poly)
                    if (distance2(one_rect, other) < gate_space * gate_space) near = true;
            if (near) solver.add(!(options[a].chosen && options[b].chosen));
        }
    for (const auto& bar : bars) {
        for (const auto& option : options) {
            // the bar's own gates may touch it, but not leave a notch under Gat.b beside it
            bool own = option.group == bar.a || option.group == bar.b;
            for (const auto& rect : option.poly) {
                long apart = distance2(rect, bar.rect);
                if (apart < gate_space * gate_space && (!own || apart > 0)) {
                    solver.add(!(bar.used && option.chosen));
                    break;
                }
            }
        }
        for (const auto& join : joins)
            if (join.net != groups[bar.a].net && distance2(join.rect, bar.rect) < gate_space * gate_space)
                solver.add(!bar.used);
        for (const auto& other : bars)
            if (&other != &bar && groups[other.a].net != groups[bar.a].net &&
                distance2(other.rect, bar.rect) < gate_space * gate_space)
                solver.add(!(bar.used && other.used));
    }

    // each net is one tree over its Metal1 and Metal2 nodes, its stripes and its gates, grown from its first
    // stripe or its first gate; stubs, Via1, contacts and bars are its edges beside the wires
    int nodes = (columns - first + 1) * (tracks + levels) + int(groups.size()) + int(stripe_nodes.size());
    std::vector<z3::expr> group_depth;
    for (int g = 0; g < int(groups.size()); ++g) {
        group_depth.push_back(context.int_const(("group_depth_" + std::to_string(g)).c_str()));
        solver.add(group_depth[g] >= 0 && group_depth[g] <= nodes);
    }
    for (auto& stripe : stripe_nodes) solver.add(stripe.depth >= 0 && stripe.depth <= nodes);
    for (int n = 0; n < count; ++n) {
        const auto& net = nets[n];
        int root_stripe = -1, root_group = -1;
        for (int s = 0; s < int(stripe_nodes.size()) && root_stripe < 0; ++s)
            if (stripe_nodes[s].n == n) root_stripe = s;
        for (int g = 0; g < int(groups.size()) && root_stripe < 0 && root_group < 0; ++g)
            if (groups[g].net == net) root_group = g;
        if (root_stripe < 0 && root_group < 0) throw InputError(netlist.path, "net " + net + " has no terminal");
        std::vector<z3::expr> node_count, edge_count;
        for (int k = first; k <= columns; ++k) {
            for (int t = 0; t < tracks; ++t) {
                solver.add(depth[k][t][n] >= 0 && depth[k][t][n] <= nodes);
                node_count.push_back(one(use[k][t][n]));
                if (k < columns) edge_count.push_back(one(h[k][t][n]));
                if (t + 1 < tracks) edge_count.push_back(one(v[k][t][n]));
                if (!via[k][t][n].is_false()) edge_count.push_back(one(via[k][t][n]));
                std::vector<z3::expr> parents;
                if (k > first) parents.push_back(h[k - 1][t][n] && depth[k - 1][t][n] < depth[k][t][n]);
                if (k < columns) parents.push_back(h[k][t][n] && depth[k + 1][t][n] < depth[k][t][n]);
                if (t > 0) parents.push_back(v[k][t - 1][n] && depth[k][t - 1][n] < depth[k][t][n]);
                if (t + 1 < tracks) parents.push_back(v[k][t][n] && depth[k][t + 1][n] < depth[k][t][n]);
                parents.push_back(via[k][t][n] && m2_depth[k][t + 1][n] < depth[k][t][n]);
                for (const auto& option : options)
                    if (option.net == net && option.k == k && option.t == t)
                        parents.push_back(option.chosen && group_depth[option.group] < depth[k][t][n]);
                for (const auto& stripe : stripe_nodes)
                    if (stripe.n == n && stripe.k == k && (stripe.row == 0 ? 0 : tracks - 1) == t)
                        parents.push_back(stripe.stub && stripe.depth < depth[k][t][n]);
                solver.add(z3::implies(use[k][t][n], any_of(parents)));
            }
            for (int l = 0; l < levels; ++l) {
                if (m2[k][l][n].is_false()) continue;
                solver.add(m2_depth[k][l][n] >= 0 && m2_depth[k][l][n] <= nodes);
                node_count.push_back(one(m2[k][l][n]));
                edge_count.push_back(one(seg[k][l][n]));
                edge_count.push_back(one(h2[k][l][n]));
                std::vector<z3::expr> parents;
                if (l > 0) parents.push_back(seg[k][l - 1][n] && m2_depth[k][l - 1][n] < m2_depth[k][l][n]);
                if (l + 1 < levels) parents.push_back(seg[k][l][n] && m2_depth[k][l + 1][n] < m2_depth[k][l][n]);
                if (k - 2 >= first) parents.push_back(h2[k - 2][l][n] && m2_depth[k - 2][l][n] < m2_depth[k][l][n]);
                if (k + 2 <= columns) parents.push_back(h2[k][l][n] && m2_depth[k + 2][l][n] < m2_depth[k][l][n]);
                if (l > 0 && l <= tracks) parents.push_back(via[k][l - 1][n] && depth[k][l - 1][n] < m2_depth[k][l][n]);
                auto found = stripe_at.find({k, l});
                if (found != stripe_at.end() && (l == 0 || l == levels - 1)) {
                    const auto& stripe = stripe_nodes[found->second];
                    parents.push_back(stripe.via && stripe.depth < m2_depth[k][l][n]);
                }
                solver.add(z3::implies(m2[k][l][n], any_of(parents)));
            }
        }
        for (int s = 0; s < int(stripe_nodes.size()); ++s) {
            const auto& stripe = stripe_nodes[s];
            if (stripe.n != n) continue;
            node_count.push_back(context.int_val(1));
            edge_count.push_back(one(stripe.stub));
            edge_count.push_back(one(stripe.via));
            if (s == root_stripe) continue;
            int t = stripe.row == 0 ? 0 : tracks - 1;
            int l = stripe.row == 0 ? 0 : levels - 1;
            solver.add((stripe.stub && depth[stripe.k][t][n] < stripe.depth) ||
                       (stripe.via && m2_depth[stripe.k][l][n] < stripe.depth));
        }
        for (int g = 0; g < int(groups.size()); ++g) {
            if (groups[g].net != net) continue;
            node_count.push_back(context.int_val(1));
            if (g == root_group) continue;
            std::vector<z3::expr> parents;
            for (const auto& option : options)
                if (option.group == g) parents.push_back(option.chosen && depth[option.k][option.t][n] < group_depth[g]);
            for (const auto& bar : bars) {
                if (bar.a == g) parents.push_back(bar.used && group_depth[bar.b] < group_depth[g]);
                if (bar.b == g) parents.push_back(bar.used && group_depth[bar.a] < group_depth[g]);
            }
            solver.add(any_of(parents));
        }
        for (const auto& option : options)
            if (option.net == net) edge_count.push_back(one(option.chosen));
        for (const auto& bar : bars)
            if (groups[bar.a].net == net) edge_count.push_back(one(bar.used));
        z3::expr_vector e(context), m(context);
        for (const auto& part : edge_count) e.push_back(part);
        for (const auto& part : node_count) m.push_back(part);
        solver.add(z3::sum(e) + 1 == z3::sum(m));
    }

    // Metal1 of a net without a stripe must still meet M1.d
    long least = (geometry.metal1_area + geometry.metal1_width - 1) / geometry.metal1_width - geometry.metal1_width;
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
        bool striped = false;
        for (const auto& stripe : stripe_nodes) striped = striped || stripe.n == n;
        if (!striped) solver.add(length[n] >= int(least));
    }
    z3::expr total = context.int_val(0);
    for (auto& part : length) total = total + part;

    // Metal2 lines, the first term of the objective
    z3::expr lines = context.int_val(0);
    if (!starts.empty()) {
        z3::expr_vector all(context);
        for (const auto& part : starts) all.push_back(part);
        lines = z3::sum(all);
    }

    // every shape that the routing may draw, at shift 0, with the literal that draws it
    std::vector<Piece> pieces;
    long inset = geometry.stripe_inset;

    // a port's stripe may reach on past its Activ to the pin grid row short of its track, which gives the
    // pin a second access point above its Activ without taking the track
    auto reach_rect = [&](const Stripe& stripe, Rect& rect) {
        long x = step * stripe.k;
        if (stripe.row == 0) {
            long end = geometry.nmos_top - inset;
            long gy = (end / geometry.pin_y_pitch + 1) * geometry.pin_y_pitch;
            rect = {x - half, end - half, x + half, gy + half};
            return gy < geometry.track[0];
        }
        long end = geometry.pmos_bottom + inset;
        long gy = (end - 1) / geometry.pin_y_pitch * geometry.pin_y_pitch;
        rect = {x - half, gy - half, x + half, end + half};
        return gy > geometry.track[tracks - 1];
    };
    for (int r = 0; r < 2; ++r)
        for (const auto& [column, net] : rows[r].stripes) {
            long x = geometry.stripe_x(column);
            // trimmed on the side of the tracks only; a stripe alone is widened to M1.d
            long low = r == 0 ? rows[r].bottom[column] : rows[r].bottom[column] + inset;
            long high = r == 0 ? rows[r].top[column] - inset : rows[r].top[column];
            if (is_rail(net) && r == 0) low = 0;
            if (is_rail(net) && r == 1) high = geometry.cell_height;
            long side = half;
            if (!is_rail(net) && !routed(net) && (high - low) * 2 * side < geometry.metal1_area)
                side = ((geometry.metal1_area + 2 * (high - low) - 1) / (2 * (high - low)) + 4) / 5 * 5;
            pieces.push_back({"Metal1", net, {x - side, low, x + side, high}, yes});
            // a routed stripe without a stub meets M1.d alone, or with its Via1's landing
            for (const auto& stripe : stripe_nodes) {
                if (stripe.row != r || stripe.column != column) continue;
                long alone_area = (high - low) * 2 * side;
                Rect land = geometry.stripe_via.metal1;
                long y = level_y[r == 0 ? 0 : levels - 1];
                long land_low = std::max(low, y + land.y0), land_high = std::min(high, y + land.y1);
                long with_via = alone_area + (land.x1 - land.x0) * (land.y1 - land.y0) -
                                2 * side * std::max(0L, land_high - land_low);
                if (alone_area >= geometry.metal1_area) continue;
                Rect reach;
                long with_reach = reach_rect(stripe, reach) && !stripe.reach.is_false()
                                      ? alone_area + 2 * side * std::max(0L, (reach.y1 - reach.y0) - half)
                                      : 0;
                z3::expr enough = with_via >= geometry.metal1_area ? stripe.stub || stripe.via : stripe.stub;
                solver.add(with_reach >= geometry.metal1_area ? enough || stripe.reach : enough);
            }
        }
    for (const auto& stripe : stripe_nodes) {
        long x = step * stripe.k;
        if (stripe.row == 0)
            pieces.push_back({"Metal1", nets[stripe.n], {x - half, geometry.nmos_top - inset - half, x + half, geometry.track[0] + half}, stripe.stub});
        else
            pieces.push_back({"Metal1", nets[stripe.n], {x - half, geometry.track[tracks - 1] - half, x + half, geometry.pmos_bottom + inset + half}, stripe.stub});
    }
    std::vector<size_t> reaches;  // pieces
    for (auto& stripe : stripe_nodes) {
        if (stripe.reach.is_false()) continue;
        Rect rect;
        if (!reach_rect(stripe, rect)) {
            solver.add(!stripe.reach);
            continue;
        }
        reaches.push_back(pieces.size());
        pieces.push_back({"Metal1", nets[stripe.n], rect, stripe.reach});
        total = total + z3::ite(stripe.reach, context.int_val(int(rect.y1 - rect.y0 - 2 * half)), context.int_val(0));
    }
    for (int k = first; k <= columns; ++k)
        for (int t = 0; t < tracks; ++t)
            for (int n = 0; n < count; ++n) {
                long x = step * k, y = geometry.track[t];
                pieces.push_back({"Metal1", nets[n], around(x, y, half, half), use[k][t][n]});
                if (k < columns) pieces.push_back({"Metal1", nets[n], {x - half, y - half, x + step + half, y + half}, h[k][t][n]});
                if (t + 1 < tracks) pieces.push_back({"Metal1", nets[n], {x - half, y - half, x + half, geometry.track[t + 1] + half}, v[k][t][n]});
            }
    for (const auto& option : options) {
        long x = node_x(option.k), y = geometry.track[option.t];
        pieces.push_back({"Metal1", option.net, pad(option.k, option.t), option.chosen});
        pieces.push_back({"Cont", option.net, around(x, y, geometry.contact / 2, geometry.contact / 2), option.chosen});
        for (const auto& rect : option.poly) pieces.push_back({"GatPoly", option.net, rect, option.chosen});
    }
    for (const auto& bar : bars) pieces.push_back({"GatPoly", groups[bar.a].net, bar.rect, bar.used});
    for (const auto& join : joins) pieces.push_back({"GatPoly", join.net, join.rect, yes});
    auto landing = [](const Rect& shape, long x, long y) { return Rect{x + shape.x0, y + shape.y0, x + shape.x1, y + shape.y1}; };
    for (int k = first; k <= columns; ++k)
        for (int t = 0; t < tracks; ++t)
            for (int n = 0; n < count; ++n) {
                if (via[k][t][n].is_false()) continue;
                long x = step * k, y = geometry.track[t];
                pieces.push_back({"Metal1", nets[n], landing(geometry.track_via.metal1, x, y), via[k][t][n]});
                pieces.push_back({"Via1", nets[n], landing(geometry.track_via.cut, x, y), via[k][t][n]});
            }
    for (const auto& stripe : stripe_nodes) {
        long x = step * stripe.k, y = level_y[stripe.row == 0 ? 0 : levels - 1];
        pieces.push_back({"Metal1", nets[stripe.n], landing(geometry.stripe_via.metal1, x, y), stripe.via});
        pieces.push_back({"Via1", nets[stripe.n], landing(geometry.stripe_via.cut, x, y), stripe.via});
    }
    for (const auto& line : metal2) pieces.push_back({"Metal2", nets[line.n], line.rect, line.used});

    // a reach keeps M1.b from every Metal1 piece of another net (stripes, stubs, track nodes and lines,
    // contact pads, Via1 landings), and from its own net's where the two do not touch
    for (size_t a : reaches)
        for (size_t b = 0; b < pieces.size(); ++b) {
            if (a == b || pieces[b].layer != "Metal1" || (b < a && std::find(reaches.begin(), reaches.end(), b) != reaches.end()))
                continue;
            long apart = distance2(pieces[a].rect, pieces[b].rect);
            bool other = pieces[a].net != pieces[b].net;
            if (apart >= geometry.metal1_space * geometry.metal1_space || (!other && apart == 0)) continue;
            if (pieces[b].used.is_true()) solver.add(!pieces[a].used);
            else solver.add(!(pieces[a].used && pieces[b].used));
        }

    // pin access: every port covers two pin grid points at which one of the technology LEF's Via1 fits,
    // its landings clear of the cell's Metal1 and Metal2 of other nets by M1.b and M2.b and of its Via1 by V1.b
    std::vector<Shape> rails;
    rails.push_back({"Metal1", "VSS", {0, -geometry.rail_half, width, geometry.rail_half}});
    rails.push_back({"Metal1", "VDD", {0, geometry.cell_height - geometry.rail_half, width, geometry.cell_height + geometry.rail_half}});
    long m1_space2 = geometry.metal1_space * geometry.metal1_space, via_space2 = geometry.via_space * geometry.via_space;
    // pieces by column of the node grid, each filed under every column within reach of a landing
    long reach = 0;
    for (const auto& variant : geometry.vias)
        reach = std::max({reach, -variant.metal1.x0, variant.metal1.x1, -variant.metal2.x0, variant.metal2.x1});
    reach += std::max({geometry.metal1_space, geometry.metal2_space, geometry.via_space}) + step;
    enum { metal1_layer, via1_layer, metal2_layer, other_layer };
    std::vector<int> layer_of(pieces.size());
    std::vector<std::vector<int>> near_column(columns + 1);
    for (size_t p = 0; p < pieces.size(); ++p) {
        const auto& layer = pieces[p].layer;
        layer_of[p] = layer == "Metal1" ? metal1_layer : layer == "Via1" ? via1_layer : layer == "Metal2" ? metal2_layer : other_layer;
        if (layer_of[p] == other_layer) continue;
        long from = std::max(0L, (pieces[p].rect.x0 - reach) / step), to = std::min(long(columns), (pieces[p].rect.x1 + reach) / step + 1);
        for (long k = from; k <= to; ++k) near_column[k].push_back(int(p));
    }
    for (int n = 0; n < count; ++n) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), nets[n]) == netlist.ports.end()) continue;
        bool reachable = false;
        for (size_t i = 0; i < shifts.size(); ++i) {
            z3::expr_vector access(context);
            for (long gy = geometry.pin_y_pitch; gy < geometry.cell_height; gy += geometry.pin_y_pitch)
                for (long gx = geometry.pin_x_pitch; gx < width; gx += geometry.pin_x_pitch) {
                    long px = gx - shifts[i];
                    if (px < 0) continue;
                    const auto& nearby = near_column[std::min(long(columns), px / step)];
                    std::vector<z3::expr> covered;
                    for (int p : nearby) {
                        const auto& piece = pieces[p];
                        if (layer_of[p] == metal1_layer && piece.net == nets[n] && piece.rect.x0 <= px && px <= piece.rect.x1 &&
                            piece.rect.y0 <= gy && gy <= piece.rect.y1)
                            covered.push_back(piece.used);
                    }
                    if (covered.empty()) continue;
                    std::vector<z3::expr> fits;
                    for (const auto& variant : geometry.vias) {
                        Rect metal1 = landing(variant.metal1, px, gy), cut = landing(variant.cut, px, gy),
                             metal2 = landing(variant.metal2, px, gy);
                        bool free = true;
                        for (const auto& rail : rails)
                            if (distance2(landing(variant.metal1, gx, gy), rail.rect) < m1_space2) free = false;
                        std::vector<z3::expr> blocked;
                        for (int p : nearby) {
                            const auto& piece = pieces[p];
                            bool near = (layer_of[p] == metal1_layer && piece.net != nets[n] && distance2(piece.rect, metal1) < m1_space2) ||
                                        (layer_of[p] == via1_layer && distance2(piece.rect, cut) < via_space2) ||
                                        (layer_of[p] == metal2_layer && piece.net != nets[n] && distance2(piece.rect, metal2) < m2_space2);
                            if (!near) continue;
                            if (piece.used.is_true()) free = false;
                            else blocked.push_back(piece.used);
                        }
                        if (free) fits.push_back(!any_of(blocked));
                    }
                    if (!fits.empty()) access.push_back(any_of(covered) && any_of(fits));
                }
            if (access.size() < access_least) {
                solver.add(!shifted[i]);
                continue;
            }
            reachable = true;
            solver.add(z3::implies(shifted[i], z3::atleast(access, access_least)));
        }
        if (!reachable) throw Unroutable(netlist.path, "port " + nets[n] + " can reach no two access points at " + std::to_string(sites) + " sites", 0);
    }

    // Metal1 islands: the pieces that a model draws, joined where they touch; an island under M1.d gives a
    // clause that it may not be drawn alone
    auto small_islands = [&](const z3::model& found) {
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
            std::vector<Rect> rects;
            for (int i : island) rects.push_back(pieces[i].rect);
            if (union_area(rects) >= geometry.metal1_area) continue;
            std::vector<z3::expr> alone, grown;
            std::set<int> inside(island.begin(), island.end());
            for (int i : island)
                if (!pieces[i].used.is_true()) alone.push_back(pieces[i].used);
            for (int j = 0; j < int(pieces.size()); ++j) {
                if (inside.count(j) || pieces[j].layer != "Metal1" || pieces[j].net != pieces[island.front()].net ||
                    pieces[j].used.is_true())
                    continue;
                for (int i : island)
                    if (touches(pieces[i].rect, pieces[j].rect)) {
                        grown.push_back(pieces[j].used);
                        break;
                    }
            }
            if (alone.empty())
                throw InputError(netlist.path, "Metal1 of net " + pieces[island.front()].net + " is under M1.d with no wiring");
            z3::expr all = yes;
            for (const auto& part : alone) all = all && part;
            clauses.push_back(z3::implies(all, any_of(grown)));
        }
        return clauses;
    };

    // fewest Metal2 lines, then the shortest Metal1: improve until no better routing exists or the attempt's
    // limit ends; an attempt that ends undecided before its first routing leaves the placement unrouted
    std::unique_ptr<z3::model> model;
    long best_lines = -1, best = -1;
    bool lines_done = false, proved = true;
    for (;;) {
        long used = rlimit_count(solver);
        z3::check_result answer = z3::unknown;
        if (used < rlimit) {
            z3::params parameters(context);
            parameters.set("random_seed", seed);
            parameters.set("rlimit", unsigned(rlimit - used));
            solver.set(parameters);
            solver.push();
            if (best_lines >= 0 && !lines_done) solver.add(lines < int(best_lines));
            if (lines_done) solver.add(lines == int(best_lines) && total < int(best));
            answer = solver.check();
            result.rlimit_used = rlimit_count(solver);
            std::vector<z3::expr> islands;
            if (answer == z3::sat && result.rlimit_used <= rlimit) {
                auto found = solver.get_model();
                islands = small_islands(found);
                if (islands.empty()) {
                    model = std::make_unique<z3::model>(found);
                    best_lines = model->eval(lines, true).get_numeral_int64();
                    best = model->eval(total, true).get_numeral_int64();
                }
            }
            solver.pop();
            // a Metal1 island under M1.d, which the model does not see, is excluded and the search goes on
            for (const auto& clause : islands) solver.add(clause);
            if (!islands.empty()) {
                ++result.islands_excluded;
                continue;
            }
        }
        result.rlimit_used = std::max(result.rlimit_used, used);
        if (answer == z3::sat && result.rlimit_used <= rlimit) continue;
        if (answer == z3::unsat && result.rlimit_used <= rlimit) {
            if (!model || lines_done) break;
            lines_done = true;
            continue;
        }
        // undecided within the limit
        if (!model)
            throw Unroutable(netlist.path, "routing at " + std::to_string(sites) + " sites undecided within its limit of " +
                                               std::to_string(rlimit), std::min(result.rlimit_used, rlimit));
        proved = false;
        result.rlimit_used = std::min(result.rlimit_used, rlimit);
        break;
    }
    if (!model)
        throw Unroutable(netlist.path, "does not route at " + std::to_string(sites) + " sites", result.rlimit_used);
    result.proved = proved;
    for (size_t i = 0; i < shifts.size(); ++i)
        if (model->eval(shifted[i], true).is_true()) shift = shifts[i];
    result.shift = shift;
    result.metal2_segments = int(best_lines);

    // the drawn shapes: every piece whose literal holds, moved by the shift
    for (const auto& piece : pieces) {
        if (!model->eval(piece.used, true).is_true()) continue;
        Rect rect = piece.rect;
        rect.x0 += shift;
        rect.x1 += shift;
        result.shapes.push_back({piece.layer, piece.net, rect});
    }
    result.wire_length = wire_length(result.shapes);

    // pins: every Metal1 shape of the port's net, labelled at a grid point
    for (const auto& port : netlist.ports) {
        if (is_rail(port)) continue;
        Pin pin;
        pin.name = port;
        bool labelled = false;
        for (const auto& shape : result.shapes) {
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
                   unsigned seed, int wider, long attempt_rlimit, int metal1_placements, int metal2_placements) {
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

    // each width in turn: its placements and the narrower ones widened, on Metal1 alone; then
    // metal2_placements of them with Metal2, whose attempts cost far more
    long used = 0;
    int attempts = 0, guard_refusals = 0;
    for (int sites = least; sites <= most; ++sites)
        for (bool use_metal2 : {false, true}) {
            // placements of this width, whose breaks leave room between the devices, taken in turn with
            // narrower ones widened: metal1_placements of them on Metal1 alone, then metal2_placements with Metal2
            std::vector<int> order, exact, narrower;
            for (int p = 0; p < int(tried.size()); ++p)
                if (tried[p].sites <= sites) (tried[p].sites == sites ? exact : narrower).push_back(p);
            for (size_t i = 0; i < std::max(exact.size(), narrower.size()); ++i) {
                if (i < exact.size()) order.push_back(exact[i]);
                if (i < narrower.size()) order.push_back(narrower[i]);
            }
            int tries = use_metal2 ? metal2_placements : metal1_placements;
            if (int(order.size()) > tries) order.resize(tries);
            for (int p : order) {
                ++attempts;
                try {
                    auto routing = route(netlist, geometry, tried[p], sites, std::min(rlimit - used, attempt_rlimit), seed,
                                         use_metal2);
                    // a routing that the shape guard refuses excludes its placement too, and is counted
                    try {
                        Guard(geometry.rules).check(device_shapes(netlist, geometry, tried[p], sites, routing.shift), routing.shapes);
                    } catch (const InputError& refused) {
                        ++guard_refusals;
                        throw Unroutable(netlist.path, std::string("shape guard refused the routing: ") + refused.what(),
                                         routing.rlimit_used);
                    }
                    routing.guard_refusals = guard_refusals;
                    routing.excluded_rlimit_used = used;
                    routing.attempt_rlimit = attempt_rlimit;
                    routing.metal1_placements = metal1_placements;
                    routing.metal2_placements = metal2_placements;
                    routing.rlimit_used += used;
                    routing.rlimit = rlimit;
                    routing.attempts = attempts;
                    routing.placement = p;
                    routing.routed = tried[p];
                    return routing;
                } catch (const Unroutable& failed) {
                    used += failed.used;
                    if (used >= rlimit)
                        throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent on routing after " +
                                                           std::to_string(attempts) + " attempts (last: " + failed.what() + ")");
                }
            }
        }
    throw InputError(netlist.path, "does not route in " + std::to_string(attempts) + " attempts on " +
                                       std::to_string(tried.size()) + " placements of " + std::to_string(least) + " to " +
                                       std::to_string(most) + " sites (rlimit used " + std::to_string(used) + ")");
}

}

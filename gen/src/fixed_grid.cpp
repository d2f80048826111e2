#include "fixed_model.hpp"

#include <algorithm>

namespace crgen::fixed {

Rect around(long x, long y, long half_x, long half_y) { return {x - half_x, y - half_y, x + half_x, y + half_y}; }

long distance2(const Rect& a, const Rect& b) {
    long dx = std::max(0L, std::max(b.x0 - a.x1, a.x0 - b.x1)), dy = std::max(0L, std::max(b.y0 - a.y1, a.y0 - b.y1));
    return dx * dx + dy * dy;
}

bool contains(const Rect& outer, const Rect& inner) {
    return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1;
}

namespace {

// the shift whose half-columns come nearest the most pin grid columns, then the most central
long best_shift(const Geometry& geometry, long width, long slack) {
    // the pMOS Activ keeps pSD.c from the pSD past the side, a little more than half of Act.b
    long least = std::max(geometry.activ_side[0], geometry.activ_side[1]) - geometry.origin_x;
    long step = geometry.pitch / 2, best = least, best_count = -1, centre = slack / 2;
    for (long shift = least; shift <= slack; shift += 5) {
        long count = 0;
        for (long px = geometry.pin_x_pitch; px < width; px += geometry.pin_x_pitch) {
            long k = (px - shift + step / 2) / step;
            if (std::abs(step * k + shift - px) <= geometry.metal1_width / 2 - 30) ++count;
        }
        if (count > best_count || (count == best_count && std::abs(shift - centre) < std::abs(best - centre))) {
            best = shift;
            best_count = count;
        }
    }
    return best;
}

}

Model::Model(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, bool metal2)
    : netlist(netlist), geometry(geometry), placement(placement), sites(sites), width(sites * geometry.site_width),
      metal2(metal2), solver(context), no(context.bool_val(false)), yes(context.bool_val(true)), lines(context.int_val(0)) {
    long slack = width - geometry.width_nm(placement.columns);
    if (slack < 0) throw InputError(netlist.path, "placement wider than " + std::to_string(sites) + " sites");
    shift = best_shift(geometry, width, slack);
    devices = device_shapes(netlist, geometry, placement, sites, shift);

    // the rows' stripes, gates and fingers; narrower fingers are drawn by the PCell as a dog bone with
    // another contact pitch
    for (int r = 0; r < 2; ++r)
        for (const auto& slot : placement.rows[r]) {
            const auto& device = netlist.devices[slot.device];
            long finger = device.width / device.fingers;
            if (finger < geometry.contact + 2 * geometry.activ_enclosure)
                throw InputError(netlist.path, device.name + ": finger of " + std::to_string(finger) + " nm is under " +
                                                   std::to_string(geometry.contact + 2 * geometry.activ_enclosure) +
                                                   " nm, which the column model does not route");
            auto nets = crgen::stripes(device, slot.drain_first);
            for (int s = 0; s < int(nets.size()); ++s) {
                int column = slot.column + s;
                auto found = row_stripes[r].find(column);
                if (found != row_stripes[r].end() && found->second != nets[s])
                    throw InputError(netlist.path, "stripe " + std::to_string(column) + " carries " + found->second + " and " + nets[s]);
                row_stripes[r][column] = nets[s];
                finger_of[r][column] = std::max(finger_of[r].count(column) ? finger_of[r][column] : 0L, finger);
                if (s < device.fingers) row_gates[r][column] = device.gate;
            }
        }
}

int Model::index(const std::string& net) const {
    return int(std::find(nets.begin(), nets.end(), net) - nets.begin());
}

z3::expr Model::one(const z3::expr& literal) { return z3::ite(literal, context.int_val(1), context.int_val(0)); }

z3::expr Model::any_of(const std::vector<z3::expr>& parts) {
    z3::expr_vector all(context);
    for (const auto& part : parts)
        if (!part.is_false()) all.push_back(part);
    return all.empty() ? no : z3::mk_or(all);
}

std::string Model::name(const std::string& kind, int a, int b, int c) const {
    return kind + "_" + std::to_string(a) + "_" + std::to_string(b) + "_" + std::to_string(c);
}

void build_grid(Model& model) {
    const auto& g = model.geometry;
    long half = g.metal1_width / 2, step = g.pitch / 2;
    long contact_half = g.contact / 2 + g.metal1_endcap;
    long edge = half + g.metal1_space / 2;
    for (long k = -(model.shift / step) - 1;; ++k) {
        long x = step * k + model.shift;
        if (x > model.width - edge) break;
        if (x >= edge) model.xs.push_back(x);
    }
    // pin grid columns that no half-column's line covers; one further than half a line from its nearest
    // half-column still overlaps that line's, so the two merge to less than M1.e's wide line
    std::vector<long> pins;
    for (long px = g.pin_x_pitch; px <= model.width - edge; px += g.pin_x_pitch) {
        long near = model.width;
        for (long x : model.xs) near = std::min(near, std::abs(x - px));
        if (px >= edge && near > half) pins.push_back(px);
    }
    std::vector<long> halves = model.xs;
    model.xs.insert(model.xs.end(), pins.begin(), pins.end());
    std::sort(model.xs.begin(), model.xs.end());
    for (long x : model.xs) model.half_column.push_back(std::binary_search(halves.begin(), halves.end(), x));
    int count = int(model.nets.size());

    // nodes at every track, at every contact position of a routed stripe and, under a rail stripe, on the rail
    std::map<long, int> x_index;
    for (int i = 0; i < int(model.xs.size()); ++i) x_index[model.xs[i]] = i;
    model.ys.assign(model.xs.size(), g.tracks);
    std::map<std::pair<int, long>, const Stripe*> contact_of;
    std::map<std::pair<int, int>, long> rail_reach;  // (x index, rail net) -> its stripe's contact farthest from the rail
    for (auto& stripe : model.stripes) {
        auto found = x_index.find(stripe.x);
        if (found == x_index.end()) throw InputError(model.netlist.path, "stripe of " + stripe.net + " lies off the grid");
        stripe.x_index = found->second;
        for (long y : stripe.positions) {
            model.ys[stripe.x_index].push_back(y);
            contact_of[{stripe.x_index, y}] = &stripe;
        }
        if (model.rail[stripe.n]) {
            long far = stripe.row == 0 ? stripe.positions.back() : stripe.positions.front();
            model.ys[stripe.x_index].push_back(stripe.row == 0 ? 0 : g.cell_height);
            rail_reach[{stripe.x_index, stripe.n}] = far;
        }
    }
    for (auto& column : model.ys) {
        std::sort(column.begin(), column.end());
        column.erase(std::unique(column.begin(), column.end()), column.end());
    }

    // which nets may draw at x, and at (x, y) for a rail net: only up its own stripe
    auto may = [&](int n, int i, long y) {
        long x = model.xs[i];
        if (model.rail[n]) {
            auto found = rail_reach.find({i, n});
            if (found == rail_reach.end()) return false;
            return model.nets[n] == "VSS" ? y <= found->second : y >= found->second;
        }
        return x >= model.low_x[n] && x <= model.high_x[n];
    };
    auto add_site = [&](Site site, const std::vector<bool>& allowed, int fixed) {
        z3::expr_vector any(model.context);
        int id = int(model.grid.size());
        for (int n = 0; n < count; ++n) {
            if (n == fixed) site.net.push_back(model.yes);
            else if (fixed < 0 && allowed[n]) site.net.push_back(model.context.bool_const(model.name("m1", id, n).c_str()));
            else site.net.push_back(model.no);
            if (!site.net.back().is_false()) any.push_back(site.net.back());
        }
        if (any.size() > 1) model.solver.add(z3::atmost(any, 1));
        site.occupied = fixed >= 0 ? model.yes : any.empty() ? model.no : z3::mk_or(any);
        model.grid.push_back(site);
        return id;
    };

    for (int i = 0; i < int(model.xs.size()); ++i) {
        long x = model.xs[i];
        for (long y : model.ys[i]) {
            Site site(model.context);
            site.column = i;
            site.y = y;
            std::vector<bool> allowed(count);
            for (int n = 0; n < count; ++n) allowed[n] = may(n, i, y);
            int fixed = -1;
            if (y == 0 || y == g.cell_height) {
                site.kind = Site::rail;
                site.rect = around(x, y, half, g.rail_half);
                fixed = model.index(y == 0 ? "VSS" : "VDD");
            } else if (contact_of.count({i, y})) {
                site.rect = around(x, y, half, contact_half);
            } else {
                site.rect = around(x, y, half, half);
            }
            model.node_at[{i, y}] = add_site(site, allowed, fixed);
        }
    }

    // edges: along each track to the next half-column, and up each column to its next node
    auto allowed_both = [&](int a, int b) {
        std::vector<bool> allowed(count);
        for (int n = 0; n < count; ++n) allowed[n] = !model.grid[a].net[n].is_false() && !model.grid[b].net[n].is_false();
        return allowed;
    };
    for (int i = 0; i + 1 < int(model.xs.size()); ++i)
        for (long y : g.tracks) {
            Site site(model.context);
            site.kind = Site::horizontal;
            site.column = i;
            site.y = y;
            site.from = model.node_at.at({i, y});
            site.to = model.node_at.at({i + 1, y});
            site.rect = {model.xs[i] - half, y - half, model.xs[i + 1] + half, y + half};
            site.length = model.xs[i + 1] - model.xs[i];
            add_site(site, allowed_both(site.from, site.to), -1);
        }
    for (int i = 0; i < int(model.xs.size()); ++i)
        for (size_t j = 0; j + 1 < model.ys[i].size(); ++j) {
            Site site(model.context);
            site.kind = Site::vertical;
            site.column = i;
            site.y = model.ys[i][j];
            site.from = model.node_at.at({i, model.ys[i][j]});
            site.to = model.node_at.at({i, model.ys[i][j + 1]});
            site.rect = {model.xs[i] - half, model.ys[i][j] - half, model.xs[i] + half, model.ys[i][j + 1] + half};
            site.length = model.ys[i][j + 1] - model.ys[i][j];
            add_site(site, allowed_both(site.from, site.to), -1);
        }

    // the rails themselves, which every other net keeps M1.b from
    for (const char* rail : {"VSS", "VDD"}) {
        Site site(model.context);
        site.kind = Site::rail;
        long y = std::string(rail) == "VSS" ? 0 : g.cell_height;
        site.rect = {0, y - g.rail_half, model.width, y + g.rail_half};
        site.y = y;
        add_site(site, std::vector<bool>(count), model.index(rail));
    }

    // Metal2 on the stripe columns over every track, a Via1's landing wide, so that neighbouring columns keep
    // M2.b and every line end passes its via by M2.c1; a Via1 on a track node joins Metal2 to Metal1
    if (model.metal2) {
        long half2 = g.track_via.metal2.y1;
        long margin2 = std::max(g.track_via.metal1.x1 + g.metal1_space / 2, half2 + g.metal2_space / 2);
        auto add_site2 = [&](Site site, const std::vector<bool>& allowed) {
            z3::expr_vector any(model.context);
            int id = int(model.grid2.size());
            for (int n = 0; n < count; ++n) {
                site.net.push_back(allowed[n] ? model.context.bool_const(model.name("m2", id, n).c_str()) : model.no);
                if (allowed[n]) any.push_back(site.net.back());
            }
            if (any.size() > 1) model.solver.add(z3::atmost(any, 1));
            site.occupied = any.empty() ? model.no : z3::mk_or(any);
            model.grid2.push_back(site);
            return id;
        };
        std::vector<int> columns;
        for (int i = 0; i < int(model.xs.size()); ++i) {
            long x = model.xs[i];
            if (!model.half_column[i] || ((x - model.shift) / step) % 2 == 0 || x < margin2 || x > model.width - margin2) continue;
            columns.push_back(i);
            std::vector<bool> allowed(count);
            for (int n = 0; n < count; ++n) allowed[n] = !model.rail[n] && x >= model.low_x[n] && x <= model.high_x[n];
            for (long y : g.tracks) {
                Site site(model.context);
                site.column = i;
                site.y = y;
                site.rect = around(x, y, half2, half2);
                model.node2_at[{i, y}] = add_site2(site, allowed);

                // the via's Metal1 landing, a site of the Metal1 grid
                int node = model.node_at.at({i, y});
                Site landing(model.context);
                landing.kind = Site::landing;
                landing.column = i;
                landing.y = y;
                landing.rect = {x + g.track_via.metal1.x0, y + g.track_via.metal1.y0, x + g.track_via.metal1.x1, y + g.track_via.metal1.y1};
                std::vector<bool> both(count);
                for (int n = 0; n < count; ++n) both[n] = allowed[n] && !model.grid[node].net[n].is_false();
                Via via;
                via.node = node;
                via.node2 = model.node2_at.at({i, y});
                via.landing = add_site(landing, both, -1);
                via.cut = {x + g.track_via.cut.x0, y + g.track_via.cut.y0, x + g.track_via.cut.x1, y + g.track_via.cut.y1};
                model.vias.push_back(via);
            }
        }
        auto edge2 = [&](Site::Kind kind, int from, int to) {
            Site site(model.context);
            site.kind = kind;
            site.column = model.grid2[from].column;
            site.y = model.grid2[from].y;
            site.from = from;
            site.to = to;
            const auto& a = model.grid2[from].rect;
            const auto& b = model.grid2[to].rect;
            site.rect = {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
            site.length = (b.x0 - a.x0) + (b.y0 - a.y0);
            std::vector<bool> allowed(count);
            for (int n = 0; n < count; ++n)
                allowed[n] = !model.grid2[from].net[n].is_false() && !model.grid2[to].net[n].is_false();
            add_site2(site, allowed);
        };
        for (size_t c = 0; c < columns.size(); ++c)
            for (size_t t = 0; t < g.tracks.size(); ++t) {
                int node = model.node2_at.at({columns[c], g.tracks[t]});
                if (t + 1 < g.tracks.size()) edge2(Site::vertical, node, model.node2_at.at({columns[c], g.tracks[t + 1]}));
                if (c + 1 < columns.size()) edge2(Site::horizontal, node, model.node2_at.at({columns[c + 1], g.tracks[t]}));
            }
        for (const auto& via : model.vias)
            for (int n = 0; n < count; ++n)
                if (!model.grid[via.landing].net[n].is_false())
                    model.solver.add(z3::implies(model.grid[via.landing].net[n], model.grid[via.node].net[n] && model.grid2[via.node2].net[n]));
        for (const auto& site : model.grid2) {
            if (site.from < 0) continue;
            for (int n = 0; n < count; ++n)
                if (!site.net[n].is_false())
                    model.solver.add(z3::implies(site.net[n], model.grid2[site.from].net[n] && model.grid2[site.to].net[n]));
        }
    }

    // an edge draws its net at both ends
    for (const auto& site : model.grid) {
        if (site.from < 0) continue;
        for (int n = 0; n < count; ++n)
            if (!site.net[n].is_false())
                model.solver.add(z3::implies(site.net[n], model.grid[site.from].net[n] && model.grid[site.to].net[n]));
    }
}

}

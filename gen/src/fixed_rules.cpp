#include "fixed_model.hpp"

#include <algorithm>

namespace crgen::fixed {

namespace {

bool overlaps(const Rect& a, const Rect& b) {
    return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
}

// the space between two rects that do not touch: between their facing edges, or the corner box
Rect gap_between(const Rect& a, const Rect& b) {
    Rect gap{std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x0, b.x0), std::max(a.y0, b.y0)};
    if (gap.x0 > gap.x1) std::swap(gap.x0, gap.x1);
    if (gap.y0 > gap.y1) std::swap(gap.y0, gap.y1);
    return gap;
}

}

// one layer's spacing: touching sites carry one net; sites closer than the rule that do not touch are
// drawn together only with a site of their net that fills the space between them
void spacing(Model& model, const std::vector<Site>& grid, long space) {
    long space2 = space * space;
    int count = int(model.nets.size());
    for (size_t a = 0; a < grid.size(); ++a)
        for (size_t b = a + 1; b < grid.size(); ++b) {
            if (grid[a].occupied.is_false() || grid[b].occupied.is_false()) continue;
            if (grid[a].occupied.is_true() && grid[b].occupied.is_true()) continue;
            long apart = distance2(grid[a].rect, grid[b].rect);
            if (apart >= space2) continue;
            if (apart == 0) {
                for (int n = 0; n < count; ++n) {
                    if (!grid[a].net[n].is_false()) model.solver.add(z3::implies(grid[a].net[n] && grid[b].occupied, grid[b].net[n]));
                    if (!grid[b].net[n].is_false()) model.solver.add(z3::implies(grid[b].net[n] && grid[a].occupied, grid[a].net[n]));
                }
                continue;
            }
            Rect gap = gap_between(grid[a].rect, grid[b].rect);
            std::vector<z3::expr> fillers;
            for (size_t c = 0; c < grid.size(); ++c)
                if (c != a && c != b && contains(grid[c].rect, gap) && !grid[c].occupied.is_false()) fillers.push_back(grid[c].occupied);
            model.solver.add(z3::implies(grid[a].occupied && grid[b].occupied, model.any_of(fillers)));
        }
}

void add_metal1_rules(Model& model) { spacing(model, model.grid, model.geometry.metal1_space); }

// M2.b as M1.b on the Metal2 grid, V1.b between the vias' cuts, and M2.d: no Metal2 node is drawn alone
void add_metal2_rules(Model& model) {
    if (!model.metal2) return;
    const auto& g = model.geometry;
    int count = int(model.nets.size());
    auto& grid = model.grid2;
    spacing(model, grid, g.metal2_space);

    long via_space2 = g.via_space * g.via_space;
    for (size_t a = 0; a < model.vias.size(); ++a)
        for (size_t b = a + 1; b < model.vias.size(); ++b)
            if (distance2(model.vias[a].cut, model.vias[b].cut) < via_space2)
                model.solver.add(!(model.grid[model.vias[a].landing].occupied && model.grid[model.vias[b].landing].occupied));

    // no node alone, which would break M2.d; lines are counted where they start, one direction at a time
    std::map<int, std::vector<int>> edges_at;
    std::map<std::pair<int, int>, int> edge_before;  // (node, kind) -> the edge that ends at it
    std::map<std::pair<int, int>, int> edge_after;
    for (int id = 0; id < int(grid.size()); ++id)
        if (grid[id].from >= 0) {
            edges_at[grid[id].from].push_back(id);
            edges_at[grid[id].to].push_back(id);
            edge_after[{grid[id].from, int(grid[id].kind)}] = id;
            edge_before[{grid[id].to, int(grid[id].kind)}] = id;
        }
    z3::expr_vector starts(model.context);
    for (int id = 0; id < int(grid.size()); ++id) {
        if (grid[id].from >= 0) continue;
        for (int n = 0; n < count; ++n) {
            if (grid[id].net[n].is_false()) continue;
            std::vector<z3::expr> joined;
            for (int edge : edges_at[id]) joined.push_back(grid[edge].net[n]);
            model.solver.add(z3::implies(grid[id].net[n], model.any_of(joined)));
            for (int kind : {int(Site::vertical), int(Site::horizontal)}) {
                auto after = edge_after.find({id, kind});
                if (after == edge_after.end()) continue;
                z3::expr begins = grid[after->second].net[n];
                auto before = edge_before.find({id, kind});
                if (before != edge_before.end()) begins = begins && !grid[before->second].net[n];
                starts.push_back(z3::ite(begins, model.context.int_val(1), model.context.int_val(0)));
            }
        }
    }
    if (!starts.empty()) model.lines = z3::sum(starts);
}

// poly contacts on the gap's tracks, bars between neighbouring gates of one net, and straight joins
void add_poly(Model& model) {
    const auto& g = model.geometry;
    auto& solver = model.solver;
    long step = g.pitch / 2;
    long gate_half = g.gate_width / 2;
    long gate_space = g.rules.at("Gat.b").value;
    long poly_to_activ = g.rules.at("Gat.d").value;
    long poly_half = g.contact / 2 + g.poly_enclosure;
    long pad_half = g.metal1_width / 2 + g.metal1_endcap;
    long space2 = gate_space * gate_space;
    auto gate_x = [&](int column) { return step * (2 * column + 2) + model.shift; };

    // facing gates of one net are joined straight across the rows whether or not they take a contact:
    // a pair reached by a poly bar alone would otherwise leave its other gate open
    std::vector<Shape> devices = model.devices;
    for (const auto& group : model.groups) {
        if (!group.nmos || !group.pmos) continue;
        long x = gate_x(group.column);
        model.joins.push_back({"GatPoly", group.net, {x - gate_half, g.nmos_top, x + gate_half, g.pmos_bottom}});
        devices.push_back(model.joins.back());
    }

    for (int gi = 0; gi < int(model.groups.size()); ++gi) {
        const auto& group = model.groups[gi];
        long x = gate_x(group.column);
        int home = int(std::find(model.xs.begin(), model.xs.end(), x) - model.xs.begin());
        if (home >= int(model.xs.size())) throw InputError(model.netlist.path, "gate of " + group.net + " lies off the grid");
        z3::expr_vector chosen(model.context);
        for (int i = 0; i < int(model.xs.size()); ++i)
            for (int t : g.gap_track) {
                if (!model.half_column[i] || std::abs(model.xs[i] - x) > 2 * step) continue;
                long y = g.tracks[t], xc = model.xs[i];
                std::vector<Rect> poly;
                long low = group.nmos ? g.nmos_top : y, high = group.pmos ? g.pmos_bottom : y;
                if (high > low) poly.push_back({x - gate_half, low, x + gate_half, high});
                // a jog as tall as the pad, or the pad and the gate leave a notch under Gat.b
                if (i != home) poly.push_back({std::min(x, xc) - gate_half, y - poly_half, std::max(x, xc) + gate_half, y + poly_half});
                poly.push_back(around(xc, y, poly_half, poly_half));

                bool legal = true;
                for (const auto& rect : poly)
                    legal = legal && rect.x0 >= gate_space / 2 && rect.x1 <= model.width - gate_space / 2;
                for (const auto& shape : devices)
                    for (size_t p = 0; p < poly.size() && legal; ++p) {
                        bool own = shape.layer == "GatPoly" && shape.rect.x0 == x - gate_half &&
                                   ((group.nmos && shape.rect.y1 > g.nmos_top && shape.rect.y0 < g.nmos_top) ||
                                    (group.pmos && shape.rect.y0 < g.pmos_bottom && shape.rect.y1 > g.pmos_bottom) ||
                                    (group.nmos && group.pmos && shape.rect.y0 == g.nmos_top && shape.rect.y1 == g.pmos_bottom));
                        if (shape.layer == "GatPoly" && !own && distance2(poly[p], shape.rect) < space2) legal = false;
                        bool line = p == 0 && high > low;
                        if (shape.layer == "Activ" &&
                            (line ? overlaps(poly[p], shape.rect) : distance2(poly[p], shape.rect) < poly_to_activ * poly_to_activ))
                            legal = false;
                    }
                if (!legal) continue;

                Pad pad(model.context);
                pad.group = gi;
                pad.x_index = i;
                pad.track = t;
                pad.poly = poly;
                pad.chosen = model.context.bool_const(model.name("pad", gi, i, t).c_str());
                Site site(model.context);
                site.kind = Site::pad;
                site.column = i;
                site.y = y;
                site.rect = around(xc, y, pad_half, g.metal1_width / 2);
                site.length = 2 * pad_half - g.metal1_width;
                for (int n = 0; n < int(model.nets.size()); ++n) site.net.push_back(n == group.n ? pad.chosen : model.no);
                site.occupied = pad.chosen;
                pad.site = int(model.grid.size());
                model.grid.push_back(site);
                solver.add(z3::implies(pad.chosen, model.grid[model.node_at.at({i, y})].net[group.n]));
                chosen.push_back(pad.chosen);
                model.pads.push_back(pad);
            }
        // two contacts on the two tracks let the gate's poly join Metal1 across the rows
        if (chosen.size() > 2) solver.add(z3::atmost(chosen, 2));
    }

    // two pads of one gate leave no notch under Gat.b; pads of two gates keep Gat.b
    auto& pads = model.pads;
    for (size_t a = 0; a < pads.size(); ++a)
        for (size_t b = a + 1; b < pads.size(); ++b) {
            bool same = pads[a].group == pads[b].group;
            bool clash = same && pads[a].track == pads[b].track;
            for (const auto& one : pads[a].poly)
                for (const auto& other : pads[b].poly) {
                    long apart = distance2(one, other);
                    if (apart < space2 && (!same || apart > 0)) clash = true;
                }
            if (clash) solver.add(!(pads[a].chosen && pads[b].chosen));
        }

    // bars: Gat.d clear of the Activ, under the nMOS gap track or over the pMOS one
    for (int a = 0; a < int(model.groups.size()); ++a)
        for (int b = 0; b < int(model.groups.size()); ++b) {
            const auto& left = model.groups[a];
            const auto& right = model.groups[b];
            if (right.column != left.column + 1 || right.net != left.net) continue;
            for (int r = 0; r < 2; ++r) {
                if (!(r == 0 ? left.nmos && right.nmos : left.pmos && right.pmos)) continue;
                long x0 = gate_x(left.column) - gate_half, x1 = gate_x(right.column) + gate_half;
                long y = r == 0 ? g.nmos_top + poly_to_activ : g.pmos_bottom - poly_to_activ - g.gate_width;
                Bar bar(model.context);
                bar.a = a;
                bar.b = b;
                bar.rect = {x0, y, x1, y + g.gate_width};
                bar.used = model.context.bool_const(model.name("bar", a, b, r).c_str());
                model.bars.push_back(bar);
            }
        }
    for (const auto& bar : model.bars) {
        for (const auto& pad : pads) {
            bool own = pad.group == bar.a || pad.group == bar.b;
            for (const auto& rect : pad.poly) {
                long apart = distance2(rect, bar.rect);
                if (apart < space2 && (!own || apart > 0)) {
                    solver.add(!(bar.used && pad.chosen));
                    break;
                }
            }
        }
        for (const auto& join : model.joins)
            if (join.net != model.groups[bar.a].net && distance2(join.rect, bar.rect) < space2) solver.add(!bar.used);
        for (const auto& other : model.bars)
            if (&other != &bar && model.groups[other.a].net != model.groups[bar.a].net && distance2(other.rect, bar.rect) < space2)
                solver.add(!(bar.used && other.used));
    }
}

}

#include "route_model.hpp"

#include <algorithm>

namespace crgen::routing {

namespace {

// the space between two rects that lie apart, or their overlap in x where they overlap in x
XRect gap_between(const Model& model, const XRect& a, const XRect& b) {
    XRect gap;
    Gap found = model.gap(a, b);
    if (found.solved) {
        bool a_left = a.c1 < b.c0;
        gap.c0 = found.left;
        gap.c1 = found.right;
        gap.o0 = a_left ? a.o1 : b.o1;
        gap.o1 = a_left ? b.o0 : a.o0;
    } else {
        // the later left side and the earlier right side
        auto later = [](int c, long o, int d, long p) { return c != d ? c > d : o >= p; };
        bool a_starts = later(a.c0, a.o0, b.c0, b.o0);
        bool a_ends = !later(a.c1, a.o1, b.c1, b.o1);
        gap.c0 = a_starts ? a.c0 : b.c0;
        gap.o0 = a_starts ? a.o0 : b.o0;
        gap.c1 = a_ends ? a.c1 : b.c1;
        gap.o1 = a_ends ? a.o1 : b.o1;
        if (found.constant > 0) {
            // apart in x within one column: between the facing sides
            bool a_left = a.c1 == b.c0 && b.o0 - a.o1 == found.constant;
            gap.c0 = a_left ? a.c1 : b.c1;
            gap.o0 = a_left ? a.o1 : b.o1;
            gap.c1 = a_left ? b.c0 : a.c0;
            gap.o1 = a_left ? b.o0 : a.o0;
        }
    }
    gap.y0 = std::min(a.y1, b.y1);
    gap.y1 = std::max(a.y0, b.y0);
    if (gap.y0 > gap.y1) std::swap(gap.y0, gap.y1);
    return gap;
}

// whether the site's rect covers the gap, whatever x the columns take
bool covers(const Model& model, const XRect& outer, const XRect& inner) {
    if (outer.y0 > inner.y0 || outer.y1 < inner.y1) return false;
    bool left = outer.c0 == inner.c0 ? outer.o0 <= inner.o0
                                     : outer.c0 < inner.c0 && model.least[outer.c0][inner.c0] >= outer.o0 - inner.o0;
    bool right = outer.c1 == inner.c1 ? outer.o1 >= inner.o1
                                      : outer.c1 > inner.c1 && model.least[inner.c1][outer.c1] >= inner.o1 - outer.o1;
    return left && right;
}

}

// one layer's spacing: touching sites carry one net; sites closer than the rule that do not touch are drawn
// together only with sites of their net that fill the space between them
void spacing(Model& model, const std::vector<Site>& grid, long space, const std::map<std::pair<int, long>, int>* track_edges) {
    long space2 = space * space;
    int count = int(model.nets.size());
    for (size_t a = 0; a < grid.size(); ++a)
        for (size_t b = a + 1; b < grid.size(); ++b) {
            const auto& one = grid[a].rect;
            const auto& other = grid[b].rect;
            if (grid[a].occupied.is_false() || grid[b].occupied.is_false()) continue;
            if (grid[a].occupied.is_true() && grid[b].occupied.is_true()) continue;
            long dy = std::max(0L, std::max(other.y0 - one.y1, one.y0 - other.y1));
            if (dy >= space) continue;
            Gap found = model.gap(one, other);
            long dx = model.least_gap(found);
            if (std::max(0L, dx) * std::max(0L, dx) + dy * dy >= space2) continue;
            if (!found.solved && dx <= 0 && dy == 0) {
                for (int n = 0; n < count; ++n) {
                    if (!grid[a].net[n].is_false()) model.solver.add(z3::implies(grid[a].net[n] && grid[b].occupied, grid[b].net[n]));
                    if (!grid[b].net[n].is_false()) model.solver.add(z3::implies(grid[b].net[n] && grid[a].occupied, grid[a].net[n]));
                }
                continue;
            }
            XRect gap = gap_between(model, one, other);
            std::vector<z3::expr> fillers;
            for (size_t c = 0; c < grid.size(); ++c)
                if (c != a && c != b && !grid[c].occupied.is_false() && covers(model, grid[c].rect, gap)) fillers.push_back(grid[c].occupied);

            // two sites of one track are joined by the track's edges between their columns
            if (track_edges && found.solved && one.y0 == other.y0 && one.y1 == other.y1) {
                z3::expr chain = model.yes;
                bool whole = true;
                for (int c = found.left; c < found.right && whole; ++c) {
                    auto edge = track_edges->find({c, (one.y0 + one.y1) / 2});
                    if (edge == track_edges->end()) whole = false;
                    else chain = chain && grid[edge->second].occupied;
                }
                if (whole) fillers.push_back(chain);
            }
            z3::expr apart = found.solved ? model.kept_apart(one, other, space) : model.no;
            model.solver.add(z3::implies(grid[a].occupied && grid[b].occupied && !model.any_of(fillers), apart));
        }
}

void add_metal1_rules(Model& model) {
    std::map<std::pair<int, long>, int> track_edges;
    for (int id = 0; id < int(model.grid.size()); ++id)
        if (model.grid[id].kind == Site::horizontal) track_edges[{model.grid[id].column, model.grid[id].y}] = id;
    spacing(model, model.grid, model.geometry.metal1_space, &track_edges);
}

// M2.b as M1.b on the Metal2 grid, V1.b between the vias' cuts, and M2.d: no Metal2 node is drawn alone
void add_metal2_rules(Model& model) {
    if (!model.metal2) return;
    const auto& g = model.geometry;
    int count = int(model.nets.size());
    auto& grid = model.grid2;
    std::map<std::pair<int, long>, int> track_edges;
    for (int id = 0; id < int(grid.size()); ++id)
        if (grid[id].kind == Site::horizontal) track_edges[{grid[id].column, grid[id].y}] = id;
    spacing(model, grid, g.metal2_space, nullptr);

    for (size_t a = 0; a < model.vias.size(); ++a)
        for (size_t b = a + 1; b < model.vias.size(); ++b) {
            z3::expr kept = model.kept_apart(model.vias[a].cut, model.vias[b].cut, g.via_space);
            if (!kept.is_true())
                model.solver.add(z3::implies(model.grid[model.vias[a].landing].occupied && model.grid[model.vias[b].landing].occupied, kept));
        }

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
    long gate_half = g.gate_width / 2;
    long gate_space = g.rules.at("Gat.b").value;
    long poly_to_activ = g.rules.at("Gat.d").value;
    long poly_half = g.contact / 2 + g.poly_enclosure;
    long pad_half = g.metal1_width / 2 + g.metal1_endcap;
    constexpr int reach = 4;  // columns that a pad may be jogged aside, wiring columns included

    // facing gates of one net are joined straight across the rows whether or not they take a contact:
    // a pair reached by a poly bar alone would otherwise leave its other gate open
    for (const auto& group : model.groups) {
        if (!group.nmos || !group.pmos) continue;
        model.joins.push_back({"GatPoly", group.net, at_column(group.x_index, gate_half, g.nmos_top, g.pmos_bottom)});
    }
    auto own_gate = [&](const DeviceShape& shape, const Group& group) {
        return shape.layer == "GatPoly" && shape.rect.c0 == group.x_index && shape.net == group.net;
    };
    auto all_kept = [&](const std::vector<XRect>& poly, const XRect& other, long space) {
        z3::expr all = model.yes;
        for (const auto& rect : poly) {
            z3::expr kept = model.kept_apart(rect, other, space);
            if (kept.is_false()) return model.no;
            if (!kept.is_true()) all = all && kept;
        }
        return all;
    };

    for (int gi = 0; gi < int(model.groups.size()); ++gi) {
        const auto& group = model.groups[gi];
        int home = group.x_index;
        z3::expr_vector chosen(model.context);
        std::vector<int> pad_tracks(std::begin(g.gap_track), std::end(g.gap_track));
        if (g.pin_track >= 0 && group.nmos && group.pmos) pad_tracks.push_back(g.pin_track);
        for (int p = std::max(1, home - reach); p <= std::min(int(model.columns.size()) - 2, home + reach); ++p)
            for (int t : pad_tracks) {
                long y = g.tracks[t];
                std::vector<XRect> poly;
                long low = group.nmos ? g.nmos_top : y, high = group.pmos ? g.pmos_bottom : y;
                bool line = high > low;
                if (line) poly.push_back(at_column(home, gate_half, low, high));
                // a jog as tall as the pad, or the pad and the gate leave a notch under Gat.b
                if (p != home) poly.push_back({std::min(p, home), std::max(p, home), -gate_half, gate_half, y - poly_half, y + poly_half});
                poly.push_back(at_column(p, poly_half, y - poly_half, y + poly_half));

                z3::expr legal = model.apart(model.left_side, p, gate_space / 2 + poly_half) &&
                                 model.apart(p, model.right_side, gate_space / 2 + poly_half);
                bool possible = true;
                for (const auto& shape : model.devices) {
                    if (shape.layer == "GatPoly" && !own_gate(shape, group)) {
                        z3::expr kept = all_kept(poly, shape.rect, gate_space);
                        possible = possible && !kept.is_false();
                        legal = legal && kept;
                    }
                    // the gate's own line reaches the Activ it leaves; pads and jogs keep Gat.d
                    if (shape.layer == "Activ") {
                        std::vector<XRect> pad_poly(poly.begin() + (line ? 1 : 0), poly.end());
                        z3::expr kept = all_kept(pad_poly, shape.rect, poly_to_activ);
                        possible = possible && !kept.is_false();
                        legal = legal && kept;
                    }
                }
                for (const auto& join : model.joins)
                    if (join.net != group.net) {
                        z3::expr kept = all_kept(poly, join.rect, gate_space);
                        possible = possible && !kept.is_false();
                        legal = legal && kept;
                    }
                if (!possible) continue;

                Pad pad(model.context);
                pad.group = gi;
                pad.x_index = p;
                pad.track = t;
                pad.poly = poly;
                pad.chosen = model.context.bool_const(model.name("pad", gi, p, t).c_str());
                solver.add(z3::implies(pad.chosen, legal));
                Site site(model.context);
                site.kind = Site::pad;
                site.column = p;
                site.y = y;
                site.rect = at_column(p, pad_half, y - g.metal1_width / 2, y + g.metal1_width / 2);
                site.length = 2 * pad_half - g.metal1_width;
                for (int n = 0; n < int(model.nets.size()); ++n) site.net.push_back(n == group.n ? pad.chosen : model.no);
                site.occupied = pad.chosen;
                pad.site = int(model.grid.size());
                model.grid.push_back(site);
                solver.add(z3::implies(pad.chosen, model.grid[model.node_at.at({p, y})].net[group.n]));
                chosen.push_back(pad.chosen);
                model.pads.push_back(pad);
            }
        // two contacts on the two tracks let the gate's poly join Metal1 across the rows
        if (chosen.size() > 2) solver.add(z3::atmost(chosen, 2));
    }

    // two pads of one gate stand on the two contact tracks, Gat.b apart; pads of two gates keep Gat.b
    auto& pads = model.pads;
    for (size_t a = 0; a < pads.size(); ++a)
        for (size_t b = a + 1; b < pads.size(); ++b) {
            if (pads[a].group == pads[b].group) {
                if (pads[a].track == pads[b].track || pads[a].track == g.pin_track || pads[b].track == g.pin_track)
                    solver.add(!(pads[a].chosen && pads[b].chosen));
                continue;
            }
            z3::expr all = model.yes;
            for (const auto& one : pads[a].poly) all = all && all_kept(pads[b].poly, one, gate_space);
            if (!all.is_true()) solver.add(z3::implies(pads[a].chosen && pads[b].chosen, all));
        }

    // bars: Gat.d clear of the Activ, under the nMOS gap track or over the pMOS one
    for (int a = 0; a < int(model.groups.size()); ++a)
        for (int b = 0; b < int(model.groups.size()); ++b) {
            const auto& left = model.groups[a];
            const auto& right = model.groups[b];
            if (right.column != left.column + 2 || right.net != left.net) continue;
            for (int r = 0; r < 2; ++r) {
                if (!(r == 0 ? left.nmos && right.nmos : left.pmos && right.pmos)) continue;
                long y = r == 0 ? g.nmos_top + poly_to_activ : g.pmos_bottom - poly_to_activ - g.gate_width;
                Bar bar(model.context);
                bar.a = a;
                bar.b = b;
                bar.rect = {left.x_index, right.x_index, -gate_half, gate_half, y, y + g.gate_width};
                bar.used = model.context.bool_const(model.name("bar", a, b, r).c_str());
                model.bars.push_back(bar);
            }
        }
    for (const auto& bar : model.bars) {
        const auto& net = model.groups[bar.a].net;
        for (const auto& pad : pads) {
            if (pad.group == bar.a || pad.group == bar.b) continue;
            z3::expr kept = all_kept(pad.poly, bar.rect, gate_space);
            if (!kept.is_true()) solver.add(z3::implies(bar.used && pad.chosen, kept));
        }
        for (const auto& join : model.joins)
            if (join.net != net) solver.add(z3::implies(bar.used, model.kept_apart(join.rect, bar.rect, gate_space)));
        for (const auto& shape : model.devices)
            if (shape.layer == "GatPoly" && shape.net != net) solver.add(z3::implies(bar.used, model.kept_apart(shape.rect, bar.rect, gate_space)));
        for (const auto& other : model.bars)
            if (&other != &bar && model.groups[other.a].net != net)
                solver.add(z3::implies(bar.used && other.used, model.kept_apart(other.rect, bar.rect, gate_space)));
    }
}

}

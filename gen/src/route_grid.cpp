#include "route_model.hpp"

#include <algorithm>

namespace crgen::routing {

void build_grid(Model& model) {
    const auto& g = model.geometry;
    long half = g.metal1_width / 2;
    long contact_half = g.contact / 2 + g.metal1_endcap;
    int count = int(model.nets.size());
    int columns = int(model.columns.size());

    // nodes at every track, at every contact position of a routed stripe and, under a rail stripe, on the rail
    model.ys.assign(columns, {});
    std::map<std::pair<int, long>, const Stripe*> contact_of;
    std::map<std::pair<int, int>, long> rail_reach;  // (column, rail net) -> its stripe's contact farthest from the rail
    for (int c = 0; c < columns; ++c)
        if (!model.columns[c].side) model.ys[c] = g.tracks;
    for (auto& stripe : model.stripes) {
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

    // which nets may draw in column c, and at (c, y) for a rail net: only up its own stripe
    auto may = [&](int n, int c, long y) {
        if (model.rail[n]) {
            auto found = rail_reach.find({c, n});
            if (found == rail_reach.end()) return false;
            return model.nets[n] == "VSS" ? y <= found->second : y >= found->second;
        }
        return c >= model.low_column[n] && c <= model.high_column[n];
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

    for (int c = 0; c < columns; ++c)
        for (long y : model.ys[c]) {
            Site site(model.context);
            site.column = c;
            site.y = y;
            std::vector<bool> allowed(count);
            for (int n = 0; n < count; ++n) allowed[n] = may(n, c, y);
            int fixed = -1;
            if (y == 0 || y == g.cell_height) {
                site.kind = Site::rail;
                site.rect = at_column(c, half, y - g.rail_half, y + g.rail_half);
                fixed = model.index(y == 0 ? "VSS" : "VDD");
            } else if (contact_of.count({c, y})) {
                site.rect = at_column(c, half, y - contact_half, y + contact_half);
            } else {
                site.rect = at_column(c, half, y - half, y + half);
            }
            model.node_at[{c, y}] = add_site(site, allowed, fixed);
        }

    // edges: along each track to the next column, and up each column to its next node
    auto allowed_both = [&](int a, int b) {
        std::vector<bool> allowed(count);
        for (int n = 0; n < count; ++n) allowed[n] = !model.grid[a].net[n].is_false() && !model.grid[b].net[n].is_false();
        return allowed;
    };
    for (int c = 0; c + 1 < columns; ++c) {
        if (model.columns[c].side || model.columns[c + 1].side) continue;
        for (long y : g.tracks) {
            Site site(model.context);
            site.kind = Site::horizontal;
            site.column = c;
            site.y = y;
            site.from = model.node_at.at({c, y});
            site.to = model.node_at.at({c + 1, y});
            site.rect = {c, c + 1, -half, half, y - half, y + half};
            site.length = model.least[c][c + 1];
            add_site(site, allowed_both(site.from, site.to), -1);
        }
    }
    for (int c = 0; c < columns; ++c)
        for (size_t j = 0; j + 1 < model.ys[c].size(); ++j) {
            Site site(model.context);
            site.kind = Site::vertical;
            site.column = c;
            site.y = model.ys[c][j];
            site.from = model.node_at.at({c, model.ys[c][j]});
            site.to = model.node_at.at({c, model.ys[c][j + 1]});
            site.rect = at_column(c, half, model.ys[c][j] - half, model.ys[c][j + 1] + half);
            site.length = model.ys[c][j + 1] - model.ys[c][j];
            add_site(site, allowed_both(site.from, site.to), -1);
        }

    // the rails themselves, which every other net keeps M1.b from
    for (const char* rail : {"VSS", "VDD"}) {
        Site site(model.context);
        site.kind = Site::rail;
        long y = std::string(rail) == "VSS" ? 0 : g.cell_height;
        site.rect = {model.left_side, model.right_side, 0, 0, y - g.rail_half, y + g.rail_half};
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
        std::vector<int> lines;
        for (const auto& [index, c] : model.column_of_half) {
            if (index % 2 == 0 || model.columns[c].high < margin2 || model.columns[c].low > model.width - margin2) continue;
            lines.push_back(c);
            std::vector<bool> allowed(count);
            for (int n = 0; n < count; ++n) allowed[n] = !model.rail[n] && c >= model.low_column[n] && c <= model.high_column[n];
            for (long y : g.tracks) {
                if (g.pin_track >= 0 && y == g.tracks[g.pin_track]) continue;
                Site site(model.context);
                site.column = c;
                site.y = y;
                site.rect = at_column(c, half2, y - half2, y + half2);
                int id = add_site2(site, allowed);
                model.node2_at[{c, y}] = id;
                model.solver.add(z3::implies(model.grid2[id].occupied,
                                             model.columns[c].unit >= model.context.int_val(int((margin2 + 4) / 5)) &&
                                                 model.columns[c].unit <= model.context.int_val(int((model.width - margin2) / 5))));

                // the via's Metal1 landing, a site of the Metal1 grid
                int node = model.node_at.at({c, y});
                Site landing(model.context);
                landing.kind = Site::landing;
                landing.column = c;
                landing.y = y;
                landing.rect = {c, c, g.track_via.metal1.x0, g.track_via.metal1.x1, y + g.track_via.metal1.y0, y + g.track_via.metal1.y1};
                std::vector<bool> both(count);
                for (int n = 0; n < count; ++n) both[n] = allowed[n] && !model.grid[node].net[n].is_false();
                Via via;
                via.node = node;
                via.node2 = id;
                via.landing = add_site(landing, both, -1);
                via.cut = {c, c, g.track_via.cut.x0, g.track_via.cut.x1, y + g.track_via.cut.y0, y + g.track_via.cut.y1};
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
            site.rect = {a.c0, b.c1, a.o0, b.o1, std::min(a.y0, b.y0), std::max(a.y1, b.y1)};
            std::vector<bool> allowed(count);
            for (int n = 0; n < count; ++n)
                allowed[n] = !model.grid2[from].net[n].is_false() && !model.grid2[to].net[n].is_false();
            add_site2(site, allowed);
        };
        std::vector<long> tracks2;
        for (int t = 0; t < int(g.tracks.size()); ++t)
            if (t != g.pin_track) tracks2.push_back(g.tracks[t]);
        for (size_t c = 0; c < lines.size(); ++c)
            for (size_t t = 0; t < tracks2.size(); ++t) {
                int node = model.node2_at.at({lines[c], tracks2[t]});
                if (t + 1 < tracks2.size()) edge2(Site::vertical, node, model.node2_at.at({lines[c], tracks2[t + 1]}));
                if (c + 1 < lines.size()) edge2(Site::horizontal, node, model.node2_at.at({lines[c + 1], tracks2[t]}));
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

    // a column for wiring alone that draws nothing stands next to the column on its left, so that the search
    // does not try its every x
    for (int c = 1; c + 1 < columns; ++c) {
        if (model.columns[c].half >= 0 || model.columns[c].side || model.columns[c - 1].side) continue;
        std::vector<z3::expr> drawn;
        for (long y : model.ys[c]) drawn.push_back(model.grid[model.node_at.at({c, y})].occupied);
        for (const auto& [key, id] : model.node2_at)
            if (key.first == c) drawn.push_back(model.grid2[id].occupied);
        model.solver.add(z3::implies(!model.any_of(drawn), model.exactly(c - 1, c, 5)));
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

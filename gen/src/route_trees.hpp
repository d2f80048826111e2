#pragma once

#include "geometry.hpp"
#include "netlist.hpp"

#include <map>
#include <string>
#include <z3++.h>

// each stripe's contact run and each net's tree, alike on solved columns and on the fixed grid, whose
// models name their sites, stripes, groups, pads, bars and vias the same way
namespace crgen::trees {

template <class Model>
void add_terminals(Model& model) {
    using Site = typename decltype(model.grid)::value_type;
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

template <class Model>
void add_trees(Model& model) {
    using Site = typename decltype(model.grid)::value_type;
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

}

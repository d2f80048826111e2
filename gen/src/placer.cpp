#include "placer.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <memory>
#include <z3++.h>

namespace crgen {

namespace {

int row_of(const Device& device) { return device.kind == Kind::nmos ? 0 : 1; }

std::vector<std::vector<int>> rows_of(const Netlist& netlist) {
    std::vector<std::vector<int>> rows(2);
    for (int index = 0; index < int(netlist.devices.size()); ++index)
        rows[row_of(netlist.devices[index])].push_back(index);
    return rows;
}

}

// the context's resource counter; each check's limit is what is left of the cell's budget
long rlimit_count(z3::solver& solver) {
    auto statistics = solver.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? long(statistics.uint_value(i)) : long(statistics.double_value(i));
    return 0;
}

std::vector<std::string> stripes(const Device& device, bool drain_first) {
    std::vector<std::string> nets;
    for (int k = 0; k <= device.fingers; ++k)
        nets.push_back((k % 2 == 0) == drain_first ? device.drain : device.source);
    return nets;
}

void measure(const Netlist& netlist, const Geometry& geometry, Placement& placement) {
    int last = 0;
    placement.breaks = 0;
    for (const auto& row : placement.rows) {
        for (size_t k = 0; k < row.size(); ++k) {
            const auto& device = netlist.devices[row[k].device];
            last = std::max(last, row[k].column + device.fingers);
            if (k > 0) {
                const auto& before = netlist.devices[row[k - 1].device];
                if (row[k].column != row[k - 1].column + before.fingers) ++placement.breaks;
            }
        }
    }
    placement.columns = last + 1;
    placement.sites = geometry.sites(placement.columns);
}

Placement greedy(const Netlist& netlist, const Geometry& geometry) {
    Placement placement;
    auto rows = rows_of(netlist);
    for (int r = 0; r < 2; ++r) {
        int column = 0;
        std::string right;
        for (int index : rows[r]) {
            const auto& device = netlist.devices[index];
            Slot slot{index, column, false};
            if (!placement.rows[r].empty()) {
                if (device.source == right) {
                    slot.drain_first = false;
                } else if (device.drain == right) {
                    slot.drain_first = true;
                } else {
                    slot.column = column + 1;
                }
            }
            placement.rows[r].push_back(slot);
            right = stripes(device, slot.drain_first).back();
            column = slot.column + device.fingers;
        }
    }
    measure(netlist, geometry, placement);
    return placement;
}

int most_aligned(const Netlist& netlist) {
    // a device aligns with one device of the other row at most, so the most is a matching: for each gate
    // net and finger count, the fewer of its nMOS and pMOS devices
    std::map<std::pair<std::string, int>, int> class_count[2];
    for (const auto& device : netlist.devices) class_count[row_of(device)][{device.gate, device.fingers}] += 1;
    int most = 0;
    for (const auto& [key, count] : class_count[0])
        if (class_count[1].count(key)) most += std::min(count, class_count[1].at(key));
    return most;
}

int lower_bound_columns(const Netlist& netlist) {
    int fingers[2] = {0, 0};
    for (const auto& device : netlist.devices) fingers[row_of(device)] += device.fingers;
    return std::max(fingers[0], fingers[1]) + 1;
}

Solve place(const Netlist& netlist, const Geometry& geometry, long rlimit, unsigned seed, int alternatives, int wider,
            long enumeration_rlimit) {
    // z3 takes the limit as an unsigned int, which would wrap a larger budget silently
    if (rlimit <= 0 || rlimit > long(std::numeric_limits<unsigned>::max()))
        throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " is outside 1 to " +
                                           std::to_string(std::numeric_limits<unsigned>::max()));
    Solve result;
    result.greedy = greedy(netlist, geometry);
    result.lower_bound_sites = geometry.sites(lower_bound_columns(netlist));
    result.rlimit = rlimit;
    result.seed = seed;
    {
        unsigned major, minor, build, revision;
        Z3_get_version(&major, &minor, &build, &revision);
        result.solver = "z3 " + std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);
    }

    z3::context context;
    z3::solver solver(context);
    auto rows = rows_of(netlist);
    int devices = int(netlist.devices.size());
    int top = geometry.widest_columns(result.greedy.sites);

    // nets as integers
    std::vector<std::string> nets;
    auto net = [&](const std::string& name) {
        auto found = std::find(nets.begin(), nets.end(), name);
        if (found == nets.end()) {
            nets.push_back(name);
            return int(nets.size() - 1);
        }
        return int(found - nets.begin());
    };

    std::vector<z3::expr> column, drain_first, first, left, right;
    for (int i = 0; i < devices; ++i) {
        const auto& device = netlist.devices[i];
        std::string name = std::to_string(i);
        column.push_back(context.int_const(("column_" + name).c_str()));
        drain_first.push_back(context.bool_const(("drain_first_" + name).c_str()));
        first.push_back(context.bool_const(("first_" + name).c_str()));
        z3::expr drain = context.int_val(net(device.drain));
        z3::expr source = context.int_val(net(device.source));
        left.push_back(z3::ite(drain_first[i], drain, source));
        right.push_back(device.fingers % 2 ? z3::ite(drain_first[i], source, drain) : left[i]);
        solver.add(column[i] >= 0 && column[i] + device.fingers < top);
        solver.add(z3::implies(first[i], column[i] == 0));
    }

    z3::expr_vector shared(context);
    z3::expr last_column = context.int_const("last_column");
    std::vector<z3::expr> last;
    for (int i = 0; i < devices; ++i) last.push_back(context.bool_val(true));
    for (int r = 0; r < 2; ++r) {
        const auto& row = rows[r];
        if (row.empty()) continue;
        z3::expr_vector firsts(context);
        for (int i : row) firsts.push_back(first[i]);
        solver.add(z3::atmost(firsts, 1) && z3::atleast(firsts, 1));

        std::vector<std::vector<z3::expr>> next(row.size());
        for (size_t a = 0; a < row.size(); ++a) {
            for (size_t b = 0; b < row.size(); ++b) {
                std::string name = std::to_string(row[a]) + "_" + std::to_string(row[b]);
                next[a].push_back(context.bool_const(("next_" + name).c_str()));
                if (a == b) {
                    solver.add(!next[a][b]);
                    continue;
                }
                int i = row[a], j = row[b];
                int fingers = netlist.devices[i].fingers;
                z3::expr share = context.bool_const(("share_" + name).c_str());
                shared.push_back(share);
                solver.add(z3::implies(share, next[a][b]));
                solver.add(z3::implies(share, right[i] == left[j]));
                solver.add(z3::implies(share, column[j] == column[i] + fingers));
                solver.add(z3::implies(next[a][b] && !share, column[j] == column[i] + fingers + 1));
            }
        }

        // one predecessor each, at most one successor
        for (size_t b = 0; b < row.size(); ++b) {
            z3::expr_vector in(context);
            in.push_back(first[row[b]]);
            for (size_t a = 0; a < row.size(); ++a)
                if (a != b) in.push_back(next[a][b]);
            solver.add(z3::atmost(in, 1) && z3::atleast(in, 1));
            z3::expr_vector out(context);
            for (size_t c = 0; c < row.size(); ++c)
                if (c != b) out.push_back(next[b][c]);
            if (!out.empty()) solver.add(z3::atmost(out, 1));
            last[row[b]] = out.empty() ? context.bool_val(true) : !z3::mk_or(out);
        }

        for (int i : row) solver.add(last_column >= column[i] + netlist.devices[i].fingers);
    }

    // mirror images: in the row with more devices, the first device precedes the last in CDL order
    int mirror_row = rows[1].size() > rows[0].size() ? 1 : 0;
    const auto& row = rows[mirror_row];
    if (row.size() >= 2) {
        for (size_t a = 0; a < row.size(); ++a)
            for (size_t b = 0; b < a; ++b) solver.add(!(first[row[a]] && last[row[b]]));
    }

    int pairs = 0;
    for (const auto& r : rows) pairs += r.empty() ? 0 : int(r.size()) - 1;
    z3::expr breaks = shared.empty() ? context.int_val(pairs) : context.int_val(pairs) - z3::sum(shared);

    std::unique_ptr<z3::model> model;

    // one check of bound with the counter limited to end; a model is kept when it is sat, and after is the
    // counter at its end (z3 looks at its counter only now and then, so a check can end a little past end)
    auto bounded = [&](const z3::expr& bound, long end, long& after) {
        z3::params parameters(context);
        parameters.set("random_seed", seed);
        parameters.set("rlimit", unsigned(end - rlimit_count(solver)));
        solver.set(parameters);
        solver.push();
        solver.add(bound);
        auto answer = solver.check();
        after = rlimit_count(solver);
        if (answer == z3::sat) model = std::make_unique<z3::model>(solver.get_model());
        solver.pop();
        return answer;
    };

    // each check gets what is left of the budget, so the whole cell is bounded by rlimit
    auto check = [&](const z3::expr& bound, const std::string& what) {
        long used = rlimit_count(solver);
        if (used >= rlimit) throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent before " + what);
        long after = 0;
        auto answer = bounded(bound, rlimit, after);
        result.rlimit_used = std::max(result.rlimit_used, after);
        if (result.rlimit_used > rlimit)
            throw InputError(netlist.path, "rlimit " + std::to_string(rlimit) + " spent on " + what + " (" +
                                               std::to_string(result.rlimit_used) + " used)");
        if (answer == z3::unknown)
            throw InputError(netlist.path, "undecided " + what + " (" + solver.reason_unknown() + ") within rlimit " +
                                               std::to_string(rlimit));
        return answer == z3::sat;
    };

    auto read = [&](z3::model model) {
        Placement placement;
        for (int r = 0; r < 2; ++r) {
            for (int i : rows[r]) {
                Slot slot;
                slot.device = i;
                slot.column = int(model.eval(column[i], true).get_numeral_int());
                slot.drain_first = model.eval(drain_first[i], true).is_true();
                placement.rows[r].push_back(slot);
            }
            std::sort(placement.rows[r].begin(), placement.rows[r].end(),
                      [](const Slot& a, const Slot& b) { return a.column < b.column; });
        }
        measure(netlist, geometry, placement);
        return placement;
    };

    // least width in sites, then fewest breaks at that width
    int sites = result.lower_bound_sites;
    for (;; ++sites) {
        if (sites > result.greedy.sites)
            throw InputError(netlist.path, "no placement found up to the greedy width; the model is unsat");
        z3::expr bound = last_column <= geometry.widest_columns(sites) - 1;
        if (check(bound, "width " + std::to_string(sites) + " sites")) break;
    }
    z3::expr width = last_column <= geometry.widest_columns(sites) - 1;
    Placement best = read(*model);
    for (;;) {
        if (best.breaks == 0) break;
        z3::expr fewer = width && breaks <= best.breaks - 1;
        if (!check(fewer, std::to_string(best.breaks - 1) + " breaks")) break;
        best = read(*model);
    }
    result.best = best;

    // further placements for the router to fall back on, at the least width and up to `wider` sites more:
    // most gates aligned across the rows first (an nMOS and a pMOS gate of one net on one column share a
    // poly line), within a few breaks of the optimum. The enumeration has a budget of its own inside the
    // cell's rlimit: when it is spent, or a check is undecided within it, the enumeration ends with the
    // placements it has, since the optimum is already proved
    result.placements.push_back(best);
    result.enumeration_rlimit = alternatives > 0 ? enumeration_rlimit : 0;
    long enumeration_start = rlimit_count(solver);
    long enumeration_end = std::min(rlimit, enumeration_start + enumeration_rlimit);
    long last_after = enumeration_start;  // the counter after the enumeration's last check
    // sat, unsat, or the budget ended: the enumeration's, shared evenly among the widths still to come, so
    // that proofs at the least width leave the wider ones their part
    long width_end = enumeration_end;
    auto next = [&](const z3::expr& bound) {
        if (rlimit_count(solver) >= width_end) return z3::unknown;
        long after = 0;
        auto answer = bounded(bound, width_end, after);
        last_after = after;
        result.rlimit_used = std::max(result.rlimit_used, std::min(after, rlimit));
        return after > width_end ? z3::unknown : answer;
    };
    auto block = [&](const Placement& placement) {
        z3::expr_vector differs(context);
        for (int r = 0; r < 2; ++r)
            for (const auto& slot : placement.rows[r]) {
                differs.push_back(column[slot.device] != slot.column);
                differs.push_back(drain_first[slot.device] != context.bool_val(slot.drain_first));
            }
        solver.add(z3::mk_or(differs));
    };
    z3::expr_vector aligned(context);
    for (int i : rows[0])
        for (int j : rows[1]) {
            const auto& n = netlist.devices[i];
            const auto& p = netlist.devices[j];
            if (n.gate == p.gate && n.fingers == p.fingers)
                aligned.push_back(z3::ite(column[i] == column[j], context.int_val(1), context.int_val(0)));
        }
    z3::expr alignment = aligned.empty() ? context.int_val(0) : z3::sum(aligned);
    int most = most_aligned(netlist);
    if (alternatives > 0) block(best);
    bool ended = false;
    for (int more = 0; more <= wider && alternatives > 0; ++more) {
        long now = std::max(last_after, enumeration_start);
        width_end = now + (enumeration_end - now) / (wider + 1 - more);
        bool width_ended = false;
        z3::expr bound = last_column <= geometry.widest_columns(sites + more) - 1;
        size_t start = result.placements.size() - (more ? 0 : 1);
        for (int score = most; score >= 0 && !width_ended; --score) {
            for (int count = best.breaks; count <= best.breaks + 2 + 2 * more && !width_ended; ++count) {
                while (int(result.placements.size() - start) < alternatives + 1) {
                    auto answer = next(bound && alignment == score && breaks == count);
                    if (answer == z3::unknown) width_ended = ended = true;
                    if (answer != z3::sat) break;
                    Placement found = read(*model);
                    result.placements.push_back(found);
                    block(found);
                }
            }
        }
    }
    result.enumeration_ended = ended;
    // what its checks used, up to the end of the last (reading and blocking each placement count too, and
    // are in rlimit_used)
    result.enumeration_rlimit_used = last_after - enumeration_start;
    return result;
}

}

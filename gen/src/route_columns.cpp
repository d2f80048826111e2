#include "route_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

namespace crgen::routing {

namespace {

constexpr long unit_nm = 5;  // the manufacturing grid, the unit of every solved x
constexpr long unreachable = std::numeric_limits<long>::min() / 4;

long up(long value) { return value >= 0 ? (value + unit_nm - 1) / unit_nm : -((-value) / unit_nm); }
long down(long value) { return value >= 0 ? value / unit_nm : -((-value + unit_nm - 1) / unit_nm); }

long needed(long space, long dy) {
    return dy == 0 ? space : long(std::ceil(std::sqrt(double(space * space - dy * dy)) - 1e-9));
}

}

Rect around(long x, long y, long half_x, long half_y) { return {x - half_x, y - half_y, x + half_x, y + half_y}; }

long distance2(const Rect& a, const Rect& b) {
    long dx = std::max(0L, std::max(b.x0 - a.x1, a.x0 - b.x1)), dy = std::max(0L, std::max(b.y0 - a.y1, a.y0 - b.y1));
    return dx * dx + dy * dy;
}

bool contains(const Rect& outer, const Rect& inner) {
    return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1;
}

XRect at_column(int column, long half_x, long y0, long y1) { return {column, column, -half_x, half_x, y0, y1}; }

Model::Model(const Netlist& netlist, const Geometry& geometry, const Placement& placement, int sites, bool metal2)
    : netlist(netlist), geometry(geometry), placement(placement), sites(sites), width(sites * geometry.site_width),
      metal2(metal2), solver(context), no(context.bool_val(false)), yes(context.bool_val(true)), lines(context.int_val(0)) {
    if (geometry.width_nm(placement.columns) > width)
        throw InputError(netlist.path, "placement wider than " + std::to_string(sites) + " sites");

    // the rows' stripes, gates and fingers by half-column; narrower fingers are drawn by the PCell as a dog
    // bone with another contact pitch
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
                int half = 2 * (slot.column + s) + 1;
                auto found = row_stripes[r].find(half);
                if (found != row_stripes[r].end() && found->second != nets[s])
                    throw InputError(netlist.path, "stripe " + std::to_string(slot.column + s) + " carries " + found->second + " and " + nets[s]);
                row_stripes[r][half] = nets[s];
                finger_of[r][half] = std::max(finger_of[r].count(half) ? finger_of[r][half] : 0L, finger);
                if (s < device.fingers) row_gates[r][half + 1] = device.gate;
            }
        }
}

int Model::index(const std::string& net) const {
    return int(std::find(nets.begin(), nets.end(), net) - nets.begin());
}

z3::expr Model::one(const z3::expr& literal) { return z3::ite(literal, context.int_val(1), context.int_val(0)); }

z3::expr Model::any_of(const std::vector<z3::expr>& parts) {
    z3::expr_vector all(context);
    for (const auto& part : parts) {
        if (part.is_true()) return yes;
        if (!part.is_false()) all.push_back(part);
    }
    return all.empty() ? no : z3::mk_or(all);
}

std::string Model::name(const std::string& kind, int a, int b, int c) const {
    return kind + "_" + std::to_string(a) + "_" + std::to_string(b) + "_" + std::to_string(c);
}

void Model::at_least(int left, int right, long distance) {
    solver.add(apart(left, right, distance));
    // the least distances are filled in once every rule is known
    least[left][right] = std::max(least[left][right], distance);
}

z3::expr Model::apart(int left, int right, long distance) {
    return columns[right].unit - columns[left].unit >= context.int_val(int(up(distance)));
}

z3::expr Model::exactly(int left, int right, long distance) {
    return columns[right].unit - columns[left].unit == context.int_val(int(distance / unit_nm));
}

Gap Model::gap(const XRect& a, const XRect& b) const {
    Gap result;
    if (a.c1 < b.c0) {
        result.solved = true;
        result.left = a.c1;
        result.right = b.c0;
        result.constant = b.o0 - a.o1;
        return result;
    }
    if (b.c1 < a.c0) {
        result.solved = true;
        result.left = b.c1;
        result.right = a.c0;
        result.constant = a.o0 - b.o1;
        return result;
    }
    long best = unreachable;
    if (a.c1 == b.c0) best = std::max(best, b.o0 - a.o1);
    if (b.c1 == a.c0) best = std::max(best, a.o0 - b.o1);
    result.constant = best == unreachable ? -1 : best;
    return result;
}

long Model::least_gap(const Gap& gap) const {
    return gap.solved ? least[gap.left][gap.right] + gap.constant : gap.constant;
}

z3::expr Model::kept_apart(const XRect& a, const XRect& b, long space) {
    long dy = std::max(0L, std::max(b.y0 - a.y1, a.y0 - b.y1));
    if (dy >= space) return yes;
    long need = needed(space, dy);
    Gap found = gap(a, b);
    if (!found.solved) return found.constant >= need ? yes : no;
    if (least[found.left][found.right] + found.constant >= need) return yes;
    if (columns[found.right].high - columns[found.left].low + found.constant < need) return no;
    return apart(found.left, found.right, need - found.constant);
}

z3::expr Model::kept_from(const XRect& a, const Rect& fixed, long space) {
    long dy = std::max(0L, std::max(fixed.y0 - a.y1, a.y0 - fixed.y1));
    if (dy >= space) return yes;
    long need = needed(space, dy);
    const auto& left = columns[a.c0];
    const auto& right = columns[a.c1];
    if (left.low + a.o0 >= fixed.x1 + need || right.high + a.o1 <= fixed.x0 - need) return yes;
    std::vector<z3::expr> sides;
    if (!left.side && left.high + a.o0 >= fixed.x1 + need) sides.push_back(left.unit >= context.int_val(int(up(fixed.x1 + need - a.o0))));
    if (!right.side && right.low + a.o1 <= fixed.x0 - need) sides.push_back(right.unit <= context.int_val(int(down(fixed.x0 - need - a.o1))));
    return any_of(sides);
}

Rect Model::evaluate(const XRect& rect, const std::vector<long>& x) const {
    return {x[rect.c0] + rect.o0, rect.y0, x[rect.c1] + rect.o1, rect.y1};
}

void build_columns(Model& model) {
    const auto& g = model.geometry;
    std::set<int> used;
    for (int r = 0; r < 2; ++r) {
        for (const auto& [half, net] : model.row_stripes[r]) used.insert(half);
        for (const auto& [half, net] : model.row_gates[r]) used.insert(half);
    }
    int last = used.empty() ? 0 : *used.rbegin();

    // the sides, the rows' half-columns and a column for wiring alone between two used half-columns, left of
    // the first and right of the last, and enough beyond to fill the cell's slack
    auto add = [&](int half, bool side) {
        Column column(model.context);
        column.half = half;
        column.side = side;
        model.columns.push_back(column);
        return int(model.columns.size()) - 1;
    };
    model.left_side = add(-1, true);
    add(-1, false);
    for (int half = 1; half <= last; ++half) {
        model.column_of_half[half] = add(used.count(half) ? half : -1, false);
        if (half < last && used.count(half) && used.count(half + 1)) add(-1, false);
    }
    // the device columns spread over a wider cell themselves, so two columns past the last are enough
    long slack = model.width - g.width_nm(last / 2 + 1);
    for (long extra = std::min(2L, std::max(1L, slack / (g.pitch / 2) + 1)); extra > 0; --extra) add(-1, false);
    model.right_side = add(-1, true);
    for (auto& [half, column] : model.column_of_half)
        if (!used.count(half)) model.columns[column].half = -1;

    int count = int(model.columns.size());
    model.least.assign(count, std::vector<long>(count, unreachable));
    for (int c = 0; c < count; ++c) {
        auto& column = model.columns[c];
        column.unit = column.side ? model.context.int_val(int(c == model.left_side ? 0 : model.width / unit_nm))
                                  : model.context.int_const(model.name("x", c).c_str());
        model.least[c][c] = 0;
    }

    // in order, and a line's half plus half of M1.b from each side
    long edge = g.metal1_width / 2 + g.metal1_space / 2;
    model.at_least(model.left_side, 1, edge);
    for (int c = 1; c + 2 < count; ++c) model.at_least(c, c + 1, unit_nm);
    model.at_least(count - 2, model.right_side, edge);
}

void add_device_rules(Model& model) {
    const auto& g = model.geometry;
    long half_pitch = g.pitch / 2, edge = g.stripe_edge, reach = half_pitch + edge;
    long step = reach + g.gate_width / 2 + g.rules.at("Gat.d").value;  // a narrower gate's end cap beside a wider Activ
    long close = g.gate_width + g.rules.at("Gat.b").value;
    long break_width = 2 * edge + g.rules.at("Act.b").value;
    auto column = [&](int half) { return model.column_of_half.at(half); };
    auto tie = [&](int left, int right, long distance) {
        model.solver.add(model.exactly(left, right, distance));
        model.least[left][right] = std::max(model.least[left][right], distance);
    };

    for (int r = 0; r < 2; ++r) {
        std::vector<Slot> row = model.placement.rows[r];
        std::sort(row.begin(), row.end(), [](const Slot& a, const Slot& b) { return a.column < b.column; });
        for (size_t i = 0; i < row.size(); ++i) {
            const auto& device = model.netlist.devices[row[i].device];
            int first = 2 * row[i].column + 1, fingers = device.fingers;
            long finger = device.width / fingers;

            // one PCell draws its fingers at its own pitch
            for (int f = 0; f < fingers; ++f) {
                int gate = first + 2 * f + 1;
                if (f > 0) tie(column(gate - 1), column(gate), half_pitch);
                if (f + 1 < fingers) tie(column(gate), column(gate + 1), half_pitch);
            }
            bool shared_left = i > 0 && 2 * (row[i - 1].column + model.netlist.devices[row[i - 1].device].fingers) + 1 == first;
            bool shared_right = i + 1 < row.size() && 2 * row[i + 1].column + 1 == first + 2 * fingers;
            if (!shared_left) tie(column(first), column(first + 1), half_pitch);
            if (!shared_right) tie(column(first + 2 * fingers - 1), column(first + 2 * fingers), half_pitch);

            // a stripe shared with the device on the left
            if (shared_left) {
                const auto& other = model.netlist.devices[row[i - 1].device];
                long other_finger = other.width / other.fingers;
                int stripe = column(first), left = column(first - 1), right = column(first + 1);
                const auto& net = model.row_stripes[r].at(first);
                bool contacted = model.index(net) < int(model.nets.size());
                model.solver.add(model.columns[right].unit - model.columns[left].unit <= model.context.int_val(int(2 * reach / unit_nm)));
                if (contacted) {
                    model.at_least(left, stripe, half_pitch);
                    model.at_least(stripe, right, half_pitch);
                    if (other_finger == finger) {
                        model.solver.add(model.exactly(left, stripe, half_pitch) || model.exactly(stripe, right, half_pitch));
                        model.at_least(left, right, g.pitch);
                    } else {
                        // the contacts sit on the wider finger's own stripe, inside its Activ
                        if (other_finger > finger) tie(left, stripe, half_pitch);
                        else tie(stripe, right, half_pitch);
                        model.at_least(left, right, step);
                    }
                } else {
                    model.at_least(left, right, other_finger == finger ? close : step);
                }
            }

            // a break before the device
            if (i > 0 && !shared_left) {
                int before = 2 * (row[i - 1].column + model.netlist.devices[row[i - 1].device].fingers) + 1;
                model.at_least(column(before), column(first), break_width);
            }
        }
        if (row.empty()) continue;
        const auto& last_device = model.netlist.devices[row.back().device];
        model.at_least(model.left_side, column(2 * row.front().column + 1), edge + g.activ_side[r]);
        model.at_least(column(2 * (row.back().column + last_device.fingers) + 1), model.right_side, edge + g.activ_side[r]);
    }

    // the least distance between every two columns, along the chain of rules
    int count = int(model.columns.size());
    for (int a = count - 1; a >= 0; --a)
        for (int b = a + 1; b < count; ++b)
            for (int k = a; k < b; ++k)
                if (model.least[a][k] != unreachable && model.least[k][b] != unreachable)
                    model.least[a][b] = std::max(model.least[a][b], model.least[a][k] + model.least[k][b]);
    for (int c = 0; c < count; ++c) {
        model.columns[c].low = model.least[model.left_side][c];
        model.columns[c].high = model.width - model.least[c][model.right_side];
        if (!model.columns[c].side) {
            model.solver.add(model.columns[c].unit >= model.context.int_val(int(up(model.columns[c].low))));
            model.solver.add(model.columns[c].unit <= model.context.int_val(int(model.columns[c].high / unit_nm)));
        }
    }
    if (model.least[model.left_side][model.right_side] > model.width)
        throw Unroutable(model.netlist.path, "the columns need " + std::to_string(model.least[model.left_side][model.right_side]) +
                                                 " nm, more than " + std::to_string(model.sites) + " sites", 0);

    // the PCells' Activ and gates, which routed poly keeps its rules from
    for (int r = 0; r < 2; ++r)
        for (const auto& slot : model.placement.rows[r]) {
            const auto& device = model.netlist.devices[slot.device];
            long finger = device.width / device.fingers;
            long y0 = r == 0 ? g.nmos_top - finger : g.pmos_bottom;
            int first = column(2 * slot.column + 2), last = column(2 * (slot.column + device.fingers));
            model.devices.push_back({"Activ", "", {first, last, -reach, reach, y0, y0 + finger}});
            for (int f = 0; f < device.fingers; ++f)
                model.devices.push_back({"GatPoly", device.gate,
                                         at_column(column(2 * (slot.column + f) + 2), g.gate_width / 2, y0 - g.gate_extension,
                                                   y0 + finger + g.gate_extension)});
        }
}

}

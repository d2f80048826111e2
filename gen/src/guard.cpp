#include "guard.hpp"

#include <boost/polygon/polygon.hpp>
#include <algorithm>
#include <cmath>

namespace crgen {

namespace {

namespace gtl = boost::polygon;
using Set = gtl::polygon_90_set_data<int>;
using Box = gtl::rectangle_data<int>;

Box box(const Rect& rect) { return Box(int(rect.x0), int(rect.y0), int(rect.x1), int(rect.y1)); }

Set merged(const std::vector<Rect>& rects) {
    Set set;
    for (const auto& rect : rects) set.insert(box(rect));
    set.clean();
    return set;
}

bool inside(const Set& part, const Set& whole) {
    using namespace gtl::operators;
    Set rest = part;
    rest -= whole;
    rest.clean();
    return rest.empty();
}

std::string at(long x, long y) {
    char text[64];
    std::snprintf(text, sizeof text, "(%.3f, %.3f)", x / 1000.0, y / 1000.0);
    return text;
}

long separation(long a0, long a1, long b0, long b1) { return std::max(0L, std::max(b0 - a1, a0 - b1)); }

struct Edge {
    long x0, y0, x1, y1;
    int nx, ny;  // outward normal, towards the empty side
};

// edges of the merged layer's polygons and holes
std::vector<Edge> outline(const Set& layer) {
    std::vector<Edge> edges;
    auto ring = [&](const std::vector<gtl::point_data<int>>& points, bool hole) {
        gtl::polygon_90_data<int> polygon;
        polygon.set(points.begin(), points.end());
        bool counter = gtl::winding(polygon) == gtl::COUNTERCLOCKWISE;
        bool right = counter != hole;  // outward normal on the right of the walking direction
        for (size_t i = 0; i < points.size(); ++i) {
            const auto& p = points[i];
            const auto& q = points[(i + 1) % points.size()];
            int dx = (q.x() > p.x()) - (q.x() < p.x()), dy = (q.y() > p.y()) - (q.y() < p.y());
            if (!dx && !dy) continue;
            int nx = right ? dy : -dy, ny = right ? -dx : dx;
            edges.push_back({std::min<long>(p.x(), q.x()), std::min<long>(p.y(), q.y()), std::max<long>(p.x(), q.x()),
                             std::max<long>(p.y(), q.y()), nx, ny});
        }
    };
    std::vector<gtl::polygon_90_with_holes_data<int>> pieces;
    layer.get(pieces);
    for (const auto& piece : pieces) {
        ring(std::vector<gtl::point_data<int>>(piece.begin(), piece.end()), false);
        for (auto hole = piece.begin_holes(); hole != piece.end_holes(); ++hole)
            ring(std::vector<gtl::point_data<int>>(hole->begin(), hole->end()), true);
    }
    return edges;
}

// the layer covers the cut grown by `by` on every side
bool encloses(const Set& layer, const Rect& cut, long by) {
    return inside(merged({{cut.x0 - by, cut.y0 - by, cut.x1 + by, cut.y1 + by}}), layer);
}

// the layer passes the cut by `by` on two opposite sides
bool passes(const Set& layer, const Rect& cut, long by) {
    return inside(merged({{cut.x0 - by, cut.y0, cut.x1 + by, cut.y1}}), layer) ||
           inside(merged({{cut.x0, cut.y0 - by, cut.x1, cut.y1 + by}}), layer);
}

}

long union_area(const std::vector<Rect>& rects) { return long(gtl::area(merged(rects))); }

Guard::Guard(const std::map<std::string, Rule>& rules) : rules_(rules) {}

long Guard::value(const std::string& name) const {
    auto found = rules_.find(name);
    if (found == rules_.end()) throw InputError("shape guard", "template has no rule " + name);
    return found->second.value;
}

void Guard::fail(const std::string& name, const std::string& what, long x, long y) const {
    auto found = rules_.find(name);
    std::string text = found == rules_.end() ? "" : " (" + found->second.text + ")";
    throw InputError("shape guard", name + text + ": " + what + " at " + at(x, y));
}

std::vector<Rect> Guard::on(const std::vector<Shape>& shapes, const std::string& layer) {
    std::vector<Rect> rects;
    for (const auto& shape : shapes)
        if (shape.layer == layer) rects.push_back(shape.rect);
    return rects;
}

// features narrower than the rule vanish when shrunk by half of it less one unit; the grid is 5 nm
void Guard::width(const std::vector<Rect>& rects, const std::string& rule) const {
    long least = value(rule);
    Set set = merged(rects);
    Set opened = set;
    auto half = (unsigned long)(least / 2 - 1);
    opened.shrink(half, half, half, half);
    opened.bloat(half, half, half, half);
    opened.clean();
    using namespace gtl::operators;
    Set narrow = set;
    narrow -= opened;
    narrow.clean();
    if (!narrow.empty()) {
        std::vector<Box> boxes;
        narrow.get_rectangles(boxes);
        const auto& first = boxes.front();
        fail(rule, "narrower than " + std::to_string(least) + " nm", (gtl::xl(first) + gtl::xh(first)) / 2,
             (gtl::yl(first) + gtl::yh(first)) / 2);
    }
}

// facing edges of the merged layer, in two polygons or a notch of one, closer than the rule; euclidean
// at corners, as the kit's deck measures
void Guard::space(const std::vector<Rect>& rects, const std::string& rule) const {
    long least = value(rule);
    Set layer = merged(rects);
    auto edges = outline(layer);
    for (const auto& a : edges) {
        for (const auto& b : edges) {
            long gap, side;
            if (a.nx == 1 && b.nx == -1 && b.x0 > a.x0) {
                gap = b.x0 - a.x0;
                side = separation(a.y0, a.y1, b.y0, b.y1);
            } else if (a.ny == 1 && b.ny == -1 && b.y0 > a.y0) {
                gap = b.y0 - a.y0;
                side = separation(a.x0, a.x1, b.x0, b.x1);
            } else {
                continue;
            }
            if (gap * gap + side * side >= least * least) continue;
            // shielded: the layer itself fills the whole space between the two edges, as in a step of one line
            Rect between = a.nx == 1 ? Rect{a.x0, std::min(a.y1, b.y1), b.x0, std::max(a.y0, b.y0)}
                                     : Rect{std::min(a.x1, b.x1), a.y0, std::max(a.x0, b.x0), b.y0};
            if (between.x0 > between.x1) std::swap(between.x0, between.x1);
            if (between.y0 > between.y1) std::swap(between.y0, between.y1);
            if (between.x1 > between.x0 && between.y1 > between.y0 && inside(merged({between}), layer)) continue;
            long distance = long(std::floor(std::sqrt(double(gap * gap + side * side))));
            fail(rule, std::to_string(distance) + " nm apart where " + std::to_string(least) + " nm are needed",
                 (a.x0 + b.x1) / 2, (a.y0 + b.y1) / 2);
        }
    }
}

// wide-line spacing: the layer opened by half the rule's width, as the deck sizes it, keeps only parts wider
// than the width; an edge of the layer facing such a part's edge from outside, closer than the value over a
// parallel run longer than the rule's run, fails
void Guard::wide_space(const std::vector<Rect>& rects, const std::string& rule) const {
    long least = value(rule);
    const auto& limits = rules_.at(rule);
    if (limits.width <= 0 || limits.run <= 0) throw InputError("shape guard", "template has no width and run for rule " + rule);
    Set layer = merged(rects);
    Set wide = layer;
    auto half = (unsigned long)(limits.width / 2);
    wide.shrink(half, half, half, half);
    wide.bloat(half, half, half, half);
    wide.clean();
    if (wide.empty()) return;

    auto lines = outline(layer);
    for (const auto& a : outline(wide)) {
        for (const auto& b : lines) {
            long gap, start, end;
            if (a.nx && b.nx == -a.nx) {
                gap = (b.x0 - a.x0) * a.nx;
                start = std::max(a.y0, b.y0);
                end = std::min(a.y1, b.y1);
            } else if (a.ny && b.ny == -a.ny) {
                gap = (b.y0 - a.y0) * a.ny;
                start = std::max(a.x0, b.x0);
                end = std::min(a.x1, b.x1);
            } else {
                continue;
            }
            if (gap <= 0 || gap >= least || end - start <= limits.run) continue;
            long x = a.nx ? (a.x0 + b.x0) / 2 : (start + end) / 2, y = a.nx ? (start + end) / 2 : (a.y0 + b.y0) / 2;
            fail(rule, std::to_string(gap) + " nm from a part wider than " + std::to_string(limits.width) + " nm over a run of " +
                           std::to_string(end - start) + " nm where " + std::to_string(least) + " nm are needed",
                 x, y);
        }
    }
}

// shapes of two nets must not touch on one layer
void Guard::nets(const std::vector<Shape>& shapes, const std::string& layer) const {
    for (size_t i = 0; i < shapes.size(); ++i) {
        const auto& a = shapes[i];
        if (a.layer != layer || a.net.empty()) continue;
        for (size_t j = i + 1; j < shapes.size(); ++j) {
            const auto& b = shapes[j];
            if (b.layer != layer || b.net.empty() || b.net == a.net) continue;
            if (separation(a.rect.x0, a.rect.x1, b.rect.x0, b.rect.x1) == 0 &&
                separation(a.rect.y0, a.rect.y1, b.rect.y0, b.rect.y1) == 0)
                throw InputError("shape guard", layer + ": " + a.net + " touches " + b.net + " at " +
                                                    at((std::max(a.rect.x0, b.rect.x0) + std::min(a.rect.x1, b.rect.x1)) / 2,
                                                       (std::max(a.rect.y0, b.rect.y0) + std::min(a.rect.y1, b.rect.y1)) / 2));
        }
    }
}

void Guard::check(const std::vector<Shape>& devices, const std::vector<Shape>& routing) const {
    std::vector<Shape> all = devices;
    all.insert(all.end(), routing.begin(), routing.end());

    width(on(all, "Metal1"), "M1.a");
    width(on(all, "GatPoly"), "Gat.a");
    space(on(all, "Metal1"), "M1.b");
    wide_space(on(all, "Metal1"), "M1.e");
    space(on(all, "GatPoly"), "Gat.b");
    space(on(routing, "Cont"), "Cnt.b");
    nets(all, "Metal1");
    nets(all, "GatPoly");
    auto metal2 = on(all, "Metal2");
    if (!metal2.empty()) {
        width(metal2, "M2.a");
        space(metal2, "M2.b");
        nets(all, "Metal2");
    }
    space(on(routing, "Via1"), "V1.b");

    // contact size, on the merged cuts so that two touching contacts count as one cut
    long size = value("Cnt.a");
    std::vector<gtl::polygon_90_with_holes_data<int>> cuts;
    merged(on(routing, "Cont")).get(cuts);
    for (const auto& piece : cuts) {
        Box extent;
        gtl::extents(extent, piece);
        if (gtl::delta(extent, gtl::HORIZONTAL) != size || gtl::delta(extent, gtl::VERTICAL) != size || gtl::area(piece) != size * size)
            fail("Cnt.a", "Cont is not " + std::to_string(size) + " nm square", (gtl::xl(extent) + gtl::xh(extent)) / 2,
                 (gtl::yl(extent) + gtl::yh(extent)) / 2);
    }

    // contacts on Activ and on poly: enclosures and distances
    long poly = value("Cnt.d");
    long endcap = value("M1.c1");
    long to_activ = value("Cnt.e");
    long diffusion = value("Cnt.c");
    long to_gate = value("Cnt.f");
    Set metal = merged(on(all, "Metal1"));
    auto poly_rects = on(all, "GatPoly");
    Set gates = merged(poly_rects);
    auto activ = on(all, "Activ");
    Set active = merged(activ);
    auto distance2 = [](const Rect& a, const Rect& b) {
        long dx = separation(a.x0, a.x1, b.x0, b.x1), dy = separation(a.y0, a.y1, b.y0, b.y1);
        return dx * dx + dy * dy;
    };
    for (const auto& cut : on(routing, "Cont")) {
        long cx = (cut.x0 + cut.x1) / 2, cy = (cut.y0 + cut.y1) / 2;
        bool on_activ = std::any_of(activ.begin(), activ.end(), [&](const Rect& area) {
            return std::min(cut.x1, area.x1) > std::max(cut.x0, area.x0) && std::min(cut.y1, area.y1) > std::max(cut.y0, area.y0);
        });
        if (on_activ) {
            if (!encloses(active, cut, diffusion))
                fail("Cnt.c", "Activ encloses the Cont by less than " + std::to_string(diffusion) + " nm", cx, cy);
            for (const auto& gate : poly_rects)
                if (distance2(cut, gate) < to_gate * to_gate)
                    fail("Cnt.f", "Cont on Activ within " + std::to_string(to_gate) + " nm of GatPoly", cx, cy);
        } else {
            if (!encloses(gates, cut, poly))
                fail("Cnt.d", "GatPoly encloses the Cont by less than " + std::to_string(poly) + " nm", cx, cy);
            for (const auto& area : activ)
                if (distance2(cut, area) < to_activ * to_activ)
                    fail("Cnt.e", "Cont on GatPoly within " + std::to_string(to_activ) + " nm of Activ", cx, cy);
        }
        if (!passes(metal, cut, endcap)) fail("M1.c1", "Metal1 passes the Cont by less than " + std::to_string(endcap) + " nm on two opposite sides", cx, cy);
    }

    // Via1: size, and its Metal1 and Metal2 landings
    long via = value("V1.a");
    long below = value("V1.c"), below_end = value("V1.c1"), above = value("M2.c");
    Set upper = merged(metal2);
    for (const auto& cut : on(routing, "Via1")) {
        long cx = (cut.x0 + cut.x1) / 2, cy = (cut.y0 + cut.y1) / 2;
        if (cut.x1 - cut.x0 != via || cut.y1 - cut.y0 != via) fail("V1.a", "Via1 is not " + std::to_string(via) + " nm square", cx, cy);
        if (!encloses(metal, cut, below))
            fail("V1.c", "Metal1 encloses the Via1 by less than " + std::to_string(below) + " nm", cx, cy);
        if (!passes(metal, cut, below_end)) fail("V1.c1", "Metal1 passes the Via1 by less than " + std::to_string(below_end) + " nm on two opposite sides", cx, cy);
        if (!encloses(upper, cut, above))
            fail("M2.c", "Metal2 encloses the Via1 by less than " + std::to_string(above) + " nm", cx, cy);
    }

    // routed poly never crosses Activ, or it would make a transistor
    for (const auto& shape : routing) {
        if (shape.layer != "GatPoly") continue;
        for (const auto& area : activ) {
            long overlap_x = std::min(shape.rect.x1, area.x1) - std::max(shape.rect.x0, area.x0);
            long overlap_y = std::min(shape.rect.y1, area.y1) - std::max(shape.rect.y0, area.y0);
            if (overlap_x > 0 && overlap_y > 0)
                fail("Gat.d", "routed GatPoly over Activ", (shape.rect.x0 + shape.rect.x1) / 2, (shape.rect.y0 + shape.rect.y1) / 2);
        }
    }

    // every merged metal shape meets the least area
    for (const auto& [layer, rule] : {std::pair<const Set*, const char*>{&metal, "M1.d"}, {&upper, "M2.d"}}) {
        long least = value(rule);
        std::vector<gtl::polygon_90_with_holes_data<int>> pieces;
        layer->get(pieces);
        for (const auto& piece : pieces) {
            long area = long(gtl::area(piece));
            if (area < least) {
                Box extent;
                gtl::extents(extent, piece);
                fail(rule, std::string(rule == std::string("M1.d") ? "Metal1" : "Metal2") + " of " + std::to_string(area) +
                               " nm2 under " + std::to_string(least) + " nm2",
                     (gtl::xl(extent) + gtl::xh(extent)) / 2, (gtl::yl(extent) + gtl::yh(extent)) / 2);
            }
        }
    }
}

}

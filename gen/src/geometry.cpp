#include "geometry.hpp"

#include "netlist.hpp"

// header-only Boost.JSON: this is its one translation unit
#include <boost/json/src.hpp>
#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace crgen {

namespace {

long rule(const boost::json::object& rules, const char* name, const std::string& path) {
    auto entry = rules.if_contains(name);
    if (!entry || !entry->is_object() || !entry->as_object().if_contains("value") ||
        !entry->as_object().at("value").is_int64())
        throw InputError(path, std::string("template has no integer rule ") + name);
    return long(entry->as_object().at("value").as_int64());
}

}

std::vector<long> contact_offsets(const Geometry& geometry, long finger) {
    long enclosure = geometry.activ_enclosure, size = geometry.contact;
    auto found = geometry.rules.find("Cnt.b");
    if (found == geometry.rules.end()) throw InputError("template", "no rule Cnt.b for the PCell's contact positions");
    long space = found->second.value;
    long count = (finger - 2 * enclosure + space) / (size + space);
    std::vector<long> offsets;
    if (count <= 1) {
        offsets.push_back((finger - size) / 2 / 5 * 5);
        return offsets;
    }
    // the kit snaps each contact to the 5 nm grid after spreading them evenly
    double spacing = double(finger - 2 * enclosure - size * count) / double(count - 1);
    for (long j = 0; j < count; ++j) offsets.push_back(long(std::floor((enclosure + j * (size + spacing)) / 5 + 1e-9)) * 5);
    return offsets;
}

std::vector<long> contact_positions(const Geometry& geometry, int row, long finger) {
    long bottom = row == 0 ? geometry.nmos_top - finger : geometry.pmos_bottom;
    std::vector<long> positions;
    for (long offset : contact_offsets(geometry, finger)) positions.push_back(bottom + offset + geometry.contact / 2);
    return positions;
}

Geometry read_geometry(const std::string& path) {
    FoldLimits limits;
    return read_geometry(path, limits.nmos_finger, limits.pmos_finger);
}

Geometry read_geometry(const std::string& path, long nmos_finger, long pmos_finger) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw InputError(path, "cannot read the template");
    std::ostringstream text;
    text << file.rdbuf();

    boost::json::error_code error;
    auto value = boost::json::parse(text.str(), error);
    if (error || !value.is_object()) throw InputError(path, "template is not a JSON object");
    const auto& top = value.as_object();
    auto rules = top.if_contains("rules");
    auto site = top.if_contains("site");
    if (!rules || !rules->is_object() || !site || !site->is_object() || !site->as_object().if_contains("width") ||
        !site->as_object().at("width").is_int64())
        throw InputError(path, "template has no rules or no site width");
    const auto& table = rules->as_object();
    auto integer = [&](const char* group, const char* key) {
        auto entry = top.if_contains(group);
        if (!entry || !entry->is_object() || !entry->as_object().if_contains(key) ||
            !entry->as_object().at(key).is_int64())
            throw InputError(path, std::string("template has no integer ") + group + "." + key);
        return long(entry->as_object().at(key).as_int64());
    };

    long gate = rule(table, "Gat.a", path);
    long contact = rule(table, "Cnt.a", path);
    long contact_to_gate = rule(table, "Cnt.f", path);
    long enclosure = rule(table, "Cnt.c", path);
    long activ_space = rule(table, "Act.b", path);

    Geometry geometry;
    geometry.pitch = gate + 2 * contact_to_gate + contact;
    geometry.stripe_edge = enclosure + contact / 2;
    geometry.site_width = long(site->as_object().at("width").as_int64());
    geometry.origin_x = (activ_space / 2 + 4) / 5 * 5;

    // half of Act.b for the neighbour, and for the pMOS Activ pSD.c from the pSD that ends past the side
    geometry.activ_side[0] = geometry.origin_x;
    geometry.activ_side[1] = std::max(geometry.origin_x, rule(table, "pSD.c", path) - integer("psd", "side"));

    // rows: the widest fingers keep M1.b from the rails with their stripes' Metal1, pSD.j from the tap's pSD
    // with an nMOS gate, and pSD.i of the row's pSD around a pMOS gate
    geometry.cell_height = integer("site", "height");
    geometry.rail_half = integer("rails", "width") / 2;
    geometry.metal1_width = rule(table, "M1.a", path);
    geometry.metal1_space = rule(table, "M1.b", path);
    auto bands = top.if_contains("psd") && top.at("psd").is_object() ? top.at("psd").as_object().if_contains("bands") : nullptr;
    if (!bands || !bands->is_array() || bands->as_array().size() != 2)
        throw InputError(path, "template has no two pSD bands");
    auto band = [&](int index, int end) {
        const auto& pair = bands->as_array()[index];
        if (!pair.is_array() || pair.as_array().size() != 2 || !pair.as_array()[end].is_int64())
            throw InputError(path, "template pSD band is not two integers");
        return long(pair.as_array()[end].as_int64());
    };
    geometry.nmos_top = std::max(integer("rails", "VSS_y") + geometry.rail_half + geometry.metal1_space,
                                 band(0, 1) + rule(table, "pSD.j", path)) + nmos_finger;
    geometry.pmos_bottom = std::min(integer("rails", "VDD_y") - geometry.rail_half - geometry.metal1_space,
                                    band(1, 1) - rule(table, "pSD.i", path)) - pmos_finger;

    // stripe Metal1 covers the contacts with M1.c1, inside the Activ by Cnt.c less M1.c1
    geometry.stripe_inset = enclosure - rule(table, "M1.c1", path);

    geometry.contact = contact;
    geometry.activ_enclosure = enclosure;
    geometry.metal1_area = rule(table, "M1.d", path);
    geometry.poly_enclosure = rule(table, "Cnt.d", path);
    geometry.metal1_endcap = rule(table, "M1.c1", path);
    geometry.gate_width = gate;
    geometry.gate_extension = rule(table, "Gat.c", path);
    geometry.pin_x_pitch = integer("pin_grid", "x_pitch");
    geometry.pin_y_pitch = integer("pin_grid", "y_pitch");
    for (const auto& [name, entry] : table) {
        if (!entry.is_object() || !entry.as_object().if_contains("value") || !entry.as_object().at("value").is_int64())
            continue;
        Rule rule;
        rule.value = long(entry.as_object().at("value").as_int64());
        if (auto width = entry.as_object().if_contains("width"); width && width->is_int64()) rule.width = long(width->as_int64());
        if (auto run = entry.as_object().if_contains("run"); run && run->is_int64()) rule.run = long(run->as_int64());
        if (auto text = entry.as_object().if_contains("text"); text && text->is_string()) rule.text = std::string(text->as_string());
        geometry.rules[std::string(name)] = rule;
    }

    // Via1 from the technology LEF, by way of the template
    geometry.metal2_width = rule(table, "M2.a", path);
    geometry.metal2_space = rule(table, "M2.b", path);
    geometry.metal2_area = rule(table, "M2.d", path);
    geometry.via_space = rule(table, "V1.b", path);
    auto vias = top.if_contains("via1");
    if (!vias || !vias->is_object() || vias->as_object().empty()) throw InputError(path, "template has no via1 definitions");
    for (const auto& [name, entry] : vias->as_object()) {
        Via via;
        via.name = std::string(name);
        auto box = [&](const char* layer) {
            auto rect = entry.is_object() ? entry.as_object().if_contains(layer) : nullptr;
            if (!rect || !rect->is_array() || rect->as_array().size() != 4)
                throw InputError(path, "template via1 " + via.name + " has no " + layer + " rectangle");
            long v[4];
            for (int i = 0; i < 4; ++i) {
                if (!rect->as_array()[i].is_int64()) throw InputError(path, "template via1 " + via.name + " is not in whole nm");
                v[i] = long(rect->as_array()[i].as_int64());
            }
            if (v[0] >= v[2] || v[1] >= v[3]) throw InputError(path, "template via1 " + via.name + " has an empty " + layer);
            return Rect{v[0], v[1], v[2], v[3]};
        };
        via.metal1 = box("Metal1");
        via.cut = box("Via1");
        via.metal2 = box("Metal2");
        if (via.cut.x1 - via.cut.x0 != rule(table, "V1.a", path)) throw InputError(path, "template via1 " + via.name + " is not V1.a wide");
        geometry.vias.push_back(via);
        if (via.name == "Via1_XY") geometry.track_via = via;
        if (via.name == "Via1_YY") geometry.stripe_via = via;
    }
    if (geometry.track_via.name.empty() || geometry.stripe_via.name.empty())
        throw InputError(path, "template has no Via1_XY or no Via1_YY");

    // the gap holds two contact tracks, each M1.b plus half a line from its row's contact Metal1, whose
    // poly pads keep Gat.b from each other and Gat.d and Cnt.e from the Activ
    long half = geometry.metal1_width / 2;
    long line_pitch = geometry.metal1_width + geometry.metal1_space;
    long lower = geometry.nmos_top - geometry.stripe_inset + geometry.metal1_space + half;
    long upper = geometry.pmos_bottom + geometry.stripe_inset - geometry.metal1_space - half;
    long pad = contact + 2 * geometry.poly_enclosure;
    if (upper - lower - pad < rule(table, "Gat.b", path) || upper - lower < line_pitch ||
        lower - pad / 2 - geometry.nmos_top < rule(table, "Gat.d", path) ||
        lower - contact / 2 - geometry.nmos_top < rule(table, "Cnt.e", path) ||
        geometry.pmos_bottom - upper - pad / 2 < rule(table, "Gat.d", path) ||
        geometry.pmos_bottom - upper - contact / 2 < rule(table, "Cnt.e", path))
        throw InputError(path, "the gap between the rows (nMOS top " + std::to_string(geometry.nmos_top) + ", pMOS bottom " +
                                   std::to_string(geometry.pmos_bottom) + ") cannot hold two poly contact tracks");

    // over a row, tracks a line pitch apart from the gap's, each M1.b clear of the contact nearest the rail
    // on the row's widest finger; the outermost keep M1.e plus half a line from the rail
    auto offsets_n = contact_offsets(geometry, nmos_finger);
    auto offsets_p = contact_offsets(geometry, pmos_finger);
    long endcap = rule(table, "M1.c1", path);
    long low_limit = std::max(geometry.nmos_top - nmos_finger + offsets_n.front() + contact + endcap + geometry.metal1_space + half,
                              geometry.rail_half + rule(table, "M1.e", path) + half);
    long high_limit = std::min(geometry.pmos_bottom + offsets_p.back() - endcap - geometry.metal1_space - half,
                               geometry.cell_height - geometry.rail_half - rule(table, "M1.e", path) - half);
    std::vector<long> below, above;
    for (long y = lower - line_pitch; y >= low_limit; y -= line_pitch) below.insert(below.begin(), y);
    for (long y = upper + line_pitch; y <= high_limit; y += line_pitch) above.push_back(y);
    geometry.tracks = below;
    geometry.gap_track[0] = int(geometry.tracks.size());
    geometry.tracks.push_back(lower);
    // the pin grid row between the two, for lines that span two pin grid columns; a column holds either
    // it or the contact tracks, which the router's spacing keeps
    long pin_row = (lower / geometry.pin_y_pitch + 1) * geometry.pin_y_pitch;
    if (pin_row < upper) {
        geometry.pin_track = int(geometry.tracks.size());
        geometry.tracks.push_back(pin_row);
    }
    geometry.gap_track[1] = int(geometry.tracks.size());
    geometry.tracks.push_back(upper);
    geometry.tracks.insert(geometry.tracks.end(), above.begin(), above.end());

    // a break must cost exactly one column, or the model's chain rule does not hold
    long break_width = 2 * geometry.stripe_edge + activ_space;
    if (break_width > geometry.pitch || 2 * geometry.origin_x + 2 * geometry.stripe_edge > geometry.pitch)
        throw InputError(path, "the rules give a diffusion break of " + std::to_string(break_width) +
                                   " nm, more than one column of " + std::to_string(geometry.pitch) + " nm");
    // stripes and gates alternate on a half-column grid, which the router's nodes use
    if (geometry.stripe_x(0) * 2 != geometry.pitch)
        throw InputError(path, "the first stripe is not half a column from the cell edge");
    return geometry;
}

}

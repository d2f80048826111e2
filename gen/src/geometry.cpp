#include "geometry.hpp"

#include "netlist.hpp"

// header-only Boost.JSON: this is its one translation unit
#include <boost/json/src.hpp>
#include <algorithm>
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

    // tracks: a Metal1 line over another net's stripe keeps M1.b from the stripe's Metal1; the middle one
    // lies on the pin grid row nearest the middle
    long clear = geometry.metal1_space + geometry.metal1_width / 2 - geometry.stripe_inset;
    geometry.track[0] = geometry.nmos_top + clear;
    geometry.track[2] = geometry.pmos_bottom - clear;
    long pitch_y = integer("pin_grid", "y_pitch");
    long middle = (geometry.track[0] + geometry.track[2]) / 2;
    geometry.track[1] = (middle + pitch_y / 2) / pitch_y * pitch_y;
    if (geometry.track[1] <= geometry.track[0] || geometry.track[1] >= geometry.track[2])
        throw InputError(path, "no pin grid row between the rows' tracks");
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
    // a stripe's Via1 keeps M2.b on Metal2 from a Via1 on the nearest track
    long reach = geometry.track_via.metal2.y1 + geometry.stripe_via.metal2.y1 + geometry.metal2_space;
    geometry.stripe_level[0] = (geometry.track[0] - reach) / 5 * 5;
    geometry.stripe_level[1] = (geometry.track[2] + reach + 4) / 5 * 5;

    // facing gates of two nets each need a poly pad of their own, Gat.b apart
    long pad = contact + 2 * geometry.poly_enclosure;
    if (geometry.track[2] - geometry.track[0] - pad < rule(table, "Gat.b", path) ||
        geometry.track[0] - pad / 2 - geometry.nmos_top < rule(table, "Gat.d", path) ||
        geometry.track[0] - contact / 2 - geometry.nmos_top < rule(table, "Cnt.e", path))
        throw InputError(path, "the rows leave no room for two poly contacts between them");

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

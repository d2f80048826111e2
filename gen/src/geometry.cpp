#include "geometry.hpp"

#include "netlist.hpp"

// header-only Boost.JSON: this is its one translation unit
#include <boost/json/src.hpp>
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

    // a break must cost exactly one column, or the model's chain rule does not hold
    long break_width = 2 * geometry.stripe_edge + activ_space;
    if (break_width > geometry.pitch || 2 * geometry.origin_x + 2 * geometry.stripe_edge > geometry.pitch)
        throw InputError(path, "the rules give a diffusion break of " + std::to_string(break_width) +
                                   " nm, more than one column of " + std::to_string(geometry.pitch) + " nm");
    return geometry;
}

}

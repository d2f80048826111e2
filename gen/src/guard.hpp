#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "router.hpp"

#include <map>
#include <string>
#include <vector>

namespace crgen {

// area of the union of the rects
long union_area(const std::vector<Rect>& rects);

// a quick check of the planned shapes against the template's rules; the kit's deck decides
class Guard {
public:
    explicit Guard(const std::map<std::string, Rule>& rules);
    void check(const std::vector<Shape>& devices, const std::vector<Shape>& routing) const;

    void width(const std::vector<Rect>& rects, const std::string& rule) const;
    void space(const std::vector<Rect>& rects, const std::string& rule) const;
    void wide_space(const std::vector<Rect>& rects, const std::string& rule) const;
    void nets(const std::vector<Shape>& shapes, const std::string& layer) const;
    static std::vector<Rect> on(const std::vector<Shape>& shapes, const std::string& layer);

private:
    long value(const std::string& name) const;
    [[noreturn]] void fail(const std::string& name, const std::string& what, long x, long y) const;
    std::map<std::string, Rule> rules_;
};

}

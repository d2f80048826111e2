#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "router.hpp"

#include <string>

namespace crgen {

std::string plan_json(const Netlist& netlist, const Geometry& geometry, const Solve& solve, const Routing* routing,
                      const std::string& source);

}

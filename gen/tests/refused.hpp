#pragma once

#include "netlist.hpp"

#include <functional>
#include <string>

// the work stops with an InputError whose message holds the words
inline bool refused(const std::function<void()>& work, const std::string& words) {
    try {
        work();
    } catch (const crgen::InputError& error) {
        return std::string(error.what()).find(words) != std::string::npos;
    }
    return false;
}

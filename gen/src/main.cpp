#include "geometry.hpp"
#include "guard.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "plan.hpp"
#include "router.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <memory>
#include <string>
#include <z3++.h>

namespace {

const char* usage = "usage: crgen --template JSON [--rlimit N] [--seed N] [--source PATH] [--place-only] [--alternatives N] [--enumeration-rlimit N] [--wider N] [--attempt-rlimit N] [--metal2-attempt-rlimit N] [--width-placements N] [--metal2-placements N] [--verbose] -o PLAN CDL\n";

long number(const std::string& option, const char* text) {
    char* end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (!*text || *end || value <= 0) throw crgen::InputError(option, std::string("not a positive whole number: ") + text);
    return value;
}

}

int main(int argc, char** argv) {
    std::string template_path, output, cdl, source;
    long rlimit = 200000000;
    long seed = 1;
    bool place_only = false;
    bool verbose = false;
    long alternatives = 31;
    long wider = 4;
    long enumeration_rlimit = 50000000;
    long attempt_rlimit = 20000000;
    long metal2_attempt_rlimit = 60000000;
    long width_placements = 8;
    long metal2_placements = 2;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string word = argv[i];
            auto value = [&]() -> const char* {
                if (i + 1 >= argc) throw crgen::InputError(word, "needs a value");
                return argv[++i];
            };
            if (word == "--template") template_path = value();
            else if (word == "-o") output = value();
            else if (word == "--rlimit") rlimit = number(word, value());
            else if (word == "--seed") seed = number(word, value());
            else if (word == "--source") source = value();
            else if (word == "--place-only") place_only = true;
            else if (word == "--verbose") verbose = true;
            else if (word == "--alternatives") alternatives = number(word, value());
            else if (word == "--wider") wider = number(word, value());
            else if (word == "--enumeration-rlimit") enumeration_rlimit = number(word, value());
            else if (word == "--attempt-rlimit") attempt_rlimit = number(word, value());
            else if (word == "--metal2-attempt-rlimit") metal2_attempt_rlimit = number(word, value());
            else if (word == "--width-placements") width_placements = number(word, value());
            else if (word == "--metal2-placements") metal2_placements = number(word, value());
            else if (!word.empty() && word[0] == '-') throw crgen::InputError(word, "unknown option");
            else if (cdl.empty()) cdl = word;
            else throw crgen::InputError(word, "one CDL only");
        }
        if (template_path.empty() || output.empty() || cdl.empty()) {
            std::cerr << usage;
            return 2;
        }
        if (source.empty()) source = cdl;

        auto geometry = crgen::read_geometry(template_path);
        auto netlist = crgen::read_cdl(cdl);
        crgen::fold(netlist);
        auto solve = crgen::place(netlist, geometry, rlimit, unsigned(seed), place_only ? 0 : alternatives, place_only ? 0 : wider, place_only ? 0 : enumeration_rlimit);
        std::unique_ptr<crgen::Routing> routing;
        if (!place_only) {
            try {
                routing = std::make_unique<crgen::Routing>(crgen::route_cell(
                    netlist, geometry, solve.placements, rlimit - solve.rlimit_used, unsigned(seed), int(wider),
                    attempt_rlimit, metal2_attempt_rlimit, int(width_placements), int(metal2_placements),
                    verbose ? &std::cerr : nullptr));
            } catch (const crgen::InputError& failed) {
                // the placement's figures, which no plan records when the routing fails
                throw crgen::InputError(failed.what(), "placed in " + std::to_string(solve.best.sites) + " sites with " +
                                                           std::to_string(solve.placements.size()) +
                                                           " placements offered, rlimit used " +
                                                           std::to_string(solve.rlimit_used) + ", of which the enumeration " +
                                                           std::to_string(solve.enumeration_rlimit_used) + " of " +
                                                           std::to_string(solve.enumeration_rlimit) +
                                                           (solve.enumeration_ended ? ", ended early" : ", complete"));
            }
            crgen::Guard(geometry.rules)
                .check(crgen::device_shapes(netlist, geometry, routing->routed, routing->sites, routing->origins), routing->shapes);
        }
        auto text = crgen::plan_json(netlist, geometry, solve, routing.get(), source);

        std::string partial = output + ".part";
        {
            std::ofstream file(partial, std::ios::binary);
            file << text;
            if (!file) throw crgen::InputError(output, "cannot write the plan");
        }
        if (std::rename(partial.c_str(), output.c_str()) != 0) {
            std::remove(partial.c_str());
            throw crgen::InputError(output, "cannot write the plan");
        }
        std::cout << netlist.cell << ": " << solve.best.sites << " sites, " << solve.best.breaks << " breaks (greedy "
                  << solve.greedy.sites << " sites, " << solve.greedy.breaks << " breaks), rlimit used " << solve.rlimit_used
                  << " of " << solve.rlimit;
        if (routing)
            std::cout << "; routed at " << routing->sites << " sites, wire length " << routing->wire_length
                      << " nm, Metal2 segments " << routing->metal2_segments << ", rlimit used " << routing->rlimit_used;
        std::cout << "\n";
    } catch (const crgen::InputError& error) {
        std::cerr << "crgen: " << error.what() << "\n";
        return 2;
    } catch (const z3::exception& error) {
        std::cerr << "crgen: z3: " << error.msg() << "\n";
        return 2;
    }
    return 0;
}

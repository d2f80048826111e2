#include "geometry.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "plan.hpp"

#include <boost/test/unit_test.hpp>
#include <limits>

using namespace crgen;

namespace {

Netlist cell(const std::string& body) {
    auto netlist = parse_cdl(".SUBCKT c " + std::string("A B C D VDD VSS") + "\n" + body + ".ENDS\n", "case.cdl");
    fold(netlist);
    return netlist;
}

Geometry geometry() { return read_geometry(TEMPLATE); }

const long budget = 50000000;

}

BOOST_AUTO_TEST_CASE(geometry_from_the_template) {
    auto g = geometry();
    BOOST_TEST(g.pitch == 510);
    BOOST_TEST(g.origin_x == 105);
    BOOST_TEST(g.site_width == 480);
    // 510 (E + 1) nm rounded up to sites
    BOOST_TEST(g.sites(2) == 3);
    BOOST_TEST(g.sites(6) == 7);
    BOOST_TEST(g.sites(9) == 10);
    BOOST_TEST(g.sites(10) == 11);
    BOOST_TEST(g.widest_columns(10) == 9);
    BOOST_CHECK_THROW(read_geometry("nokit_absent.json"), InputError);
}

// an inverter: one device a row, 1 finger, 2 columns, 1020 nm, 3 sites
BOOST_AUTO_TEST_CASE(one_device_a_row) {
    auto netlist = read_cdl(CASES "/inverter.cdl");
    fold(netlist);
    auto solve = place(netlist, geometry(), budget, 1);
    BOOST_TEST(solve.best.sites == 3);
    BOOST_TEST(solve.best.breaks == 0);
    BOOST_TEST(solve.best.columns == 2);
}

// nand2, worked out here: nMOS stack Y-A-n1-B-VSS shares n1, pMOS A and B share Y
// (VDD Y VDD), so each row is 2 fingers, 3 columns, 1530 nm, 4 sites, no break
BOOST_AUTO_TEST_CASE(nand2_by_hand) {
    auto netlist = cell("MN0 D A n1 VSS sg13_lv_nmos w=0.6u l=0.13u\nMN1 n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                        "MP0 D A VDD VDD sg13_lv_pmos w=0.9u l=0.13u\nMP1 D B VDD VDD sg13_lv_pmos w=0.9u l=0.13u\n"
                        "MN2 C C C VSS sg13_lv_nmos w=0.6u l=0.13u\nMP2 C C C VDD sg13_lv_pmos w=0.9u l=0.13u\n");
    netlist.devices.pop_back();
    netlist.devices.pop_back();
    auto solve = place(netlist, geometry(), budget, 1);
    BOOST_TEST(solve.best.sites == 4);
    BOOST_TEST(solve.best.breaks == 0);
    BOOST_TEST(solve.best.columns == 3);
    BOOST_TEST(solve.lower_bound_sites == 4);
    BOOST_TEST(solve.rlimit_used > 0);
    BOOST_TEST(solve.rlimit_used < budget);
}

// two unrelated nMOS need a break: 3 fingers + 1 break = 4 columns, 2040 nm, 5 sites
BOOST_AUTO_TEST_CASE(unrelated_devices_need_a_break) {
    auto netlist = cell("MN0 A C B VSS sg13_lv_nmos w=0.6u l=0.13u ng=2\nMN1 D C VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                        "MP0 A D VDD VDD sg13_lv_pmos w=0.9u l=0.13u\n");
    auto solve = place(netlist, geometry(), budget, 1);
    BOOST_TEST(solve.best.breaks == 1);
    BOOST_TEST(solve.best.columns == 5);
    BOOST_TEST(solve.best.sites == 6);
}

BOOST_AUTO_TEST_CASE(greedy_loses_to_the_chain) {
    auto netlist = read_cdl(CASES "/chain7.cdl");
    fold(netlist);
    auto g = geometry();
    auto solve = place(netlist, g, budget, 1);
    BOOST_TEST(solve.best.breaks == 0);
    BOOST_TEST(solve.best.columns == 8);
    BOOST_TEST(solve.best.sites == 9);
    BOOST_TEST(solve.greedy.breaks > 0);
    BOOST_TEST(solve.greedy.sites > solve.best.sites);
}

// the widest row sets the width, whichever row it is
BOOST_AUTO_TEST_CASE(widest_row_in_both_orders) {
    auto g = geometry();
    auto wide_nmos = cell("MN0 A B VSS VSS sg13_lv_nmos w=1.48u l=0.13u\nMP0 A B VDD VDD sg13_lv_pmos w=0.9u l=0.13u\nMN1 C D VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n");
    auto wide_pmos = cell("MP0 A B VDD VDD sg13_lv_pmos w=4.4u l=0.13u\nMN0 A B VSS VSS sg13_lv_nmos w=0.6u l=0.13u\nMP1 C D VDD VDD sg13_lv_pmos w=0.9u l=0.13u\n");
    auto n = place(wide_nmos, g, budget, 1);
    auto p = place(wide_pmos, g, budget, 1);
    BOOST_TEST(n.best.columns == 4);
    BOOST_TEST(p.best.columns == 6);
    BOOST_TEST(n.best.rows[0].size() == 2u);
    BOOST_TEST(p.best.rows[1].size() == 2u);
}

// mirror exclusion: the row's first device has the lower CDL index, in both CDL orders
BOOST_AUTO_TEST_CASE(mirror_excluded_in_both_orders) {
    auto g = geometry();
    for (const char* body : {"MN0 A B n1 VSS sg13_lv_nmos w=0.6u l=0.13u\nMN1 n1 C VSS VSS sg13_lv_nmos w=0.6u l=0.13u\nMP0 A B VDD VDD sg13_lv_pmos w=0.9u l=0.13u\nMP1 D C VDD VDD sg13_lv_pmos w=0.9u l=0.13u\n",
                             "MN1 n1 C VSS VSS sg13_lv_nmos w=0.6u l=0.13u\nMN0 A B n1 VSS sg13_lv_nmos w=0.6u l=0.13u\nMP0 A B VDD VDD sg13_lv_pmos w=0.9u l=0.13u\nMP1 D C VDD VDD sg13_lv_pmos w=0.9u l=0.13u\n"}) {
        auto netlist = cell(body);
        auto solve = place(netlist, g, budget, 1);
        const auto& row = solve.best.rows[0];
        BOOST_REQUIRE(row.size() == 2u);
        BOOST_TEST(row.front().device < row.back().device);
        BOOST_TEST(solve.best.breaks == 0);
    }
}

BOOST_AUTO_TEST_CASE(rlimit_short_fails_rather_than_widening) {
    auto netlist = read_cdl(CASES "/chain7.cdl");
    fold(netlist);
    auto g = geometry();
    auto full = place(netlist, g, budget, 1);
    BOOST_CHECK_THROW(place(netlist, g, full.rlimit_used - 1, 1), InputError);
    auto again = place(netlist, g, full.rlimit_used, 1);
    BOOST_TEST(again.best.sites == full.best.sites);
}

BOOST_AUTO_TEST_CASE(rlimit_beyond_z3s_range_is_refused) {
    auto netlist = read_cdl(CASES "/inverter.cdl");
    fold(netlist);
    auto g = geometry();
    long widest = long(std::numeric_limits<unsigned>::max());
    BOOST_TEST(place(netlist, g, widest, 1).best.sites == 3);
    BOOST_CHECK_THROW(place(netlist, g, widest + 1, 1), InputError);
    BOOST_CHECK_THROW(place(netlist, g, 0, 1), InputError);
}

BOOST_AUTO_TEST_CASE(same_plan_text_twice) {
    auto netlist = read_cdl(CASES "/chain7.cdl");
    fold(netlist);
    auto g = geometry();
    auto first = plan_json(netlist, g, place(netlist, g, budget, 1), nullptr, "chain7.cdl");
    auto second = plan_json(netlist, g, place(netlist, g, budget, 1), nullptr, "chain7.cdl");
    BOOST_TEST(first == second);
    BOOST_TEST(first.find("\"routed_sites\": null") != std::string::npos);
}

// gates that can face their own net's across the rows: a matching, the fewer of each net's nMOS and pMOS
// devices with one finger count, in both orders
BOOST_AUTO_TEST_CASE(most_aligned_is_a_matching) {
    auto cell = [](const std::string& body) {
        auto netlist = parse_cdl(".SUBCKT c A B C VDD VSS\n" + body + ".ENDS\n", "case.cdl");
        fold(netlist);
        return netlist;
    };
    auto more_nmos = cell("MN0 A B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 C B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                          "MP0 A B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n");
    auto more_pmos = cell("MN0 A B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMP0 A B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n"
                          "MP1 C B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n");
    BOOST_TEST(most_aligned(more_nmos) == 1);
    BOOST_TEST(most_aligned(more_pmos) == 1);
    // other finger counts never share all their gate columns
    auto fingers = cell("MN0 A B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2\nMP0 A B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n"
                        "MP1 C B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n");
    BOOST_TEST(most_aligned(fingers) == 0);
    auto other_gate = cell("MN0 A B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMP0 A C VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n");
    // both orders of the rows' counts for one net give the same matching
    auto two_each = cell("MN0 A B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 C B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                         "MP0 A B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\nMP1 C B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n");
    BOOST_TEST(most_aligned(two_each) == 2);
    BOOST_TEST(most_aligned(other_gate) == 0);
}

// the enumeration of further placements ends when its own budget is spent, keeping the optimum and what
// it found. The budget is shared evenly among the widths still to come: with the whole enumeration's use
// for each of the three widths it ends as without a limit; with one unit less than the whole use it ends
// early, whatever the shares
BOOST_AUTO_TEST_CASE(enumeration_budget_at_and_under_its_use) {
    auto netlist = read_cdl(CASES "/chain7.cdl");
    fold(netlist);
    auto g = geometry();
    auto full = place(netlist, g, budget, 1, 31, 2, budget);
    BOOST_TEST(!full.enumeration_ended);
    BOOST_TEST(full.placements.size() > 1u);
    auto shared = place(netlist, g, budget, 1, 31, 2, 3 * full.enumeration_rlimit_used);
    BOOST_TEST(!shared.enumeration_ended);
    BOOST_TEST(shared.placements.size() == full.placements.size());
    BOOST_TEST(shared.enumeration_rlimit_used == full.enumeration_rlimit_used);
    auto short_one = place(netlist, g, budget, 1, 31, 2, full.enumeration_rlimit_used - 1);
    BOOST_TEST(short_one.enumeration_ended);
    BOOST_TEST(short_one.placements.size() < full.placements.size());
    BOOST_TEST(short_one.best.sites == full.best.sites);
    BOOST_TEST(short_one.best.breaks == full.best.breaks);
    auto none = place(netlist, g, budget, 1, 31, 2, 1);
    BOOST_TEST(none.enumeration_ended);
    BOOST_TEST(none.placements.size() == 1u);
}

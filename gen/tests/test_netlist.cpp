#include "netlist.hpp"

#include <boost/test/unit_test.hpp>

using namespace crgen;

namespace {

const char* inverter = R"(* inverter
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos
+ w=940n l=130n
.ENDS
)";

bool refused(const std::string& text, const std::string& words) {
    try {
        parse_cdl(text, "case.cdl");
    } catch (const InputError& error) {
        return std::string(error.what()).find(words) != std::string::npos;
    }
    return false;
}

Netlist one(const std::string& model, const std::string& width, const std::string& fingers = "1") {
    auto netlist = parse_cdl(".SUBCKT c A Y VDD VSS\nM0 Y A VSS VDD " + model + " w=" + width + " l=0.13u ng=" + fingers + "\n.ENDS\n",
                             "case.cdl");
    fold(netlist);
    return netlist;
}

}

BOOST_AUTO_TEST_CASE(reads_devices_and_continuations) {
    auto netlist = parse_cdl(inverter, "inv.cdl");
    BOOST_TEST(netlist.cell == "inv");
    BOOST_TEST(netlist.ports.size() == 4u);
    BOOST_REQUIRE(netlist.devices.size() == 2u);
    BOOST_TEST(netlist.devices[0].width == 600);
    BOOST_TEST(netlist.devices[1].width == 940);
    BOOST_TEST(netlist.devices[1].length == 130);
    BOOST_TEST(netlist.devices[1].line == 5);
    BOOST_TEST((netlist.devices[1].kind == Kind::pmos));
}

BOOST_AUTO_TEST_CASE(lengths) {
    BOOST_TEST(parse_length("0.74u", "x") == 740);
    BOOST_TEST(parse_length("130n", "x") == 130);
    BOOST_TEST(parse_length("1.2e-6", "x") == 1200);
    BOOST_CHECK_THROW(parse_length("0.7405u", "x"), InputError);
    BOOST_CHECK_THROW(parse_length("0.7x4u", "x"), InputError);
    BOOST_CHECK_THROW(parse_length("u", "x"), InputError);
    BOOST_CHECK_THROW(parse_length("-1u", "x"), InputError);
}

BOOST_AUTO_TEST_CASE(refusals_name_the_line) {
    std::string text = inverter;
    BOOST_TEST(refused(std::string(text).replace(text.find("w=0.60u "), 8, ""), "line 4: device MN0 has no w"));
    BOOST_TEST(refused(std::string(text).replace(text.find("l=0.13u "), 8, ""), "line 4: device MN0 has no l"));
    BOOST_TEST(refused(std::string(text).replace(text.find("sg13_lv_nmos"), 12, "nokit_nmos"), "line 4: unknown model 'nokit_nmos'"));
    BOOST_TEST(refused(std::string(text).replace(text.find("ng=1"), 4, "m=2"), "line 4: parameter 'm' is not read"));
    BOOST_TEST(refused(std::string(text).replace(text.find("ng=1"), 4, "ng=x"), "line 4: ng must be"));
    BOOST_TEST(refused(std::string(text).replace(text.find("VSS sg13"), 8, "sg13"), "line 4: unknown model"));
    BOOST_TEST(refused(std::string(text).replace(text.find("MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1"), 48, "MN0 Y A VSS VSS"),
                       "line 4: a MOS line is"));
    BOOST_TEST(refused(std::string(text).replace(text.find("MN0"), 3, "R0"), "line 4: only MOS devices"));
    BOOST_TEST(refused(std::string(text).replace(text.find("A Y VDD VSS"), 11, "A B Y VDD VSS"), "port B is not connected"));
    BOOST_TEST(refused(std::string(text).replace(text.find(".ENDS"), 5, ""), "has no .ENDS"));
    BOOST_TEST(refused(std::string(text) + ".SUBCKT x A\n.ENDS\n", "a second .SUBCKT"));
    BOOST_TEST(refused(std::string(text).replace(text.find("MP0"), 3, "MN0"), "device MN0 appears twice"));
    BOOST_TEST(refused("", "no .SUBCKT"));
    BOOST_TEST(refused(".SUBCKT e A\n.ENDS\n", "has no devices"));
    BOOST_CHECK_THROW(read_cdl("nokit_absent.cdl"), InputError);
}

BOOST_AUTO_TEST_CASE(folding_at_each_limit) {
    BOOST_TEST(one("sg13_lv_nmos", "0.74u").devices[0].fingers == 1);
    BOOST_TEST(one("sg13_lv_nmos", "0.76u").devices[0].fingers == 2);
    // 750 nm in two fingers would be 375 nm, off the 10 nm grid
    BOOST_TEST(one("sg13_lv_nmos", "0.75u").devices[0].fingers == 3);
    BOOST_TEST(one("sg13_lv_pmos", "1.12u").devices[0].fingers == 1);
    BOOST_TEST(one("sg13_lv_pmos", "1.14u").devices[0].fingers == 2);
    // 1130 nm has no finger count on the grid but 113 fingers of 10 nm
    BOOST_CHECK_THROW(one("sg13_lv_pmos", "1.13u"), InputError);
    BOOST_TEST(one("sg13_lv_nmos", "1.48u", "2").devices[0].fingers == 2);
    BOOST_TEST(one("sg13_lv_nmos", "1.50u", "2").devices[0].fingers == 3);
    BOOST_TEST(one("sg13_lv_nmos", "0.15u").devices[0].fingers == 1);
    BOOST_CHECK_THROW(one("sg13_lv_nmos", "0.14u"), InputError);
    BOOST_CHECK_THROW(one("sg13_lv_nmos", "0.605u"), InputError);
    BOOST_CHECK_THROW(one("sg13_lv_nmos", "0.61u", "2"), InputError);
}

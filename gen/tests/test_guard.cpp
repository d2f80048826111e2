#include "geometry.hpp"
#include "guard.hpp"
#include "netlist.hpp"
#include "router.hpp"
#include "refused.hpp"

#include <boost/test/unit_test.hpp>
#include <functional>

using namespace crgen;

namespace {

// an nMOS finger 740 nm wide with a 130 nm gate, and a stripe of two contacts on each side of it under
// Metal1 that passes the end contacts by `endcap`; x figures are left edges
struct Finger {
    long gate = 520;
    long left = 165, right = 845;
    long bottom = 70, second = 410;  // the left stripe's contacts
    long endcap = 50;

    std::vector<Shape> devices() const {
        return {{"Activ", "", {0, 0, 1170, 740}}, {"GatPoly", "G", {gate, -180, gate + 130, 920}}};
    }

    std::vector<Shape> routing() const {
        return {{"Cont", "S", {left, bottom, left + 160, bottom + 160}},
                {"Cont", "S", {left, second, left + 160, second + 160}},
                {"Metal1", "S", {left, bottom - endcap, left + 160, second + 160 + endcap}},
                {"Cont", "D", {right, 70, right + 160, 230}},
                {"Cont", "D", {right, 410, right + 160, 570}},
                {"Metal1", "D", {right, 20, right + 160, 620}}};
    }
};

std::vector<Shape> with(std::vector<Shape> shapes, const Shape& added) {
    shapes.push_back(added);
    return shapes;
}

// the VSS rail of a cell 2000 nm wide
const std::vector<Shape> rail = {{"Metal1", "VSS", {0, -220, 2000, 220}}};

}

BOOST_AUTO_TEST_SUITE(shape_guard)

// the stripes are 520 nm apart, so a line over the gate keeps exactly M1.b from both
BOOST_AUTO_TEST_CASE(metal1_over_gate_between_stripes) {
    Guard check(read_geometry(TEMPLATE).rules);
    Finger finger;
    check.check(finger.devices(), with(finger.routing(), {"Metal1", "Y", {505, -300, 665, 900}}));
    BOOST_TEST(refused([&] { check.check(finger.devices(), with(finger.routing(), {"Metal1", "Y", {500, -300, 660, 900}})); },
                       "M1.b"));
}

BOOST_AUTO_TEST_CASE(contact_on_activ_to_gate) {
    Guard check(read_geometry(TEMPLATE).rules);
    Finger finger;
    finger.left = finger.gate - 110 - 160;
    check.check(finger.devices(), finger.routing());
    finger.left += 5;
    BOOST_TEST(refused([&] { check.check(finger.devices(), finger.routing()); }, "Cnt.f"));
}

BOOST_AUTO_TEST_CASE(activ_encloses_contact) {
    Guard check(read_geometry(TEMPLATE).rules);
    Finger finger;
    finger.bottom = 70;
    check.check(finger.devices(), finger.routing());
    finger.bottom = 65;
    BOOST_TEST(refused([&] { check.check(finger.devices(), finger.routing()); }, "Cnt.c"));
}

BOOST_AUTO_TEST_CASE(contacts_on_activ_spaced) {
    Guard check(read_geometry(TEMPLATE).rules);
    Finger finger;
    finger.second = finger.bottom + 160 + 180;
    check.check(finger.devices(), finger.routing());
    finger.second -= 5;
    BOOST_TEST(refused([&] { check.check(finger.devices(), finger.routing()); }, "Cnt.b"));
}

// a contact of the wrong size, two touching contacts that merge into one cut, and a stripe short of M1.c1
BOOST_AUTO_TEST_CASE(contact_on_activ_size_and_metal1) {
    Guard check(read_geometry(TEMPLATE).rules);
    Finger finger;
    auto wide = finger.routing();
    wide[0].rect.x1 += 5;
    BOOST_TEST(refused([&] { check.check(finger.devices(), wide); }, "Cnt.a"));
    finger.second = finger.bottom + 160;
    BOOST_TEST(refused([&] { check.check(finger.devices(), finger.routing()); }, "Cnt.a"));
    finger.second = 410;
    finger.endcap = 45;
    BOOST_TEST(refused([&] { check.check(finger.devices(), finger.routing()); }, "M1.c1"));
}

// a line 1.2 um long beside the 440 nm rail needs M1.e, one of 1.0 um or less only M1.b
BOOST_AUTO_TEST_CASE(metal1_beside_the_rail) {
    Guard check(read_geometry(TEMPLATE).rules);
    auto line = [](long gap, long run) { return std::vector<Shape>{{"Metal1", "A", {200, 220 + gap, 200 + run, 380 + gap}}}; };
    BOOST_TEST(refused([&] { check.check(rail, line(180, 1200)); }, "M1.e"));
    BOOST_TEST(refused([&] { check.check(rail, line(215, 1200)); }, "M1.e"));
    check.check(rail, line(220, 1200));
    check.check(rail, line(180, 1000));
    BOOST_TEST(refused([&] { check.check(rail, line(180, 1005)); }, "M1.e"));
}

// the deck opens by half the width, so a line of exactly 300 nm is not wide and one of 305 nm is
BOOST_AUTO_TEST_CASE(metal1_wide_means_wider_than) {
    Guard check(read_geometry(TEMPLATE).rules);
    std::vector<Rect> lines = {{0, 0, 1200, 160}, {0, 340, 1200, 640}};
    check.wide_space(lines, "M1.e");
    lines[1].y1 = 645;
    BOOST_TEST(refused([&] { check.wide_space(lines, "M1.e"); }, "M1.e"));
}

BOOST_AUTO_TEST_CASE(wide_spacing_needs_width_and_run) {
    auto rules = read_geometry(TEMPLATE).rules;
    BOOST_TEST(rules.at("M1.e").width == 300);
    BOOST_TEST(rules.at("M1.e").run == 1000);
    rules.at("M1.e").run = 0;
    Guard check(rules);
    BOOST_TEST(refused([&] { check.check(rail, {}); }, "template has no width and run for rule M1.e"));
}

BOOST_AUTO_TEST_SUITE_END()

#pragma once

#include <map>
#include <string>
#include <vector>

namespace crgen {

struct Rect {
    long x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

// one of the technology LEF's single-cut Via1 definitions, about the cut's centre
struct Via {
    std::string name;
    Rect metal1, cut, metal2;
};

struct Rule {
    long value = 0;
    long width = 0, run = 0;  // wide-line spacing only: beside a line wider than width over a run longer than run
    std::string text;
};

// the column model, from the template's rules
struct Geometry {
    long pitch = 0;        // contact column pitch of the kit's PCells
    long stripe_edge = 0;  // contact centre to the end of the Activ
    long site_width = 0;
    long origin_x = 0;     // PCell origin of column 0
    long activ_side[2] = {0, 0};  // least space from the cell side to the nMOS and the pMOS Activ
    long nmos_top = 0;     // top of the nMOS Activ
    long pmos_bottom = 0;  // bottom of the pMOS Activ
    long cell_height = 0;
    long stripe_inset = 0;  // stripe Metal1 ends inside the Activ
    long rail_half = 0;

    // routing over the whole cell
    std::vector<long> tracks;  // Metal1 track centres, bottom to top
    int gap_track[2] = {0, 0};  // the two tracks between the rows that carry poly contacts
    int pin_track = -1;         // the pin grid row between them, whose pads stand on straight gates only
    long metal1_width = 0;
    long metal1_space = 0;
    long contact = 0;
    long activ_enclosure = 0;  // Activ around a Cont
    long metal1_area = 0;      // nm2
    long poly_enclosure = 0;  // GatPoly around a Cont
    long metal1_endcap = 0;   // Metal1 beyond a Cont at a line end
    long gate_width = 0;
    long gate_extension = 0;  // GatPoly beyond the Activ
    long pin_x_pitch = 0;
    long pin_y_pitch = 0;

    // Metal2 and Via1: vertical Metal2 on the half-column grid, with Via1 on the tracks and on the stripes
    long metal2_width = 0;
    long metal2_space = 0;
    long metal2_area = 0;  // nm2
    long via_space = 0;
    Via track_via;                  // Via1_XY: across a Metal1 track, along a Metal2 line
    Via stripe_via;                 // Via1_YY: along a stripe and a Metal2 line
    std::vector<Via> vias;          // every single-cut Via1 of the technology LEF, for pin access

    std::map<std::string, Rule> rules;  // every integer rule of the template, by its name in the kit's manual

    long width_nm(int columns) const { return pitch * columns; }
    int sites(int columns) const { return int((width_nm(columns) + site_width - 1) / site_width); }
    int widest_columns(int sites) const { return int(sites * site_width / pitch); }
    long device_x(int column) const { return origin_x + pitch * column; }
    long stripe_x(int column) const { return device_x(column) + stripe_edge; }
    long gate_x(int column) const { return stripe_x(column) + pitch / 2; }
};

// bottoms of the kit PCell's contacts on a finger, from the finger's Activ edge, as its contactArray spaces them
std::vector<long> contact_offsets(const Geometry& geometry, long finger);

// centres of those contacts in the cell, on a finger of row 0 (nMOS, top-aligned) or 1 (pMOS, bottom-aligned)
std::vector<long> contact_positions(const Geometry& geometry, int row, long finger);

Geometry read_geometry(const std::string& template_path);
Geometry read_geometry(const std::string& template_path, long nmos_finger, long pmos_finger);

}

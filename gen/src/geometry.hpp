#pragma once

#include <string>

namespace crgen {

// the column model, from the template's rules
struct Geometry {
    long pitch = 0;        // contact column pitch of the kit's PCells
    long stripe_edge = 0;  // contact centre to the end of the Activ
    long site_width = 0;
    long origin_x = 0;     // PCell origin of column 0
    long nmos_top = 1380;  // top of the nMOS Activ
    long pmos_bottom = 2060;

    long width_nm(int columns) const { return pitch * columns; }
    int sites(int columns) const { return int((width_nm(columns) + site_width - 1) / site_width); }
    int widest_columns(int sites) const { return int(sites * site_width / pitch); }
    long device_x(int column) const { return origin_x + pitch * column; }
};

Geometry read_geometry(const std::string& template_path);

}

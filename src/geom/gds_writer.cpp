#include "geom/gds_writer.h"

#include <algorithm>
#include <fstream>
#include <iterator>
#include <set>
#include <stdexcept>

#include "geom/gds_records.h"

namespace yabis::geom {

namespace {

using gds::RecordWriter;

void require_grid(const Cell& c, Coord v, const char* what) {
    if (!on_grid(v))
        throw std::invalid_argument("write_gds: cell " + c.name() + ": " + what + " " +
                                    std::to_string(v) + " nm is off the " +
                                    std::to_string(kGrid) + " nm grid");
}

void write_shape(RecordWriter& w, const Cell& c, const Shape& s) {
    std::vector<std::int64_t> xy;
    xy.reserve(2 * s.poly.pts.size() + 2);
    for (const Point& p : s.poly.pts) {
        require_grid(c, p.x, "shape x");
        require_grid(c, p.y, "shape y");
        xy.push_back(p.x);
        xy.push_back(p.y);
    }
    xy.push_back(s.poly.pts.front().x);  // GDS repeats the first point to close
    xy.push_back(s.poly.pts.front().y);
    w.none(gds::BOUNDARY);
    w.int2(gds::LAYER, {s.layer.layer});
    w.int2(gds::DATATYPE, {s.layer.datatype});
    w.int4(gds::XY, xy);
    w.none(gds::ENDEL);
}

void write_label(RecordWriter& w, const Label& l) {
    w.none(gds::TEXT);
    w.int2(gds::LAYER, {l.layer.layer});
    w.int2(gds::TEXTTYPE, {l.layer.datatype});
    w.int4(gds::XY, {l.at.x, l.at.y});
    w.ascii(gds::STRING, l.text);
    w.none(gds::ENDEL);
}

void write_instance(RecordWriter& w, const Cell& c, const Instance& inst) {
    const Point o = inst.xf.offset;
    require_grid(c, o.x, "instance x");
    require_grid(c, o.y, "instance y");
    const bool array = inst.cols * inst.rows > 1;
    w.none(array ? gds::AREF : gds::SREF);
    w.ascii(gds::SNAME, inst.cell->name());
    if (inst.xf.orient != Orient::R0) {
        w.bits(gds::STRANS, is_mirrored(inst.xf.orient) ? gds::kStransReflect : 0);
        w.real8(gds::ANGLE, {90.0 * quarter_turns(inst.xf.orient)});
    }
    if (array) {
        require_grid(c, inst.col_pitch, "array column pitch");
        require_grid(c, inst.row_pitch, "array row pitch");
        w.int2(gds::COLROW, {inst.cols, inst.rows});
        // Lattice points in parent coordinates: origin, origin + cols*col, origin + rows*row.
        w.int4(gds::XY, {o.x, o.y, o.x + inst.cols * inst.col_pitch, o.y, o.x,
                         o.y + inst.rows * inst.row_pitch});
    } else {
        w.int4(gds::XY, {o.x, o.y});
    }
    w.none(gds::ENDEL);
}

bool same_bytes(const std::string& path, const std::vector<std::uint8_t>& bytes) {
    std::ifstream f(path, std::ios::binary);
    if (!f) return false;
    const std::vector<char> old((std::istreambuf_iterator<char>(f)),
                                std::istreambuf_iterator<char>());
    return old.size() == bytes.size() &&
           std::equal(old.begin(), old.end(), bytes.begin(),
                      [](char a, std::uint8_t b) { return static_cast<std::uint8_t>(a) == b; });
}

void write_cells(const Library& lib, const std::vector<const Cell*>& cells,
                 const std::string& path, const GdsOptions& opt) {
    std::set<std::string> names;
    for (const Cell* c : cells)
        if (!names.insert(c->name()).second)
            throw std::invalid_argument("write_gds: two cells named " + c->name());

    const std::vector<std::int64_t> stamp{opt.year, opt.month, opt.day, opt.hour, opt.minute,
                                          opt.second};
    std::vector<std::int64_t> both = stamp;
    both.insert(both.end(), stamp.begin(), stamp.end());

    RecordWriter w;
    w.int2(gds::HEADER, {600});
    w.int2(gds::BGNLIB, both);
    w.ascii(gds::LIBNAME, lib.name());
    w.real8(gds::UNITS, {opt.user_unit, opt.meters_per_dbu});
    for (const Cell* c : cells) {
        w.int2(gds::BGNSTR, both);
        w.ascii(gds::STRNAME, c->name());
        for (const Shape& s : c->shapes()) write_shape(w, *c, s);
        for (const Label& l : c->labels()) write_label(w, l);
        for (const Instance& i : c->instances()) write_instance(w, *c, i);
        w.none(gds::ENDSTR);
    }
    w.none(gds::ENDLIB);

    // An unchanged file is left alone: its time stamp tells make that nothing downstream
    // (DRC, LVS, extraction, characterisation) has to run again.
    if (same_bytes(path, w.bytes())) return;
    std::ofstream f(path, std::ios::binary | std::ios::trunc);
    if (!f) throw std::runtime_error("write_gds: cannot open " + path);
    f.write(reinterpret_cast<const char*>(w.bytes().data()),
            static_cast<std::streamsize>(w.bytes().size()));
    if (!f.flush()) throw std::runtime_error("write_gds: cannot write " + path);
}

}  // namespace

void write_gds(const Library& lib, const std::string& path, const GdsOptions& opt) {
    write_cells(lib, lib.cells_bottom_up(), path, opt);
}

void write_gds(const Library& lib, const Cell& top, const std::string& path,
               const GdsOptions& opt) {
    write_cells(lib, lib.cells_under(top), path, opt);
}

}  // namespace yabis::geom

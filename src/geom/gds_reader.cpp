#include "geom/gds_reader.h"

#include <cmath>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <vector>

#include "geom/gds_records.h"

namespace yabis::geom {

namespace {

using gds::Rec;
using gds::Record;

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error("read_gds: " + what); }

// A reference before name resolution: the child may be defined later in the file.
struct RawRef {
    std::string sname;
    Transform xf;
    int cols = 1, rows = 1;
    Coord col_pitch = 0, row_pitch = 0;
};

struct RawCell {
    std::string name;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<RawRef> refs;
};

// The records of one element, BOUNDARY/TEXT/SREF/AREF up to ENDEL.
struct RawElement {
    Rec kind;
    int layer = -1, datatype = 0;
    std::vector<std::int64_t> xy;
    std::string sname, text;
    std::int64_t strans = 0;
    double mag = 1.0, angle = 0.0;
    std::vector<std::int64_t> colrow;
};

class Parser {
public:
    explicit Parser(std::vector<std::uint8_t> bytes) : b_(std::move(bytes)) {}

    std::unique_ptr<Library> run() {
        if (next().type != gds::HEADER) fail("file does not start with HEADER");
        if (next().type != gds::BGNLIB) fail("BGNLIB expected after HEADER");
        std::string libname;
        bool units = false;
        for (;;) {
            Record r = next();
            if (r.type == gds::LIBNAME) {
                libname = r.text;
            } else if (r.type == gds::UNITS) {
                check_units(r);
                units = true;
            } else if (r.type == gds::BGNSTR) {
                if (!units) fail("structure before UNITS");
                cells_.push_back(read_structure());
            } else if (r.type == gds::ENDLIB) {
                break;  // anything after ENDLIB is tape padding
            } else if (is_element(r.type) || r.type == gds::ENDSTR || r.type == gds::ENDEL) {
                fail(std::string(gds::rec_name(r.type)) + " outside a structure");
            }  // REFLIBS, FONTS, GENERATIONS, FORMAT...: not needed
        }
        return build(libname);
    }

private:
    Record next() { return gds::read_record(b_, pos_); }

    static bool is_element(Rec t) {
        return t == gds::BOUNDARY || t == gds::PATH || t == gds::SREF || t == gds::AREF ||
               t == gds::TEXT || t == gds::NODE || t == gds::BOX;
    }

    static void check_units(const Record& r) {
        if (r.reals.size() != 2) fail("UNITS needs two reals");
        if (std::fabs(r.reals[1] / 1e-9 - 1.0) > 1e-6)
            fail("database unit is not 1 nm (meters per DBU " + std::to_string(r.reals[1]) + ")");
    }

    RawCell read_structure() {
        RawCell c;
        Record r = next();
        if (r.type != gds::STRNAME) fail("STRNAME expected after BGNSTR");
        c.name = r.text;
        for (;;) {
            r = next();
            if (r.type == gds::ENDSTR) return c;
            if (r.type == gds::PATH || r.type == gds::BOX || r.type == gds::NODE)
                fail(std::string(gds::rec_name(r.type)) + " elements are not supported (cell " +
                     c.name + ")");
            if (r.type == gds::BGNSTR || r.type == gds::ENDLIB)
                fail("structure " + c.name + " has no ENDSTR");
            if (is_element(r.type)) add_element(c, read_element(r.type));
        }
    }

    RawElement read_element(Rec kind) {
        RawElement e;
        e.kind = kind;
        for (;;) {
            Record r = next();
            switch (r.type) {
                case gds::ENDEL: return e;
                case gds::LAYER: e.layer = static_cast<int>(first(r)); break;
                case gds::DATATYPE:
                case gds::TEXTTYPE: e.datatype = static_cast<int>(first(r)); break;
                case gds::XY: e.xy = r.ints; break;
                case gds::SNAME: e.sname = r.text; break;
                case gds::STRING: e.text = r.text; break;
                case gds::STRANS: e.strans = first(r); break;
                case gds::MAG: e.mag = first_real(r); break;
                case gds::ANGLE: e.angle = first_real(r); break;
                case gds::COLROW: e.colrow = r.ints; break;
                case gds::ENDSTR: case gds::ENDLIB: case gds::BGNSTR:
                    fail("element without ENDEL");
                default:
                    if (is_element(r.type)) fail("element without ENDEL");
                    break;  // ELFLAGS, PLEX, PROPATTR, PROPVALUE, PRESENTATION, WIDTH...
            }
        }
    }

    static std::int64_t first(const Record& r) {
        if (r.ints.empty()) fail(std::string("empty ") + gds::rec_name(r.type));
        return r.ints[0];
    }
    static double first_real(const Record& r) {
        if (r.reals.empty()) fail(std::string("empty ") + gds::rec_name(r.type));
        return r.reals[0];
    }

    static std::vector<Point> points(const RawElement& e) {
        if (e.xy.size() % 2) fail("XY with an odd number of values");
        std::vector<Point> pts;
        for (std::size_t i = 0; i < e.xy.size(); i += 2) pts.push_back({e.xy[i], e.xy[i + 1]});
        return pts;
    }

    static Transform placement(const RawElement& e, Point origin) {
        if (e.strans & gds::kStransAbsMask) fail("absolute magnification/angle not supported");
        if (std::fabs(e.mag - 1.0) > 1e-9) fail("magnification other than 1 in " + e.sname);
        const double q = e.angle / 90.0;
        if (std::fabs(q - std::round(q)) > 1e-9) fail("angle not a multiple of 90 in " + e.sname);
        const int turns = static_cast<int>(std::lround(q));
        return {make_orient((e.strans & gds::kStransReflect) != 0, turns), origin};
    }

    void add_element(RawCell& c, const RawElement& e) {
        std::vector<Point> pts = points(e);
        const std::string where = " in cell " + c.name;
        if (e.kind == gds::BOUNDARY) {
            if (e.layer < 0) fail("BOUNDARY without LAYER" + where);
            if (pts.size() > 1 && pts.front() == pts.back()) pts.pop_back();
            if (pts.size() < 3) fail("BOUNDARY with fewer than 3 points" + where);
            c.shapes.push_back({{e.layer, e.datatype}, Polygon{std::move(pts)}});
        } else if (e.kind == gds::TEXT) {
            if (e.layer < 0) fail("TEXT without LAYER" + where);
            if (pts.size() != 1) fail("TEXT needs one XY point" + where);
            c.labels.push_back({{e.layer, e.datatype}, pts[0], e.text});
        } else if (e.kind == gds::SREF) {
            if (pts.size() != 1) fail("SREF needs one XY point" + where);
            c.refs.push_back({e.sname, placement(e, pts[0]), 1, 1, 0, 0});
        } else {  // AREF
            if (pts.size() != 3 || e.colrow.size() != 2) fail("AREF needs COLROW and 3 points" + where);
            const std::int64_t cols = e.colrow[0], rows = e.colrow[1];
            if (cols < 1 || rows < 1) fail("AREF with empty COLROW" + where);
            const Point col = pts[1] - pts[0], row = pts[2] - pts[0];
            if (col.y != 0 || row.x != 0 || col.x % cols || row.y % rows)
                fail("skewed or uneven AREF lattice" + where);
            c.refs.push_back({e.sname, placement(e, pts[0]), static_cast<int>(cols),
                              static_cast<int>(rows), col.x / cols, row.y / rows});
        }
    }

    std::unique_ptr<Library> build(const std::string& libname) {
        auto lib = std::make_unique<Library>(libname);
        try {
            for (const RawCell& rc : cells_) lib->new_cell(rc.name);
            for (const RawCell& rc : cells_) {
                Cell& c = *lib->find(rc.name);
                for (const Shape& s : rc.shapes) c.add_polygon(s.layer, s.poly);
                for (const Label& l : rc.labels) c.add_label(l.layer, l.at, l.text);
                for (const RawRef& r : rc.refs) {
                    const Cell* child = lib->find(r.sname);
                    if (!child) fail("cell " + rc.name + " references unknown cell " + r.sname);
                    c.add_array(*child, r.xf, r.cols, r.rows, r.col_pitch, r.row_pitch);
                }
            }
            lib->cells_bottom_up();  // throws on a reference cycle
        } catch (const std::logic_error& e) {  // invalid_argument is a logic_error too
            fail(e.what());
        }
        return lib;
    }

    std::vector<std::uint8_t> b_;
    std::size_t pos_ = 0;
    std::vector<RawCell> cells_;
};

}  // namespace

std::unique_ptr<Library> read_gds(const std::string& path) {
    std::ifstream f(path, std::ios::binary);
    if (!f) fail("cannot open " + path);
    std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(f)),
                                    std::istreambuf_iterator<char>());
    return Parser(std::move(bytes)).run();
}

}  // namespace yabis::geom

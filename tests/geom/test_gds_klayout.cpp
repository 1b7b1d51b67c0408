// Writes the sample library plus an expected.json of what a correct reader must see, then
// runs klayout_readback.py (KLayout's own GDS reader) to compare. Interpreter: $PYTHON_EXE,
// default YABIS_DEFAULT_PYTHON (CMake reads it from flow/tools.env). Fails when the
// interpreter is missing.
#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

#include "check.h"
#include "geom/gds_writer.h"
#include "sample_library.h"

using namespace yabis::geom;

namespace {

std::string quote(const std::string& s) {  // JSON string; our names are plain ASCII
    std::string out = "\"";
    for (char c : s) {
        if (c == '"' || c == '\\') out += '\\';
        out += c;
    }
    return out + "\"";
}

std::string layer_key(Layer l) {
    return quote(std::to_string(l.layer) + "/" + std::to_string(l.datatype));
}

std::string points(const Polygon& p) {
    std::ostringstream o;
    o << "[";
    for (std::size_t i = 0; i < p.pts.size(); ++i)
        o << (i ? "," : "") << "[" << p.pts[i].x << "," << p.pts[i].y << "]";
    return o.str() + "]";
}

std::string label(const Label& l) {
    std::ostringstream o;
    o << "[" << layer_key(l.layer) << "," << quote(l.text) << "," << l.at.x << "," << l.at.y << "]";
    return o.str();
}

template <typename T, typename F>
std::string list(const std::vector<T>& v, F f) {
    std::string s = "[";
    for (std::size_t i = 0; i < v.size(); ++i) s += (i ? "," : "") + f(v[i]);
    return s + "]";
}

const std::vector<Layer> kShapeLayers{yabis_test::kActiv, yabis_test::kGatPoly,
                                      yabis_test::kMetal1, yabis_test::kMetal2};
const std::vector<Layer> kTextLayers{yabis_test::kMetal1Text, yabis_test::kMetal2Text};

std::string cell_json(const Cell& c) {
    std::ostringstream o;
    o << "{\"shapes\":{";
    for (std::size_t k = 0; k < kShapeLayers.size(); ++k) {
        std::vector<Polygon> polys;
        for (const Shape& s : c.shapes())
            if (s.layer == kShapeLayers[k]) polys.push_back(s.poly);
        o << (k ? "," : "") << layer_key(kShapeLayers[k]) << ":" << list(polys, points);
    }
    o << "},\"texts\":" << list(c.labels(), label) << ",\"insts\":[";
    for (std::size_t i = 0; i < c.instances().size(); ++i) {
        const Instance& in = c.instances()[i];
        o << (i ? "," : "") << "{\"cell\":" << quote(in.cell->name())
          << ",\"mirror\":" << (is_mirrored(in.xf.orient) ? "true" : "false")
          << ",\"rot\":" << quarter_turns(in.xf.orient) << ",\"x\":" << in.xf.offset.x
          << ",\"y\":" << in.xf.offset.y << ",\"cols\":" << in.cols << ",\"rows\":" << in.rows
          << ",\"col_pitch\":" << (in.cols > 1 ? in.col_pitch : 0)
          << ",\"row_pitch\":" << (in.rows > 1 ? in.row_pitch : 0) << "}";
    }
    o << "]}";
    return o.str();
}

std::string expected_json(const Library& lib, const Cell& top) {
    std::ostringstream o;
    o << "{\"dbu\":0.001,\"libname\":" << quote(lib.name()) << ",\"top\":" << quote(top.name())
      << ",\"cells\":{";
    for (std::size_t i = 0; i < lib.cells().size(); ++i)
        o << (i ? "," : "") << quote(lib.cells()[i]->name()) << ":" << cell_json(*lib.cells()[i]);
    o << "},\"flat\":{";
    for (std::size_t k = 0; k < kShapeLayers.size(); ++k)
        o << (k ? "," : "") << layer_key(kShapeLayers[k]) << ":"
          << list(top.flat_polygons(kShapeLayers[k]), points);
    o << "},\"flat_texts\":{";
    for (std::size_t k = 0; k < kTextLayers.size(); ++k)
        o << (k ? "," : "") << layer_key(kTextLayers[k]) << ":"
          << list(top.flat_labels(kTextLayers[k]), label);
    const Rect b = top.bbox();
    o << "},\"bbox\":[" << b.x0 << "," << b.y0 << "," << b.x1 << "," << b.y1 << "]}\n";
    return o.str();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: %s klayout_readback.py out_dir\n", argv[0]);
        return 2;
    }
    const std::string script = argv[1], dir = argv[2];
    const char* env = std::getenv("PYTHON_EXE");
    const std::string python = env && *env ? env : YABIS_DEFAULT_PYTHON;
    if (access(python.c_str(), X_OK) != 0) {
        // A missing reader is a failure: nothing in the suite may be skipped.
        std::fprintf(stderr, "geom_gds_klayout: FAIL, no interpreter at %s\n", python.c_str());
        return 1;
    }

    const auto lib = yabis_test::make_sample_library();
    const std::string gds = dir + "/geom_klayout.gds", json = dir + "/geom_klayout_expected.json";
    write_gds(*lib, gds);
    std::ofstream(json) << expected_json(*lib, *lib->find("top"));

    const std::string cmd = "'" + python + "' '" + script + "' '" + gds + "' '" + json + "'";
    const int rc = std::system(cmd.c_str());
    CHECK(rc != -1 && WIFEXITED(rc) && WEXITSTATUS(rc) == 0);
    return yabis_test::report("geom_gds_klayout");
}

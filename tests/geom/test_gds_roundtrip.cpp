// Write the sample library, read it back with our reader, compare every element, and
// check that re-writing what was read gives identical bytes.
#include <cstdio>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>

#include "check.h"
#include "geom/gds_reader.h"
#include "geom/gds_records.h"
#include "geom/gds_writer.h"
#include "sample_library.h"

using namespace yabis::geom;

namespace {

std::vector<std::uint8_t> slurp(const std::string& path) {
    std::ifstream f(path, std::ios::binary);
    return {std::istreambuf_iterator<char>(f), std::istreambuf_iterator<char>()};
}

void spit(const std::string& path, const std::vector<std::uint8_t>& b) {
    std::ofstream f(path, std::ios::binary | std::ios::trunc);
    f.write(reinterpret_cast<const char*>(b.data()), static_cast<std::streamsize>(b.size()));
}

void compare_cells(const Cell& a, const Cell& b) {
    CHECK_EQ(a.name(), b.name());
    CHECK_EQ(a.shapes().size(), b.shapes().size());
    for (std::size_t i = 0; i < std::min(a.shapes().size(), b.shapes().size()); ++i) {
        CHECK(a.shapes()[i].layer == b.shapes()[i].layer);
        CHECK(a.shapes()[i].poly == b.shapes()[i].poly);
    }
    CHECK(a.labels() == b.labels());
    CHECK_EQ(a.instances().size(), b.instances().size());
    for (std::size_t i = 0; i < std::min(a.instances().size(), b.instances().size()); ++i) {
        const Instance& x = a.instances()[i];
        const Instance& y = b.instances()[i];
        CHECK_EQ(x.cell->name(), y.cell->name());
        CHECK(x.xf == y.xf);
        CHECK_EQ(x.cols, y.cols);
        CHECK_EQ(x.rows, y.rows);
        if (x.cols > 1) CHECK_EQ(x.col_pitch, y.col_pitch);
        if (x.rows > 1) CHECK_EQ(x.row_pitch, y.row_pitch);
    }
    CHECK_EQ(a.bbox(), b.bbox());
}

void test_real8() {
    using gds::decode_real8;
    using gds::encode_real8;
    CHECK_EQ(encode_real8(0.0), 0u);
    CHECK_EQ(encode_real8(1.0), 0x4110000000000000ULL);
    CHECK_EQ(encode_real8(0.5), 0x4080000000000000ULL);
    CHECK_EQ(encode_real8(-2.0), 0xC120000000000000ULL);
    CHECK_EQ(encode_real8(90.0), 0x425A000000000000ULL);
    CHECK_EQ(encode_real8(1e-3) >> 32, 0x3E418937ULL);  // well-known leading bytes
    CHECK_EQ(encode_real8(1e-9) >> 32, 0x3944B82FULL);
    for (double v : {1e-3, 1e-9, 0.1, 180.0, 270.0, 123456.789, -7.25e-12, 1e30})
        CHECK_EQ(decode_real8(encode_real8(v)), v);  // lossless for doubles
}

void test_bytes(const std::vector<std::uint8_t>& b) {
    // HEADER 600, then BGNLIB (28 bytes) with year 2026 in both timestamps.
    const std::vector<std::uint8_t> head{0x00, 0x06, 0x00, 0x02, 0x02, 0x58,
                                         0x00, 0x1C, 0x01, 0x02, 0x07, 0xEA};
    CHECK(b.size() > head.size() && std::equal(head.begin(), head.end(), b.begin()));
    CHECK(b[6 + 4 + 12] == 0x07 && b[6 + 4 + 13] == 0xEA);
    // Ends with ENDLIB.
    const std::vector<std::uint8_t> tail{0x00, 0x04, 0x04, 0x00};
    CHECK(std::equal(tail.begin(), tail.end(), b.end() - 4));
    // Every record has even length and the chain ends exactly at the end of the file.
    std::size_t pos = 0, n = 0;
    while (pos < b.size()) {
        const std::size_t len = (std::size_t{b[pos]} << 8) | b[pos + 1];
        CHECK(len >= 4 && len % 2 == 0);
        if (len < 4) break;
        pos += len;
        ++n;
    }
    CHECK_EQ(pos, b.size());
    CHECK(n > 50);
}

void test_errors(const std::string& dir, const std::vector<std::uint8_t>& good) {
    CHECK_THROWS(read_gds(dir + "/does_not_exist.gds"), std::runtime_error);
    const std::string bad = dir + "/geom_roundtrip_bad.gds";
    spit(bad, {});
    CHECK_THROWS(read_gds(bad), std::runtime_error);
    spit(bad, std::vector<std::uint8_t>(good.begin(), good.begin() + good.size() / 2));
    CHECK_THROWS(read_gds(bad), std::runtime_error);  // truncated
    spit(bad, {0x00, 0x03, 0x00, 0x02});
    CHECK_THROWS(read_gds(bad), std::runtime_error);  // odd record length
    std::vector<std::uint8_t> no_header(good.begin() + 6, good.end());
    spit(bad, no_header);
    CHECK_THROWS(read_gds(bad), std::runtime_error);

    // Off-grid shapes and placements are refused by the writer.
    Library lib("offgrid");
    Cell& c = lib.new_cell("c");
    c.add_rect({1, 0}, Rect(0, 0, 12, 10));
    CHECK_THROWS(write_gds(lib, bad), std::invalid_argument);
    Library lib2("offgrid2");
    Cell& leaf = lib2.new_cell("leaf");
    leaf.add_rect({1, 0}, Rect(-5, -5, 10, 10));
    Cell& top = lib2.new_cell("top");
    top.add_instance(leaf, Transform::translate(3, 0));
    CHECK_THROWS(write_gds(lib2, top, bad), std::invalid_argument);
    Library lib3("offgrid3");
    Cell& leaf3 = lib3.new_cell("leaf");
    leaf3.add_rect({1, 0}, Rect(-5, -5, 10, 10));
    lib3.new_cell("top").add_array(leaf3, {}, 2, 2, 100, 101);
    CHECK_THROWS(write_gds(lib3, bad), std::invalid_argument);
    // Off-grid labels are allowed.
    Library lib4("label");
    lib4.new_cell("c").add_label({8, 25}, {1, 1}, "X");
    write_gds(lib4, bad);
    CHECK_EQ(read_gds(bad)->find("c")->labels()[0].at, (Point{1, 1}));
    // Unwritable path.
    CHECK_THROWS(write_gds(lib4, dir + "/no/such/dir/x.gds"), std::runtime_error);
    std::remove(bad.c_str());
}

}  // namespace

int main(int argc, char** argv) {
    const std::string dir = argc > 1 ? argv[1] : ".";
    test_real8();

    const auto lib = yabis_test::make_sample_library();
    const std::string path = dir + "/geom_roundtrip.gds";
    write_gds(*lib, path);
    const std::vector<std::uint8_t> bytes = slurp(path);
    test_bytes(bytes);

    const auto back = read_gds(path);
    CHECK_EQ(back->name(), lib->name());
    CHECK_EQ(back->cells().size(), lib->cells().size());
    for (const auto& c : lib->cells()) {
        const Cell* r = back->find(c->name());
        CHECK(r != nullptr);
        if (r) compare_cells(*c, *r);
    }
    // Flattened view agrees too (checks array and transform decoding end to end).
    const Cell& top0 = *lib->find("top");
    const Cell& top1 = *back->find("top");
    for (Layer l : {yabis_test::kActiv, yabis_test::kGatPoly, yabis_test::kMetal1,
                    yabis_test::kMetal2})
        CHECK(top0.flat_polygons(l) == top1.flat_polygons(l));
    CHECK(top0.flat_labels(yabis_test::kMetal1Text) == top1.flat_labels(yabis_test::kMetal1Text));

    // Re-writing what was read gives the same bytes.
    const std::string again = dir + "/geom_roundtrip_again.gds";
    write_gds(*back, again);
    CHECK(slurp(again) == bytes);

    // Writing one top cell keeps only its hierarchy.
    const std::string sub = dir + "/geom_roundtrip_mid.gds";
    write_gds(*lib, *lib->find("mid"), sub);
    const auto part = read_gds(sub);
    CHECK_EQ(part->cells().size(), 2u);
    CHECK(part->find("leaf") && part->find("mid") && !part->find("top"));
    CHECK_EQ(part->cells().front()->name(), std::string("leaf"));  // children first

    test_errors(dir, bytes);
    return yabis_test::report("geom_gds_roundtrip");
}

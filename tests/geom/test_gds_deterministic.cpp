// Two writes of the same design, and of two separately built copies, are byte-identical;
// a write of unchanged bytes leaves the file untouched.
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "check.h"
#include "geom/gds_writer.h"
#include "sample_library.h"

using namespace yabis::geom;

namespace {
std::vector<char> slurp(const std::string& path) {
    std::ifstream f(path, std::ios::binary);
    return {std::istreambuf_iterator<char>(f), std::istreambuf_iterator<char>()};
}
}  // namespace

int main(int argc, char** argv) {
    const std::string dir = argc > 1 ? argv[1] : ".";
    const auto a = yabis_test::make_sample_library();
    const auto b = yabis_test::make_sample_library();
    const std::string p1 = dir + "/geom_det_1.gds", p2 = dir + "/geom_det_2.gds",
                      p3 = dir + "/geom_det_3.gds";
    write_gds(*a, p1);
    write_gds(*a, p2);
    write_gds(*b, p3);
    const std::vector<char> x = slurp(p1);
    CHECK(!x.empty());
    CHECK(x == slurp(p2));
    CHECK(x == slurp(p3));

    write_gds(*a, *a->find("top"), p1);
    write_gds(*b, *b->find("top"), p2);
    CHECK(slurp(p1) == slurp(p2));
    CHECK(slurp(p1) != x);  // "unused" is left out

    // A different timestamp changes the bytes (so the fixed one is really used).
    GdsOptions opt;
    opt.year = 2027;
    write_gds(*a, p3, opt);
    CHECK(slurp(p3) != x);

    // Writing the same bytes again leaves the file (and its time stamp) alone; other bytes
    // replace it.
    const auto old_time = std::filesystem::file_time_type::clock::now() - std::chrono::hours(1);
    write_gds(*a, p1);
    std::filesystem::last_write_time(p1, old_time);
    write_gds(*a, p1);
    CHECK(std::filesystem::last_write_time(p1) == old_time);
    write_gds(*a, p1, opt);
    CHECK(std::filesystem::last_write_time(p1) != old_time);
    CHECK(slurp(p1) == slurp(p3));
    return yabis_test::report("geom_gds_deterministic");
}

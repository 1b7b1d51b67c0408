#include "geom/gds_records.h"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace yabis::geom::gds {

std::uint64_t encode_real8(double v) {
    if (v == 0.0) return 0;
    if (!std::isfinite(v)) throw std::out_of_range("GDS real: not finite");
    std::uint64_t sign = v < 0 ? (std::uint64_t{1} << 63) : 0;
    double m = std::fabs(v);
    int e = 64;
    // Scaling by 16 is exact in binary, so the fraction keeps every bit of v.
    while (m >= 1.0) { m /= 16.0; ++e; }
    while (m < 1.0 / 16.0) { m *= 16.0; --e; }
    if (e < 0 || e > 127) throw std::out_of_range("GDS real: exponent out of range");
    // m >= 1/16 has binary exponent >= -4, so m * 2^56 is an integer below 2^56.
    const auto frac = static_cast<std::uint64_t>(std::ldexp(m, 56));
    return sign | (static_cast<std::uint64_t>(e) << 56) | frac;
}

double decode_real8(std::uint64_t bits) {
    const bool neg = (bits >> 63) & 1;
    const int e = static_cast<int>((bits >> 56) & 0x7F);
    const std::uint64_t frac = bits & ((std::uint64_t{1} << 56) - 1);
    const double m = std::ldexp(static_cast<double>(frac), -56 + 4 * (e - 64));
    return neg ? -m : m;
}

void RecordWriter::head(Rec r, DataType t, std::size_t payload) {
    const std::size_t len = payload + 4;
    if (len > 0xFFFF) throw std::length_error(std::string("GDS record too long: ") + rec_name(r));
    put(len, 2);
    buf_.push_back(r);
    buf_.push_back(t);
}

void RecordWriter::put(std::uint64_t v, int nbytes) {
    for (int i = nbytes - 1; i >= 0; --i) buf_.push_back(static_cast<std::uint8_t>(v >> (8 * i)));
}

void RecordWriter::none(Rec r) { head(r, NODATA, 0); }

void RecordWriter::int2(Rec r, const std::vector<std::int64_t>& v) {
    head(r, INT2, 2 * v.size());
    for (std::int64_t x : v) {
        if (x < std::numeric_limits<std::int16_t>::min() || x > std::numeric_limits<std::int16_t>::max())
            throw std::out_of_range(std::string("GDS int2 out of range in ") + rec_name(r));
        put(static_cast<std::uint16_t>(static_cast<std::int16_t>(x)), 2);
    }
}

void RecordWriter::int4(Rec r, const std::vector<std::int64_t>& v) {
    head(r, INT4, 4 * v.size());
    for (std::int64_t x : v) {
        if (x < std::numeric_limits<std::int32_t>::min() || x > std::numeric_limits<std::int32_t>::max())
            throw std::out_of_range(std::string("GDS int4 out of range in ") + rec_name(r));
        put(static_cast<std::uint32_t>(static_cast<std::int32_t>(x)), 4);
    }
}

void RecordWriter::real8(Rec r, const std::vector<double>& v) {
    head(r, REAL8, 8 * v.size());
    for (double x : v) put(encode_real8(x), 8);
}

void RecordWriter::bits(Rec r, std::uint16_t v) {
    head(r, BITARRAY, 2);
    put(v, 2);
}

void RecordWriter::ascii(Rec r, const std::string& s) {
    const std::size_t n = s.size() + (s.size() % 2);
    head(r, ASCII, n);
    buf_.insert(buf_.end(), s.begin(), s.end());
    if (n != s.size()) buf_.push_back(0);
}

Record read_record(const std::vector<std::uint8_t>& b, std::size_t& pos) {
    if (pos + 4 > b.size()) throw std::runtime_error("GDS: truncated record header");
    const std::size_t len = (std::size_t{b[pos]} << 8) | b[pos + 1];
    if (len < 4 || len % 2) throw std::runtime_error("GDS: bad record length");
    if (pos + len > b.size()) throw std::runtime_error("GDS: truncated record");
    Record r{static_cast<Rec>(b[pos + 2]), static_cast<DataType>(b[pos + 3]), {}, {}, {}};
    const std::size_t p0 = pos + 4, n = len - 4;
    auto be = [&](std::size_t at, int nbytes) {
        std::uint64_t v = 0;
        for (int i = 0; i < nbytes; ++i) v = (v << 8) | b[at + i];
        return v;
    };
    switch (r.dtype) {
        case NODATA: break;
        case BITARRAY:  // flags: keep unsigned so bit 15 reads as 0x8000
            for (std::size_t i = 0; i < n; i += 2) r.ints.push_back(static_cast<std::int64_t>(be(p0 + i, 2)));
            break;
        case INT2:
            for (std::size_t i = 0; i < n; i += 2)
                r.ints.push_back(static_cast<std::int16_t>(be(p0 + i, 2)));
            break;
        case INT4:
            if (n % 4) throw std::runtime_error("GDS: INT4 payload not a multiple of 4");
            for (std::size_t i = 0; i < n; i += 4)
                r.ints.push_back(static_cast<std::int32_t>(be(p0 + i, 4)));
            break;
        case REAL8:
            if (n % 8) throw std::runtime_error("GDS: REAL8 payload not a multiple of 8");
            for (std::size_t i = 0; i < n; i += 8) r.reals.push_back(decode_real8(be(p0 + i, 8)));
            break;
        case ASCII:
            r.text.assign(b.begin() + static_cast<std::ptrdiff_t>(p0),
                          b.begin() + static_cast<std::ptrdiff_t>(p0 + n));
            while (!r.text.empty() && r.text.back() == '\0') r.text.pop_back();
            break;
        default: break;  // REAL4 and unknown types: payload skipped
    }
    pos += len;
    return r;
}

const char* rec_name(Rec r) {
    switch (r) {
        case HEADER: return "HEADER"; case BGNLIB: return "BGNLIB"; case LIBNAME: return "LIBNAME";
        case UNITS: return "UNITS"; case ENDLIB: return "ENDLIB"; case BGNSTR: return "BGNSTR";
        case STRNAME: return "STRNAME"; case ENDSTR: return "ENDSTR"; case BOUNDARY: return "BOUNDARY";
        case PATH: return "PATH"; case SREF: return "SREF"; case AREF: return "AREF";
        case TEXT: return "TEXT"; case LAYER: return "LAYER"; case DATATYPE: return "DATATYPE";
        case WIDTH: return "WIDTH"; case XY: return "XY"; case ENDEL: return "ENDEL";
        case SNAME: return "SNAME"; case COLROW: return "COLROW"; case NODE: return "NODE";
        case TEXTTYPE: return "TEXTTYPE"; case PRESENTATION: return "PRESENTATION";
        case STRING: return "STRING"; case STRANS: return "STRANS"; case MAG: return "MAG";
        case ANGLE: return "ANGLE"; case PATHTYPE: return "PATHTYPE"; case ELFLAGS: return "ELFLAGS";
        case NODETYPE: return "NODETYPE"; case PROPATTR: return "PROPATTR";
        case PROPVALUE: return "PROPVALUE"; case BOX: return "BOX"; case BOXTYPE: return "BOXTYPE";
        case PLEX: return "PLEX";
    }
    return "record";
}

}  // namespace yabis::geom::gds

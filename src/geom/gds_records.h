// GDSII stream records: type codes, the 8-byte real, and record-level encode/decode.
// Shared by gds_writer and gds_reader; knows nothing about cells.
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

namespace yabis::geom::gds {

// Record type (high byte of the 2-byte record id); the data type is the low byte.
enum Rec : std::uint8_t {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04,
    BGNSTR = 0x05, STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, PATH = 0x09,
    SREF = 0x0A, AREF = 0x0B, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, WIDTH = 0x0F,
    XY = 0x10, ENDEL = 0x11, SNAME = 0x12, COLROW = 0x13, NODE = 0x15, TEXTTYPE = 0x16,
    PRESENTATION = 0x17, STRING = 0x19, STRANS = 0x1A, MAG = 0x1B, ANGLE = 0x1C,
    PATHTYPE = 0x21, ELFLAGS = 0x26, NODETYPE = 0x2A, PROPATTR = 0x2B, PROPVALUE = 0x2C,
    BOX = 0x2D, BOXTYPE = 0x2E, PLEX = 0x2F,
};

enum DataType : std::uint8_t { NODATA = 0, BITARRAY = 1, INT2 = 2, INT4 = 3, REAL8 = 5, ASCII = 6 };

constexpr std::uint16_t kStransReflect = 0x8000;  // mirror about x, before rotation
constexpr std::uint16_t kStransAbsMask = 0x0006;  // absolute mag/angle: not supported

// GDS real: sign bit, 7-bit base-16 exponent in excess 64, 56-bit fraction in [1/16, 1).
// Every double whose exponent fits converts losslessly (53 bits < 56); 0 is all zero bytes.
std::uint64_t encode_real8(double v);
double decode_real8(std::uint64_t bits);

// Appends big-endian records to a byte buffer. Throws std::length_error when a record
// exceeds the 65535-byte limit, std::out_of_range when a value does not fit its field.
class RecordWriter {
public:
    void none(Rec r);
    void int2(Rec r, const std::vector<std::int64_t>& v);
    void int4(Rec r, const std::vector<std::int64_t>& v);
    void real8(Rec r, const std::vector<double>& v);
    void bits(Rec r, std::uint16_t v);
    void ascii(Rec r, const std::string& s);  // NUL-padded to even length
    const std::vector<std::uint8_t>& bytes() const { return buf_; }

private:
    void head(Rec r, DataType t, std::size_t payload);
    void put(std::uint64_t v, int nbytes);
    std::vector<std::uint8_t> buf_;
};

// One record as read: type, data type and decoded payload.
struct Record {
    Rec type;
    DataType dtype;
    std::vector<std::int64_t> ints;   // INT2, INT4, BITARRAY
    std::vector<double> reals;        // REAL8
    std::string text;                 // ASCII, trailing NULs removed
};

// Reads the record at bytes[pos] and advances pos. Throws std::runtime_error when the
// record is truncated, has a length below 4 or odd, or a payload size its type forbids.
Record read_record(const std::vector<std::uint8_t>& bytes, std::size_t& pos);

const char* rec_name(Rec r);  // for error messages

}  // namespace yabis::geom::gds

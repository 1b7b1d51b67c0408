// A cell: shapes, labels and placed instances of other cells (a GDS structure).
#pragma once

#include <string>
#include <vector>

#include "geom/label.h"
#include "geom/layer.h"
#include "geom/polygon.h"
#include "geom/rect.h"
#include "geom/transform.h"

namespace yabis::geom {

struct Shape {
    Layer layer;
    Polygon poly;  // rects are stored as 4-point polygons (Polygon::from_rect)
};

class Cell;

// A placement of `cell`, optionally as a cols x rows array. Element (i, j), 0 <= i < cols,
// 0 <= j < rows, maps a child point p to  xf.apply(p) + (i*col_pitch, j*row_pitch):
// the pitches are displacements in the PARENT's coordinates, along x and y only, whatever
// the orientation. Written as an SREF when cols*rows == 1, else as an AREF whose lattice
// vectors are (cols*col_pitch, 0) and (0, rows*row_pitch).
// `cell` is not owned: it lives in a Library, which must outlive this instance.
struct Instance {
    const Cell* cell = nullptr;
    Transform xf;
    int cols = 1, rows = 1;
    Coord col_pitch = 0, row_pitch = 0;

    Transform element(int i, int j) const;  // transform of array element (i, j)
};

class Cell {
public:
    explicit Cell(std::string name);
    const std::string& name() const;

    // add_rect throws std::invalid_argument on an empty rect, add_polygon on fewer than
    // 3 points: a degenerate boundary is always a bug upstream, and KLayout drops it.
    void add_rect(Layer layer, const Rect& r);
    void add_polygon(Layer layer, Polygon poly);
    void add_label(Layer layer, Point at, std::string text);
    // Throws std::invalid_argument when c is this cell, or cols/rows < 1.
    void add_instance(const Cell& c, Transform xf);
    void add_array(const Cell& c, Transform xf, int cols, int rows, Coord col_pitch,
                   Coord row_pitch);

    // Moves everything this cell holds (shapes, labels, instance origins) by (dx, dy):
    // a generator that draws around a core at (0, 0) can put its boundary's corner there.
    void translate(Coord dx, Coord dy);

    const std::vector<Shape>& shapes() const;
    const std::vector<Label>& labels() const;
    const std::vector<Instance>& instances() const;

    // Bounding box of all shapes (labels excluded), recursively through instances and
    // arrays. Rect() when the hierarchy holds no shape; has_shapes() tells the two apart.
    Rect bbox() const;
    bool has_shapes() const;

    // Every polygon / label on `layer`, recursively, in this cell's coordinates.
    std::vector<Polygon> flat_polygons(Layer layer) const;
    std::vector<Label> flat_labels(Layer layer) const;
    std::vector<Rect> flat_rects(Layer layer) const;  // bbox of each flat polygon

private:
    std::string name_;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Instance> instances_;
};

}  // namespace yabis::geom

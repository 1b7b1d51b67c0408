#include "geom/cell.h"

#include <optional>
#include <stdexcept>

namespace yabis::geom {

namespace {

std::optional<Rect> bbox_of(const Cell& cell) {
    std::optional<Rect> box;
    auto add = [&box](const Rect& r) { box = box ? box->united(r) : r; };
    for (const Shape& s : cell.shapes()) add(s.poly.bbox());
    for (const Instance& inst : cell.instances()) {
        const std::optional<Rect> child = bbox_of(*inst.cell);
        if (!child) continue;
        // Orthogonal transforms map boxes to boxes, so the array's box is the first and
        // last element's boxes united: no need to visit every element.
        add(inst.element(0, 0).apply(*child));
        add(inst.element(inst.cols - 1, inst.rows - 1).apply(*child));
    }
    return box;
}

// Calls f(shape or label, transform to top) for every item of this cell and below.
template <typename F>
void visit(const Cell& cell, const Transform& to_top, const F& f) {
    f(cell, to_top);
    for (const Instance& inst : cell.instances())
        for (int j = 0; j < inst.rows; ++j)
            for (int i = 0; i < inst.cols; ++i)
                visit(*inst.cell, inst.element(i, j).then(to_top), f);
}

}  // namespace

Transform Instance::element(int i, int j) const {
    return xf.then(Transform::translate(i * col_pitch, j * row_pitch));
}

Cell::Cell(std::string name) : name_(std::move(name)) {}

const std::string& Cell::name() const { return name_; }

void Cell::add_rect(Layer layer, const Rect& r) {
    if (r.empty())
        throw std::invalid_argument("Cell " + name_ + ": empty rect on layer " +
                                    std::to_string(layer.layer) + "/" +
                                    std::to_string(layer.datatype));
    shapes_.push_back({layer, Polygon::from_rect(r)});
}

void Cell::add_polygon(Layer layer, Polygon poly) {
    if (poly.pts.size() < 3)
        throw std::invalid_argument("Cell " + name_ + ": polygon with fewer than 3 points");
    shapes_.push_back({layer, std::move(poly)});
}

void Cell::add_label(Layer layer, Point at, std::string text) {
    labels_.push_back({layer, at, std::move(text)});
}

void Cell::translate(Coord dx, Coord dy) {
    const Transform t = Transform::translate(dx, dy);
    for (auto& s : shapes_) s.poly = t.apply(s.poly);
    for (auto& l : labels_) l.at = t.apply(l.at);
    for (auto& i : instances_) i.xf = i.xf.then(t);
}

void Cell::add_instance(const Cell& c, Transform xf) { add_array(c, xf, 1, 1, 0, 0); }

void Cell::add_array(const Cell& c, Transform xf, int cols, int rows, Coord col_pitch,
                     Coord row_pitch) {
    if (&c == this) throw std::invalid_argument("Cell " + name_ + ": instance of itself");
    if (cols < 1 || rows < 1)
        throw std::invalid_argument("Cell " + name_ + ": array needs cols, rows >= 1");
    instances_.push_back({&c, xf, cols, rows, col_pitch, row_pitch});
}

const std::vector<Shape>& Cell::shapes() const { return shapes_; }
const std::vector<Label>& Cell::labels() const { return labels_; }
const std::vector<Instance>& Cell::instances() const { return instances_; }

Rect Cell::bbox() const { return bbox_of(*this).value_or(Rect()); }

bool Cell::has_shapes() const { return bbox_of(*this).has_value(); }

std::vector<Polygon> Cell::flat_polygons(Layer layer) const {
    std::vector<Polygon> out;
    visit(*this, Transform{}, [&](const Cell& c, const Transform& xf) {
        for (const Shape& s : c.shapes())
            if (s.layer == layer) out.push_back(xf.apply(s.poly));
    });
    return out;
}

std::vector<Label> Cell::flat_labels(Layer layer) const {
    std::vector<Label> out;
    visit(*this, Transform{}, [&](const Cell& c, const Transform& xf) {
        for (const Label& l : c.labels())
            if (l.layer == layer) out.push_back({l.layer, xf.apply(l.at), l.text});
    });
    return out;
}

std::vector<Rect> Cell::flat_rects(Layer layer) const {
    std::vector<Rect> out;
    for (const Polygon& p : flat_polygons(layer)) out.push_back(p.bbox());
    return out;
}

}  // namespace yabis::geom

// A library owns cells (a GDS library). Cells never move once created, so Instance
// pointers into a Library stay valid for the Library's lifetime.
#pragma once

#include <memory>
#include <string>
#include <unordered_map>
#include <vector>

#include "geom/cell.h"

namespace yabis::geom {

class Library {
public:
    explicit Library(std::string name);
    const std::string& name() const;

    Cell& new_cell(std::string name);  // throws std::invalid_argument on a duplicate name
    const Cell* find(const std::string& name) const;  // nullptr when absent
    Cell* find(const std::string& name);

    const std::vector<std::unique_ptr<Cell>>& cells() const;  // creation order

    // top and every cell it references, each once, children before parents (the order a
    // GDS file wants). Throws std::logic_error on a reference cycle.
    std::vector<const Cell*> cells_under(const Cell& top) const;
    // All cells of the library in the same children-first order.
    std::vector<const Cell*> cells_bottom_up() const;

private:
    std::string name_;
    std::vector<std::unique_ptr<Cell>> cells_;
    std::unordered_map<std::string, Cell*> by_name_;  // lookup only; cells_ fixes the order
};

}  // namespace yabis::geom

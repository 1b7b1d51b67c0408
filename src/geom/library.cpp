#include "geom/library.h"

#include <set>
#include <stdexcept>

namespace yabis::geom {

namespace {

// Depth-first post-order; `open` holds the cells on the current path to catch cycles.
void post_order(const Cell& c, std::set<const Cell*>& done, std::set<const Cell*>& open,
                std::vector<const Cell*>& out) {
    if (done.count(&c)) return;
    if (!open.insert(&c).second)
        throw std::logic_error("Library: reference cycle through cell " + c.name());
    for (const Instance& inst : c.instances()) post_order(*inst.cell, done, open, out);
    open.erase(&c);
    done.insert(&c);
    out.push_back(&c);
}

}  // namespace

Library::Library(std::string name) : name_(std::move(name)) {}

const std::string& Library::name() const { return name_; }

Cell& Library::new_cell(std::string name) {
    if (find(name)) throw std::invalid_argument("Library " + name_ + ": duplicate cell " + name);
    cells_.push_back(std::make_unique<Cell>(std::move(name)));
    by_name_[cells_.back()->name()] = cells_.back().get();
    return *cells_.back();
}

const Cell* Library::find(const std::string& name) const {
    const auto it = by_name_.find(name);
    return it == by_name_.end() ? nullptr : it->second;
}

Cell* Library::find(const std::string& name) {
    const auto it = by_name_.find(name);
    return it == by_name_.end() ? nullptr : it->second;
}

const std::vector<std::unique_ptr<Cell>>& Library::cells() const { return cells_; }

std::vector<const Cell*> Library::cells_under(const Cell& top) const {
    std::set<const Cell*> done, open;
    std::vector<const Cell*> out;
    post_order(top, done, open, out);
    return out;
}

std::vector<const Cell*> Library::cells_bottom_up() const {
    std::set<const Cell*> done, open;
    std::vector<const Cell*> out;
    for (const auto& c : cells_) post_order(*c, done, open, out);
    return out;
}

}  // namespace yabis::geom

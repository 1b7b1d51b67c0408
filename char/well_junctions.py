"""Well junctions of yb_monitored that Magic does not extract (it adds no well diodes), as
SPICE lines for the extracted bench, sized from the drawn layout (hierarchical GDS).

- The chains' isolated p-well (nBuLay AND NOT NWell in yb_chains_iso) to its NWell/nBuLay
  (VNW): bottom area and side perimeter with the capacitance coefficients of the kit's
  dpwdnw model (dincaparea_mod: cj, cjsw, mj, mjsw, vj, php), taken at the operating reverse
  bias as a linear capacitor. The kit's full isolbox diode sends ngspice's operating point to
  a false solution when the well is held through the sensor's tie (char/sensor/DESIGN.md).
- The NMOS sensor's own isolated p-well (its M1 / M9, on VPW) to its ring, which is VDD.
- The chains' NWell/nBuLay (VNW) to the substrate: the kit's ddnwpsub, w x l of the nBuLay.
- The PMOS sensor's monitored NWell island (on VNW) to the substrate: ddnwpsub, its w x l
  (the island is the NWell that holds the sensor's own well tie, landmark tie.cont).
"""
import json
import os

# dincaparea_mod of the kit's diodes.lib (dpwdnw), per um^2 and per um (scaling 1e-6)
CJ, CJSW, MJ, MJSW, VJ, PHP = 967.2e-18, 436e-18, 0.3436, 0.3234, 0.7312, 0.7036


def cap_dpwdnw(area_um2, perim_um, v_rev):
    """Junction capacitance (F) of the p-well/nBuLay junction at reverse bias v_rev."""
    return (CJ * area_um2 / (1 + v_rev / VJ) ** MJ +
            CJSW * perim_um / (1 + v_rev / PHP) ** MJSW)


def _region(ly, cell, layer):
    import klayout.db as db
    return db.Region(cell.begin_shapes_rec(ly.layer(layer, 0))).merged()


def measure(gds, marks_p=None):
    """Areas (um^2), perimeters and boxes (um) of the wells, from the hierarchical GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    dbu = ly.dbu
    cell = {c.name: c for c in ly.each_cell()}
    out = {}
    for name, key in (("yb_chains_iso", "chains"), ("yb_bbics_n", "sensor_n")):
        c = cell[name]
        nbl, nw = _region(ly, c, 32), _region(ly, c, 31)
        iso = nbl - nw
        b = nbl.bbox()
        out[key] = {"pwell_area_um2": iso.area() * dbu * dbu,
                    "pwell_perim_um": iso.perimeter() * dbu,
                    "nbulay_w_um": b.width() * dbu, "nbulay_l_um": b.height() * dbu}
    # the PMOS sensor's monitored NWell island: the NWell polygon holding its well tie
    marks_p = marks_p or os.path.join(os.path.dirname(gds), "yb_bbics_p.marks.json")
    tie = json.load(open(marks_p))["tie.cont"][0]
    pt = db.Point((tie[0] + tie[2]) // 2, (tie[1] + tie[3]) // 2)
    isl = [p for p in _region(ly, cell["yb_bbics_p"], 31).each() if p.inside(pt)]
    if len(isl) != 1:
        raise ValueError("yb_bbics_p: %d NWell polygons hold the well tie" % len(isl))
    b = isl[0].bbox()
    out["sensor_p_island"] = {"w_um": b.width() * dbu, "l_um": b.height() * dbu}
    return out


def spice_lines(m, vpw, vnw, vdd, vss, v_rev):
    """Lines adding the junctions between the given nodes (v_rev: reverse bias, V)."""
    ch, sn, isl = m["chains"], m["sensor_n"], m["sensor_p_island"]
    c_ch = cap_dpwdnw(ch["pwell_area_um2"], ch["pwell_perim_um"], v_rev)
    c_sn = cap_dpwdnw(sn["pwell_area_um2"], sn["pwell_perim_um"], v_rev)
    return ["* well junctions not extracted by Magic (char/well_junctions.py)",
            "CJPW_CHAINS %s %s %.4gf" % (vpw, vnw, c_ch * 1e15),
            "CJPW_SENSOR %s %s %.4gf" % (vpw, vdd, c_sn * 1e15),
            "XJNW_CHAINS %s %s ddnwpsub w=%.3fu l=%.3fu" % (vnw, vss, ch["nbulay_w_um"],
                                                            ch["nbulay_l_um"]),
            "XJNW_ISLAND %s %s ddnwpsub w=%.3fu l=%.3fu" % (vnw, vss, isl["w_um"], isl["l_um"])]


if __name__ == "__main__":
    import sys
    m = measure(sys.argv[1])
    print(json.dumps(m, indent=1))
    print("\n".join(spice_lines(m, "VPW", "VNW", "VDD", "VSS", 1.2)))

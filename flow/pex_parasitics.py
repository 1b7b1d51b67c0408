#!/usr/bin/env python3
"""The parasitics an extraction must carry (issue 31): a netlist of devices alone passes for
an extraction in every other check, and the Liberty, the sensors' figures and the reports
then quietly come out optimistic.

The floor of each net is physics, not Magic: a wire over the field is a plate over the
substrate, so its capacitance to everything else is at least eps0 * area / sum(t / er) over
the dielectrics below it, from the kit's own process stack (libs.tech/parasitics/itf, not the
Magic tech file that made the netlist). Fringe, sidewall and coupling only add to it, and
another conductor nearer than the substrate only raises it. The areas are read from the GDS
with KLayout: per labelled net, Metal1 and GatPoly outside Activ and GatPoly (a wire over its
own net's diffusion or poly has no plate there).

A netlist fails when
- a port net (labelled in the top cell) carries less capacitance than its wire's plate floor,
  or none at all; or
- a net on a MOS gate (GatPoly is wire) carries none; or
- a port couples to no net but the substrate node (Magic's .ext names it); or
- its capacitance differs from what Magic extracted (the .ext, read before the netlist writer:
  a threshold or a lost line in the writer), beyond the round-off of both files.

Importable (pex.py gates every extraction with `problems`); as a script it checks netlists
again: `--netlist N --gds G --top T [--ext E]`, or `--results DIR...`, each DIR holding the
pex_result.json that pex.py wrote (the GDS and top recorded there) and Magic's .ext.
"""
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402
import flowenv  # noqa: E402

ITF = flowenv.KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
LYP = flowenv.KLAYOUT_TECH / "sg13g2.lyp"
EPS0_AF_PER_UM = 8.8541878128  # vacuum permittivity, aF/um
# Wires whose plate floor is counted; the metals above keep their label nets joined.
PLATES = ("Metal1", "GatPoly")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
# Magic's writer puts a capacitor under 1 aF down as 0: the smallest nonzero value in the 57
# netlists of `make all` is 0.00100 fF, and 0.971 aF in an .ext is written 0.
LEAST_WRITTEN_FF = 0.001
UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def dielectric_stack(itf_text):
    """[(kind, name, thickness um, er or None)] from the ITF, top to bottom."""
    stack = []
    for m in re.finditer(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", itf_text, re.M):
        props = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", m.group(3)))
        er = float(props["ER"]) if "ER" in props else None
        stack.append((m.group(1), m.group(2), float(props["THICKNESS"]), er))
    return stack


def plate_af_per_um2(stack, conductor):
    """eps0 / sum(t / er) over the dielectrics listed below `conductor` (a conductor's bottom
    is the top of the layer after it; the conductors below are not everywhere, the
    dielectrics are)."""
    names = [s[1] for s in stack if s[0] == "CONDUCTOR"]
    if conductor not in names:
        raise entry.Error("the process stack has no conductor %s" % conductor)
    at = next(k for k, s in enumerate(stack) if s[0] == "CONDUCTOR" and s[1] == conductor)
    below = [(t, er) for kind, _, t, er in stack[at + 1:] if kind == "DIELECTRIC"]
    if not below:
        raise entry.Error("the process stack has no dielectric below %s" % conductor)
    return EPS0_AF_PER_UM / sum(t / er for t, er in below)


def kit_layers(lyp_text):
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", lyp_text)
    return {name: (int(l), int(d)) for name, l, d in pairs}


def wire_over_field(gds, top, layers):
    """{net name: {'Metal1': um2, 'GatPoly': um2}} for the nets labelled in the top cell:
    each wire's area outside Activ and GatPoly (Metal1) or outside Activ (GatPoly). A name on
    several nets keeps its largest (the floor stays a floor whichever piece Magic names)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise entry.Error("%s has no cell %s" % (gds, top))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def drawn(name):
        return l2n.make_layer(ly.layer(*layers[name + ".drawing"]), name)

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    conductors = [poly, sd] + [drawn(m) for m in METALS]
    for layer in conductors + [cont]:
        l2n.connect(layer)  # a layer joins its own touching shapes only when told to
    l2n.connect(poly, cont)
    l2n.connect(sd, cont)
    l2n.connect(conductors[2], cont)
    for k, via in enumerate(VIAS):
        v = drawn(via)
        l2n.connect(v)
        l2n.connect(conductors[2 + k], v)
        l2n.connect(v, conductors[3 + k])
    # Only the top cell's texts name nets: a sub-cell's label is not a port of the netlist
    # (this copy of the layout is read, never written).
    texts = [ly.layer(*layers[m + "." + kind]) for m in ("GatPoly",) + METALS
             for kind in ("pin", "text") if m + "." + kind in layers]
    for other in ly.each_cell():
        if other.cell_index() != cell.cell_index():
            for li in texts:
                for s in [s for s in other.shapes(li).each() if s.is_text()]:
                    other.shapes(li).erase(s)
    for m, layer in zip(("GatPoly",) + METALS, [poly] + conductors[2:]):
        for kind in ("pin", "text"):
            if m + "." + kind in layers:
                t = l2n.make_text_layer(ly.layer(*layers[m + "." + kind]), "%s_%s" % (m, kind))
                l2n.connect(layer, t)
    l2n.extract_netlist()
    flat_activ, flat_poly = db.Region(), db.Region()
    flat_activ.insert(activ)
    flat_poly.insert(poly)
    field = {"Metal1": flat_activ + flat_poly, "GatPoly": flat_activ}
    wire = {"Metal1": conductors[2], "GatPoly": poly}
    dbu2 = ly.dbu * ly.dbu
    out = {}
    circuit = l2n.netlist().circuit_by_name(top)
    for net in circuit.each_net() if circuit else []:
        if not net.name:
            continue
        area = {}
        for name in PLATES:
            shapes = l2n.shapes_of_net(net, wire[name], True)
            area[name] = (shapes - field[name]).area() * dbu2
        old = out.get(net.name)
        if old is None or sum(area.values()) > sum(old.values()):
            out[net.name] = area
    return out


def _joined(text):
    return [line.strip() for line in re.sub(r"\n\+", " ", text).splitlines()]


def subckt_ports(text, top):
    for line in _joined(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            return [w for w in words[2:] if "=" not in w]
    raise entry.Error("no '.subckt %s' line" % top)


def net_of(node):
    """Magic's resistance extraction splits a net into NET.n0, NET.n1...: one net again."""
    return node.split(".")[0]


def node_capacitance_fF(text):
    """{net: total capacitance of its capacitors, fF}."""
    total = {}
    for line in _joined(text):
        m = re.match(r"(?i)C\S*\s+(\S+)\s+(\S+)\s+([\d.]+(?:e[+-]?\d+)?)([fapnu]?)\b", line)
        if not m:
            continue
        value = float(m.group(3)) * UNIT[m.group(4).lower()] * 1e15
        for node in {net_of(m.group(1)), net_of(m.group(2))}:
            total[node] = total.get(node, 0.0) + value
    return total


def gate_nets(text):
    """Nets on the gate of a MOS (X... d g s b sg13_..._mos)."""
    nets = set()
    for line in _joined(text):
        words = line.split()
        if words and words[0][:1].upper() in "XM" and len(words) > 5 and \
                re.match(r"sg13_\w+mos$", words[5]):
            nets.add(net_of(words[2]))
    return nets


def devices_only(text):
    """The netlist without its capacitors (a capacitor's continuation lines go with it): the
    device-only reference that the delay check holds the extraction against."""
    out, dropping = [], False
    for line in text.split("\n"):
        if line.startswith("+") and dropping:
            continue
        dropping = line[:1] in ("C", "c")  # a SPICE element named C... is a capacitor
        if not dropping:
            out.append(line)
    return "\n".join(out)


def ext_total_fF(ext_text):
    """(low, high) bounds of the capacitance Magic extracted, fF: its .ext, before the
    netlist writer, every node's capacitance to the substrate node and every coupling
    capacitance (aF), each value +- half its last digit. None for a hierarchical .ext (use /
    merge lines: the instances' capacitance is not in this file)."""
    low = high = 0.0
    for line in ext_text.splitlines():
        words = line.split()
        if words and words[0] in ("use", "merge"):
            return None
        if words and words[0] in ("node", "substrate", "cap"):
            # node "name" R C x y ...; cap "a" "b" C (names without blanks in Magic's output)
            value = words[3]
            half = _half_digit(value)
            low += float(value) - half
            high += float(value) + half
    return low / 1000.0, high / 1000.0


def _half_digit(number):
    """Half a unit of the last digit written: the round-off of one printed value."""
    parts = re.split(r"[eE]", number)
    places = len(parts[0].split(".")[1]) if "." in parts[0] else 0
    exponent = int(parts[1]) if len(parts) > 1 else 0
    return 0.5 * 10.0 ** (exponent - places)


def written_total_fF(text):
    """(low, high) bounds of the netlist's capacitance, fF: each value +- half its last digit;
    a capacitor written 0 is anything from 0 up to LEAST_WRITTEN_FF."""
    low = high = 0.0
    for line in _joined(text):
        m = re.match(r"(?i)C\S*\s+\S+\s+\S+\s+([\d.]+(?:e[+-]?\d+)?)([fapnu]?)\b", line)
        if not m:
            continue
        value = float(m.group(1)) * UNIT[m.group(2).lower()] * 1e15
        if value == 0.0:
            high += LEAST_WRITTEN_FF
            continue
        half = _half_digit(m.group(1)) * UNIT[m.group(2).lower()] * 1e15
        low += value - half
        high += value + half
    return low, high


def kept_problems(text, ext_text):
    """The netlist writer kept what Magic extracted: the two totals' bounds overlap (both
    sides: a capacitor counted twice is as wrong as one lost)."""
    ext = ext_total_fF(ext_text)
    if ext is None:
        return ["a hierarchical extraction: its capacitance is not in one .ext (flatten first)"]
    (e_low, e_high), (w_low, w_high) = ext, written_total_fF(text)
    if w_high < e_low or w_low > e_high:
        return ["the netlist holds %.5f to %.5f fF of the %.5f to %.5f fF Magic extracted"
                % (w_low, w_high, e_low, e_high)]
    return []


def floors_fF(wires, per_area):
    """{net: plate floor, fF} from its wire areas and the floors per area (aF/um2)."""
    return {net: sum(a * per_area[layer] for layer, a in areas.items()) / 1000.0
            for net, areas in wires.items()}


def coupled_nets(text, substrate):
    """Nets with a nonzero capacitor to a net other than the substrate node."""
    nets = set()
    for line in _joined(text):
        m = re.match(r"(?i)C\S*\s+(\S+)\s+(\S+)\s+([\d.]+(?:e[+-]?\d+)?)", line)
        if m and float(m.group(3)) > 0:
            a, b = net_of(m.group(1)), net_of(m.group(2))
            if substrate not in (a, b) and a != b:
                nets |= {a, b}
    return nets


def substrate_of(ext_text):
    """The net Magic takes for the substrate (the .ext's `substrate` line), or None."""
    m = re.search(r'^substrate\s+"([^"]+)"', ext_text, re.M)
    return m.group(1) if m else None


def problems(text, top, floors, substrate=None):
    """Every port at or above its floor (and above zero), every gate net above zero; with the
    substrate node known, every other port coupled to some net besides it (a wire always
    runs beside another net's wire: an extraction without coupling puts it all on the
    substrate)."""
    caps = node_capacitance_fF(text)
    ports = subckt_ports(text, top)
    out = []
    for port in ports:
        c, floor = caps.get(port, 0.0), floors.get(port, 0.0)
        if c <= 0.0 or c < floor:
            out.append("port %s carries %.5f fF, below its wire's plate floor %.5f fF"
                       % (port, c, floor) if floor > 0 else
                       "port %s carries no capacitance" % port)
    for net in sorted(gate_nets(text) - set(ports)):
        if caps.get(net, 0.0) <= 0.0:
            out.append("gate net %s carries no capacitance" % net)
    if substrate is not None:
        coupled = coupled_nets(text, substrate)
        for port in ports:
            if port != substrate and port not in coupled:
                out.append("port %s couples to no net but the substrate node %s"
                           % (port, substrate))
    return out


def kit_floors_per_area():
    stack = dielectric_stack(ITF.read_text())
    return {layer: plate_af_per_um2(stack, layer) for layer in PLATES}


def check(netlist, gds, top, ext=None, kept=True):
    """Problems of one extraction, and a one-line summary of the floors it met. ext: Magic's
    .ext of it, which names the substrate node and, with `kept`, holds the capacitance the
    netlist must hold (not so for a resistance extraction: Magic spreads each split net's
    capacitance over its pieces in another file)."""
    text = Path(netlist).read_text()
    wires = wire_over_field(gds, top, kit_layers(LYP.read_text()))
    floors = floors_fF(wires, kit_floors_per_area())
    ext_text = Path(ext).read_text() if ext is not None else None
    found = problems(text, top, floors, substrate_of(ext_text) if ext_text else None)
    if ext_text is not None and kept:
        found += kept_problems(text, ext_text)
    caps = node_capacitance_fF(text)
    ports = subckt_ports(text, top)
    with_floor = [p for p in ports if floors.get(p, 0) > 0]
    low = min((caps.get(p, 0.0) / floors[p], p) for p in with_floor) if with_floor else None
    summary = "%d ports, %d gate nets; %s%s" % (
        len(ports), len(gate_nets(text)),
        "least ratio to the plate floor %.2f (%s)" % low if low else "no port with a floor",
        "" if ext_text is None else
        "; coupled%s" % (", the .ext's capacitance kept" if kept else ""))
    return found, summary


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--netlist")
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--ext", help="Magic's .ext of that netlist (its substrate node; its "
                    "capacitance must be kept)")
    ap.add_argument("--results", nargs="+", default=[],
                    help="pex.py output folders (their pex_result.json names GDS and top)")
    ap.add_argument("--count", type=int, help="the number of --results folders expected")
    a = ap.parse_args()
    jobs = []
    if a.netlist or a.gds or a.top:
        if not (a.netlist and a.gds and a.top):
            raise entry.Error("--netlist, --gds and --top go together")
        jobs.append((a.netlist, a.gds, a.top, a.ext, True))
    for d in a.results:
        res = Path(d) / "pex_result.json"
        entry.need_file("extraction result", res)
        r = json.loads(res.read_text())
        if "gds" not in r:
            raise entry.Error("%s names no GDS (an extraction older than issue 31)" % res)
        jobs.append((r["netlist"], r["gds"], r["top"], Path(d) / (r["top"] + ".ext"),
                     not r["resistance"]))
    if not jobs:
        raise entry.Error("nothing to check: give --netlist/--gds/--top or --results")
    if a.count is not None and len(a.results) != a.count:
        raise entry.Error("%d extraction folders, expected %d" % (len(a.results), a.count))
    entry.check(kit=True, files=[(what, path) for n, g, _, e, _ in jobs
                                 for what, path in (("netlist", n), ("GDS", g), (".ext", e))],
                gds_cells=[(g, [t]) for _, g, t, _, _ in jobs])
    bad = 0
    for netlist, gds, top, ext, kept in jobs:
        found, summary = check(netlist, gds, top, ext, kept)
        print("%s %s: %s" % ("FAIL" if found else "ok  ", top, "; ".join(found) or summary))
        bad += bool(found)
    print("%s: %d of %d extractions carry their parasitics"
          % ("FAIL" if bad else "PASS", len(jobs) - bad, len(jobs)))
    return 1 if bad else 0


if __name__ == "__main__":
    entry.run(main)

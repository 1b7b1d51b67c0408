#!/usr/bin/env python3
"""flow/pex_parasitics.py (issue 31): the plate floor from a process stack, the wire areas
read from a layout, the capacitance of each net of a netlist, and the gate with its cases at
and just past each limit: a port at its floor passes and 0.00001 fF under it (the last digit
Magic writes) fails; a port without a floor and a gate net pass with the smallest capacitance
Magic writes and fail with none; a port coupled to another net by 1 aF passes and one coupled
to the substrate node alone fails; the netlist's total at either bound of the .ext's passes and
a digit beyond fails; a netlist of devices alone fails."""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _verdict import check, raises, done  # noqa: E402
import pex_parasitics as P  # noqa: E402

LAST_DIGIT_FF = 0.00001  # Magic writes capacitors in fF with five decimals


# --- the plate floor per area from a stack
STACK = """
DIELECTRIC top  {THICKNESS=5.0 ER=1.0}
CONDUCTOR  Metal1 {THICKNESS=0.4 WMIN=0.16}
DIELECTRIC ox1  {THICKNESS=1.0 ER=2.0}
CONDUCTOR  GatPoly {THICKNESS=0.2 LAYER_TYPE=GATE}
DIELECTRIC ox2  {THICKNESS=0.5 ER=4.0}
"""
stack = P.dielectric_stack(STACK)
check([s[1] for s in stack] == ["top", "Metal1", "ox1", "GatPoly", "ox2"], "stack read top to bottom")
# Metal1: 1.0/2.0 + 0.5/4.0 = 0.625 um; GatPoly: 0.5/4.0 = 0.125 um (conductors below skipped)
check(abs(P.plate_af_per_um2(stack, "Metal1") - P.EPS0_AF_PER_UM / 0.625) < 1e-12,
      "Metal1 floor: eps0 over the dielectrics below it in series, the poly between skipped")
check(abs(P.plate_af_per_um2(stack, "GatPoly") - P.EPS0_AF_PER_UM / 0.125) < 1e-12,
      "GatPoly floor: only what lies below it")
raises(lambda: P.plate_af_per_um2(stack, "Metal9"), "a conductor not in the stack is refused")
raises(lambda: P.plate_af_per_um2(P.dielectric_stack("CONDUCTOR M {THICKNESS=1}"), "M"),
       "a conductor with nothing below it is refused")
kit = P.kit_floors_per_area()
# The kit's stack: Metal1 on dummyOx, nitride, fox and Trench; GatPoly on fox and Trench. Both
# floors lie under Magic's own area capacitance (35.0 and 87.4 aF/um2): a floor, not a fit.
check(25 < kit["Metal1"] < 35.0 and 50 < kit["GatPoly"] < 87.4,
      "the kit's floors: Metal1 %.2f, GatPoly %.2f aF/um2" % (kit["Metal1"], kit["GatPoly"]))

# --- the netlist's capacitance per net
NET = """.subckt top VSS VDD Y A
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y g2 VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
C0 A Y 0.2f
C1 VDD a_1# 100a
C2 Y.n1 VSS 0.0003p
C3 g2
+ VSS 0.01f
R0 Y Y.n1 12.0
.ends
"""
caps = P.node_capacitance_fF(NET)
check(abs(caps["A"] - 0.2) < 1e-12 and abs(caps["VDD"] - 0.1) < 1e-12,
      "units f and a read (100a = 0.1 fF)")
check(abs(caps["Y"] - 0.5) < 1e-12, "a net split by resistance extraction (Y.n1) is one net")
check(abs(caps["g2"] - 0.01) < 1e-12, "a capacitor's continuation line read")
check(P.subckt_ports(NET, "top") == ["VSS", "VDD", "Y", "A"], "ports from the .subckt line")
raises(lambda: P.subckt_ports(NET, "other"), "a netlist without the top's subckt is refused")
check(P.gate_nets(NET) == {"A", "g2"}, "gate nets: the second terminal of each MOS")
bare = P.devices_only(NET)
check(P.node_capacitance_fF(bare) == {} and "X1 Y g2" in bare and "+ w=1.12u" in bare
      and "R0 Y Y.n1" in bare and "+ VSS 0.01f" not in bare,
      "devices_only: every capacitor and its continuation gone, devices and resistors kept")

# --- the gate at and past its limits
ports = ".subckt t A Y\nX0 Y A Y Y sg13_lv_nmos\nX1 Y g Y Y sg13_lv_nmos\n"


def net(c_a, c_y, c_g):
    lines = [ports]
    for name, c in (("A", c_a), ("Y", c_y), ("g", c_g)):
        if c:
            lines.append("C%s %s VSS %.5ff\n" % (name, name, c))
    return "".join(lines) + ".ends\n"


FLOOR_A = 0.01234
floors = {"A": FLOOR_A}  # Y has no wire of its own in this layout: it needs only some charge
check(P.problems(net(FLOOR_A, LAST_DIGIT_FF, LAST_DIGIT_FF), "t", floors) == [],
      "at the limits: A at its floor, Y and the gate net g at Magic's smallest capacitance")
p = P.problems(net(FLOOR_A - LAST_DIGIT_FF, LAST_DIGIT_FF, LAST_DIGIT_FF), "t", floors)
check(len(p) == 1 and "port A" in p[0] and "plate floor" in p[0],
      "past: A one digit under its floor fails (%s)" % p)
p = P.problems(net(FLOOR_A, 0, LAST_DIGIT_FF), "t", floors)
check(p == ["port Y carries no capacitance"], "past: a port without a floor and no capacitance")
p = P.problems(net(FLOOR_A, LAST_DIGIT_FF, 0), "t", floors)
check(p == ["gate net g carries no capacitance"], "past: a gate net with no capacitance")
p = P.problems(P.devices_only(net(1.0, 1.0, 1.0)), "t", floors)
check(len(p) == 3, "a netlist of devices alone: every port and gate net named (%d)" % len(p))
check(P.floors_fF({"A": {"Metal1": 2.0, "GatPoly": 0.5}}, {"Metal1": 30.0, "GatPoly": 60.0})
      == {"A": 0.09}, "floor = sum of area x floor per area, aF -> fF")

# --- the coupling: every port but the substrate node couples to another net
COUPLED = ".subckt k A Y S\nC0 A Y %s\nC1 A S 0.5f\nC2 Y S 0.5f\n.ends\n"
check(P.problems(COUPLED % "0.001f", "k", {}, substrate="S") == [],
      "at the limit: A and Y coupled by the smallest capacitor Magic writes (1 aF)")
p = P.problems(COUPLED % "0", "k", {}, substrate="S")
check(p == ["port A couples to no net but the substrate node S",
            "port Y couples to no net but the substrate node S"],
      "past: the same capacitor written 0, all charge on the substrate node (%s)" % p)
check(P.problems(COUPLED % "0", "k", {}) == [], "no substrate node known: no coupling test")
check(P.substrate_of('node "A" 0 1.0 0 0 m1\nsubstrate "VPW" 0 0 1 2 m2 0 0\n') == "VPW",
      "the substrate node from the .ext's substrate line")

# --- the netlist keeps what Magic extracted
check(P._half_digit("0.02857") == 0.000005 and P._half_digit("475.931") == 0.0005
      and P._half_digit("12") == 0.5 and abs(P._half_digit("1.5e-3") - 0.00005) < 1e-18,
      "round-off: half a unit of the last digit written")
EXT = 'node "A" 0 100.0 0 0 m1\nsubstrate "S" 0 0 0 0 m1\ncap "A" "Y" 50.0\n'
low, high = P.ext_total_fF(EXT)  # 150 aF +- (0.05 + 0.5 + 0.05) aF
check(abs(low - 0.1494) < 1e-12 and abs(high - 0.1506) < 1e-12, ".ext bounds %.5f-%.5f" % (low, high))
check(P.ext_total_fF(EXT + "use inv inv_0 1 0 0 0 1 0\n") is None, "a hierarchical .ext has no total")
check(P.kept_problems(".subckt k\n.ends\n", EXT + "use x x_0 1 0 0 0 1 0\n")[0].startswith(
    "a hierarchical extraction"), "a hierarchical extraction is refused")
# The netlist's bounds: each value +- 0.000005 fF, a capacitor written 0 anything from 0 to
# 0.001 fF. On the grid of five decimals, 0.14940 is the lowest total that still reaches the
# .ext's 0.1494 and 0.15060 the highest; one digit beyond either fails.
for value, want, what in (("0.14940f", 0, "at the lower limit"), ("0.15060f", 0, "at the upper limit"),
                          ("0.14939f", 1, "one digit under (a capacitor lost)"),
                          ("0.15061f", 1, "one digit over (a capacitor counted twice)")):
    got = len(P.kept_problems(".subckt k A Y\nC0 A Y %s\n.ends\n" % value, EXT))
    check(got == want, "kept: %s %s -> %d problem(s)" % (what, value, got))
for value, want in (("0.14840f", 0), ("0.14839f", 1)):
    got = len(P.kept_problems(".subckt k A Y\nC0 A Y %s\nC1 A Y 0\n.ends\n" % value, EXT))
    check(got == want, "a capacitor written 0 may hide up to 1 aF: %s and a 0 -> %d problem(s)"
          % (value, got))

# --- the wire areas of a layout
import klayout.db as db  # noqa: E402

layers = P.kit_layers(P.LYP.read_text())
check(layers["Metal1.drawing"] == (8, 0) and layers["GatPoly.drawing"] == (5, 0)
      and layers["Metal1.text"] == (8, 25), "the kit's layer numbers read from its .lyp")
ly = db.Layout()
ly.dbu = 0.001
top, sub = ly.create_cell("top"), ly.create_cell("sub")
L = {k: ly.layer(*layers[k]) for k in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing",
                                       "Metal1.drawing", "Metal1.text", "Metal1.pin")}
um = 1000
# net A: Metal1 2 um x 1 um in two touching boxes, 0.5 um2 of it over Activ
top.shapes(L["Metal1.drawing"]).insert(db.Box(0, 0, 1 * um, 1 * um))
top.shapes(L["Metal1.drawing"]).insert(db.Box(1 * um, 0, 2 * um, 1 * um))
top.shapes(L["Activ.drawing"]).insert(db.Box(1500, 0, 3 * um, 1 * um))
top.shapes(L["Metal1.text"]).insert(db.Text("A", 100, 500))
# net B: a GatPoly strip of 1 um2, half of it over Activ, tied by a Cont to Metal1 labelled on
# the pin layer
top.shapes(L["GatPoly.drawing"]).insert(db.Box(0, 3 * um, 2 * um, 3500))
top.shapes(L["Activ.drawing"]).insert(db.Box(0, 3 * um, 1 * um, 3500))
top.shapes(L["Cont.drawing"]).insert(db.Box(1800, 3100, 1900, 3200))
top.shapes(L["Metal1.drawing"]).insert(db.Box(1700, 3000, 2 * um, 3300))
top.shapes(L["Metal1.pin"]).insert(db.Text("B", 1750, 3050))
# a sub-cell's label on its own Metal1: not a port of the top
sub.shapes(L["Metal1.drawing"]).insert(db.Box(0, 0, 1 * um, 1 * um))
sub.shapes(L["Metal1.text"]).insert(db.Text("C", 500, 500))
top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Vector(10 * um, 0))))
with tempfile.TemporaryDirectory() as d:
    gds = Path(d) / "t.gds"
    ly.write(str(gds))
    w = P.wire_over_field(gds, "top", layers)
    raises(lambda: P.wire_over_field(gds, "nocell", layers), "a top not in the GDS is refused")
check(abs(w["A"]["Metal1"] - 1.5) < 1e-9 and w["A"]["GatPoly"] == 0,
      "A: touching Metal1 boxes one net, the part over Activ left out (%s)" % w.get("A"))
check(abs(w["B"]["GatPoly"] - 0.5) < 1e-9 and abs(w["B"]["Metal1"]) < 1e-9,
      "B: GatPoly over the field only; its Metal1 lies over the GatPoly (%s)" % w.get("B"))
check("C" not in w, "a sub-cell's label names no net")

done()

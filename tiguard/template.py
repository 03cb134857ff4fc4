# ------------------------------------------------------------------
# template.py : cell template derived from the rule table
# ------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass, field

from tiguard import rules
from tiguard.rst import simple_table

DBU = 0.001

# X1 device widths the template must hold in one finger (kit sg13g2_inv_1)
X1_NMOS_W = 0.74
X1_PMOS_W = 1.12
X1_SOURCE = "kit sg13g2_inv_1"

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class TemplateError(ValueError):
    pass


def nm(value):
    return int(round(value / DBU))


def um(value):
    return value * DBU


# ---- kit LEF values ------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set; the kit's LEF files cannot be read")
    return root


def lef_layer_pitch(layer):
    path = os.path.join(pdk_root(), TECH_LEF)
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TemplateError(f"cannot read the kit's tech LEF: {error}")
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["LAYER", layer]:
            inside = True
        elif inside and words[:1] == ["END"]:
            break
        elif inside and words[:1] == ["PITCH"]:
            return float(words[1]), f"{TECH_LEF}:{number}"
    raise TemplateError(f"the kit's tech LEF gives no PITCH for {layer}")


def lef_rail_width():
    path = os.path.join(pdk_root(), CELL_LEF)
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TemplateError(f"cannot read the kit's cell LEF: {error}")
    state = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["MACRO", "sg13g2_inv_1"]:
            state = 1
        elif state == 1 and words[:2] == ["PIN", "VSS"]:
            state = 2
        elif state == 2 and words[:1] == ["RECT"]:
            y1, y2 = float(words[2]), float(words[4])
            return y2 - y1, f"{CELL_LEF}:{number}"
    raise TemplateError("the kit's cell LEF gives no VSS rail for sg13g2_inv_1")


# ---- derived numbers -----------------------------------------------

@dataclass
class Number:
    name:   str
    value:  int
    rules:  list
    reason: str


@dataclass
class Template:
    numbers: dict = field(default_factory=dict)
    table:   dict = field(default_factory=dict)
    pitch_m1: int = 0
    pitch_m2: int = 0

    def __getattr__(self, name):
        numbers = self.__dict__.get("numbers", {})
        if name in numbers:
            return numbers[name].value
        raise AttributeError(name)

    def set(self, name, value, used, reason):
        self.numbers[name] = Number(name, value, used, reason)
        return value

    def track_y(self, k):
        return k * self.pitch_m1

    def column_x(self, m):
        return m * self.pitch_m2 // 2

    def band_capacity(self):
        # widest finger of each band in nm, by device kind
        return {"n": self.nmos_top - self.nmos_bottom, "p": self.pmos_top - self.pmos_bottom}


def rule(table, name, cell=None):
    return nm(rules.value(table, name, cell))


def derive(table=None, cell=None):
    if table is None:
        table = rules.load()
    t = Template(table=table)
    r = lambda name: rule(table, name, cell)

    # pitches and rails from the kit's LEF
    pitch_m1, source_m1 = lef_layer_pitch("Metal1")
    pitch_m2, source_m2 = lef_layer_pitch("Metal2")
    rail, source_rail = lef_rail_width()
    t.pitch_m1 = t.set("m1_pitch", nm(pitch_m1), [source_m1], "tech LEF Metal1 pitch")
    t.pitch_m2 = t.set("m2_pitch", nm(pitch_m2), [source_m2], "tech LEF Metal2 pitch")
    t.set("site_width", t.pitch_m2, ["m2_pitch"], "one Metal2 pitch, as in the kit")
    t.set("rail_width", nm(rail), [source_rail], "kit rail, shared by abutted rows")
    t.set("grid", r("grid"), ["grid"], "manufacturing grid")

    # wires and vias
    t.set("m1_width", r("M1.a"), ["M1.a"], "Metal1 wire")
    t.set("m2_width", r("Mn.a"), ["Mn.a"], "Metal2 wire")
    t.set("via1", r("V1.a"), ["V1.a"], "Via1 size")
    t.set("via_pad_long", r("V1.a") + 2 * r("V1.c1"), ["V1.a", "V1.c1"],
          "Metal1 landing pad for Via1, endcap direction")
    t.set("via_pad_short", r("V1.a") + 2 * r("V1.c"), ["V1.a", "V1.c"],
          "Metal1 landing pad for Via1, side direction")
    t.set("m2_pad_long", r("V1.a") + 2 * r("M2.c1"), ["V1.a", "M2.c1"],
          "Metal2 landing pad for Via1, endcap direction")
    t.set("m2_pad_short", max(r("Mn.a"), r("V1.a") + 2 * r("Mn.c")), ["Mn.a", "V1.a", "Mn.c"],
          "Metal2 landing pad for Via1, side direction")
    pad_clear = t.via_pad_short // 2 + t.m1_width // 2 + r("M1.b")
    if t.pitch_m1 < pad_clear:
        raise TemplateError(f"{cell or 'template'}: Metal1 pitch {um(t.pitch_m1)} um is below "
                            f"a via pad beside a wire ({um(pad_clear)} um, M1.b)")

    # contacts
    t.set("cont", r("Cnt.a"), ["Cnt.a"], "contact size")
    t.set("cont_pitch", r("Cnt.a") + r("Cnt.b"), ["Cnt.a", "Cnt.b"], "contact pitch in a row")
    t.set("cont_activ", r("Cnt.c"), ["Cnt.c"], "Activ enclosure of a contact")
    t.set("cont_poly", r("Cnt.d"), ["Cnt.d"], "GatPoly enclosure of a contact")
    t.set("head", r("Cnt.a") + 2 * r("Cnt.d"), ["Cnt.a", "Cnt.d"], "gate contact head, square")
    t.set("m1_endcap", r("M1.c1"), ["M1.c1"], "Metal1 endcap over a contact")

    # rail ring segments (contacted, under the rails)
    rail_ring = t.set("rail_ring_width", r("Cnt.a") + 2 * r("Cnt.c"), ["Cnt.a", "Cnt.c"],
                      "contacted ring segment under a rail")
    side_ring = t.set("side_ring_width", r("Act.a"), ["Act.a"], "bare ring segment, side and middle")
    psd_half = t.set("ring_psd_half", max((r("pSD.a") + 1) // 2, side_ring // 2 + r("pSD.c1")),
                     ["pSD.a", "pSD.c1"], "half width of pSD over a bare p+ segment")

    # x: keep-out from the cell side to devices
    nmos_activ_x = psd_half + r("pSD.d")
    nmos_gate_x = psd_half + r("pSD.j")
    psd_side = max(side_ring // 2 + r("pSD.d1"), (r("pSD.b") + 1) // 2)
    pmos_activ_x = psd_side + r("pSD.c")
    pmos_gate_x = psd_side + r("pSD.i")
    t.set("activ_x", max(nmos_activ_x, pmos_activ_x), ["pSD.a", "pSD.d", "pSD.b", "pSD.c"],
          "device Activ to the cell side")
    t.set("gate_x", max(nmos_gate_x, pmos_gate_x), ["pSD.a", "pSD.j", "pSD.b", "pSD.i"],
          "device gate to the cell side")
    t.set("psd_space", r("pSD.b"), ["pSD.b"], "pSD space or notch")
    t.set("pmos_psd_x", psd_side, ["Act.a", "pSD.d1", "pSD.b"],
          "PMOS pSD to the cell side, half a pSD space so that neighbours keep pSD.b")

    # x: column spacing
    t.set("gate_length", r("Gat.a"), ["Gat.a"], "least gate length")
    t.set("cont_to_gate", r("Cnt.f"), ["Cnt.f"], "contact on Activ to GatPoly")
    t.set("gate_space", r("Gat.b"), ["Gat.b"], "GatPoly space")
    t.set("activ_space", r("Act.b"), ["Act.b"], "Activ space")
    t.set("activ_end", r("Act.c"), ["Act.c"], "Activ past a gate with no contact")
    t.set("m1_space", r("M1.b"), ["M1.b"], "Metal1 space")
    t.set("m2_space", r("Mn.b"), ["Mn.b"], "Metal2 space")
    t.set("m1_area", round(rules.value(table, "M1.d", cell) * 1e6), ["M1.d"], "Metal1 area, um2")
    t.set("m2_area", round(rules.value(table, "Mn.d", cell) * 1e6), ["Mn.d"], "Metal2 area, um2")
    t.set("poly_endcap", r("Gat.c"), ["Gat.c"], "GatPoly past Activ")
    t.set("poly_activ", r("Gat.d"), ["Gat.d"], "GatPoly to unrelated Activ")
    t.set("cont_gate_activ", r("Cnt.e"), ["Cnt.e"], "contact on GatPoly to Activ")

    # y: bottom half, NMOS band
    ring_psd_top = rail_ring // 2 + r("pSD.c1")
    nmos_bottom = max(ring_psd_top + r("pSD.j"), rail_ring // 2 + r("Act.b"),
                      ring_psd_top + r("pSD.d"))
    t.set("nmos_bottom", nmos_bottom, ["Cnt.a", "Cnt.c", "pSD.c1", "pSD.j", "pSD.d"],
          "NMOS Activ, lowest edge")
    pad_half = (r("Cnt.a") + 2 * r("M1.c1")) // 2
    k = math.ceil((nmos_bottom + nm(X1_NMOS_W) + r("Cnt.e") + r("Cnt.a") // 2) / t.pitch_m1)
    t.set("n_gate_track", k, ["Cnt.e", "Cnt.a", "m1_pitch"],
          f"first Metal1 track whose gate contact clears X1 NMOS Activ ({X1_SOURCE})")
    n_gate_y = k * t.pitch_m1
    n_head_top = n_gate_y + t.head // 2
    n_top = min(n_gate_y - r("Cnt.a") // 2 - r("Cnt.e"),
                n_gate_y - pad_half - r("M1.b") - r("M1.c1") + r("Cnt.c"))
    t.set("nmos_top", n_top, ["Cnt.e", "M1.b", "M1.c1", "Cnt.c"],
          "NMOS Activ, highest edge (clear of the gate contact and its Metal1)")

    # y: middle band
    p_ring_bottom = max(n_head_top + r("Gat.d"), n_top + r("pSD.j") + psd_half - side_ring // 2)
    t.set("p_ring_bottom", p_ring_bottom, ["Gat.d", "pSD.j", "pSD.a"], "middle p+ segment, lower edge")
    p_ring_top = p_ring_bottom + side_ring
    nwell = p_ring_top + r("NW.f")
    t.set("nwell_y", nwell, ["NW.f"], "NWell lower edge")
    n_ring_bottom = nwell + r("NW.e")
    t.set("n_ring_bottom", n_ring_bottom, ["NW.e"], "middle n+ segment, lower edge")
    n_ring_top = n_ring_bottom + side_ring
    k = math.ceil((n_ring_top + r("Gat.d") + t.head // 2) / t.pitch_m1)
    t.set("p_gate_track", k, ["Gat.d", "Cnt.a", "Cnt.d", "m1_pitch"],
          "first Metal1 track whose gate contact head clears the n+ segment")
    p_gate_y = k * t.pitch_m1
    p_bottom = max(p_gate_y + r("Cnt.a") // 2 + r("Cnt.e"),
                   p_gate_y + pad_half + r("M1.b") + r("M1.c1") - r("Cnt.c"),
                   n_ring_top + r("pSD.d1") + r("pSD.i"))
    t.set("pmos_bottom", p_bottom, ["Cnt.e", "M1.b", "M1.c1", "pSD.d1", "pSD.i"],
          "PMOS Activ, lowest edge")
    t.set("pmos_psd_y", n_ring_top + r("pSD.d1"), ["pSD.d1"], "PMOS pSD, lower edge")

    # y: height
    top_margin = rail_ring // 2 + r("pSD.d1") + r("pSD.i")
    least = p_bottom + nm(X1_PMOS_W) + top_margin
    pitches = math.ceil(least / t.pitch_m1)
    height = t.set("height", pitches * t.pitch_m1, ["m1_pitch", "pSD.d1", "pSD.i"],
                   f"{pitches} Metal1 pitches: least height {um(least):.3f} um for X1 PMOS")
    t.set("pmos_top", height - top_margin, ["Cnt.a", "Cnt.c", "pSD.d1", "pSD.i"],
          "PMOS Activ, highest edge")
    t.set("pmos_psd_top", height - rail_ring // 2 - r("pSD.d1"), ["pSD.d1"], "PMOS pSD, upper edge")
    t.set("nwell_top", height + rail_ring // 2 + r("NW.e"), ["NW.e"], "NWell upper edge, past the cell")
    t.set("nwell_side", side_ring // 2 + r("NW.e"), ["NW.e"], "NWell past the cell side")
    t.set("ring_psd_bottom", -ring_psd_top, ["pSD.c1"], "p+ pSD, lower edge, past the cell")

    # tracks
    t.set("pin_track_low", 2, ["rail_width", "M1.b"], "lowest pin track clear of the VSS rail")
    t.set("pin_track_high", height // t.pitch_m1 - 2, ["rail_width", "M1.b"],
          "highest pin track clear of the VDD rail")
    low = t.rail_width // 2 + r("M1.b") + t.via_pad_short // 2
    if 1 * t.pitch_m1 >= low or 2 * t.pitch_m1 < low:
        raise TemplateError(f"{cell or 'template'}: track 2 is not the first track clear of the rail")

    # checks
    if t.nmos_top - t.nmos_bottom < nm(X1_NMOS_W):
        raise TemplateError(f"{cell or 'template'}: NMOS band is narrower than X1 NMOS")
    if p_gate_y <= n_gate_y:
        raise TemplateError(f"{cell or 'template'}: gate contact tracks are out of order")
    return t


def shown(number):
    if number.name.endswith("_track") or number.name.startswith("pin_track"):
        return f"{number.value:d}"
    if number.name.endswith("_area"):
        return f"{number.value / 1e6:.3f}"
    return f"{um(number.value):.3f}"


def text_table(t):
    lines = [f"{'number':<18} {'value':>9}  {'from':<40} reason"]
    for number in t.numbers.values():
        lines.append(f"{number.name:<18} {shown(number):>9}  {', '.join(number.rules):<40} {number.reason}")
    return "\n".join(lines) + "\n"


def rst_table(t):
    rows = []
    for number in t.numbers.values():
        used = ", ".join(os.path.basename(rule) for rule in number.rules)
        rows.append((f"``{number.name}``", shown(number), used, number.reason))
    head = ("number", "value", "derived from", "reason")
    lines = [".. Generated by python -m tiguard.template --rst; do not edit.", "", simple_table(head, rows)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        t = derive()
    except (TemplateError, rules.RuleError) as error:
        print(f"tiguard.template: {error}", file=sys.stderr)
        return 1
    if arguments[:1] == ["--rst"]:
        print(rst_table(t), end="")
    else:
        print(text_table(t), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

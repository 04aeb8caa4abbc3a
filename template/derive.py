import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RULES = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
OUTPUT = Path(__file__).with_name("fithel11t.toml")

TRACKS = 11
PAD_TRACKS = (4, 5, 6)
TAP_SITES = 2
TAP_MARGIN_UM = 2.0
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "boundary": "prBoundary.boundary",
}


class DeriveError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


def up(value, step):
    return -(-value // step) * step


def kit_file(root, relative):
    path = Path(root) / relative
    if not path.exists():
        raise DeriveError(f"kit file {path} is missing")
    try:
        return path.read_bytes().decode("utf-8")
    except OSError as error:
        raise DeriveError(f"kit file {path} is unreadable: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DeriveError(f"kit file {path} is not UTF-8 text") from None


def read_rules(root):
    text = kit_file(root, RULES)
    try:
        params = json.loads(text)["techParams"]
    except (ValueError, KeyError, TypeError):
        params = None
    if not isinstance(params, dict):
        raise DeriveError(f"{Path(root) / RULES}: not a rule table with techParams")

    def rule(name):
        value = params.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise DeriveError(f"{Path(root) / RULES}: rule {name} is missing or not a length")
        return nm(value)

    return rule


def read_pitches(root):
    text = kit_file(root, TECH_LEF)
    pitches = {}
    for layer in ("Metal1", "Metal2"):
        block = re.search(rf"LAYER {layer}\b(.*?)END {layer}\b", text, re.S)
        match = block and re.search(r"\bPITCH\s+([0-9.]+)\s*;", block.group(1))
        if not match:
            raise DeriveError(f"{Path(root) / TECH_LEF}: no PITCH for {layer}")
        pitches[layer] = nm(float(match.group(1)))
    return pitches


def read_layers(root):
    text = kit_file(root, LAYER_PROPERTIES)
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError:
        raise DeriveError(f"{Path(root) / LAYER_PROPERTIES}: not a layer properties file") from None
    sources = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        match = source and re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if name and match:
            sources[name] = [int(match.group(1)), int(match.group(2))]
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise DeriveError(f"{Path(root) / LAYER_PROPERTIES}: layer {name} is missing")
        layers[key] = (sources[name], name)
    return layers


def derive(root):
    rule = read_rules(root)
    pitches = read_pitches(root)
    layers = read_layers(root)
    grid = rule("grid")
    entries = []

    def put(section, key, value, origin):
        entries.append((section, key, value, origin))
        return value

    put("kit", "grid", grid, "grid")

    m1_pitch = put("row", "metal1_pitch", pitches["Metal1"], "Metal1 PITCH of the kit's technology LEF")
    m2_pitch = put("row", "metal2_pitch", pitches["Metal2"], "Metal2 PITCH of the kit's technology LEF")
    site = put("row", "site_width", m2_pitch, "one Metal2 pitch")
    height = put("row", "height", TRACKS * m1_pitch, f"{TRACKS} Metal1 pitches")
    put("row", "metal1_offset", 0, "rails on tracks 0 and 11, as the kit's Metal1 OFFSET")
    put("row", "metal2_offset", site // 2, "site centres")
    landing = rule("V1_a") + 2 * rule("V1_c")
    if landing + rule("M1_b") > m1_pitch:
        raise DeriveError("Metal1 pitch is too small for a Via1 landing and M1.b")
    put("row", "landing_height", landing, "V1.a + 2 V1.c")
    rail = put("row", "rail_width", 2 * (m1_pitch - rule("M1_b") - landing // 2),
               "2 (Metal1 pitch - M1.b - landing / 2), so a pin on track 1 clears the rail")
    if rail < max(rule("M1_a"), landing) or rail > nm(0.30):
        raise DeriveError(f"rail width {rail} nm is outside M1.a and M1.e's 0.30 um")

    gate_step = put("grid", "gate", site // 4, "site / 4")
    contact_step = put("grid", "contact", site // 8,
                       "site / 8, so a contact sits midway between gates on the gate grid")

    gate = rule("Gat_a")
    cont = rule("Cnt_a")
    to_gate = put("device", "contact_to_gate", gate // 2 + rule("Cnt_f") + cont // 2,
                  "Gat.a / 2 + Cnt.f + Cnt.a / 2")
    put("device", "gate_length", gate, "Gat.a")
    put("device", "gate_endcap", rule("Gat_c"), "Gat.c")
    put("device", "gate_to_activ", rule("Gat_d"), "Gat.d")
    put("device", "gatpoly_space", rule("Gat_b"), "Gat.b")
    put("device", "contact", cont, "Cnt.a")
    put("device", "contact_space", rule("Cnt_b"), "Cnt.b")
    put("device", "activ_enclosure", rule("Cnt_c"), "Cnt.c")
    pad = put("device", "pad", cont + 2 * rule("Cnt_d"), "Cnt.a + 2 Cnt.d")
    pad_to_activ = put("device", "pad_contact_to_activ", rule("Cnt_e") + cont // 2,
                       "Cnt.e + Cnt.a / 2")
    put("device", "activ_width", rule("Act_a"), "Act.a")
    put("device", "activ_space", rule("Act_b"), "Act.b")
    step = up(rule("Gat_d") + gate // 2, grid)
    put("device", "activ_step", step, "Gat.a / 2 + Gat.d: Activ that widens beside a gate starts here")
    put("device", "metal1_width", rule("M1_a"), "M1.a")
    put("device", "metal1_space", rule("M1_b"), "M1.b")
    put("device", "metal1_endcap", rule("M1_c1"), "M1.c1")
    put("device", "metal1_area", rule("M1_d") * 1000, "M1.d, in um2")
    put("device", "via1", rule("V1_a"), "V1.a")
    put("device", "via1_enclosure", rule("V1_c"), "V1.c")
    put("device", "via1_endcap", rule("V1_c1"), "V1.c1")

    # gate pitches, each the least multiple of the gate grid that holds the rule
    half = cont // 2 + rule("Cnt_c")
    contacted = 2 * up(to_gate, contact_step)
    contacted = up(contacted, gate_step)
    put("pitch", "contacted", contacted, "2 (Gat.a / 2 + Cnt.f + Cnt.a / 2), contact on the contact grid")
    put("pitch", "uncontacted", up(gate + rule("Gat_b"), gate_step), "Gat.a + Gat.b")
    put("pitch", "padded", up(pad // 2 + rule("Gat_b") + gate // 2, gate_step),
        "Cnt.a / 2 + Cnt.d + Gat.b + Gat.a / 2: a gate pad beside an uncontacted neighbour")
    contact_gap = up(2 * half + rule("Act_b"), contact_step)
    broken = up(2 * up(to_gate, contact_step) + contact_gap, gate_step)
    put("pitch", "broken", broken,
        "two contacts to gate, 2 (Cnt.a / 2 + Cnt.c) + Act.b between the contacts")

    activ_keepout = put("side", "activ", rule("Act_b") // 2, "Act.b / 2")
    put("side", "gatpoly", rule("Gat_b") // 2, "Gat.b / 2")
    put("side", "metal1", rule("M1_b") // 2, "M1.b / 2")
    side_contact = put("side", "contact", up(activ_keepout + half, contact_step),
                       "Act.b / 2 + Cnt.c + Cnt.a / 2 on the contact grid")
    put("side", "first_gate", up(side_contact + to_gate, gate_step), "side contact + contact to gate")

    tie_half = half
    substrate_psd = tie_half + rule("pSD_c1")
    n_bottom = put("nmos", "activ_bottom", substrate_psd + max(rule("pSD_d"), rule("pSD_j")),
                   "substrate tie (Cnt.a / 2 + Cnt.c) + pSD.c1 + max(pSD.d, pSD.j), "
                   "for a tap in the flipped row below")
    if n_bottom - rule("Gat_c") < rule("Gat_b") // 2:
        raise DeriveError("NMOS gate end caps of flipped rows are closer than Gat.b")
    p_top = put("pmos", "activ_top", height - rule("pSD_i"), "height - pSD.i")
    lowest, highest = min(PAD_TRACKS), max(PAD_TRACKS)
    n_top = put("nmos", "activ_top_max", lowest * m1_pitch - pad_to_activ,
                f"track {lowest} - (Cnt.e + Cnt.a / 2)")
    p_bottom = put("pmos", "activ_bottom_min", highest * m1_pitch + pad_to_activ,
                   f"track {highest} + (Cnt.e + Cnt.a / 2)")
    put("middle", "pad_tracks", list(PAD_TRACKS), "three gate-contact tracks in the middle")
    low = n_top + max(rule("NW_d"), rule("pSD_j"), rule("pSD_d"))
    high = p_bottom - max(rule("NW_c"), rule("pSD_i"), rule("pSD_c"))
    if low > high:
        raise DeriveError("no room for the NWell edge between the device rows")
    edge = up((low + high) // 2, grid)
    put("wells", "nwell_bottom", edge, "midway between NMOS + NW.d and PMOS - NW.c")
    put("wells", "psd_bottom", edge, "the NWell edge, which also holds pSD.i and pSD.j")
    put("wells", "psd_top", height, "cell top, so pSD of flipped rows merges")
    put("wells", "nwell_overhang", max(rule("NW_c"), rule("NW_e")) - activ_keepout,
        "max(NW.c, NW.e) - Act.b / 2, so a cell alone encloses its PMOS and well tie")
    psd_overhang = put("wells", "psd_overhang", rule("pSD_c") - activ_keepout,
                       "pSD.c - Act.b / 2, so a cell alone encloses its PMOS")
    if activ_keepout - psd_overhang < rule("pSD_d1"):
        raise DeriveError("pSD beyond the side comes closer than pSD.d1 to a neighbour's well tie")
    # a tap carries pSD along its top edge too, so that pSD is unbroken along the edge that
    # flipped rows share: without it, taps placed corner to corner in two rows leave a pSD neck
    # or gap at that edge under pSD.a or pSD.b for any side overhang
    band = put("tap", "psd_band", rule("pSD_a"), "pSD.a along the top edge, the full width")
    well_tie_top = put("tap", "well_tie_top", height - band - rule("pSD_d1"),
                       "height - pSD band - pSD.d1")
    put("tap", "well_tie_bottom", well_tie_top - 2 * tie_half, "2 (Cnt.a / 2 + Cnt.c) below")
    put("wells", "nwell_top", height - rule("Act_b") // 2 + rule("NW_e"),
        "height - Act.b / 2 + NW.e, so the NWell of flipped rows merges")
    put("tap", "substrate_tie_half", tie_half,
        "Cnt.a / 2 + Cnt.c, centred on VSS across the whole cell, contacts at site centres, "
        "so ties of taps in the rows above and below merge")
    put("tap", "substrate_psd_half", substrate_psd, "substrate tie + pSD.c1")
    put("tap", "substrate_psd_overhang", rule("pSD_c1"), "pSD.c1 beyond the sides, past the tie's ends")
    put("tap", "sites", TAP_SITES, "two contacts across (Cnt.a, Cnt.b, Cnt.c, Act.b / 2)")
    reach = min(rule("LU_a"), rule("LU_b"))
    put("tap", "pitch", 2 * (reach - nm(TAP_MARGIN_UM)),
        f"2 (min(LU.a, LU.b) - {TAP_MARGIN_UM} um margin) between tap centres")

    for section, key, value, _ in entries:
        if key not in ("pad_tracks", "sites", "metal1_area") and value % grid:
            raise DeriveError(f"{section}.{key} = {value} nm is off the {grid} nm grid")
    return entries, layers


def render(entries, layers):
    lines = ["# generated by template/derive.py from the kit's rule values, technology LEF",
             "# and layer properties; lengths in um, each with the rules it comes from",
             "",
             "[site]",
             'name = "Fithel11T"',
             'class = "CORE"',
             'symmetry = "Y"',
             ""]
    sections = list(dict.fromkeys(name for name, *_ in entries))
    for name, key, value, origin in sorted(entries, key=lambda entry: sections.index(entry[0])):
        if f"[{name}]" not in lines:
            lines += [f"[{name}]"] if lines[-1] == "" else ["", f"[{name}]"]
        if isinstance(value, list) or key in ("sites",):
            text = str(value)
        elif key == "metal1_area":
            text = f"{value / 1e6:.4f}"
        else:
            text = f"{value / 1000:.3f}"
        lines.append(f"{key} = {text}  # {origin}")
    lines += ["", "[layers]"]
    for key, (pair, name) in layers.items():
        lines.append(f"{key} = {pair}  # {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("fithel: template: PDK_ROOT is not set", file=sys.stderr)
        return 1
    output = Path(argv[1]) if len(argv) > 1 else OUTPUT
    try:
        entries, layers = derive(root)
    except DeriveError as error:
        print(f"fithel: template: {error}", file=sys.stderr)
        return 1
    text = render(entries, layers)
    partial = output.with_suffix(".partial")
    try:
        partial.write_text(text)
        partial.replace(output)
    except OSError as error:
        print(f"fithel: template: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Row template: the kit's row facts plus region limits derived from the rule table."""

from dataclasses import dataclass, field

# row facts measured on the kit's rows and kept, so that abutted rails,
# wells and implants merge into single shapes (nm)
RAIL_WIDTH = 440
TIE_HEIGHT = 300
TIE_CONTACT_OFFSET = 240
NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
NWELL_ABOVE_VDD = 390
PSD_OVERHANG = 70
PSD_TIE_HALF = 180
PSD_P_BOTTOM = 1760
PSD_P_TOP = 3600


@dataclass
class Template:
    height: int
    site: str
    site_width: int
    track_pitch: int
    nmos_bottom: int
    nmos_top: int
    pmos_bottom: int
    pmos_top: int
    tracks: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def max_nmos(self):
        return self.nmos_top - self.nmos_bottom

    @property
    def max_pmos(self):
        return self.pmos_top - self.pmos_bottom

    @property
    def middle(self):
        return self.tracks["mid"][0]


def finger_span(column, row, template):
    """Lowest and highest y of a column's finger in the n or p region."""
    width = column.n_width if row == "n" else column.p_width
    if row == "n":
        return template.nmos_top - width, template.nmos_top
    return template.pmos_bottom, template.pmos_bottom + width


def single(rules):
    site, site_width, height = rules.site
    metal1 = rules.routing["Metal1"]
    pitch = metal1.pitch

    # a finger is all gate, so the gate rules of pSD bound it too
    nmos_top = min(NWELL_BOTTOM - rules["NW.d"], PSD_P_BOTTOM - rules["pSD.j"])
    pmos_bottom = max(NWELL_BOTTOM + rules["NW.c"], PSD_P_BOTTOM + rules["pSD.i"])
    nmos_bottom = max(TIE_HEIGHT // 2 + rules["Act.b"], PSD_TIE_HALF + rules["pSD.d"], PSD_TIE_HALF + rules["pSD.j"])
    pmos_top = min(height - TIE_HEIGHT // 2 - rules["Act.b"], PSD_P_TOP - rules["pSD.c"], PSD_P_TOP - rules["pSD.i"])

    # usable Metal1 tracks: a minimum-width wire must clear both rails
    wire = rules["M1.a"]
    space = rules["M1.b"]
    lowest = RAIL_WIDTH // 2 + space + wire // 2
    highest = height - RAIL_WIDTH // 2 - space - wire // 2
    tracks = {"n": [], "mid": [], "p": []}
    for index in range(1, height // pitch + 1):
        y = index * pitch + metal1.offset
        if not lowest <= y <= highest:
            continue
        if y + wire // 2 <= nmos_top + space:
            tracks["n"].append(y)
        elif y - wire // 2 >= pmos_bottom - space:
            tracks["p"].append(y)
        else:
            tracks["mid"].append(y)
    if len(tracks["mid"]) != 1:
        raise ValueError(f"template: expected one track between the regions, found {tracks['mid']}")
    notes = [
        ("NMOS region", nmos_bottom, nmos_top, "tie + Act.b, pSD tie edge + pSD.d and pSD.j; NWell - NW.d"),
        ("PMOS region", pmos_bottom, pmos_top, "NWell + NW.c; tie - Act.b, pSD edge - pSD.c and pSD.i"),
    ]
    return Template(height=height, site=site, site_width=site_width, track_pitch=pitch,
                    nmos_bottom=nmos_bottom, nmos_top=nmos_top, pmos_bottom=pmos_bottom,
                    pmos_top=pmos_top, tracks=tracks, notes=notes)


def main(argv):
    from . import rules as rule_table

    template = single(rule_table.load())
    print(f"site            {template.site} {template.site_width / 1000:.3f} x {template.height / 1000:.3f} um")
    print(f"rails           Metal1 {RAIL_WIDTH / 1000:.3f} um centred on y = 0 and {template.height / 1000:.3f} um")
    for name, low, high, why in template.notes:
        print(f"{name:<15} y = {low / 1000:.3f} to {high / 1000:.3f} um, largest finger "
              f"{(high - low) / 1000:.3f} um  ({why})")
    for region in ("n", "mid", "p"):
        ys = ", ".join(f"{y / 1000:.2f}" for y in template.tracks[region])
        print(f"tracks {region:<8} {ys} um")
    return 0

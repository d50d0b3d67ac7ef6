"""Rule table and row template"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "sg13g2_rules.toml"
ROW = ROOT / "tech" / "row.toml"
GRID = ROOT / "tech" / "block_grid.toml"
KIT = "ihp-sg13g2"
GRID_NM = 5


class TechError(Exception):
    pass


def nm(um):
    """Convert um to whole nanometres."""
    return int(round(um * 1000))


def snap_up(value, step=GRID_NM):
    return -(-value // step) * step


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: file not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Layer:
    layer: int
    datatype: int


class Tech:
    """Rule values and row geometry in nanometres."""

    def __init__(self, rules_path=RULES, row_path=ROW, grid_path=GRID):
        self.rules_path = Path(rules_path)
        table = read_toml(rules_path)
        self.rule_names = {}
        for key, entry in table.items():
            if not isinstance(entry, dict) or set(entry) != {"value", "rule"}:
                raise TechError(f"{rules_path}: entry {key} needs exactly value and rule")
            value = entry["value"]
            # Areas are in um2 and become nm2
            setattr(self, key, int(round(value * 1e6)) if key.endswith("_area") else nm(value))
            self.rule_names[key] = entry["rule"]

        row = read_toml(row_path)
        try:
            self.site_name = row["site"]["name"]
            self.site = nm(row["site"]["width"])
            self.height = nm(row["site"]["height"])
            self.layers = {name: Layer(*pair) for name, pair in row["layers"].items()}
            self.rail_width = nm(row["rails"]["width"])
            self.vss_y = nm(row["rails"]["vss_y"])
            self.vdd_y = nm(row["rails"]["vdd_y"])
            self.nwell_x_ext = nm(row["nwell"]["x_extension"])
            self.nwell_bottom = nm(row["nwell"]["bottom"])
            self.nwell_top = nm(row["nwell"]["top"])
            self.psd_x_ext = nm(row["psd"]["x_extension"])
            self.psd_tap_bottom = nm(row["psd"]["tap_bottom"])
            self.psd_tap_top = nm(row["psd"]["tap_top"])
            self.psd_pmos_bottom = nm(row["psd"]["pmos_bottom"])
            self.psd_pmos_top = nm(row["psd"]["pmos_top"])
            self.sub_tap = (nm(row["substrate_tap"]["activ_bottom"]), nm(row["substrate_tap"]["activ_top"]))
            self.sub_tap_x_ext = nm(row["substrate_tap"]["activ_x_extension"])
            self.well_tap = (nm(row["well_tap"]["activ_bottom"]), nm(row["well_tap"]["activ_top"]))
            self.well_tap_x_ext = nm(row["well_tap"]["activ_x_extension"])
            self.tap_cont_size = nm(row["tap_contacts"]["size"])
            self.tap_cont_pitch = nm(row["tap_contacts"]["pitch"])
            self.tap_cont_first = nm(row["tap_contacts"]["first_left"])
            self.tap_cont_vss_bottom = nm(row["tap_contacts"]["vss_bottom"])
            self.tap_cont_vdd_bottom = nm(row["tap_contacts"]["vdd_bottom"])
        except KeyError as error:
            raise TechError(f"{row_path}: missing key {error}") from None

        grid = read_toml(grid_path)["metal2"]
        self.m2_x_pitch = nm(grid["x_pitch"])
        self.m2_x_offset = nm(grid["x_offset"])
        self.pin_tracks = int(grid["pin_tracks"])
        self._derive()

    def _derive(self):
        # Via1 landings
        self.landing = self.via1_size + 2 * self.metal1_enclosure_via1
        self.landing_long = self.via1_size + 2 * self.metal1_endcap_via1
        self.m2_landing = self.via1_size + 2 * self.metal2_enclosure_via1
        self.m2_landing_long = self.via1_size + 2 * self.metal2_endcap_via1
        self.m2_width = max(self.metal2_width, self.m2_landing)
        self.cont_pitch = self.cont_size + self.cont_space
        self.gate_pad = self.cont_size + 2 * self.gate_poly_enclosure_cont
        self.cont_pad_long = self.cont_size + 2 * self.metal1_endcap_cont

        # Rails and the device regions between them
        half_rail = self.rail_width // 2
        self.vss_rail = (self.vss_y - half_rail, self.vss_y + half_rail)
        self.vdd_rail = (self.vdd_y - half_rail, self.vdd_y + half_rail)
        self.n_region = (self.psd_tap_top + self.psd_space_ngate,
                         self.nwell_bottom - self.nwell_space_nactiv)
        self.p_region = (max(self.psd_pmos_bottom + self.psd_enclosure_pgate,
                             self.nwell_bottom + self.nwell_enclosure_pactiv),
                         self.psd_pmos_top - self.psd_enclosure_pgate)
        self.max_finger = {"n": self.n_region[1] - self.n_region[0],
                           "p": self.p_region[1] - self.p_region[0]}
        # Gate contact clearance from Activ
        self.gate_cont_clear = max(self.gate_cont_activ_space,
                                   self.gate_poly_activ_space + self.gate_poly_enclosure_cont)

        # Half-spacing margins at the cell sides
        self.edge_margin = {
            "Activ": snap_up(self.activ_space // 2 + self.activ_space % 2),
            "GatPoly": snap_up(self.gate_poly_space // 2 + self.gate_poly_space % 2),
            "Metal1": snap_up(self.metal1_space // 2 + self.metal1_space % 2),
            "Metal2": snap_up(self.metal2_space // 2 + self.metal2_space % 2),
            "Cont": snap_up(self.cont_space // 2 + self.cont_space % 2),
            "Via1": snap_up(self.via1_space // 2 + self.via1_space % 2),
        }

    def rule(self, key):
        return self.rule_names[key]


def kit_root(kit=KIT):
    """Return the kit folder under $PDK_ROOT, or stop naming what is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise TechError(f"kit {kit} not found under $PDK_ROOT")
    return path

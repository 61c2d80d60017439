import tomllib
from dataclasses import dataclass
from pathlib import Path

from eftune.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "eftune12t.toml"

KEYS = {
    "": ["name", "grid"],
    "tracks": ["count", "pitch", "first"],
    "site": ["name", "width", "height", "symmetry"],
    "rails": ["layer", "width", "li1_width", "mcon_first", "mcon_pitch"],
    "vertical_tracks": ["li1_first", "li1_pitch", "met1_first", "met1_pitch"],
    "pins": ["layer", "row"],
    "wells": ["nwell_bottom", "nwell_overhang", "implant_split", "implant_edge_margin",
              "hvtp_bottom", "tap_psdm_top", "tap_nsdm_bottom"],
    "devices": ["nfet", "nfet_narrow", "nfet_narrow_below", "nfet_refused_width", "pfet", "length",
                "nfet_min_width", "pfet_min_width", "nfet_bottom", "nfet_top", "pfet_bottom",
                "pfet_top", "side_margin"],
}

# keys of the mixed tables that hold numbers
NUMBERS = {"grid", "width", "height", "li1_width", "mcon_first", "mcon_pitch", "row", "length",
           "nfet_narrow_below", "nfet_refused_width", "nfet_min_width", "pfet_min_width", "nfet_bottom", "nfet_top",
           "pfet_bottom", "pfet_top", "side_margin"}


@dataclass
class Template:
    path: Path
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    def nm(self, table, key):
        """A length of the template in integer nm."""
        return round(self.data[table][key] * 1000)

    @property
    def row_height(self):
        return self.nm("site", "height")

    @property
    def site_width(self):
        return self.nm("site", "width")

    def track_y(self, k):
        return self.nm("tracks", "first") + k * self.nm("tracks", "pitch")

    def li1_x(self, k):
        return self.nm("vertical_tracks", "li1_first") + k * self.nm("vertical_tracks", "li1_pitch")


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such template file") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    for table, keys in KEYS.items():
        section = data if not table else data.get(table)
        if not isinstance(section, dict):
            raise InputError(f"{path}: table [{table}] is missing")
        for key in keys:
            name = f"{table}.{key}" if table else key
            if key not in section:
                raise InputError(f"{path}: {name} is missing")
            value = section[key]
            if not isinstance(value, (int, float, str)) or isinstance(value, bool):
                raise InputError(f"{path}: {name} = {value!r} is neither a number nor a name")
            if table not in ("", "site", "pins", "rails", "devices") or key in NUMBERS:
                if not isinstance(value, (int, float)) or isinstance(value, bool):
                    raise InputError(f"{path}: {name} = {value!r} is not a number")

    template = Template(path, data)
    tracks = data["tracks"]
    height = tracks["count"] * tracks["pitch"]
    if abs(height - data["site"]["height"]) > 1e-9:
        raise InputError(f"{path}: {tracks['count']} tracks of {tracks['pitch']} um "
                         f"do not make a row of {data['site']['height']} um")
    return template


def show(template):
    t = template.data
    site, rails, dev, wells = t["site"], t["rails"], t["devices"], t["wells"]
    lines = [
        "EFTUNE 12-TRACK TEMPLATE",
        f"    tracks               {t['tracks']['count']} x {t['tracks']['pitch']:.2f} um",
        f"    row height           {site['height']:.2f} um",
        f"    site                 {site['name']}, {site['width']:.2f} x {site['height']:.2f} um, "
        f"SYMMETRY {site['symmetry']}",
        f"    rails                VGND and VPWR on {rails['layer']}, {rails['width']:.2f} um wide, "
        "centred on the row edges",
        f"    horizontal tracks    y = {t['tracks']['first']:.2f} + {t['tracks']['pitch']:.2f} k "
        f"(k = 0 to {t['tracks']['count'] - 1})",
        f"    vertical tracks      li1 x = {t['vertical_tracks']['li1_first']:.2f} + "
        f"{t['vertical_tracks']['li1_pitch']:.2f} k, met1 x = {t['vertical_tracks']['met1_first']:.2f} + "
        f"{t['vertical_tracks']['met1_pitch']:.2f} k",
        f"    pins                 {t['pins']['layer']}, centred on a track crossing, "
        f"row y = {template.track_y(t['pins']['row']) / 1000:.2f} um",
        f"    nwell                from y = {wells['nwell_bottom']:.2f} um, "
        f"{wells['nwell_overhang']:.2f} um past the top and sides",
        f"    implants             nsdm below and psdm above y = {wells['implant_split']:.2f} um, "
        f"{wells['implant_edge_margin']:.2f} um short of the row edges",
        f"    hvtp                 from y = {wells['hvtp_bottom']:.2f} um",
        f"    tap implants         psdm to y = {wells['tap_psdm_top']:.2f} um, "
        f"nsdm from y = {wells['tap_nsdm_bottom']:.2f} um",
        f"    nfet band            y = {dev['nfet_bottom']:.2f} to {dev['nfet_top']:.2f} um",
        f"    pfet band            y = {dev['pfet_bottom']:.2f} to {dev['pfet_top']:.2f} um",
        f"    devices              {dev['nfet']} W >= {dev['nfet_min_width']:.2f} um "
        f"({dev['nfet_narrow']} below {dev['nfet_narrow_below']:.2f} um), "
        f"{dev['pfet']} W >= {dev['pfet_min_width']:.2f} um, L = {dev['length']:.2f} um",
    ]
    return "\n".join(lines)

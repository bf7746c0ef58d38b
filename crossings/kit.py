# Kit descriptions

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


class KitError(Exception):
    """A kit file, netlist or header that can't be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    extrapolated: bool


@dataclass
class Kit:
    name: str
    path: Path
    signoff_kit: str
    library: str
    models: str
    netlist: Path
    header: Path
    lef: Path
    sections: dict
    supplies: dict
    corners: dict
    cells: list
    built: dict
    ngbehavior: str = ""
    spiceinit: Path | None = None
    pdk: str = ""
    raw: dict = field(default_factory=dict, repr=False)
    _thresholds: dict | None = field(default=None, repr=False)

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"{self.path}: no corner {name!r} in {self.limits_name()}")
        return self.corners[name]

    def limits_name(self):
        return f"signoff/{self.name}.limits.toml"

    def model_line(self, corner):
        section = self.sections[corner.process]
        return f".lib {self.models} {section}"

    @property
    def thresholds(self):
        if self._thresholds is None:
            self._thresholds = read_thresholds(self.header)
        return self._thresholds


def expand(text, where):
    """Expand $PDK_ROOT and other environment names, failing on an unset one."""
    def replace(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise KitError(f"{where}: ${name} is not set")
        return os.environ[name]
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None


def read_corners(path):
    data = read_toml(path)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), False)
        except KeyError as error:
            raise KitError(f"{path}: a corner lacks {error}") from None
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"{path}: no [[corner]] entries")
    cells = data.get("library", {}).get("cells", [])
    if not cells:
        raise KitError(f"{path}: no [library] cells")
    return corners, cells


def mark_extrapolated(corners, header_temperatures):
    """A corner whose temperature lies outside the shipped headers is extrapolated."""
    low, high = min(header_temperatures), max(header_temperatures)
    return {name: Corner(c.name, c.process, c.vdd, c.temperature,
                         not (low <= c.temperature <= high))
            for name, c in corners.items()}


# Liberty pg_type of a supply or well pin, and the level that each may take
PG_TYPES = {"primary_power": ("vdd",), "primary_ground": ("0",), "nwell": ("vdd",),
            "pwell": ("0",), "deepnwell": ("vdd",), "deeppwell": ("0",)}


def check_supplies(path, supplies):
    """Fail unless [supplies] gives each pin a level and pg_type, with one primary of each."""
    if not isinstance(supplies, dict) or not supplies:
        raise KitError(f"{path}: [supplies] is empty or not a table")
    for pin, supply in supplies.items():
        where = f"{path}: [supplies] {pin}"
        if not isinstance(supply, dict):
            raise KitError(f"{where} is not a table of level and pg_type")
        for key in ("level", "pg_type"):
            if key not in supply:
                raise KitError(f"{where} lacks {key}")
        if supply["pg_type"] not in PG_TYPES:
            raise KitError(f"{where} pg_type {supply['pg_type']!r} is not one of "
                           f"{', '.join(PG_TYPES)}")
        if supply["level"] not in PG_TYPES[supply["pg_type"]]:
            raise KitError(f"{where} level {supply['level']!r} does not suit pg_type "
                           f"{supply['pg_type']} (give {PG_TYPES[supply['pg_type']][0]!r})")
    for pg_type in ("primary_power", "primary_ground"):
        count = sum(supply["pg_type"] == pg_type for supply in supplies.values())
        if count != 1:
            raise KitError(f"{path}: [supplies] has {count} pins of pg_type {pg_type}, "
                           f"needs exactly one")


def supply_pins(lef, cell):
    """Pins of a LEF macro whose USE is POWER or GROUND."""
    pins, inside, pin = [], False, None
    with open(lef) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:2] == ["END", cell]:
                return pins
            elif inside and words[:1] == ["PIN"] and len(words) > 1:
                pin = words[1]
            elif inside and pin and words[:1] == ["USE"] and words[1:2] in (["POWER"],
                                                                            ["GROUND"]):
                pins.append(pin)
    raise KitError(f"{lef}: no macro {cell}")


def load_kit(name, root=ROOT):
    root = Path(root)
    path = root / "kits" / f"{name}.toml"
    if not re.fullmatch(r"[A-Za-z0-9_]+", name or "") or not path.is_file():
        known = sorted(p.stem for p in (root / "kits").glob("*.toml")
                       if not p.stem.endswith(".grids"))
        raise KitError(f"{path}: no such kit {name!r} (known: {', '.join(known)})")
    data = read_toml(path)

    # Check keys
    required = ("name", "signoff_kit", "limits", "library", "models", "netlist",
                "header", "lef", "sections", "supplies")
    missing = [key for key in required if key not in data]
    if missing:
        raise KitError(f"{path}: missing keys {', '.join(missing)}")
    if data["name"] != name:
        raise KitError(f"{path}: name {data['name']!r} does not match the file")

    # Resolve files
    netlist = Path(expand(data["netlist"], path))
    header = Path(expand(data["header"], path))
    lef = Path(expand(data["lef"], path))
    spiceinit = Path(expand(data["spiceinit"], path)) if "spiceinit" in data else None
    models = expand(data["models"], path)
    for label, file in (("netlist", netlist), ("header", header), ("lef", lef),
                        ("spiceinit", spiceinit)):
        if file is not None and not file.is_file():
            raise KitError(f"{path}: {label} file {file} not found")
    if Path(models).is_absolute() and not Path(models).is_file():
        raise KitError(f"{path}: model file {models} not found")

    check_supplies(path, data["supplies"])
    corners, cells = read_corners(root / data["limits"])
    for corner in corners.values():
        if corner.process not in data["sections"]:
            raise KitError(f"{path}: no model section for process {corner.process!r}")
    built = data.get("built", {})
    for corner_name, built_cells in built.items():
        if corner_name not in corners:
            raise KitError(f"{path}: built corner {corner_name!r} is not in {data['limits']}")
        for cell in built_cells:
            if cell not in cells:
                raise KitError(f"{path}: built cell {cell!r} is not in {data['limits']}")

    kit = Kit(name=name, path=path, signoff_kit=data["signoff_kit"], library=data["library"],
              models=models, netlist=netlist, header=header, lef=lef,
              sections=data["sections"], supplies=data["supplies"], corners=corners,
              cells=cells, built=built, ngbehavior=data.get("ngbehavior", ""),
              spiceinit=spiceinit, pdk=data.get("pdk", ""), raw=data)

    # Mark corners outside the temperatures of the shipped headers
    temperatures = header_temperatures(header)
    kit.corners = mark_extrapolated(corners, temperatures)
    return kit


def header_text(path):
    """Return the library header: everything before the first cell group, closed."""
    try:
        with open(path, errors="replace") as handle:
            lines = []
            for line in handle:
                if re.match(r"\s*cell\s*\(", line):
                    break
                lines.append(line)
    except FileNotFoundError:
        raise KitError(f"{path}: Liberty file not found") from None
    text = "".join(lines)
    if not re.match(r"\s*(/\*.*?\*/\s*)*library\s*\(", text, re.S):
        raise KitError(f"{path}: no library group at the start")
    return text + "\n}\n"


def parse_header(path):
    try:
        return parse_liberty(header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: Liberty header does not parse ({error})") from None


def read_thresholds(path):
    library = parse_header(path)
    values = {}
    for key in THRESHOLD_KEYS:
        try:
            value = float(library[key])
        except (KeyError, TypeError, ValueError):
            raise KitError(f"{path}: header lacks a numeric {key}") from None
        if not 0 < value < 100:
            raise KitError(f"{path}: {key} = {value} is not a percentage")
        values[key] = value
    try:
        derate = float(library["slew_derate_from_library"])
    except (KeyError, TypeError, ValueError):
        derate = 1.0
    if derate <= 0:
        raise KitError(f"{path}: slew_derate_from_library = {derate} is not positive")
    values["slew_derate_from_library"] = derate
    return values


def header_temperatures(path):
    """Temperatures of every shipped header of this library (same folder, same stem)."""
    folder = Path(path).parent
    stem = re.sub(r"_[^_]+_[^_]+_[^_]+\.lib$", "", Path(path).name)
    temperatures = []
    for lib in sorted(folder.glob(f"{stem}*.lib")):
        library = parse_header(lib)
        try:
            temperatures.append(float(library["nom_temperature"]))
        except (KeyError, TypeError, ValueError):
            raise KitError(f"{lib}: header lacks nom_temperature") from None
    if not temperatures:
        raise KitError(f"{path}: no shipped headers beside it")
    return temperatures


def cell_area(lef, cell):
    """Area of a cell from its LEF macro (SIZE w BY h)."""
    inside = False
    with open(lef) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:2] == ["END", cell]:
                break
    raise KitError(f"{lef}: no SIZE for macro {cell}")

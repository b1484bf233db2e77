"""What the generators take from the IHP SG13G2 kit."""

from __future__ import annotations

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.005
L_MIN_UM = 0.13
W_MIN_UM = 0.15
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

TOLERANCE_UM = 1e-6
TECHNOLOGY = "sg13g2"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str
    klayout_path: Path
    pcell_library: Path
    layer_map: Path
    layer_properties: Path
    tech_file: Path
    rules: dict = field(compare=False, repr=False)
    layers: dict = field(compare=False, repr=False)

    @property
    def pdk_root(self) -> Path:
        return self.root.parent

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    def layer(self, name: str, purpose: str | None = None) -> tuple[int, int]:
        if purpose is None:
            name, _, purpose = name.partition(".")
            purpose = purpose or "drawing"
        try:
            return self.layers[f"{name}.{purpose}"]
        except KeyError:
            raise KitError(
                f"layer {name}.{purpose} is in neither {self.layer_map} "
                f"nor {self.layer_properties}"
            ) from None

    def env(self, base: dict | None = None) -> dict:
        env = dict(os.environ if base is None else base)
        env["PDK"] = self.name
        env["PDK_ROOT"] = str(self.pdk_root)
        env["KLAYOUT_PATH"] = str(self.klayout_path)
        env["OMP_NUM_THREADS"] = "1"
        return env


def load(pdk_root: str | os.PathLike | None = None, name: str = "ihp-sg13g2") -> Kit:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no pdk_root was given")
    pdk_root = Path(pdk_root)
    if not pdk_root.is_dir():
        raise KitError(f"PDK root {pdk_root} does not exist")
    root = pdk_root / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found: {root} does not exist")

    klayout_path = root / "libs.tech" / "klayout"
    pcell_library = klayout_path / "python" / "sg13g2_pycell_lib"
    layer_map = klayout_path / "tech" / "sg13g2.map"
    layer_properties = klayout_path / "tech" / "sg13g2.lyp"
    tech_file = pcell_library / "sg13g2_tech.json"
    for path in (klayout_path, pcell_library):
        if not path.is_dir():
            raise KitError(f"kit {name} is incomplete: {path} does not exist")
    for path in (layer_map, layer_properties, tech_file):
        if not path.is_file():
            raise KitError(f"kit {name} is incomplete: {path} does not exist")

    return Kit(
        root=root,
        name=name,
        klayout_path=klayout_path,
        pcell_library=pcell_library,
        layer_map=layer_map,
        layer_properties=layer_properties,
        tech_file=tech_file,
        rules=read_rules(tech_file),
        layers=read_layers(layer_map, layer_properties),
    )


def read_rules(tech_file: Path) -> dict[str, float]:
    try:
        params = json.loads(tech_file.read_text())["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read techParams from {tech_file}: {error}") from None
    return {
        key: float(value)
        for key, value in params.items()
        if isinstance(value, (int, float)) and not isinstance(value, bool)
    }


def read_layers(layer_map: Path, layer_properties: Path) -> dict[str, tuple[int, int]]:
    layers = read_layer_properties(layer_properties)
    for name, number in read_layer_map(layer_map).items():
        if layers.get(name, number) != number:
            raise KitError(
                f"{name} is {number[0]}/{number[1]} in {layer_map} but "
                f"{layers[name][0]}/{layers[name][1]} in {layer_properties}"
            )
        layers[name] = number
    return layers


def read_layer_map(path: Path) -> dict[str, tuple[int, int]]:
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise KitError(
                f"{path}:{number}: expected 'name types layer datatype', got {line!r}"
            )
        entries.append((fields[0], set(fields[1].split(",")), (int(fields[2]), int(fields[3]))))

    # Map the EDI types onto the purposes of the layer properties
    layers = {}
    for name, types, number in entries:
        if types & {"NET", "VIA"}:
            layers.setdefault(f"{name}.drawing", number)
    for name, types, number in entries:
        if name == "NAME":
            owner, _, kind = next(iter(types)).partition("/")
            if kind == "PIN":
                layers[f"{owner}.text"] = number
        elif types <= {"PIN", "LEFPIN"} and number != layers.get(f"{name}.drawing"):
            layers[f"{name}.pin"] = number
        elif types == {"FILL"}:
            layers[f"{name}.filler"] = number
    return layers


def read_layer_properties(path: Path) -> dict[str, tuple[int, int]]:
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read layer properties {path}: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = (entry.findtext("source") or "").partition("@")[0].strip()
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            layers[name] = (int(layer), int(datatype))
    return layers


def check_device(model: str, w_um: float, l_um: float) -> None:
    if model not in DEVICES:
        raise ValueError(
            f"unknown device model {model!r}: use one of {', '.join(DEVICES)}"
        )
    for label, value, minimum in (("W", w_um, W_MIN_UM), ("L", l_um, L_MIN_UM)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{label} of {model} must be a number in um, got {value!r}")
        if value < minimum - TOLERANCE_UM:
            raise ValueError(
                f"{label} = {value:g} um is out of range for {model}: "
                f"{label} >= {minimum} um on the {GRID_UM} um grid"
            )
        if abs(value - round(value / GRID_UM) * GRID_UM) > TOLERANCE_UM:
            raise ValueError(
                f"{label} = {value:g} um is off the {GRID_UM} um grid for {model}: "
                f"{label} >= {minimum} um in steps of {GRID_UM} um"
            )

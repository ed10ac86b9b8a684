# ----------------------------------------------------------------------------
# kit.py  process kit tables: layers, rules, devices
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_FOLDER = Path(__file__).parent / "kits"


class OnagerError(ValueError):
    """A bad argument, named with the values it may take."""


def known_kits():
    return sorted(path.stem for path in KIT_FOLDER.glob("*.toml"))


@dataclass(frozen=True)
class Rule:
    value: float
    name: str


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    model: str
    w_min: Rule
    l_min: Rule
    vt: str | None
    w_max: Rule | None = None
    l_max: Rule | None = None
    overrides: dict = field(default_factory=dict)
    stack: dict = field(default_factory=dict)


class Kit:
    """One kit table. Lengths inside the drawer are whole nanometres."""

    def __init__(self, name):
        if not isinstance(name, str) or name not in known_kits():
            raise OnagerError(f"kit: unknown kit {name!r}; give one of the known kits, {', '.join(known_kits())}")
        with open(KIT_FOLDER / f"{name}.toml", "rb") as file:
            table = tomllib.load(file)

        self.name = name
        self.title = table["title"]
        self.supply = table["supply"]
        self.unit = table.get("unit", "")
        self.grid = round(table["grid"] * 1000)
        self.stack = table.get("stack", {})
        self.layers = {layer: {purpose: tuple(pair) for purpose, pair in entry.items()}
                       for layer, entry in table["layers"].items()}
        self.rules = {f"{group}.{key}": Rule(value, rule_name)
                      for group, entries in table["rules"].items()
                      for key, (value, rule_name) in entries.items()}
        self.devices = {device: Device(device, entry["type"], table["spice"].format(device=device),
                                       Rule(*entry["w_min"]), Rule(*entry["l_min"]), entry.get("vt"),
                                       *(Rule(*entry[key]) if key in entry else None for key in ("w_max", "l_max")),
                                       entry.get("overrides", {}), entry.get("stack", {}))
                        for device, entry in table["devices"].items()}
        for device in self.devices.values():
            for key, other in device.overrides.items():
                if key not in self.rules or other not in self.rules:
                    raise KeyError(f"{name}.toml: override {key} = {other} of {device.name} names no rule")
            for role, layer in device.stack.items():
                if layer not in self.layers:
                    raise KeyError(f"{name}.toml: stack {role} = {layer} of {device.name} names no layer")

    def __repr__(self):
        return f"Kit({self.name!r})"

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    def rule(self, key):
        """A rule's value in nm, on the grid (rounded up)."""
        return self.up(round(self.rules[key].value * 1000))

    def optional(self, key):
        """A rule's value in nm, or 0 where the kit has no such rule."""
        return self.rule(key) if key in self.rules else 0

    def for_device(self, device):
        """The kit as the drawer sees it for one device, with that device's rule overrides."""
        return DeviceKit(self, device) if device.overrides else self

    def rule_name(self, key):
        return self.rules[key].name

    def area(self, key):
        """An area rule in nm2."""
        return round(self.rules[key].value * 1e6)

    # ------------------------------------------------------------------------
    # Grid
    # ------------------------------------------------------------------------

    def up(self, nm):
        return math.ceil(nm / self.grid - 1e-9) * self.grid

    def down(self, nm):
        return math.floor(nm / self.grid + 1e-9) * self.grid

    def snap(self, nm):
        return round(nm / self.grid) * self.grid

    def on_grid(self, um):
        steps = um * 1000 / self.grid
        return abs(steps - round(steps)) < 1e-6

    def nm(self, um):
        return round(um * 1000)

    # ------------------------------------------------------------------------
    # Layers and devices
    # ------------------------------------------------------------------------

    def has(self, layer):
        return layer in self.layers

    def layer(self, layer, purpose="drawing"):
        return self.layers[layer][purpose]

    def device(self, name):
        if name not in self.devices:
            raise OnagerError(f"dev: {name!r} is not a device of kit {self.name}; "
                              f"give one of {', '.join(sorted(self.devices))}")
        return self.devices[name]


class DeviceKit:
    """A kit whose rules follow one device's overrides, such as the thick-oxide enclosures."""

    def __init__(self, kit, device):
        self.kit, self.overrides = kit, device.overrides

    def __getattr__(self, name):
        return getattr(self.kit, name)

    def __repr__(self):
        return repr(self.kit)

    def rule(self, key):
        return self.kit.rule(self.overrides.get(key, key))

    def optional(self, key):
        return self.rule(key) if self.overrides.get(key, key) in self.kit.rules else 0

    def for_device(self, device):
        return self.kit.for_device(device)

"""The locked corners of the specification: the two that CI signs off, and the rest of the full set."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import NabixError, UsageError, text_of

LIMITS = Path("signoff") / "hvlib.limits.toml"
FULL_SET = Path("signoff") / "hvlib_corners.limits.toml"
# the configuration that names each corner's Liberty: the library's own, then the full set's
CONFIGS = (Path("signoff") / "hvlib.toml", Path("signoff") / "hvlib_corners.toml")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def read_toml(path):
    try:
        return tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as err:
        raise NabixError(f"{path}: {err}") from None


def corners_of(path):
    """The corners of one locked file, by name, in its order."""
    found = {}
    for entry in read_toml(path).get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as err:
            raise NabixError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {err}") from None
    if not found:
        raise NabixError(f"{path}: no corner")
    return found


def corners(root=".", full=True):
    """The locked corners by name: CI's two from the specification, then (full) the four of the full set."""
    root = Path(root)
    found = corners_of(root / LIMITS)
    if full:
        for name, corner in corners_of(root / FULL_SET).items():
            if name in found:
                raise NabixError(f"{root / FULL_SET}: corner {name} stands in {root / LIMITS} as well")
            found[name] = corner
    return found


def chosen_corners(names, root="."):
    """The locked corners NAMES, in order, from either locked file, or a usage error for none or an unknown one."""
    known = corners(root)
    if not names:
        raise UsageError("no corner given")
    unknown = [c for c in names if c not in known]
    if unknown:
        raise UsageError(f"unknown corner {unknown[0]} (known: {', '.join(known)})")
    return [known[c] for c in names]


def liberty_of(name, root="."):
    """The committed Liberty file of the locked corner NAME, as the sign-off configurations name it."""
    root = Path(root)
    named = []
    for config in CONFIGS:
        for entry in read_toml(root / config).get("corner", []):
            if entry.get("name") == name:
                named += [(config, lib) for lib in entry.get("lib", [])]
    if not named:
        raise NabixError(f"corner {name}: neither {CONFIGS[0]} nor {CONFIGS[1]} names its Liberty")
    if len(named) > 1:
        raise NabixError(f"corner {name}: {len(named)} Liberty files named ({', '.join(lib for _, lib in named)})")
    return root / named[0][1]


def models_of(corner):
    """What a simulation at CORNER runs on apart from its supply: the model sections and the temperature."""
    return (corner.process, corner.res, corner.cap, corner.hbt, corner.temp)


def swept_corner(name, root="."):
    """The corner whose sweep serves NAME: the first in the table with NAME's models and temperature, because the
    sweep runs its own supplies (typ_3v3 is read from typ's sweep at 3.3 V)."""
    known = corners(root)
    if name not in known:
        raise UsageError(f"unknown corner {name} (known: {', '.join(known)})")
    return next(c.name for c in known.values() if models_of(c) == models_of(known[name]))


def own_supplies(name, root="."):
    """The supplies of every corner that the sweep at NAME serves, NAME's own first."""
    known = corners(root)
    return [c.vdd for c in known.values() if swept_corner(c.name, root) == name]

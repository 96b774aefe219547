import re
from dataclasses import dataclass
from pathlib import Path

from . import NabixError, UsageError
from .techfile import pdk_root

MODEL_FILE = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"

# BREAKDOWN VOLTAGES, MINIMUM VALUES (SG13G2 Process Specification, Rev. 1.2, section 3.1, npn13g2)
SPECIFICATION = "SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)"
BREAKDOWN = {"BVCEO": 1.4, "BVCBO": 3.8, "BVEBO": 1.0}

CARD_KEYS = ("vbe_max", "vbc_max", "vce_max")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Card:
    model: str
    device: str                  # the transistor inside the model's subcircuit, for its current vector
    vbe_max: float
    vbc_max: float
    vce_max: float
    ic_per_emitter: float        # A, top of the card's valid range
    source: str


def model_file():
    return pdk_root() / MODEL_FILE


def read_card(model, path=None):
    """The ratings in the model card of MODEL (a subcircuit name, any case) and its valid collector current."""
    path = Path(path) if path else model_file()
    if not path.is_file():
        raise UsageError(f"{path}: the kit's HBT model file is not found (PDK_ROOT is {pdk_root()})")
    # the kit's file writes its micro sign in Latin-1
    try:
        lines = path.read_bytes().decode("latin-1").splitlines()
    except OSError as err:
        raise NabixError(f"{path}: cannot read ({err.strerror})") from None
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(model)}(\s|$)", line, re.I)), None)
    if start is None:
        raise NabixError(f"{path}: no subcircuit {model}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise NabixError(f"{path}:{start + 1}: subcircuit {model} has no .ends")
    body = lines[start:end]

    device = next((line.split()[0].lower() for line in body[1:] if re.match(r"q\w+\s", line, re.I)), None)
    card = next((k for k, line in enumerate(body) if re.match(r"\.model\s+\S+\s+npn\b", line, re.I)), None)
    if device is None or card is None:
        raise NabixError(f"{path}:{start + 1}: subcircuit {model} has no npn transistor and card")
    values = {}
    for offset, line in enumerate(body[card + 1:], card + 2):
        if not line.startswith("+"):
            break
        match = re.match(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in CARD_KEYS:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise NabixError(f"{path}:{start + offset}: {match.group(1)} = {match.group(2)} is not a number")
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in CARD_KEYS if key not in values]
    if missing:
        raise NabixError(f"{path}:{start + card + 1}: the card of {model} has no {', '.join(missing)}")

    # the valid range stands in the comment block above the subcircuit: "ic: <(0.003*Nx) A"
    ranges = [line for line in lines[:start] if re.match(r"\*\s*ic\s*:", line, re.I)]
    match = re.match(rf"\*\s*ic\s*:\s*<\s*\(\s*({NUMBER})\s*\*\s*nx\s*\)\s*A\b", ranges[-1], re.I) if ranges else None
    if not match:
        raise NabixError(f"{path}: no valid collector current (ic: <(I*Nx) A) above subcircuit {model}")
    return Card(lines[start].split()[1], device, values["vbe_max"], values["vbc_max"], values["vce_max"],
                float(match.group(1)), str(path))


def ratings(card, nx):
    """Each figure of an HBT with the ratings it is set beside: (figure, rating name, value, where it is from)."""
    model = f"{card.model} model card"
    return [("vce", "vce_max", card.vce_max, model), ("vce", "BVCEO", BREAKDOWN["BVCEO"], SPECIFICATION),
            ("vbe", "vbe_max", card.vbe_max, model), ("vbe_rev", "BVEBO", BREAKDOWN["BVEBO"], SPECIFICATION),
            ("vcb", "vbc_max", card.vbc_max, model), ("vcb", "BVCBO", BREAKDOWN["BVCBO"], SPECIFICATION),
            ("ic", "valid Ic", card.ic_per_emitter * nx, f"{model}, valid range of {card.ic_per_emitter * 1e3:g} mA x Nx")]


def past(figures, card, nx):
    """The ratings that FIGURES (peak values of one HBT) exceed: (figure, value, rating name, rating)."""
    return [(figure, figures[figure], name, value) for figure, name, value, _ in ratings(card, nx)
            if figures[figure] > value]

import re
from pathlib import Path

from . import NabixError, text_of


def ports(path, module):
    """Port names in order and their directions, from a cell's Verilog model."""
    path = Path(path)
    if not path.is_file():
        raise NabixError(f"{path}: Verilog model not found")
    text = re.sub(r"//[^\n]*", "", text_of(path))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)

    header = re.search(r"\bmodule\s+" + re.escape(module) + r"\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise NabixError(f"{path}: no module {module}")
    names = [n.strip() for n in re.sub(r"`\w+(\s+\w+)?", "", header.group(1)).split(",") if n.strip()]

    directions = {}
    for kind, body in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for name in body.replace("wire", "").split(","):
            directions[name.strip()] = kind
    missing = [n for n in names if n not in directions]
    if missing:
        raise NabixError(f"{path}: no direction for {', '.join(missing)}")
    return [(n, directions[n]) for n in names]

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import NabixError, UsageError, text_of

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """A SPICE number with an optional suffix, such as 0.2p or 1.56u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def _lines(path):
    text = text_of(Path(path))
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subckt(path, name, models):
    """The MOS subcircuit NAME of a layout netlist; every device must use one of MODELS."""
    path = Path(path)
    if not path.is_file():
        raise NabixError(f"{path}: layout netlist not found (each lclayout cell keeps one beside its CDL)")

    found = None
    for number_, line in enumerate(_lines(path), 1):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NabixError(f"{path}: .subckt without a name")
            if words[1] == name:
                found = Subckt(name, words[2:], [])
            continue
        if head == ".ends":
            if found is not None:
                break
            continue
        if found is None:
            continue
        if head[0] != "m" or len(words) < 6:
            raise NabixError(f"{path}: cannot read device line '{line}'")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NabixError(f"{path}: cannot read parameter '{word}' in '{line}'")
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = number(value)
            except ValueError as err:
                raise NabixError(f"{path}: {err} in '{line}'") from err
        if words[5] not in models:
            raise NabixError(f"{path}: model {words[5]} of {words[0]} is not one of {', '.join(models)}")
        if "w" not in params or "l" not in params:
            raise NabixError(f"{path}: {words[0]} needs W and L")
        found.devices.append(Device(words[0], words[1:5], words[5], params))
    else:
        if found is None:
            raise NabixError(f"{path}: no .subckt {name}")
        raise NabixError(f"{path}: .subckt {name} has no .ends")

    if not found.devices:
        raise NabixError(f"{path}: .subckt {name} has no devices")
    if "VDD" not in found.ports or "VSS" not in found.ports:
        raise NabixError(f"{path}: .subckt {name} needs ports VDD and VSS")
    return found


PININFO = {"I": "input", "O": "output", "B": "inout"}


def pininfo(path, name, text=None):
    """Ports of CDL subcircuit NAME in order, with the directions of its *.PININFO lines; TEXT stands for the
    file's text where the schematic is composed from PATH."""
    path = Path(path)
    if text is None and not path.is_file():
        raise NabixError(f"{path}: schematic not found")
    ports, directions, inside = None, {}, False
    for raw in (text_of(path) if text is None else text).splitlines():
        line = raw.strip()
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and line.startswith("+") and not directions:
            ports += line[1:].split()
        elif inside and line.upper().startswith("*.PININFO"):
            for item in words[1:]:
                port, _, kind = item.partition(":")
                if kind.upper() not in PININFO:
                    raise NabixError(f"{path}: cannot read PININFO entry '{item}'")
                directions[port] = PININFO[kind.upper()]
    if ports is None:
        raise NabixError(f"{path}: no .SUBCKT {name}")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise NabixError(f"{path}: no PININFO direction for {', '.join(missing)}")
    return [(p, directions[p]) for p in ports]


def sized_schematic(cdl, sizes, fingers, path):
    """CDL with the widths of SIZES (device: um) and FINGERS(device, width) fingers each, written to PATH as
    ngspice runs it: the kit's MOS devices are subcircuits there, so each M line becomes an X line."""
    lines = []
    for line in text_of(cdl).splitlines():
        words = line.split()
        if words and words[0] in sizes:
            width = sizes[words[0]]
            line = re.sub(r"\bw=\S+", f"w={width:g}u", line)
            line = re.sub(r"\bng=\S+", f"ng={fingers(words[0], width)}", line)
        if line[:1] in "Mm":
            line = "X" + line
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# DEVICES OF A CDL OR AN EXTRACTED NETLIST
def read_devices(path, cell, extracted=False):
    """The devices of CELL in a CDL file: MOS with W, L, ng and m, and HBTs with Nx. With EXTRACTED, the
    netlist is sign-off's extraction, which writes MOS devices as X lines and adds wiring capacitors."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"{path}: {'extracted netlist' if extracted else 'schematic'} not found")
    joined, inside, found = [], False, False
    for line_number, raw in enumerate(text_of(path).splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            joined.append((line_number, line))
    devices = []
    for line_number, line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or (extracted and head.startswith("c")):
            continue
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                params[key.lower()] = text
        nets = [w for w in words[1:] if "=" not in w]
        try:
            mos = head.startswith("m") or (extracted and head.startswith("x") and nets[-1].lower().startswith("sg13_"))
            if mos and len(nets) == 5:
                devices.append({"name": words[0], "model": nets[4], "nets": nets[:4],
                                "w_um": number(params["w"]) * 1e6, "l_um": number(params["l"]) * 1e6,
                                "ng": int(params.get("ng", "1")), "m": int(params.get("m", "1"))})
            elif head.startswith("x") and len(nets) == 5 and nets[4].lower().startswith("npn"):
                devices.append({"name": words[0], "model": nets[4], "nets": nets[:4], "nx": int(params["nx"])})
            else:
                raise ValueError("neither a MOS device nor an npn13G2")
        except (KeyError, ValueError) as err:
            raise NabixError(f"{path}:{line_number}: cannot read device {words[0]} ({err})") from None
    if not found:
        raise NabixError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise NabixError(f"{path}: subcircuit {cell} holds no device")
    return devices


# SHARED PARTS IN A GATE'S SCHEMATIC
def part_body(path, name):
    """Ports and body lines of .SUBCKT NAME in a part's CDL, comments kept."""
    path = Path(path)
    ports, body = None, []
    for raw in text_of(path).splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            if len(words) > 1 and words[1] == name:
                ports = words[2:]
            continue
        if ports is not None and words and words[0].lower() == ".ends":
            return ports, body
        if ports is not None and raw.strip():
            if raw.lstrip().startswith("+"):
                raise NabixError(f"{path}: a continued line in .SUBCKT {name}; write each device on one line")
            body.append(raw)
    if ports is None:
        raise NabixError(f"{path}: no .SUBCKT {name}")
    raise NabixError(f"{path}: .SUBCKT {name} has no .ENDS")


def part_of(words, parts_root):
    """The shared part's CDL that an instance line (its words) places, or None for any other line."""
    bare = [w for w in words[1:] if "=" not in w]
    if not words or words[0][0] not in "Xx" or not bare:
        return None
    path = Path(parts_root) / bare[-1] / f"{bare[-1]}.cdl"
    return path if path.is_file() else None


def placed_parts(path, parts_root):
    """The names of the shared parts that the schematic PATH places."""
    found = (part_of(line.split(), parts_root) for line in text_of(Path(path)).splitlines())
    return sorted({part.stem for part in found if part is not None})


def flatten(path, parts_root):
    """The CDL of a gate whose schematic places shared parts: each X line whose subcircuit is the part
    PARTS_ROOT/NAME/NAME.cdl is replaced by that part's devices, on the instance's nets. Devices and inner
    nets keep their names, one driver per gate, so a name that the gate uses as well is an error."""
    path, parts_root = Path(path), Path(parts_root)
    lines = text_of(path).splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt")), len(lines))
    if any(line.strip() and not line.startswith("*") for line in lines[:start]):
        raise NabixError(f"{path}: a line before .SUBCKT that is not a comment")
    placed, own_devices, own_nets, out = [], set(), set(), []
    for line_number, raw in enumerate(lines[start:], start + 1):
        words = raw.split()
        if raw.lstrip().startswith("+"):
            raise NabixError(f"{path}:{line_number}: a continued line; write each device on one line")
        bare = [w for w in words[1:] if "=" not in w]
        part = part_of(words, parts_root)
        if part is None:
            if words and not words[0].startswith(("*", ".")):
                own_devices.add(words[0].upper())
                own_nets.update(w.upper() for w in bare[:-1])
            out.append(raw)
            continue
        ports, body = part_body(part, part.stem)
        if len(bare) - 1 != len(ports):
            raise NabixError(f"{path}:{line_number}: {words[0]} gives {len(bare) - 1} nets to {part.stem}, which has "
                             f"{len(ports)} ports ({' '.join(ports)})")
        mapping = dict(zip(ports, bare[:-1]))
        placed.append((line_number, part, mapping, body))
        out.append(f"* {words[0]}: {part.stem} ({part.parent.name}/{part.name}), flattened")
        for line in body:
            items = line.split()
            out.append(line if line.lstrip().startswith("*") else
                       " ".join([items[0]] + [w if "=" in w else mapping.get(w, w) for w in items[1:]]))
    if not placed:
        raise NabixError(f"{path}: places no shared part (an X line whose subcircuit is a folder under {parts_root})")

    # NAMES: A PART'S DEVICES AND INNER NETS MUST MEET NOTHING OF THE GATE'S, NOR THE NETS IT IS PLACED ON
    for line_number, part, mapping, body in placed:
        outside = own_nets | {net.upper() for net in mapping.values()}
        for line in body:
            items = line.split()
            if line.lstrip().startswith("*"):
                continue
            if items[0].upper() in own_devices:
                raise NabixError(f"{path}:{line_number}: device {items[0]} of {part.stem} is also the gate's own")
            nets = [w.upper() for w in items[1:] if "=" not in w][:-1]
            clash = sorted((set(nets) - {p.upper() for p in mapping}) & outside)
            if clash:
                raise NabixError(f"{path}:{line_number}: inner net {clash[0]} of {part.stem} is also the gate's own")
    names = ", ".join(sorted({str(part.relative_to(parts_root.parent)) for _, part, _, _ in placed}))
    source = path.relative_to(parts_root.parent) if path.is_relative_to(parts_root.parent) else path
    head = [f"* Generated by nabix gen from {source} and {names}: edit those and run",
            "* make views, which commits this file; the rebuilt check compares it with gen's."]
    return "\n".join(head + out) + "\n"

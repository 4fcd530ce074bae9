"""Threshold mismatch offsets"""

import re

import numpy as np

from . import MeasureError

# Threshold sigma of one fin; a device of n fins gets sigma / sqrt(n)
SIGMA_ONE_FIN = 0.015

DEVICE = re.compile(r"^(?P<name>[nm]\S*)\s+(?:\S+\s+){4}(?P<model>[np]mos_\w+)\b(?P<rest>.*)$", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\S+)", re.IGNORECASE)


def sigma_vt(nfin, one_fin=SIGMA_ONE_FIN):
    """Threshold sigma in volts of a device with nfin fins."""
    if isinstance(nfin, bool) or not isinstance(nfin, (int, np.integer)) or nfin < 1:
        raise MeasureError(f"fin count must be a whole number from 1, not {nfin!r}")
    return one_fin / np.sqrt(nfin)


def draw_offsets(devices, seed, one_fin=SIGMA_ONE_FIN):
    """One normal threshold offset in volts for each (name, nfin), from a fixed seed."""
    if seed is None or isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasureError(f"a fixed non-negative integer seed is needed, not {seed!r}")
    devices = list(devices)
    if not devices:
        raise MeasureError("no devices to draw offsets for")
    names = [name for name, _ in devices]
    if len(set(names)) != len(names):
        raise MeasureError("device names must be unique")
    sigmas = np.array([sigma_vt(nfin, one_fin) for _, nfin in devices])
    unit = np.random.default_rng(seed).standard_normal(len(devices))
    return dict(zip(names, unit * sigmas))


def devices_in(text):
    """(name, nfin) of every device line of a subcircuit body, in order."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line.split("$")[0].strip())
        if not match:
            continue
        fins = NFIN.search(match["rest"])
        if not fins:
            raise MeasureError(f"device {match['name']} has no nfin")
        try:
            nfin = int(fins.group(1))
        except ValueError:
            raise MeasureError(f"device {match['name']}: nfin {fins.group(1)!r} is not a number") from None
        found.append((match["name"], nfin))
    if not found:
        raise MeasureError("no devices found")
    return found


def with_offsets(text, offsets):
    """The text with delvtrand set on each named device; every device must get one, and only once.

    BSIM-CMG lowers the threshold magnitude by delvtrand, for NMOS and PMOS alike.
    """
    done = set()
    lines = []
    for line in text.splitlines():
        body, dollar, comment = line.partition("$")
        match = DEVICE.match(body.strip())
        if match:
            name = match["name"]
            if name not in offsets:
                raise MeasureError(f"no offset for device {name}")
            if re.search(r"\bdelvtrand\b", body, re.IGNORECASE):
                raise MeasureError(f"device {name} already has an offset")
            body = f"{body.rstrip()} delvtrand={offsets[name]:.6e} "
            done.add(name)
        lines.append(body + dollar + comment)
    missing = set(offsets) - done
    if missing:
        raise MeasureError(f"offsets for devices not in the text: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def sample_sigma(values):
    """Sample standard deviation of a set of figures, at least three of them."""
    table = np.asarray(values, dtype=float)
    if table.ndim != 1 or len(table) < 3:
        raise MeasureError("at least three figures are needed for a sigma")
    if not np.all(np.isfinite(table)):
        raise MeasureError("figures contain NaN or infinite values")
    return float(np.std(table, ddof=1))


SUBCKT = re.compile(r"(?msi)^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*")


def subcircuits(text):
    """Every subcircuit of a netlist by name, its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in SUBCKT.finditer(joined):
        key = match[1].lower()
        if key in found:
            raise MeasureError(f"subcircuit {match[1]} is defined twice")
        found[key] = match[0]
    return found


def instance_target(line):
    """The subcircuit that an X line instantiates: its last token that is not a parameter."""
    tokens = [token for token in line.split("$")[0].split() if "=" not in token]
    if len(tokens) < 2:
        raise MeasureError(f"instance line without a subcircuit: {line!r}")
    return tokens[-1]


def seeded_copies(library, instances, seed, keep=(), one_fin=SIGMA_ONE_FIN):
    """A copy of each instance's subcircuit, and of every subcircuit inside it, with its own offsets.

    library is netlist text holding the subcircuits; instances maps a top-level instance name to the
    subcircuit it instantiates. Every subcircuit below those, except the ones named in keep (the kit's
    cells, which are no block of the MDLL), is copied once for each path that reaches it, and every
    device in a copy gets an offset drawn from the seed with a sigma of one_fin / sqrt(nfin). Returns
    the copies' text, the copy name for each instance, and the offset of each device path
    (instance.subinstance.device).
    """
    bodies = subcircuits(library)
    keep = {name.lower() for name in keep}
    if not instances:
        raise MeasureError("no instances to give offsets to")
    plans = []

    def plan(path, name):
        key = name.lower()
        if key not in bodies:
            raise MeasureError(f"{path}: subcircuit {name} is not in the library")
        copy = f"{name}__{path.replace('.', '_')}".lower()
        lines = bodies[key].splitlines()
        header, inner, ends = lines[0], lines[1:-1], lines[-1]
        children = {}
        for line in inner:
            word = line.strip()
            if word[:1].lower() == "x":
                target = instance_target(word)
                if target.lower() in keep:
                    continue
                if target.lower() not in bodies:
                    raise MeasureError(f"{path}.{word.split()[0]}: subcircuit {target} is neither in the "
                                       "library nor kept, so its devices would get no offsets")
                children[word.split()[0]] = plan(f"{path}.{word.split()[0]}", target)
        devices = devices_in("\n".join(inner)) if any(DEVICE.match(l.split("$")[0].strip()) for l in inner) else []
        plans.append((path, name, copy, header, inner, ends, children, devices))
        return copy

    top = {instance: plan(instance, name) for instance, name in instances.items()}
    flat = [(f"{path}.{device}", nfin) for path, *_, devices in plans for device, nfin in devices]
    if not flat:
        raise MeasureError("the instances hold no devices")
    drawn = draw_offsets(flat, seed, one_fin)

    texts = []
    for path, name, copy, header, inner, ends, children, devices in plans:
        body = []
        for line in inner:
            word = line.strip()
            first = word.split()[0] if word else ""
            if first in children:
                tokens = line.split("$")[0].split()
                where = max(k for k, token in enumerate(tokens) if "=" not in token)
                tokens[where] = children[first]
                line = " ".join(tokens)
            body.append(line)
        text = "\n".join([re.sub(rf"(?i)^\.subckt\s+{re.escape(name)}\b", f".subckt {copy}", header)] + body
                         + [f".ends {copy}"]) + "\n"
        if devices:
            text = with_offsets(text, {device: drawn[f"{path}.{device}"] for device, _ in devices})
        texts.append(text)
    return "\n".join(texts), top, drawn

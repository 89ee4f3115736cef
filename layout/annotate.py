# ----------------------------------------------------------------------------
# annotate.py    drawn SA and SB added to Magic's extraction
# ----------------------------------------------------------------------------
"""Magic's netlist of the core with each device's drawn SA and SB.

The kit's cards apply their length-of-diffusion stress term from each
instance's sa and sb, which Magic does not extract. The layout build writes
every drawn gate with its SA and SB, and each extracted device is matched to
it by model, W, L, gate and the unordered pair of its ends. Devices that
share all of these are in parallel. The stress term depends on SA and SB
only through 1/(SA + L/2) + 1/(SB + L/2), so such a set takes its drawn
values in any order.

    python3 -m layout.annotate EXTRACTED.spice DEVICES.tsv OUT.spice
"""

import math
import os
import re
import sys

from layout import drawn

KIT_PREFIX = "sky130_fd_pr__"
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([kmun]?)$")


class AnnotateError(ValueError):
    """An extraction or a device table that cannot be annotated."""


def number(text, what):
    match = NUMBER.match(text.strip())
    if not match:
        raise AnnotateError(f"{what}: '{text}' is no number")
    return float(match.group(1)) * SCALE[match.group(2)]


def key(model, w, l, drain, gate, source):
    """What identifies a device up to parallel copies, sizes in nm."""
    ends = tuple(sorted((drain.lower(), source.lower())))
    return (model, int(round(w * 1000)), int(round(l * 1000)), gate.lower(), ends)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_drawn(path):
    """The layout build's table of drawn gates, every size and end finite and positive."""
    try:
        found = drawn.read(path)
    except (OSError, ValueError) as error:
        raise AnnotateError(f"cannot read the device table: {error}")
    if not found:
        raise AnnotateError(f"{path} lists no device")
    for device in found:
        if not device.model.startswith(KIT_PREFIX):
            raise AnnotateError(f"{path}: {device.name} is no kit device ({device.model})")
        sizes = (device.w, device.l, device.sa, device.sb)
        if not all(math.isfinite(value) and value > 0 for value in sizes):
            raise AnnotateError(f"{path}: {device.name} has a size or diffusion end that is not positive")
    return found


def device_fields(line):
    """(name, drain, gate, source, model, {parameter: text}) of a kit device line, else None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xXmM":
        return None
    positional = [field for field in fields if "=" not in field]
    models = [index for index, field in enumerate(positional) if field.startswith(KIT_PREFIX)]
    if not models:
        return None
    if models != [5] or len(positional) != 6:
        raise AnnotateError(f"unparsed device line: {line.strip()}")
    parameters = {}
    for field in fields:
        if "=" in field:
            name, _, value = field.partition("=")
            parameters[name.lower()] = value
    name, drain, gate, source, _, model = positional
    return name, drain, gate, source, model, parameters


def joined_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# ----------------------------------------------------------------------------
# Annotation
# ----------------------------------------------------------------------------

def annotate(text, drawn):
    """The netlist text with sa and sb on every kit device, or an error naming the first mismatch."""
    pools = {}
    for device in drawn:
        pools.setdefault(key(device.model, device.w, device.l, device.drain, device.gate,
                             device.source), []).append(device)
    for pool in pools.values():
        pool.sort(key=lambda device: (device.sa + device.sb, device.sa, device.name))

    lines = joined_lines(text)
    found = {}
    for index, line in enumerate(lines):
        parsed = device_fields(line)
        if parsed is None:
            continue
        name, drain, gate, source, model, parameters = parsed
        if "sa" in parameters or "sb" in parameters:
            raise AnnotateError(f"{name} already carries sa or sb")
        if parameters.get("m", "1") != "1" or parameters.get("nf", "1") != "1":
            raise AnnotateError(f"{name} is a multiple device, which the table cannot match")
        try:
            w, l = number(parameters["w"], name), number(parameters["l"], name)
        except KeyError:
            raise AnnotateError(f"{name} has no w or l")
        found.setdefault(key(model, w, l, drain, gate, source), []).append((index, name))

    for device_key, places in found.items():
        pool = pools.get(device_key)
        if not pool:
            model, w, l, gate, ends = device_key
            raise AnnotateError(f"{places[0][1]} ({model} {w / 1000:g}/{l / 1000:g}, gate {gate},"
                                f" ends {' '.join(ends)}) matches no drawn device")
        if len(pool) != len(places):
            raise AnnotateError(f"{len(places)} extracted devices like {places[0][1]} against"
                                f" {len(pool)} drawn ({', '.join(device.name for device in pool[:4])})")
        for (index, _), device in zip(places, pool):
            lines[index] = f"{lines[index].rstrip()} sa={device.sa:.4g} sb={device.sb:.4g}"
    unmatched = [pool[0].name for device_key, pool in pools.items() if device_key not in found]
    if unmatched:
        raise AnnotateError(f"drawn devices missing from the extraction: {', '.join(sorted(unmatched)[:6])}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m layout.annotate EXTRACTED.spice DEVICES.tsv OUT.spice", file=sys.stderr)
        return 2
    extracted, table, out = argv[1:]
    try:
        with open(extracted) as handle:
            text = handle.read()
        result = annotate(text, read_drawn(table))
    except (OSError, AnnotateError) as error:
        print(f"annotate: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(f"* generated by layout/annotate.py from {os.path.basename(extracted)}"
                     f" and {os.path.basename(table)}: drawn sa and sb added\n")
        handle.write(result)
    print(f"annotate: {sum(1 for line in result.splitlines() if ' sa=' in line)} devices in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

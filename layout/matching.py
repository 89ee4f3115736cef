# ----------------------------------------------------------------------------
# matching.py    ratioed groups and array checks on the drawn core
# ----------------------------------------------------------------------------

from fnmatch import fnmatchcase

# ----------------------------------------------------------------------------
# Ratioed groups, by instance name in the core
# ----------------------------------------------------------------------------

GROUPS = {
    "PTC mirror and copies":  ("XPTC_XP1_*", "XPTC_XP2_*", "XPTC_XPB_*", "XPTC_XPN", "XPTC_XPI_*"),
    "NTC mirror and copies":  ("XNTC_XP1_*", "XNTC_XP2_*", "XNTC_XPB_*", "XNTC_XPN", "XNTC_XPS_*"),
    "PTC M1 and M3":          ("XPTC_XM1", "XPTC_XM3_*"),
    "NTC M1 and M3":          ("XNTC_XM1", "XNTC_XM3_*"),
    "PTC MR1 and MB1":        ("XPTC_XMR1_*", "XPTC_XMB1_*"),
    "NTC MR2, MB2 and MB3":   ("XNTC_XMR2_*", "XNTC_XMB2_*", "XNTC_XMB3"),
    "sum diode and trim":     ("XTRIM_XDIODE*", "XTRIM_XFIXED*", "XTRIM_XBIT*"),
}

# An n-well edge 10 um or more away counts as far. The kit's cards have no
# well-proximity term, and the effect in silicon comes from well-implant
# ions scattered off the resist edge, which fall off within a few um.
FAR_WELL = 10.0

TOLERANCE = 1e-6          # um, far below the 5 nm grid

# Array grids: sites per side, and the M3 and dummy rows of each loop
LOOP_GRID = 5
TRIM_GRID = 11


def members(devices, patterns):
    return [device for device in devices if any(fnmatchcase(device.name, pattern) for pattern in patterns)]


def well_class(distance):
    return "far" if distance >= FAR_WELL else round(distance, 3)


def group_errors(devices, groups=None):
    """(group, problem) for each ratioed group whose devices differ in SA and
    SB, or in well distance, or that lacks a member.

    SA and SB are compared as a pair in either order, because the stress
    term is symmetric in them and a flipped strip swaps them.
    """
    errors = []
    for group, patterns in (groups or GROUPS).items():
        for pattern in patterns:
            if not members(devices, [pattern]):
                errors.append((group, f"no device {pattern}"))
        found = members(devices, patterns)
        if not found:
            continue
        ends = {tuple(sorted((round(device.sa, 3), round(device.sb, 3)))) for device in found}
        if len(ends) != 1:
            errors.append((group, f"sa and sb differ: {sorted(ends)}"))
        wells = {well_class(device.well) for device in found}
        if len(wells) != 1:
            errors.append((group, f"well distances differ: {sorted(map(str, wells))}"))
    return errors


# ----------------------------------------------------------------------------
# Centroids and pitch from the drawn centres
# ----------------------------------------------------------------------------

def centroid(devices):
    return (sum(device.x for device in devices) / len(devices),
            sum(device.y for device in devices) / len(devices))


def pitch_errors(name, sites, count):
    """Problems of a count by count grid of drawn centres with one pitch in each axis."""
    errors = []
    for axis, values in (("x", sorted({round(x, 3) for x, _ in sites})),
                         ("y", sorted({round(y, 3) for _, y in sites}))):
        if len(values) != count:
            errors.append(f"{name}: {len(values)} {axis} positions, not {count}")
            continue
        steps = {round(two - one, 3) for one, two in zip(values, values[1:])}
        if len(steps) != 1:
            errors.append(f"{name}: {axis} pitch varies {sorted(steps)}")
    if len(set((round(x, 3), round(y, 3)) for x, y in sites)) != count * count or len(sites) != count * count:
        errors.append(f"{name}: {len(sites)} sites do not fill a {count} by {count} grid")
    return errors


def off_centre(name, found, centre):
    x, y = centroid(found)
    if abs(x - centre[0]) > TOLERANCE or abs(y - centre[1]) > TOLERANCE:
        return [f"{name} is centred at ({x:.4f}, {y:.4f}), not at ({centre[0]:.4f}, {centre[1]:.4f})"]
    return []


def loop_array_errors(devices, loop):
    """M1 at the centroid of its eight M3 units, one pitch over the 5 by 5 grid."""
    centre = members(devices, [f"{loop}_XM1"])
    ratio = members(devices, [f"{loop}_XM3_*"])
    if len(centre) != 1 or len(ratio) != 8:
        return [f"{loop}: {len(centre)} M1 and {len(ratio)} M3 units drawn"]
    units = centre + ratio
    step = min(abs(one.x - two.x) for one in units for two in units if abs(one.x - two.x) > TOLERANCE)
    low = min(device.x for device in units) - 1.5 * step
    high = max(device.x for device in units) + 1.5 * step
    spares = [device for device in members(devices, [f"dummy.*{loop}_array_*"]) if low < device.x < high]
    sites = [(device.x, device.y) for device in units + spares]
    return (off_centre(f"{loop} M1 against its M3 units", ratio, (centre[0].x, centre[0].y))
            + pitch_errors(f"{loop} array", sites, LOOP_GRID))


def trim_array_errors(devices, prefix="XTRIM_"):
    """Every trim group centred on the array, one pitch over the 11 by 11 grid."""
    units = members(devices, [prefix + "XDIODE*", prefix + "XFIXED*", prefix + "XBIT*"])
    spares = members(devices, [f"dummy.{prefix}array*", f"dummy.{prefix}ring_*"])
    sites = [(device.x, device.y) for device in units + spares]
    if not units:
        return [f"{prefix}: no trim units drawn"]
    errors = pitch_errors("trim array", sites, TRIM_GRID)
    centre = (sum(x for x, _ in sites) / len(sites), sum(y for _, y in sites) / len(sites))
    groups = {"sum diode": "XDIODE*", "fixed": "XFIXED*"}
    groups.update({f"bit {bit}": f"XBIT{bit}_*" for bit in range(5)})
    for name, pattern in groups.items():
        found = members(devices, [prefix + pattern])
        if not found:
            errors.append(f"trim group {name} is not drawn")
            continue
        errors += off_centre(f"trim group {name}", found, centre)
    return errors


def array_errors(devices):
    return loop_array_errors(devices, "XPTC") + loop_array_errors(devices, "XNTC") + trim_array_errors(devices)

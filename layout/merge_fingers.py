# ==============================================================================
# merge_fingers.py            Parallel fingers of Magic's netlist as one device
# ==============================================================================
#
# Magic writes every finger of a drawn transistor as a device of its own: the
# vco's 385 fingers. Fingers with the same drain, gate, source, bulk, model and
# sizes (junction areas and perimeters included) carry the same current, so one
# device with m = count is the same circuit to ngspice, which evaluates it once.
# The kit scales each device's mismatch draw by 1 / sqrt(l w mult), so the
# merged device also gets mult = count: its one draw has the spread of the mean
# of count fingers' own draws, though a mismatch run draws other values.
# A finger written with drain and source the other way round is the same
# device, since the kit's transistors are symmetric.
#
# Wiring capacitors between two nets below 0.1 fF (about 450 of the vco's 1200,
# 12 fF in all) are lumped to vss on both of their nets, so every net keeps its
# total capacitance. Each coupling capacitor adds a term between two nets, and
# the matrix with these left out steps about 7% faster while the ring's
# frequency moves 0.07% and its phase spacing 0.003 degree (tt, band 7). The
# resistors, the MIM capacitors and every other wiring capacitor pass unchanged.
#
#   python3 layout/merge_fingers.py build/extracted/vco.spice OUTPUT

import pathlib
import re
import sys

TRANSISTOR  = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZE_KEYS   = ("w", "l", "ad", "as", "pd", "ps")
NUMBER      = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
LUMP_BELOW  = 0.1e-15
GROUND      = "vss"


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def joined_lines(text):
    """Lines of a SPICE text with '+' continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def transistor(number, line):
    """(key, device, m) of a transistor line, or None for any other line.

    key is the same for every finger of one device, whichever way round its
    drain and source are written; device holds the line's own fields.
    """
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not TRANSISTOR.match(fields[5]):
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    sizes = {}
    for field in fields[6:]:
        key, sign, value = field.partition("=")
        if not sign or not NUMBER.match(value):
            raise NetlistError(f"line {number}: '{field}' is not a key=number pair")
        if key in sizes:
            raise NetlistError(f"line {number}: {key} given twice")
        sizes[key] = value
    count = sizes.pop("m", "1")
    missing = [key for key in SIZE_KEYS if key not in sizes]
    extra = sorted(set(sizes) - set(SIZE_KEYS))
    if missing or extra:
        raise NetlistError(f"line {number}: {name} lacks {missing} or has unknown {extra}")
    if float(count) != int(float(count)) or int(float(count)) < 1:
        raise NetlistError(f"line {number}: {name} has m={count}, not a whole count")
    drain_side = (drain, sizes["ad"], sizes["pd"])
    source_side = (source, sizes["as"], sizes["ps"])
    if source_side < drain_side:
        drain_side, source_side = source_side, drain_side
    key = (drain_side[0], gate, source_side[0], bulk, model, sizes["w"], sizes["l"],
           drain_side[1], source_side[1], drain_side[2], source_side[2])
    device = (name, drain, gate, source, bulk, model, sizes)
    return key, device, int(float(count))


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def device_line(device, count):
    name, drain, gate, source, bulk, model, sizes = device
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={sizes['ad']} "
            f"pd={sizes['pd']} as={sizes['as']} ps={sizes['ps']} w={sizes['w']} "
            f"l={sizes['l']} mult={count} m={count}")


def merge(text):
    """Netlist text with parallel fingers merged, and (fingers in, devices out)."""
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    for number, line in lines:
        found = transistor(number, line)
        if found is None:
            order.append(line)
            continue
        key, device, count = found
        if key not in groups:
            groups[key] = [device, 0]
            order.append(key)
        groups[key][1] += count
    if not groups:
        raise NetlistError("no transistor in the netlist")
    out = [device_line(*groups[item]) if isinstance(item, tuple) else item for item in order]
    fingers = sum(count for _, count in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


# ------------------------------------------------------------------------------
# Lumping
# ------------------------------------------------------------------------------

def lump_coupling(text, below=LUMP_BELOW, ground=GROUND):
    """Netlist text with small coupling capacitors lumped to ground, and their count.

    A capacitor between two nets other than ground whose value is below the
    threshold becomes the same value to ground on each net, summed into one
    capacitor a net before the subcircuit's end.
    """
    out, lumped, count, inside = [], {}, 0, False
    for number, line in joined_lines(text):
        fields = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            out.extend(f"Clump{index} {net} {ground} {value:.6g}"
                       for index, (net, value) in enumerate(lumped.items()))
            lumped, inside = {}, False
        elif inside and fields and fields[0][:1] in "Cc":
            if len(fields) != 4 or not NUMBER.match(fields[3]):
                raise NetlistError(f"line {number}: '{line}' is not a capacitor of a "
                                   "plain value")
            first, second, value = fields[1], fields[2], float(fields[3])
            if value < 0:
                raise NetlistError(f"line {number}: negative capacitance")
            if value < below and ground not in (first, second) and first != second:
                for net in (first, second):
                    lumped[net] = lumped.get(net, 0.0) + value
                count += 1
                continue
        out.append(line)
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: merge_fingers.py INPUT OUTPUT")
    source = pathlib.Path(argv[1])
    if not source.is_file():
        raise NetlistError(f"{source} does not exist")
    text, fingers, devices = merge(source.read_text())
    text, lumped = lump_coupling(text)
    target = pathlib.Path(argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* Generated by layout/merge_fingers.py from " + source.name
                      + ": parallel fingers merged, coupling capacitors below "
                      + f"{LUMP_BELOW * 1e15:g} fF lumped to {GROUND}\n" + text)
    print(f"merge_fingers: {fingers} fingers as {devices} devices, {lumped} coupling "
          f"capacitors lumped -> {target}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)

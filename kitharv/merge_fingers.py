# ---------------------------------------------------------------------------
# merge_fingers.py   parallel transistor fingers of an extraction as one device
# ---------------------------------------------------------------------------
"""Merges the parallel fingers of each device in a flat extracted netlist.

Magic's extraction gives every finger its own instance, and ngspice's cost
follows the instance count. Fingers are parallel when they share the model,
L, gate, bulk and the unordered pair of drain and source nets, and every
other parameter. They become one instance of summed width with their finger
count as nf and their junction areas and perimeters summed on the net they
touch. Not m=: copies made with m share one mismatch draw, while the kit's
mismatch scales with the whole width of one instance of nf fingers.
A shorted dummy, a transistor or resistor whose terminals all sit on one
net, carries no current and holds no charge, and is left out (netgen drops
it too). Capacitors, resistors and every other line pass through unchanged.

    python3 -m kitharv.merge_fingers build/extracted/limiter.spice build/merged/limiter.spice
"""
import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    """An extracted netlist that is missing or cannot be read."""


TRANSISTOR_MODEL = re.compile(r"fet", re.IGNORECASE)
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
DRAIN_SIDE = {"ad": "as", "pd": "ps"}


# ---- reading ---------------------------------------------------------------

def joined_lines(path):
    """The netlist's lines with '+' continuations joined, each with its line number."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def instance_parts(words):
    """Name, nets and model of an instance line: the words before its parameters."""
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        return words[0], [], ""
    return positional[0], positional[1:-1], positional[-1]


def is_shorted(words):
    """An instance whose terminals all sit on one net: a dummy."""
    name, nets, model = instance_parts(words)
    return name[0] in "Xx" and len(nets) >= 2 and len(set(nets)) == 1


def is_transistor(words):
    name, nets, model = instance_parts(words)
    return name[0] in "Xx" and len(nets) >= 1 and TRANSISTOR_MODEL.search(model) is not None


def parse_transistor(path, number, words):
    """Name, nets (d g s b), model and numeric parameters of one transistor line."""
    name, nets, model = instance_parts(words)
    if len(nets) != 4:
        raise NetlistError(f"{path}:{number}: transistor {name} has {len(nets)} nets, not 4")
    parameters = {}
    for setting in (word for word in words if "=" in word):
        key, equals, value = setting.partition("=")
        if not equals or not key:
            raise NetlistError(f"{path}:{number}: unreadable parameter '{setting}'")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{path}:{number}: parameter '{setting}' is not a number") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{path}:{number}: transistor {name} has no {key}")
    parameters.setdefault("nf", 1.0)
    return {"name": name, "nets": nets, "model": model, "parameters": parameters}


# ---- grouping --------------------------------------------------------------

def parallel_key(transistor):
    """Fingers with equal keys are one device drawn in parallel."""
    drain, gate, source, bulk = transistor["nets"]
    others = tuple(sorted((key, value) for key, value in transistor["parameters"].items()
                          if key not in SUMMED))
    return (transistor["model"], gate, bulk, tuple(sorted((drain, source))), others)


def merged_transistor(fingers):
    """One instance of summed width, nf and junction geometry, named and wired as the first finger."""
    first = fingers[0]
    drain = first["nets"][0]
    merged = dict(first["parameters"])
    for key in ("w", "nf"):
        merged[key] = sum(finger["parameters"][key] for finger in fingers)
    # a finger drawn with drain and source swapped adds its source side to the drain
    for drain_key, source_key in DRAIN_SIDE.items():
        if not any(key in finger["parameters"] for finger in fingers for key in (drain_key, source_key)):
            continue
        merged[drain_key] = merged[source_key] = 0.0
        for finger in fingers:
            swapped = finger["nets"][0] != drain
            side = {drain_key: source_key, source_key: drain_key} if swapped else {}
            for key in (drain_key, source_key):
                if key in finger["parameters"]:
                    merged[side.get(key, key)] += finger["parameters"][key]
    return {"name": first["name"], "nets": first["nets"], "model": first["model"], "parameters": merged}


def format_transistor(transistor):
    settings = " ".join(f"{key}={value:.10g}" for key, value in transistor["parameters"].items())
    return f"{transistor['name']} {' '.join(transistor['nets'])} {transistor['model']} {settings}"


# ---- merging ---------------------------------------------------------------

def merge_netlist(text_lines, path="netlist"):
    """Merged netlist lines from (number, text) pairs of one flat subcircuit."""
    groups, order, output = {}, [], []
    inside = seen = False
    for number, text in text_lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            output.append(text)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{path}:{number}: .subckt inside a subcircuit")
            inside = seen = True
            output.append(text)
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            output.extend(format_transistor(merged_transistor(groups[key])) for key in order)
            groups, order, inside = {}, [], False
            output.append(text)
        elif not inside:
            raise NetlistError(f"{path}:{number}: '{words[0]}' outside a subcircuit")
        elif head[0].isalpha() and len(words) >= 3:
            if is_shorted(words):
                continue
            if is_transistor(words):
                transistor = parse_transistor(path, number, words)
                key = parallel_key(transistor)
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append(transistor)
            else:
                output.append(text)
        else:
            raise NetlistError(f"{path}:{number}: unreadable line '{text.strip()}'")
    if inside:
        raise NetlistError(f"{path}: no .ends")
    if not seen:
        raise NetlistError(f"{path}: no .subckt")
    return output


def merge_file(source, target):
    """Write the merged netlist of source to target; returns the transistor counts before and after."""
    lines = joined_lines(source)
    output = merge_netlist(lines, source)
    before = sum(1 for _, text in lines if text.split() and is_transistor(text.split()))
    after = sum(1 for text in output if text.split() and is_transistor(text.split()))
    dropped = sum(1 for _, text in lines if text.split() and is_shorted(text.split()))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* merged by kitharv/merge_fingers.py from {source}: {before} transistors as {after},"
              f" {dropped} shorted dummies left out")
    target.write_text(header + "\n" + "\n".join(output) + "\n")
    return before, after


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m kitharv.merge_fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        before, after = merge_file(*arguments)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"{arguments[1]}: {before} transistors as {after}, shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Parallel fingers of Magic's netlists merged: python3 layout/merge_extracted.py CELL.spice ... (writes CELL.merged.spice)."""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = {"cap_cmim": 2, "cap_rfcmim": 3, "rppd": 3, "rhigh": 3, "rsil": 3}
MOS_PARAMETERS = {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "pre_layout"}

# the kit subcircuit's defaults for a device given without junctions
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class NetlistError(ValueError):
    pass


def value(text):
    found = NUMBER.fullmatch(text.lower())
    if not found:
        raise NetlistError(f"unreadable number {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def junctions(width, fingers):
    """as, ad, ps, pd that the kit subcircuit computes for itself when as is zero."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    return (finger * (2 * Z1 + inner * Z2), finger * Z2 / 2 * fingers,
            2 * (finger * (2 + inner) + 2 * Z1 + inner * Z2), (finger + Z2) * fingers)


class Finger:
    def __init__(self, words, number):
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        parameters = {}
        for word in words[6:]:
            key, equals, text = word.partition("=")
            key = key.lower()
            if not equals or key not in MOS_PARAMETERS:
                raise NetlistError(f"line {number}: unknown transistor parameter {word!r}")
            parameters[key] = text
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"line {number}: {self.name} has no {key}")
        self.width = value(parameters["w"])
        self.length = value(parameters["l"])
        self.fingers = round(value(parameters.get("ng", "1")))
        self.multiplier = round(value(parameters.get("m", "1")))
        self.pre_layout = parameters.get("pre_layout", "1")
        if self.fingers < 1 or self.multiplier < 1:
            raise NetlistError(f"line {number}: {self.name} has ng or m below 1")

        # the kit ignores every junction given with as at zero and computes all four
        given = [value(parameters.get(key, "0")) for key in ("as", "ad", "ps", "pd")]
        if given[0] <= 1e-50:
            given = list(junctions(self.width, self.fingers))
        self.source_area, self.drain_area, self.source_perimeter, self.drain_perimeter = given

    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, self.gate, self.bulk, ends, round(self.length * 1e12), round(self.width * 1e12),
                self.fingers, self.pre_layout)


class Device:
    """Parallel fingers as one instance with m set to their count.

    The kit's model divides the outer fringe capacitance by ng, so fingers folded into ng
    lose most of it (5 % on the tank frequency). With m every copy keeps the single finger's
    model, and the junctions are the fingers' mean.
    """

    def __init__(self, first):
        self.name = first.name
        self.model = first.model
        self.drain, self.gate, self.source, self.bulk = first.drain, first.gate, first.source, first.bulk
        self.width = first.width
        self.length = first.length
        self.fingers = first.fingers
        self.pre_layout = first.pre_layout
        self.multiplier = 0
        self.drain_area = self.source_area = self.drain_perimeter = self.source_perimeter = 0.0

    def add(self, finger):
        scale = finger.multiplier
        self.multiplier += scale
        same = finger.drain == self.drain
        drain = (finger.drain_area, finger.drain_perimeter) if same else (finger.source_area, finger.source_perimeter)
        source = (finger.source_area, finger.source_perimeter) if same else (finger.drain_area, finger.drain_perimeter)
        self.drain_area += scale * drain[0]
        self.drain_perimeter += scale * drain[1]
        self.source_area += scale * source[0]
        self.source_perimeter += scale * source[1]

    def line(self):
        count = self.multiplier
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.width * 1e6:.9g}u l={self.length * 1e6:.9g}u ng={self.fingers} m={count} "
                f"ad={self.drain_area / count * 1e12:.9g}p as={self.source_area / count * 1e12:.9g}p "
                f"pd={self.drain_perimeter / count * 1e6:.9g}u ps={self.source_perimeter / count * 1e6:.9g}u "
                f"pre_layout={self.pre_layout}")


def logical_lines(text):
    """(line number, text) with continuations joined onto the line they continue."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1].strip():
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def merge(text):
    """TEXT with parallel fingers merged, and the counts of fingers read and devices written.

    Fingers merge when model, gate, bulk, length, width, ng and channel nets (drain and
    source either way round) agree. A merged device takes the place of its first finger and
    its name, and every other element is copied as it stands.
    """
    out = []
    devices = {}
    inside = False
    fingers = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        kind = words[0].lower()
        if kind == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"line {number}: misplaced .subckt")
            inside = True
            out.append(line)
        elif kind == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            inside = False
            out.append(line)
        elif not inside:
            raise NetlistError(f"line {number}: element outside a subcircuit: {line!r}")
        elif kind[0] in "cr" and len(words) == 4:
            value(words[3])
            out.append(line)
        elif kind[0] == "x" and len(words) >= 6 and words[5] in MOS_MODELS:
            finger = Finger(words, number)
            fingers += 1
            key = finger.key()
            if key not in devices:
                devices[key] = Device(finger)
                out.append(devices[key])
            devices[key].add(finger)
        elif kind[0] == "x" and is_passive(words):
            out.append(line)
        else:
            raise NetlistError(f"line {number}: not understood: {line!r}")
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    text = "\n".join(item.line() if isinstance(item, Device) else item for item in out) + "\n"
    return text, (fingers, len(devices))


def is_passive(words):
    nets = [word for word in words[1:] if "=" not in word]
    if not nets or PASSIVE_MODELS.get(nets[-1]) != len(nets) - 1:
        return False
    return all("=" in word for word in words[len(nets) + 1:])


def main(argv):
    if not argv:
        print("usage: merge_extracted.py CELL.spice ...", file=sys.stderr)
        return 2
    for name in argv:
        path = Path(name)
        try:
            text, (fingers, devices) = merge(path.read_text())
        except NetlistError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        target = path.with_suffix(".merged.spice")
        target.write_text("* parallel fingers merged by layout/merge_extracted.py\n" + text)
        print(f"wrote {target}: {fingers} transistor fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

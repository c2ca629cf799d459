import argparse
import sys
from collections import Counter
from pathlib import Path

# NET CLASSES
# Every net of the fdda block by its class, for the resistor counts of the
# extraction note. A net that is not listed counts as "other".
CLASSES = {
    "VSS": "VSS (substrate, taps and straps)",
    "VDD": "VDD (n-wells, taps and straps)",
    "n1p": "node 1",
    "n1n": "node 1",
    "OUTP": "outputs",
    "OUTN": "outputs",
    "z1": "outputs",
    "z2": "outputs",
    "INP": "inputs and feedback gates",
    "INN": "inputs and feedback gates",
    "FBP": "inputs and feedback gates",
    "FBN": "inputs and feedback gates",
    "si1": "pair sources and tails",
    "si2": "pair sources and tails",
    "sf1": "pair sources and tails",
    "sf2": "pair sources and tails",
    "cf1": "pair sources and tails",
    "cf2": "pair sources and tails",
    "IBIAS": "bias",
    "vbp": "bias",
    "vcn": "bias",
    "vrd": "bias",
    "vref": "bias",
    "CMS": "common-mode feedback",
    "CMX": "common-mode feedback",
    "VCM": "common-mode feedback",
    "vsk": "common-mode feedback",
    "vint": "common-mode feedback",
    "cma": "common-mode feedback",
    "cia": "common-mode feedback",
    "sca": "common-mode feedback",
    "scb": "common-mode feedback",
    "sia": "common-mode feedback",
    "m": "node-1 hold and servo",
    "vsv": "node-1 hold and servo",
    "sva": "node-1 hold and servo",
    "vda": "node-1 hold and servo",
    "su": "start-up",
}


class ExtractionError(Exception):
    pass


def net_of(node):
    """The net that a piece of Magic's resistance extraction belongs to."""
    return node.split("__")[0]


# ELEMENTS
def element_nodes(tokens):
    """The node positions of one element line: two for R and C, all before the model for X."""
    kind = tokens[0][0].upper()
    if kind in "RC":
        if len(tokens) < 4:
            raise ValueError("a resistor or capacitor needs two nodes and a value")
        return [1, 2]
    if kind == "X":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        if len(plain) < 3:
            raise ValueError("a subcircuit call needs nodes and a model")
        return plain[1:-1]
    raise ValueError(f"element {tokens[0]} is not R, C or X")


def elements(text):
    """(line number, tokens) of every element inside the one .subckt, with the frame lines checked."""
    lines = text.splitlines()
    opened = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise ExtractionError("the netlist needs exactly one .subckt and one .ends after it")
    found = []
    for number in range(opened[0] + 1, closed[0]):
        line = lines[number]
        if not line.strip() or line.startswith("*"):
            continue
        tokens = line.split()
        try:
            element_nodes(tokens)
        except ValueError as error:
            raise ExtractionError(f"line {number + 1}: {error}: {line}") from None
        found.append((number, tokens))
    return lines, found


# JOINING
def join_pieces(text, nets):
    """The netlist with every piece of the named nets joined into the net.

    A resistor or capacitor whose ends fall on one net is dropped. Returns the new
    text and the count of dropped resistors.
    """
    lines, found = elements(text)
    present = {net_of(tokens[index]) for _, tokens in found for index in element_nodes(tokens)}
    missing = [net for net in nets if net not in present]
    if missing:
        raise ExtractionError(f"the netlist has no net {', '.join(missing)}")

    def joined(node):
        return net_of(node) if net_of(node) in nets else node

    dropped = Counter()
    for number, tokens in found:
        for index in element_nodes(tokens):
            tokens[index] = joined(tokens[index])
        kind = tokens[0][0].upper()
        if kind in "RC" and tokens[1] == tokens[2]:
            dropped[kind] += 1
            lines[number] = None
        else:
            lines[number] = " ".join(tokens)
    kept = [line for line in lines if line is not None]
    return "\n".join(kept) + "\n", dropped["R"]


# COUNTS
def resistor_counts(text):
    """Resistors by net, and by the net classes of the extraction note."""
    _, found = elements(text)
    by_net = Counter()
    for _, tokens in found:
        if tokens[0][0].upper() == "R":
            first, second = net_of(tokens[1]), net_of(tokens[2])
            if first != second:
                raise ExtractionError(f"resistor {tokens[0]} joins nets {first} and {second}")
            by_net[first] += 1
    by_class = Counter()
    for net, count in by_net.items():
        by_class[CLASSES.get(net, "other")] += count
    return by_net, by_class


# PLACES
# A resistor is placed at the mean of its ends' coordinates in Magic's
# resistance file, and counted in the smallest device or ring cell of the
# layout whose box holds it. A ring's band is the 2 um inside its box.
RING_BAND_UM = 2.0
KINDS = {"fdda_xm_": "transistors", "fdda_xc_": "MIM capacitors", "fdda_xr_": "poly resistors"}
PLACES = ("transistors", "MIM capacitors", "poly resistors", "guard rings",
          "between devices inside a ring", "outside the rings", "unplaced")


def node_places(text):
    """Coordinates in um of every node of Magic's resistance file, by the piece name of the netlist."""
    scale, found = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            # The scale line's last figure is the length unit in 1e-8 um, 500000 for
            # sky130A's 0.005 um grid. resistor_places holds every point to the layout.
            if tokens[0] == "scale":
                scale = float(tokens[3]) / 1e8
            elif tokens[0] == "rnode":
                if scale is None:
                    raise ValueError("an rnode before the scale line")
                name = tokens[1].strip('"').replace(".", "")
                found[name] = (float(tokens[4]) * scale, float(tokens[5]) * scale)
        except (IndexError, ValueError) as error:
            raise ExtractionError(f"resistance file line {number}: {error}: {line}") from None
    if not found:
        raise ExtractionError("the resistance file holds no rnode")
    return found


def place(point, boxes):
    """The place of one point among (name, left, bottom, right, top) boxes of the layout's cells."""
    x, y = point
    holding = [box for box in boxes if box[1] <= x <= box[3] and box[2] <= y <= box[4]]
    if not holding:
        return "outside the rings"
    name, left, bottom, right, top = min(holding, key=lambda box: (box[3] - box[1]) * (box[4] - box[2]))
    for prefix, kind in KINDS.items():
        if name.startswith(prefix):
            return kind
    if name.startswith("fdda_ring"):
        edge = min(x - left, right - x, y - bottom, top - y)
        return "guard rings" if edge <= RING_BAND_UM else "between devices inside a ring"
    raise ExtractionError(f"cell {name} is no device and no ring")


def layout_boxes(path):
    """The top cell's box and the (name, left, bottom, right, top) boxes in um of the cells it places."""
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    top = layout.top_cell()
    boxes = []
    for instance in top.each_inst():
        box = instance.dbbox()
        boxes.append((instance.cell.name, box.left, box.bottom, box.right, box.top))
    if not boxes:
        raise ExtractionError(f"{path} places no cell")
    extent = top.dbbox()
    return (extent.left, extent.bottom, extent.right, extent.top), boxes


def resistor_places(text, places, extent, boxes):
    """Resistors by net class and place. A point off the layout fails, as a wrong scale would give."""
    _, found = elements(text)
    tally = Counter()
    for _, tokens in found:
        if tokens[0][0].upper() != "R":
            continue
        net = net_of(tokens[1])
        ends = [places[node.split("__", 1)[1]] for node in tokens[1:3]
                if "__" in node and node.split("__", 1)[1] in places]
        if ends:
            point = (sum(x for x, _ in ends) / len(ends), sum(y for _, y in ends) / len(ends))
            left, bottom, right, top = extent
            if not (left <= point[0] <= right and bottom <= point[1] <= top):
                raise ExtractionError(f"resistor {tokens[0]} lies at {point[0]:.2f}, {point[1]:.2f} um, off the layout")
            where = place(point, boxes)
        else:
            where = "unplaced"
        tally[CLASSES.get(net, "other"), where] += 1
    return tally


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nil_settle.extraction",
        description="Join the pieces of supply nets in Magic's resistance extraction, or place its resistors in the layout.")
    commands = parser.add_subparsers(dest="command", required=True)
    join = commands.add_parser("join", help="write the netlist with the pieces of the named nets joined")
    join.add_argument("source", help="netlist written by signoff extract")
    join.add_argument("output", help="netlist to write")
    join.add_argument("--net", action="append", required=True, help="a net whose pieces are joined (repeat for more)")
    locate = commands.add_parser("locate", help="print the resistors by net class and place in the layout")
    locate.add_argument("source", help="netlist written by signoff extract")
    locate.add_argument("resistance", help="Magic's resistance file (.res.ext) of the same extraction")
    locate.add_argument("layout", help="GDS of the block")
    arguments = parser.parse_args(argv)

    try:
        text = read(arguments.source)
        if arguments.command == "join":
            joined, dropped = join_pieces(text, arguments.net)
            output = Path(arguments.output)
            output.parent.mkdir(parents=True, exist_ok=True)
            note = (f"* The pieces of {', '.join(arguments.net)} are joined by nil_settle.extraction, "
                    f"which dropped {dropped} resistors.\n")
            output.write_text(note + joined)
            _, by_class = resistor_counts(joined)
            print(f"{output}: {dropped} resistors dropped, {sum(by_class.values())} kept")
        else:
            tally = resistor_places(text, node_places(read(arguments.resistance)), *layout_boxes(arguments.layout))
            classes = sorted({name for name, _ in tally}, key=lambda name: -sum(
                count for (other, _), count in tally.items() if other == name))
            places = [where for where in PLACES if any(where == other for _, other in tally)]
            print("class;" + ";".join(places) + ";in all")
            for name in classes:
                counts = [tally[name, where] for where in places]
                print(f"{name};" + ";".join(map(str, counts)) + f";{sum(counts)}")
    except ExtractionError as error:
        print(f"nil_settle.extraction: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Guard ring check: every analog transistor of a cell sits in a closed tap ring of its body's type.

An NMOS needs a p+ ring on VSS and a PMOS an n+ ring on VDD inside the PMOS's own n-well. The
ring must be closed in the tap diffusion itself and run within the kit's GUARD_REACH of the
device's diffusion on two opposite sides. A transistor is analog when a source, drain or gate
lies on one of the nets its cell module lists in ANALOG_NETS, and every such transistor of the
schematic must be found in the layout.
"""

import argparse
import dataclasses
import importlib
import sys
from pathlib import Path

import klayout.db as db

from ravic import kits

ROOT = Path(__file__).resolve().parents[2]
RINGS = {"nfet": ("p", "VSS"), "pfet": ("n", "VDD")}
SIDES = ("above", "below", "left", "right")


class GuardError(ValueError):
    """The check could not run, which fails it."""


@dataclasses.dataclass
class Device:
    kind: str
    box: db.Box
    gate: str
    channel: tuple
    w: float
    l: float
    names: tuple = ()

    def where(self, dbu):
        centre = self.box.center()
        return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"

    def describe(self, dbu):
        named = "/".join(self.names) if self.names else "unmatched"
        nets = " ".join(net or "?" for net in self.channel)
        return f"{named} ({self.kind} at {self.where(dbu)}, channel {nets}, gate {self.gate or '?'})"


@dataclasses.dataclass
class Finding:
    cell: str
    device: str
    problem: str

    def __str__(self):
        return f"{self.cell}: {self.device}: {self.problem}"


@dataclasses.dataclass
class Report:
    cell: str
    guarded: list
    findings: list

    def lines(self):
        lines = [f"{self.cell}: {text}" for text in self.guarded]
        lines += [f"FAIL {finding}" for finding in self.findings]
        return lines


# schematic

@dataclasses.dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


def read_subcircuits(paths):
    """Every .subckt of the given SPICE files: name to (ports, [Instance])."""
    circuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise GuardError(f"schematic missing: {path}")
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise GuardError(f"{path}: .subckt without a name")
                current = words[1]
                circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                if len(nets) < 2:
                    raise GuardError(f"{path}: cannot read the instance line {line!r}")
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                circuits[current][1].append(Instance(words[0], nets[:-1], nets[-1], params))
            elif current and head[0] in "mrcldqjv" and not head.startswith("."):
                raise GuardError(f"{path}: element {words[0]} is not a subcircuit instance, which this check can't read")
    return circuits


def flat_transistors(circuits, cell, kit, prefix="", mapping=None):
    """The cell's transistors as (path, kind, drain, gate, source, w, l), nets named as the layout labels them.

    A subcircuit's own nets keep their plain names, as the cell labels them in its top level,
    unless that name is already used above.
    """
    if cell not in circuits:
        raise GuardError(f"no .subckt {cell} in the schematic")
    ports, instances = circuits[cell]
    mapping = dict(mapping or {})
    kinds = {kit.NFET: "nfet", kit.PFET: "pfet"}
    found = []
    for instance in instances:
        nets = [mapping.get(net, net) for net in instance.nets]
        if instance.model in kinds:
            if len(nets) != 4:
                raise GuardError(f"{cell}: transistor {instance.name} has {len(nets)} nets, expected 4")
            try:
                size = float(instance.params["w"]), float(instance.params["l"])
            except (KeyError, ValueError):
                raise GuardError(f"{cell}: transistor {instance.name} lacks a numeric w and l") from None
            found.append((prefix + instance.name, kinds[instance.model], nets[0], nets[1], nets[2]) + size)
        elif instance.model == kit.MIM:
            continue
        elif instance.model in circuits:
            inner_ports, inner = circuits[instance.model]
            if len(inner_ports) != len(nets):
                raise GuardError(f"{cell}: {instance.name} has {len(nets)} nets for {len(inner_ports)} ports of {instance.model}")
            inner_map = dict(zip(inner_ports, nets))
            used = set(mapping.values()) | set(nets) | set(ports)
            for other in inner:
                for net in other.nets:
                    if net not in inner_map:
                        inner_map[net] = net if net not in used else f"{instance.name}.{net}"
            found += flat_transistors(circuits, instance.model, kit, f"{prefix}{instance.name}.", inner_map)
        else:
            raise GuardError(f"{cell}: {instance.name} is a {instance.model}, which is neither a device of the kit "
                             "nor a subcircuit of the schematic")
    return found


# layout

class Extraction:
    """Transistors, taps, wells and named nets of one flattened cell, from klayout.db."""

    def __init__(self, kit, gds, cell):
        gds = Path(gds)
        if not gds.is_file():
            raise GuardError(f"layout missing: {gds}")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise GuardError(f"cannot read {gds}: {error}") from None
        if not layout.has_cell(cell):
            raise GuardError(f"{gds} has no cell {cell}")
        top = layout.cell(cell)
        top.flatten(True)
        self.kit, self.layout, self.dbu = kit, layout, layout.dbu
        self._extract(top)

    def _layer(self, name):
        if name not in self.kit.LAYERS:
            raise GuardError(f"kit {self.kit.NAME} has no layer {name}")
        return self.l2n.make_layer(self.layout.layer(*self.kit.LAYERS[name]), name)

    def _extract(self, top):
        kit = self.kit
        for key in ("DEVICE_LAYERS", "CONDUCTORS", "TOP_PLATE", "GUARD_REACH"):
            if not hasattr(kit, key):
                raise GuardError(f"kit {kit.NAME} does not describe {key}")
        roles = kit.DEVICE_LAYERS
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        active, tap, poly, well = (self._layer(roles[role]) for role in ("active", "tap", "poly", "well"))
        n_implant, p_implant = self._layer(roles["n_implant"]), self._layer(roles["p_implant"])

        n_active, p_active = active & n_implant, active & p_implant
        n_gate, p_gate = poly & n_active, poly & p_active
        n_sd, p_sd = n_active - n_gate, p_active - p_gate
        self.taps = {"p": tap & p_implant, "n": tap & n_implant}
        self.well = well
        for name, region in (("n_gate", n_gate), ("p_gate", p_gate), ("n_sd", n_sd), ("p_sd", p_sd),
                             ("p_tap", self.taps["p"]), ("n_tap", self.taps["n"])):
            l2n.register(region, name)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"), {"SD": n_sd, "G": n_gate, "P": poly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"), {"SD": p_sd, "G": p_gate, "P": poly})

        # contacts up through the metals, with labels on each metal
        (first_cut, first_metal), *upper = kit.CONDUCTORS
        cut, below = self._layer(first_cut), self._layer(first_metal)
        for lower in (poly, n_sd, p_sd, self.taps["p"], self.taps["n"]):
            l2n.connect(lower)
            l2n.connect(lower, cut)
        for gate in (n_gate, p_gate):
            l2n.connect(gate, poly)
        l2n.connect(below)
        l2n.connect(cut, below)
        l2n.connect(self.taps["n"], well)
        l2n.connect(well)
        metals = {first_metal: below}
        plate_name, plate_cut, plate_metal = kit.TOP_PLATE
        plate = self._layer(plate_name)
        l2n.connect(plate)
        for cut_name, metal_name in upper:
            cut, metal = self._layer(cut_name), self._layer(metal_name)
            l2n.connect(metal)
            if cut_name == plate_cut:
                l2n.connect(below, cut - plate)
                l2n.connect(plate, cut & plate)
                l2n.connect(cut, metal)
            else:
                l2n.connect(below, cut)
                l2n.connect(cut, metal)
            metals[metal_name] = below = metal
        for name, spec in kit.LABELS.items():
            if name in metals:
                text = l2n.make_text_layer(self.layout.layer(*spec), f"{name}_label")
                l2n.connect(metals[name], text)
        l2n.extract_netlist()

        circuits = list(l2n.netlist().each_circuit_top_down())
        if len(circuits) != 1:
            raise GuardError(f"expected one flat circuit, found {len(circuits)}")
        self.circuit = circuits[0]
        self.devices = [self._device(device) for device in self.circuit.each_device()]

    def net_name(self, net):
        if net is None or not net.name:
            return None
        return net.name

    def _device(self, device):
        terminals = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        box = db.Box()
        nets = {}
        for name, index in terminals.items():
            net = device.net_for_terminal(index)
            nets[name] = self.net_name(net)
            if net is None:
                raise GuardError(f"a {device.device_class().name} has no net on its {name} terminal")
            for reference in net.each_terminal():
                if reference.device().id() == device.id() and reference.terminal_id() == index:
                    for region in self.l2n.shapes_of_terminal(reference).values():
                        box += region.bbox()
        return Device(device.device_class().name, box, nets["G"], tuple(sorted((nets["S"], nets["D"]), key=str)),
                      device.parameter("W"), device.parameter("L"))

    def ring_nets(self, kind, polygon):
        """Names of the nets whose taps of `kind` overlap `polygon`."""
        ring = db.Region(polygon)
        names = set()
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, self.taps[kind], True)
            if not (shapes & ring).is_empty():
                names.add(self.net_name(net) or net.expanded_name())
        return names


# the rule

def gaps(box, ring):
    """Distance in dbu from `box` to `ring` straight above, below, left and right; None where it never meets."""
    far = 10 ** 9
    bands = {
        "above": db.Box(box.left, box.top, box.right, far),
        "below": db.Box(box.left, -far, box.right, box.bottom),
        "left": db.Box(-far, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, far, box.top),
    }
    found = {}
    for side, band in bands.items():
        met = (db.Region(ring) & db.Region(band)).bbox()
        if met.empty():
            found[side] = None
            continue
        found[side] = {"above": met.bottom - box.top, "below": box.bottom - met.top,
                       "left": box.left - met.right, "right": met.left - box.right}[side]
    return found


def holes_around(polygon, box):
    """Whether `box` lies inside one of the polygon's holes."""
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (db.Region(box) - hole).is_empty():
            return True
    return False


def judge_ring(extraction, device, kind, rail, polygon, reach):
    """The problem with `polygon` as the device's ring, or None; and the gaps found."""
    found = gaps(device.box, polygon)
    nets = extraction.ring_nets(kind, polygon)
    if nets != {rail}:
        return f"its {kind}+ ring is on {', '.join(sorted(nets)) or 'no net'}, not {rail}", found
    if kind == "n":
        wells = [well for well in extraction.well.merged().each() if db.Region(well).interacting(db.Region(device.box)).count()]
        if not any((db.Region(polygon) - db.Region(well)).is_empty() for well in wells):
            return "its n+ ring does not lie in the PMOS's n-well", found
    vertical = max(value if value is not None else 10 ** 9 for value in (found["above"], found["below"]))
    horizontal = max(value if value is not None else 10 ** 9 for value in (found["left"], found["right"]))
    if min(vertical, horizontal) > reach:
        return (f"its {kind}+ ring is farther than {reach * extraction.dbu:g} um on both axes "
                f"({describe_gaps(found, extraction.dbu)})"), found
    return None, found


def describe_gaps(found, dbu):
    return ", ".join(f"{side} {'none' if found[side] is None else f'{found[side] * dbu:.3f}'}" for side in SIDES)


def matches(device, transistor):
    """Whether a layout device agrees with a schematic transistor on its kind, its length, a width no
    wider than the schematic's (a finger may be narrower) and every net the layout names."""
    _, kind, drain, gate, source, w, l = transistor
    if kind != device.kind or abs(device.l - l) > 0.001 or device.w > w + 0.001:
        return False
    if device.gate is not None and device.gate != gate:
        return False
    first, second = device.channel
    agree = lambda named, net: named is None or named == net
    return (agree(first, drain) and agree(second, source)) or (agree(first, source) and agree(second, drain))


def check_cell(kit, gds, schematics, cell, analog_nets):
    """Judge one cell: a Report of the guarded analog devices and the findings."""
    kit = kits.get(kit) if isinstance(kit, str) else kit
    analog_nets = set(analog_nets)
    transistors = flat_transistors(read_subcircuits(schematics), cell, kit)
    extraction = Extraction(kit, gds, cell)
    reach = round(kit.GUARD_REACH / extraction.dbu)
    dbu = extraction.dbu

    analog = [device for device in extraction.devices
              if analog_nets & ({device.gate} | set(device.channel))]
    for device in analog:
        device.names = tuple(name for name, *_ in (t for t in transistors if matches(device, t)))

    guarded, findings = [], []
    wanted = [t for t in transistors if analog_nets & set(t[2:5])]
    for transistor in wanted:
        if not any(transistor[0] in device.names for device in analog):
            findings.append(Finding(cell, transistor[0], "no transistor of the layout matches it on the nets "
                                    f"{' '.join(sorted(analog_nets & set(transistor[2:5])))}"))

    for device in sorted(analog, key=lambda device: (device.box.bottom, device.box.left)):
        kind, rail = RINGS[device.kind]
        around = [polygon for polygon in extraction.taps[kind].merged().each() if holes_around(polygon, device.box)]
        if not around:
            findings.append(Finding(cell, device.describe(dbu), f"not inside a closed {kind}+ ring"))
            continue
        problems = []
        for polygon in sorted(around, key=lambda polygon: polygon.area()):
            problem, found = judge_ring(extraction, device, kind, rail, polygon, reach)
            if problem is None:
                guarded.append(f"{device.describe(dbu)} in a {kind}+ ring on {rail}, {describe_gaps(found, dbu)} um")
                break
            problems.append(problem)
        else:
            findings.append(Finding(cell, device.describe(dbu), problems[0]))
    return Report(cell, guarded, findings)


# every built cell

def analog_nets_of(cell):
    try:
        module = importlib.import_module(f"ravic.cells.{cell}")
    except ModuleNotFoundError:
        raise GuardError(f"no module ravic.cells.{cell} for the built layout {cell}") from None
    nets = getattr(module, "ANALOG_NETS", None)
    if nets is None:
        raise GuardError(f"ravic.cells.{cell} does not list its ANALOG_NETS")
    return tuple(nets)


def check_kit(kit_name, root=ROOT):
    folder = Path(root) / "build" / kit_name
    layouts = sorted((folder / "gds").glob("*.gds"))
    if not layouts:
        raise GuardError(f"no layouts in {folder / 'gds'}; run make build")
    schematics = sorted((folder / "spice").glob("*.spice"))
    if not schematics:
        raise GuardError(f"no schematics in {folder / 'spice'}; run make build")
    return [check_cell(kit_name, gds, schematics, gds.stem, analog_nets_of(gds.stem)) for gds in layouts]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kits", nargs="*", default=list(kits.KITS))
    args = parser.parse_args(argv)
    failed = 0
    checked = 0
    try:
        for kit_name in args.kits:
            kits.get(kit_name)
            for report in check_kit(kit_name):
                for line in report.lines():
                    print(f"{kit_name} {line}")
                checked += len(report.guarded) + len(report.findings)
                failed += len(report.findings)
                if not report.guarded and not report.findings:
                    print(f"{kit_name} {report.cell}: no analog transistor")
    except (GuardError, kits.KitError) as error:
        print(f"guard: FAIL, the check could not run: {error}")
        return 1
    if failed:
        print(f"guard: FAIL, {failed} of {checked} analog transistors not guarded")
        return 1
    print(f"guard: PASS, {checked} analog transistors guarded")
    return 0


if __name__ == "__main__":
    sys.exit(main())

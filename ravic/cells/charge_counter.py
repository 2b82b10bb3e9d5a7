"""charge_counter: the pixel's charge-transfer counter, drawn from the [charge_counter] sizing table."""

import heapq
import math

import klayout.db as db

from ravic.layout import LayoutError
from ravic.layout.bridge import import_cell
from ravic.layout.guard import guard_ring
from ravic.layout.mim import COUNTER_PATTERN, mim_array
from ravic.layout.transistor import Canvas, kit_of, rule, transistor
from ravic.layout.via import via_stack

NAME = "charge_counter"
PORTS = ("RST_INC", "Q", "CNT", "TX", "RST_INT", "V_GAIN", "CAS", "SEL", "COL", "VDD", "VSS")
PROBED = ("INC", "INT", "CASN")
CAPACITORS = {"C": ("INC", "c_inc"), "T": ("INT", "c_int")}
# a transistor on any of these is analog and must lie in a guard ring (ravic.checks.guard)
ANALOG_NETS = ("INC", "INT", "CASN", "COL", "V_GAIN")

# Chains of devices in series on one diffusion: [(device, width key, length key, gate net)],
# then the nets along the diffusion from left to right.
ANALOG_N = (
    [("XMSLN", "wn_sel", "l_sel", "SEL"), ("XMCAS", "w_cas", "l_cas", "GCAS"), ("XMTX", "w_tx", "l_tx", "GTX"),
     ("XMPDQ", "w_pd", "l_pd", "QX"), ("XMPDC", "w_pd", "l_pd", "CNT")],
    ["COL", "INT", "CASN", "INC", "PD", "V_GAIN"],
)
ANALOG_P = (
    [("XMSLP", "wp_sel", "l_sel", "SEL_B"), ("XMRST", "w_rst", "l_rst", "RST_INT_B"), ("XMCC", "w_cc", "l_cc", "CASN"),
     ("XMPRE", "w_pre", "l_pre", "RST_INC_B")],
    ["COL", "INT", "VDD", "VDD", "INC"],
)
LOGIC_N = [
    ([("XMTGN", "wn_tg", "l_tg", "QX"), ("XMOFF", "w_off", "l_off", "QX_B"), ("XMCOFF", "w_off", "l_off", "QX_B"),
      ("XMCGN", "wn_tg", "l_tg", "QX")], ["TX", "GTX", "VSS", "GCAS", "CAS"]),
    ([("XMXN", "wn_logic", "l_logic", "QX_B"), ("XMNQ", "wn_logic", "l_logic", "Q"), ("XMNR", "wn_logic", "l_logic", "RST_INT"),
      ("XMRTN", "wn_logic", "l_logic", "RST_INT")], ["QX", "VSS", "QX_B", "VSS", "RST_INT_B"]),
    ([("XMRIN", "wn_logic", "l_logic", "RST_INC"), ("XMSIN", "wn_logic", "l_logic", "SEL")], ["RST_INC_B", "VSS", "SEL_B"]),
]
LOGIC_P = [
    ([("XMTGP", "wp_tg", "l_tg", "QX_B")], ["TX", "GTX"]),
    ([("XMCGP", "wp_tg", "l_tg", "QX_B")], ["GCAS", "CAS"]),
    ([("XMPR", "wp_nor", "l_logic", "RST_INT"), ("XMPQ", "wp_nor", "l_logic", "Q"), ("XMXP", "wp_logic", "l_logic", "QX_B")],
     ["QX_B", "QX_M", "VDD", "QX"]),
    ([("XMRIP", "wp_logic", "l_logic", "RST_INC"), ("XMRTP", "wp_logic", "l_logic", "RST_INT")], ["RST_INC_B", "VDD", "RST_INT_B"]),
    ([("XMSIP", "wp_logic", "l_logic", "SEL")], ["SEL_B", "VDD"]),
]

# where each port and probed net is labelled: a terminal of a device, by (device, terminal)
LABELS = {
    "RST_INC": ("XMRIN", "gate"), "Q": ("XMNQ", "gate"), "CNT": ("XMPDC", "gate"), "TX": ("XMTGN", "sources"),
    "RST_INT": ("XMRTN", "gate"), "V_GAIN": ("XMPDC", "drains"), "CAS": ("XMCGN", "drains"), "SEL": ("XMSIN", "gate"),
    "COL": ("XMSLN", "sources"), "INC": ("XMPDQ", "sources"), "INT": ("XMCAS", "sources"), "CASN": ("XMTX", "sources"),
}

MET1, MET2 = 0, 1
METALS = ("met1", "met2")
WIRE = 200  # routed wire width in nm, over m1.1 and m2.1 with room to spare on the track
FIRST_CHAIN = 4  # first source column of the logic rows, leaving room for the VSS drops at the left
BAND = 4000  # width in nm of the band at the right edge that is kept free of met4
EDGES = {"C": "right", "T": "top"}  # where each capacitor's terminal leaves the MIM array


def draw(kit, sizes):
    return Counter(kit, sizes).layout


class Counter:
    """The counter on a routing grid of one track pitch, in four bands between a VSS and a VDD rail.

    From the bottom: the logic NMOS, the analog NMOS in a p+ ring on VSS, the analog PMOS in an n+
    ring on VDD, and the logic PMOS. Devices in series share their diffusion. The MIM array lies over
    the bands, and a maze router joins the rest on met1 and met2. INC's top plates drop right of the
    array onto XMPRE, and both analog chains end there, so INC's wiring stays off the bottom plate.
    devices maps each device to its terminal nodes (layer, column, row); drops maps INC and INT to
    the point in um where the via stack from their top plates lands on met2.
    """

    name = NAME
    early = ()  # switching nets routed right after the quiet ones

    def __init__(self, kit, sizes):
        self._start(kit, {NAME: sizes})
        self._counter()
        self._finish()

    def _start(self, kit, tables):
        kit = kit_of(kit)
        for table, sizes in tables.items():
            if not hasattr(sizes, "get"):
                raise LayoutError(f"sizes must be the [{table}] table, not {sizes!r}")
        self.kit, self.tables, self.sizes = kit, tables, tables[NAME]
        self.drops = {}
        self.rows = 0
        self.track = round(kit.TRACK * 1000)
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.top = Canvas(kit, self.layout, self.name)
        self.pins = {}  # net: [set of nodes]
        self.reserved = {}  # node: net
        self.halo = {}  # node: net, free only for that net
        self.devices = {}  # device: {terminal: [node]}

    def _counter(self):
        self._rows()
        self._array()
        self._bands()
        self._drops()

    def _finish(self, drawn=None):
        """Rails, routes and labels; drawn holds routes already fixed, as net: (nodes, edges)."""
        self._rails()
        self._route()
        self._draw_routes(self.routes)
        if drawn:
            self._draw_routes(drawn)
        self._labels()

    def _route(self):
        router = _Router(self.columns, self.rows, self.reserved, self.halo, quiet=("INC", "INT"), early=self.early)
        self.routes = router.route(self.pins)

    # grid
    def x(self, column):
        return self.track // 2 + column * self.track

    def y(self, row):
        return self.track // 2 + row * self.track

    def node(self, point, layer=MET1):
        column = (round(point.x * 1000) - self.track // 2) / self.track
        row = (round(point.y * 1000) - self.track // 2) / self.track
        if column != int(column) or row != int(row):
            raise LayoutError(f"terminal at {point} is off the routing grid")
        return layer, int(column), int(row)

    def size(self, key, table=NAME):
        sizes = self.tables[table]
        if key not in sizes:
            raise LayoutError(f"the sizing table [{table}] has no {key}")
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"{key} = {value!r} in the sizing table [{table}] is not a number")
        return value

    def rows_for(self, reach):
        return math.ceil(reach / self.track)

    # floorplan
    def _rows(self):
        def widest(chains):
            return max(round(self.size(width) * 1000) for devices, _ in chains for _, width, _, _ in devices)

        def below(wide):
            # A tap 0.27 um under the diffusion (difftap.3), whose contacts sit 145 nm under its top.
            return self.rows_for(wide + 330)

        self.row_vss = 0
        self.row_logic_n = max(2, self.rows_for(widest(LOGIC_N) - 260))
        # ring's psdm clear of the logic gate contacts (licon.9)
        self.nmos_ring_bottom = self.row_logic_n + 3
        self.row_analog_n = self.nmos_ring_bottom + below(widest([ANALOG_N]))
        self.nmos_ring_top = self.row_analog_n + 3
        # n-well 0.13 um from the p+ ring (difftap.11)
        self.pmos_ring_bottom = self.nmos_ring_top + 2
        self.row_analog_p = self.pmos_ring_bottom + below(widest([ANALOG_P]))
        self.pmos_ring_top = self.row_analog_p + 3
        # logic taps' nsdm clear of the ring's (n/psd.2)
        self.row_logic_p = self.pmos_ring_top + max(3, below(widest(LOGIC_P)))
        self.row_vdd = self.row_logic_p + 3

    def _place_chain(self, devices, nets, kind, column, row, body, table=NAME):
        """Place a chain with its first source on (column, row); returns the column of its last drain."""
        for index, (name, width_key, length_key, gate) in enumerate(devices):
            drawn = transistor(self.kit, kind, self.size(width_key, table), self.size(length_key, table), 1, "top",
                               body if index == 0 else None, layout=self.layout)
            self.top.cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Point(self.x(column), self.y(row)))))
            offset = db.DVector(self.x(column) / 1000, self.y(row) / 1000)
            terminals = {key: [self.node(point + offset) for point in points] for key, points in drawn.terminals.items()}
            self.devices[name] = terminals
            self.pin(gate, terminals["gate"])
            self.pin(nets[index], terminals["sources"])
            self.pin(nets[index + 1], terminals["drains"])
            if terminals["body"]:
                self.pin("VSS" if kind == "nfet" else "VDD", terminals["body"])
            column += round(drawn.pitch * 1000) // self.track
        return column

    def _offsets(self, devices, kind, table=NAME):
        """Column of each net along a chain, from its first source."""
        offsets = [0]
        for _, width_key, length_key, _ in devices:
            drawn = transistor(self.kit, kind, self.size(width_key, table), self.size(length_key, table), 1, "top", None,
                               layout=self.layout)
            offsets.append(offsets[-1] + round(drawn.pitch * 1000) // self.track)
        return offsets

    def _bands(self):
        # Both analog chains end on INC, right of the MIM array, where its drop lands
        # on XMPRE's INC and runs down to XMTX outside the bottom plate.
        offsets = {name: self._offsets(devices, kind)[nets.index("INC")]
                   for name, (devices, nets), kind in (("n", ANALOG_N, "nfet"), ("p", ANALOG_P, "pfet"))}
        self.inc_column = max(self.inc_column, 3 + max(offsets.values()))
        starts = {name: self.inc_column - offset for name, offset in offsets.items()}

        # analog NMOS in the p+ ring
        first = starts["n"]
        last = self._place_chain(*ANALOG_N, "nfet", first, self.row_analog_n, None)
        self._ring("p", "VSS", first - 2, self.nmos_ring_bottom, last + 2, self.nmos_ring_top)
        right = last + 4

        # Logic rows: the first chain has its tap two columns to its left, and the rest
        # follow two columns apart with none. The p+ ring ties the substrate and the
        # n+ ring the shared n-well within LU.2 of every chain.
        right = 0
        for chains, kind, row in ((LOGIC_N, "nfet", self.row_logic_n), (LOGIC_P, "pfet", self.row_logic_p)):
            column = FIRST_CHAIN
            for index, (devices, nets) in enumerate(chains):
                column = self._place_chain(devices, nets, kind, column, row, "left" if index == 0 else None) + 2
            right = max(right, column)

        # analog PMOS in the n+ ring, its INC above the NMOS one
        first = starts["p"]
        last = self._place_chain(*ANALOG_P, "pfet", first, self.row_analog_p, None)
        self._ring("n", "VDD", first - 2, self.pmos_ring_bottom, last + 2, self.pmos_ring_top)

        # one n-well over the logic PMOS and the n+ ring
        region = db.Region(self.top.cell.begin_shapes_rec(self.top.layer("nwell")))
        well = region.bbox()
        self.top.box("nwell", well.left, well.bottom, well.right, well.top)
        self.well = well
        self.columns = max(right, last + 4) + 1

    def _ring(self, kind, net, left, bottom, right, top):
        """A guard ring whose contacts and met1 run on the given columns and rows."""
        half = (rule(self.kit, "licon.1") + 2 * rule(self.kit, "licon.7")) // 2
        box = (self.x(left) + half, self.y(bottom) + half, self.x(right) - half, self.y(top) - half)
        ring = guard_ring(self.kit, kind, tuple(value / 1000 for value in box), net, layout=self.layout)
        self.top.cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
        nodes = [(MET1, column, row) for column in range(left, right + 1) for row in (bottom, top)]
        nodes += [(MET1, column, row) for column in (left, right) for row in range(bottom + 1, top)]
        self.pin(net, nodes)
        return ring

    def _array(self):
        units = {}
        for letter, (net, key) in CAPACITORS.items():
            count = sum(row.count(letter) for row in COUNTER_PATTERN)
            if count != self.size(f"{key}_units"):
                raise LayoutError(f"the MIM pattern has {count} units of {net}, the sizing table {key}_units = {self.size(f'{key}_units')}")
            units[letter] = (self.size(f"{key}_w"), self.size(f"{key}_l"))
        self.array = mim_array(self.kit, COUNTER_PATTERN, units, name=f"{self.name}_mim", edges=EDGES)
        cell = import_cell(self.layout, self.array.cell)

        # The array sits on the cell's bottom edge, with the bottom plate's strip on the first
        # column. Lifting it until INC's terminal is level with its drop would put INT's drop
        # on the VDD rail's row, with its pads out of the cell.
        _, (x0, _, x1, _) = self.array.terminals["bottom"]
        left = self.x(0) - round((x0 + x1) * 500)
        left -= left % 5
        bottom = 0
        letter = next(letter for letter, (net, _) in CAPACITORS.items() if net == "INC")
        self.top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(left, bottom))))
        self.array_box = db.Box(left, bottom, left + round(self.array.width * 1000), bottom + round(self.array.height * 1000))
        places = [db.Box(*(round(value * 1000) for value in box)).moved(left, bottom) for *_, box in self.array.places]
        self.capm_box = db.Box(min(box.left for box in places), min(box.bottom for box in places),
                               max(box.right for box in places), max(box.top for box in places))

        # Each top plate's terminal drops to met2 outside the array, as far from the capm as
        # capm.2b_a and capm.11 ask of unrelated met3.
        self.stack = via_stack(self.kit, "met2", "met4", layout=self.layout)
        self.reach = rule(self.kit, "capm.2b") + rule(self.kit, "capm.3") + round(self.stack.pads["met3"].height() * 500)
        self.inc_column = self._beyond(EDGES[letter])

    def _beyond(self, edge):
        """The nearest column or row past an edge of the capm where a drop keeps its reach."""
        if edge == "right":
            return math.ceil((self.capm_box.right + self.reach - self.track // 2) / self.track)
        if edge == "left":
            return math.floor((self.capm_box.left - self.reach - self.track // 2) / self.track)
        if edge == "top":
            return math.ceil((self.capm_box.top + self.reach - self.track // 2) / self.track)
        return math.floor((self.capm_box.bottom - self.reach - self.track // 2) / self.track)

    def _drops(self):
        strap = rule(self.kit, "m4.1")
        left, bottom = self.array_box.left, self.array_box.bottom
        met4_right = self.array_box.right
        pad_half = round(self.stack.pads["met4"].width() * 500)
        met4_space = rule(self.kit, "m4.2")

        # first column and row whose stack keeps its pads in the cell
        widest = max(max(pad.width(), pad.height()) for pad in self.stack.pads.values()) * 500
        first = math.ceil((widest - self.track // 2) / self.track)
        for letter, (net, _) in CAPACITORS.items():
            _, box = self.array.terminals[letter]
            terminal = db.Box(*(round(value * 1000) for value in box)).moved(left, bottom)
            column = round((terminal.center().x - self.track // 2) / self.track)
            row = round((terminal.center().y - self.track // 2) / self.track)
            edge = EDGES[letter]
            if net == "INC":
                column, row = self.inc_column, self.row_analog_p
            elif edge in ("left", "right"):
                column, row = self._beyond(edge), max(row, first)
            else:
                column, row = max(column, first), self._beyond(edge)
            if column < first or row < first:
                raise LayoutError(f"the drop of {net} from the MIM array's {edge} edge falls outside the cell")
            x, y = self.x(column), self.y(row)
            self.top.cell.insert(db.CellInstArray(self.stack.cell.cell_index(), db.Trans(db.Point(x, y))))

            # Met4 out of the terminal across the edge, then along it to the stack. A leg along the
            # edge too short to keep m4.2 between the first leg and the stack's pad is as wide as the pad.
            tx, ty = terminal.center().x, terminal.center().y
            corner = (tx, y) if edge in ("top", "bottom") else (x, ty)
            along = abs(x - corner[0]) + abs(y - corner[1])
            wide = 0 < along < pad_half + met4_space + strap // 2
            for ((ax, ay), (bx, by)), grow in ((((tx, ty), corner), strap // 2), ((corner, (x, y)), pad_half if wide else strap // 2)):
                across, lengthwise = (grow, strap // 2) if ay == by else (strap // 2, grow)
                self.top.box("met4", min(ax, bx) - lengthwise, min(ay, by) - across, max(ax, bx) + lengthwise, max(ay, by) + across)
            self.pin(net, [(MET2, column, row)], halo=True)
            self.drops[net] = db.DPoint(x / 1000, y / 1000)
            self.rows = max(self.rows, row + 1)
            met4_right = max(met4_right, x + round(self.stack.pads["met4"].right * 1000))
        self.columns = max(self.columns, self.rows_for(met4_right + BAND))

        # VSS drops from the bottom plate's strip, each over three nodes of the first column.
        # A drop covers the via pads on its nodes and keeps m2.2 from a via pad two nodes up
        # or down, and it moves left of its column until it keeps m2.2 from one on the next.
        via_pad = rule(self.kit, "via.1a") + 2 * rule(self.kit, "via.5a")
        met2_space = rule(self.kit, "m2.2")
        drop = via_stack(self.kit, "met2", "met3", height=(2 * self.track + via_pad) / 1000, layout=self.layout)
        reach = round(drop.pads["met3"].height() * 500)
        shift = max(0, round(drop.pads["met2"].right * 1000) - (self.track - via_pad // 2 - met2_space))
        low = math.ceil((bottom + reach - self.track // 2) / self.track)
        high = (self.array_box.top - reach - self.track // 2) // self.track
        for row in range(low, high + 1, 6):
            self.top.cell.insert(db.CellInstArray(drop.cell.cell_index(), db.Trans(db.Point(self.x(0) - shift, self.y(row)))))
            self.pin("VSS", [(MET2, 0, row - 1), (MET2, 0, row), (MET2, 0, row + 1)], halo=True)

    def _rails(self):
        self.rows = max(self.rows, self.row_vdd + 1)
        width = self.columns * self.track
        pad = rule(self.kit, "via.1a") + 2 * rule(self.kit, "via.5a")
        for net, row in (("VSS", self.row_vss), ("VDD", self.row_vdd)):
            self.top.box("met1", 0, self.y(row) - pad // 2, width, self.y(row) + pad // 2)
            self.pin(net, [(MET1, column, row) for column in range(self.columns)])

    def pin(self, net, nodes, halo=False):
        """Reserve drawn nodes for a net; a halo keeps other nets off the nodes around a wide via pad."""
        nodes = set(nodes)
        for node in nodes:
            if self.reserved.setdefault(node, net) != net:
                raise LayoutError(f"{net} and {self.reserved[node]} both need the node {node}")
            if halo:
                layer, column, row = node
                for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    self.halo.setdefault((layer, column + step_column, row + step_row), net)
        self.pins.setdefault(net, []).append(nodes)

    # drawing
    def _draw_routes(self, routes):
        via = rule(self.kit, "via.1a")
        pad = via + 2 * rule(self.kit, "via.5a")
        for net, (nodes, edges) in routes.items():
            for (layer_a, column_a, row_a), (layer_b, column_b, row_b) in edges:
                if layer_a != layer_b:
                    x, y = self.x(column_a), self.y(row_a)
                    self.top.square("via", x, y, via)
                    self.top.square("met1", x, y, pad)
                    self.top.square("met2", x, y, pad)
                    continue
                left, right = sorted((self.x(column_a), self.x(column_b)))
                bottom, top = sorted((self.y(row_a), self.y(row_b)))
                self.top.box(METALS[layer_a], left - WIRE // 2, bottom - WIRE // 2, right + WIRE // 2, top + WIRE // 2)

    def _labels(self):
        for net, (device, terminal) in LABELS.items():
            layer, column, row = self.devices[device][terminal][0]
            self.top.label(METALS[layer], net, self.x(column), self.y(row))
        for net, row in (("VSS", self.row_vss), ("VDD", self.row_vdd)):
            self.top.label("met1", net, self.x(1), self.y(row))


class _Router:
    """Maze router on two metals of one grid; every pin is a set of nodes already drawn.

    The supplies go first, then the quiet nets, the early ones and the rest. A wire that runs
    beside a quiet net on the same metal costs more, to keep switching nets from coupling into
    INC and INT.
    """

    VIA_COST = 3
    WRONG_WAY = 2  # met1 runs across, met2 up and down
    BESIDE_QUIET = 6
    SUPPLIES = ("VSS", "VDD")

    def __init__(self, columns, rows, reserved, halo, quiet=(), early=()):
        self.columns, self.rows = columns, rows
        self.reserved, self.halo, self.quiet, self.early = reserved, halo, set(quiet), set(early)

    def route(self, pins):
        order = sorted(pins, key=lambda net: (net not in self.SUPPLIES, net not in self.quiet, net not in self.early,
                                              -len(pins[net]), net))
        for _ in range(len(order) + 1):
            owner = dict(self.reserved)
            routes, failed = {}, None
            for net in order:
                found = self._net(net, pins[net], owner)
                if found is None:
                    failed = net
                    break
                routes[net] = found
            if failed is None:
                return routes
            order.remove(failed)
            order.insert(0, failed)
        raise LayoutError(f"the router could not join {failed}")

    def _net(self, net, pins, owner):
        tree = set(pins[0])
        nodes, edges = set(), []
        for pin in sorted(pins[1:], key=lambda pin: min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in pin for b in pins[0])):
            if pin & tree:
                tree |= pin
                continue
            path = self._search(net, tree, pin, owner)
            if path is None:
                return None
            for node in path:
                owner[node] = net
            nodes.update(path)
            edges += list(zip(path, path[1:]))
            tree |= set(path) | pin
        return nodes, edges

    def _free(self, net, node, owner):
        layer, column, row = node
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            return False
        if owner.get(node, net) != net:
            return False
        return self.halo.get(node, net) == net

    def _beside_pad(self, node):
        """Whether a via here would sit beside a wide pad, closer than m2.2 to it."""
        _, column, row = node
        return any((layer, column, row) in self.halo and (layer, column, row) not in self.reserved for layer in (MET1, MET2))

    def _beside(self, net, node, owner):
        """Extra cost of a node beside a quiet net, or of a quiet net's node beside a switching one."""
        if net in self.SUPPLIES:
            return 0
        layer, column, row = node
        for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            other = owner.get((layer, column + step_column, row + step_row))
            if other in (None, net) or other in self.SUPPLIES:
                continue
            if other in self.quiet or net in self.quiet:
                return self.BESIDE_QUIET
        return 0

    def _search(self, net, sources, targets, owner):
        best = {node: 0 for node in sources}
        came = {}
        heap = [(0, node) for node in sources]
        heapq.heapify(heap)
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, column, row = node
            steps = [((layer, column + 1, row), 1, MET1), ((layer, column - 1, row), 1, MET1),
                     ((layer, column, row + 1), 1, MET2), ((layer, column, row - 1), 1, MET2),
                     ((1 - layer, column, row), self.VIA_COST, layer)]
            for following, price, way in steps:
                if following[0] == layer and way != layer:
                    price *= self.WRONG_WAY
                elif following[0] != layer and self._beside_pad(node):
                    continue
                if not self._free(net, following, owner):
                    continue
                total = cost + price + self._beside(net, following, owner)
                if total < best.get(following, math.inf):
                    best[following] = total
                    came[following] = node
                    heapq.heappush(heap, (total, following))
        return None

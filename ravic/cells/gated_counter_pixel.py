"""gated_counter_pixel: the gate logic above the charge counter, from the [gated_counter_pixel] and [charge_counter] tables."""

import math

import klayout.db as db

from ravic.cells import charge_counter
from ravic.cells.charge_counter import MET1, MET2, Counter
from ravic.layout import LayoutError
from ravic.layout.transistor import rule

NAME = "gated_counter_pixel"
TABLES = (charge_counter.NAME, NAME)
PORTS = ("SEG_OPEN", "SEG_CLOSE", "SPAD", "RST_INC", "CNT", "TX", "RST_INT", "V_GAIN", "CAS", "SEL", "COL", "VDD", "VSS")
PROBED = ("WIN", "Q", "INC", "INT", "CASN")
ANALOG_NETS = charge_counter.ANALOG_NETS
SEGMENTS = ("SEG_CLOSE", "SEG_OPEN")  # strips from the bottom up
STRIP = 1000  # segment line width in nm
FIRST_CHAIN = 3  # first source column of every gate-logic row, two right of the rings' left side

# Gate-logic rows as in the counter, [(devices, nets, anchor)]. An anchor (device, terminal, net) keeps
# the chain's terminal on that net from starting left of the placed device's terminal. The rows from
# the counter up are the outer PMOS, the inner PMOS, the channel, the inner NMOS and the outer NMOS.
# The first chain of every row belongs to the window generator, the CLOSE path left and the OPEN path
# right in each pair: the input pair in the outer rows, and the second inverters, the transmission
# gate and the pull-down in the inner rows, which face each other across the channel. The sampler
# sits in the inner rows to their right, each inverter's PMOS under its NMOS: the matched delay and
# the set stack, then the latch with Q at its right end above the way down to the counter, then
# the pulse chain. Only D3's PMOS is in the outer row, under its NMOS, to keep the row short.
N_INNER = [
    ([("XMCBN", "wn_gate", "l_gate", "CB"), ("XMOBN", "wn_gate", "l_gate", "OB"), ("XMWTN", "wn_win", "l_gate", "CB"),
      ("XMWPD", "w_win_pd", "l_gate", "CD"), ("XMW1N", "wn_gate", "l_match", "WIN")],
     ["CD", "VSS", "OD", "WIN", "VSS", "WB"], None),
    ([("XMW2N", "wn_match", "l_gate", "WB"), ("XMSTW", "w_set", "l_gate", "WD"), ("XMSTP", "w_set", "l_gate", "P"),
      ("XMKN", "wn_gate", "l_gate", "Q"), ("XMQN1", "wn_gate", "l_gate", "QB"), ("XMQN2", "wn_gate", "l_gate", "RST_INC"),
      ("XMD3N", "wn_delay", "l_delay", "D2")],
     ["WD", "VSS", "SM", "QB", "VSS", "Q", "VSS", "D3"], None),
    ([("XMPN2", "wn_pulse", "l_gate", "D3"), ("XMPN1", "wn_pulse", "l_gate", "SB"), ("XMS1N", "wn_spad", "l_gate", "SPAD")],
     ["VSS", "P", "VSS", "SB"], None),
    ([("XMD1N", "wn_delay", "l_delay", "SB"), ("XMD2N", "wn_delay", "l_delay", "D1")], ["D1", "VSS", "D2"], None),
]
P_INNER = [
    ([("XMCBP", "wp_second", "l_gate", "CB"), ("XMOBP", "wp_second", "l_gate", "OB"), ("XMWTP", "wp_win", "l_gate", "CD")],
     ["CD", "VDD", "OD", "WIN"], None),
    ([("XMW1P", "wp_gate", "l_match", "WIN")], ["VDD", "WB"], ("XMW1N", "drains", "WB")),
    ([("XMW2P", "wp_match", "l_gate", "WB")], ["WD", "VDD"], ("XMW2N", "sources", "WD")),
    ([("XMKP", "wn_gate", "l_keep", "Q"), ("XMQP1", "wp_latch", "l_gate", "QB"), ("XMQP2", "wp_latch", "l_gate", "RST_INC")],
     ["QB", "VDD", "QM", "Q"], ("XMKN", "sources", "QB")),
    ([("XMPP2", "wp_pulse", "l_gate", "D3"), ("XMPP1", "wp_pulse", "l_gate", "SB"), ("XMS1P", "wp_spad", "l_gate", "SPAD")],
     ["P", "PM", "VDD", "SB"], ("XMS1N", "drains", "SB")),
    ([("XMD1P", "wp_delay", "l_delay", "SB"), ("XMD2P", "wp_delay", "l_delay", "D1")], ["D1", "VDD", "D2"],
     ("XMD1N", "sources", "D1")),
]
N_OUTER = [
    ([("XMCAN", "wn_in", "l_gate", "SEG_CLOSE"), ("XMOAN", "wn_in", "l_gate", "SEG_OPEN")], ["CB", "VSS", "OB"], None),
    ([("XMPSC", "wn_gate", "l_gate", "CNT"), ("XMPSR", "wn_gate", "l_gate", "RST_INT")], ["QB", "PS", "VSS"],
     ("XMKN", "sources", "QB")),
]
P_OUTER = [
    ([("XMCAP", "wp_in", "l_gate", "SEG_CLOSE"), ("XMOAP", "wp_in", "l_gate", "SEG_OPEN")], ["CB", "VDD", "OB"], None),
    ([("XMD3P", "wp_delay", "l_delay", "D2")], ["VDD", "D3"], ("XMD3N", "drains", "D3")),
]

# where each net is labelled, by (device, terminal); the segment lines, SPAD and the supplies have their own places
LABELS = {
    net: place for net, place in charge_counter.LABELS.items() if net != "Q"
} | {"WIN": ("XMWTN", "drains"), "Q": ("XMQN1", "drains")}

# The counter's held and floating nodes; the pixel's own routes keep off their tracks and cross them seldom.
QUIET = ("INC", "INT", "CASN")

# counter ports brought out on met2 to the cell's edge where the counter's own wiring leaves a way
EDGE_PINS = {"TX": "bottom", "CAS": "bottom", "RST_INT": "bottom", "RST_INC": "bottom", "SEL": "bottom", "COL": "bottom",
             "CNT": "right", "V_GAIN": "right"}


def draw(kit, counter_sizes, sizes):
    return Pixel(kit, counter_sizes, sizes).layout


class Pixel(Counter):
    """The counter as its generator draws and wires it, with the gate logic in two guarded bands above.

    The inner PMOS and NMOS rows face each other across the channel of the segment lines, whose
    via stacks land on met2 lines between the input pair's gates in the outer rows. The window
    generator's nets up to OD and CD are drawn before the router runs, each CLOSE net the mirror
    image of its OPEN net about the input pair's shared supply column. The router then joins the
    gate logic, and Q and RST_INC to the counter's own wiring of them.
    """

    name = NAME
    early = ("Q", "WB", "WD", "P", "SB", "QB", "SM", "WIN", "OD", "CD", "D1", "D2", "D3")

    def __init__(self, kit, counter_sizes, sizes):
        self._start(kit, {charge_counter.NAME: counter_sizes, NAME: sizes})
        self.fixed = {}  # net: (nodes, edges) drawn apart from the router's routes
        self._counter()
        self._counter_routes()
        self._logic_rows()
        self._logic()
        self._segments()
        self._window()
        self._finish(self.fixed)

    def _counter_routes(self):
        """The counter's own wiring, as its generator routes it, so INC and INT keep their neighbours."""
        reference = Counter(self.kit, self.tables[charge_counter.NAME])
        for net, (nodes, edges) in reference.routes.items():
            if not nodes:
                continue
            self.pin(net, nodes)
            drawn, lines = self.fixed.get(net, (set(), []))
            self.fixed[net] = (drawn | nodes, lines + edges)

    # floorplan
    def _logic_rows(self):
        half = rule(self.kit, "licon.1") // 2
        top = half + rule(self.kit, "licon.5c")  # diffusion edge above the terminal row
        tap = half + rule(self.kit, "licon.7")
        pad = half + rule(self.kit, "licon.8a")

        def widest(chains):
            return max(round(self.size(width, NAME) * 1000) for devices, _, _ in chains for _, width, _, _ in devices)

        def above_ring(chains):
            return self.rows_for(widest(chains) + rule(self.kit, "difftap.3") + tap - top)

        def above_gates(chains):
            # The upper row's poly ends keep poly.2 from the gate pads of the row below.
            return 1 + self.rows_for(widest(chains) + rule(self.kit, "poly.8") + rule(self.kit, "poly.2") + pad - top)

        self.ring_p_bottom = self.row_vdd
        self.row_p_outer = self.ring_p_bottom + above_ring(P_OUTER)
        self.row_p_inner = self.row_p_outer + above_gates(P_INNER)
        self.ring_p_top = self.row_p_inner + 3
        self.ring_n_bottom = self.ring_p_top + 2
        self.row_n_inner = self.ring_n_bottom + above_ring(N_INNER)
        self.row_n_outer = self.row_n_inner + above_gates(N_OUTER)
        self.ring_n_top = self.row_n_outer + 3
        self.rows = self.ring_n_top + 1

        # segment strips centred between the inner rows' gate and terminal rows
        pitch = self.rows_for(STRIP + rule(self.kit, "m4.2"))
        low = math.floor((self.row_p_inner + 1 + self.row_n_inner - pitch) / 2)
        self.strip_rows = {net: low + index * pitch for index, net in enumerate(SEGMENTS)}
        if low <= self.row_p_inner + 1 or low + pitch >= self.row_n_inner:
            raise LayoutError("the channel between the inner gate-logic rows has no room for both segment stacks")

    def _logic(self):
        rows = ((N_INNER, "nfet", self.row_n_inner), (P_INNER, "pfet", self.row_p_inner),
                (N_OUTER, "nfet", self.row_n_outer), (P_OUTER, "pfet", self.row_p_outer))
        right = 0
        for chains, kind, row in rows:
            column = FIRST_CHAIN
            for devices, nets, anchor in chains:
                if anchor:
                    device, terminal, net = anchor
                    offset = self._offsets(devices, kind, NAME)[nets.index(net)]
                    column = max(column, self.devices[device][terminal][0][1] - offset)
                column = self._place_chain(devices, nets, kind, column, row, None, NAME) + 2
            right = max(right, column)

        left = FIRST_CHAIN - 2
        ring = self._ring("n", "VDD", left, self.ring_p_bottom, right, self.ring_p_top)
        self._ring("p", "VSS", left, self.ring_n_bottom, right, self.ring_n_top)
        self.columns = max(self.columns, right + 2)

        # The counter's n-well stops short of nwell.2a below the ring's, so one box joins them.
        grow = rule(self.kit, "difftap.10")
        outer = ring.outer
        well = db.Box(round(outer.left * 1000) - grow, round(outer.bottom * 1000) - grow,
                      round(outer.right * 1000) + grow, round(outer.top * 1000) + grow)
        if well.bottom > self.well.top:
            self.top.box("nwell", max(well.left, self.well.left), self.well.top, min(well.right, self.well.right), well.bottom)

    def _segments(self):
        """Met4 strips from edge to edge, each with a stack onto the met2 line to its pair's gates."""
        width = self.columns * self.track
        self.strips = {}
        for net, row in self.strip_rows.items():
            gate = self._gate(net)
            self.strips[net] = self.top.box("met4", 0, self.y(row) - STRIP // 2, width, self.y(row) + STRIP // 2)
            self.top.cell.insert(db.CellInstArray(self.stack.cell.cell_index(), db.Trans(db.Point(self.x(gate), self.y(row)))))
            self.pin(net, [(MET2, gate, row)], halo=True)

    def _gate(self, net):
        """The column of the input pair's gates on a segment line, the same in both outer rows."""
        columns = {terminals["gate"][0][1] for name, terminals in self.devices.items()
                   if name in ("XMCAN", "XMCAP", "XMOAN", "XMOAP") and (net == "SEG_CLOSE") == name.startswith("XMC")}
        if len(columns) != 1:
            raise LayoutError(f"the gates of {net}'s input pair are not on one column")
        return columns.pop()

    # wiring drawn before routing
    def _window(self):
        outer = {"P": self.row_p_outer, "N": self.row_n_outer}
        inner = {"P": self.row_p_inner, "N": self.row_n_inner}
        self.mirrored = {}  # net: nodes of its wiring that mirror the other path's

        # segment lines from the outer rows' gates up and down to the stacks
        for net in SEGMENTS:
            column = self._gate(net)
            self.mirrored[net] = self._fixed(net, [(MET1, column, outer["P"] + 1), (MET2, column, outer["P"] + 1),
                                                   (MET2, column, outer["N"] + 1), (MET1, column, outer["N"] + 1)])

        # CB and OB on met2 beside the input pair, from one outer row's terminal to the other's,
        # with a stub along each inner gate row to the second inverter's gate
        for net, device, terminal in (("CB", "XMCAN", "sources"), ("OB", "XMOAN", "drains")):
            column = self.devices[device][terminal][0][1]
            paths = [[(MET1, column, outer["P"]), (MET2, column, outer["P"]), (MET2, column, outer["N"]), (MET1, column, outer["N"])]]
            for kind in "PN":
                gate = self.devices[f"XM{net[0]}B{kind}"]["gate"][0]
                paths.append([(MET2, column, gate[2]), (MET1, column, gate[2]), gate])
            self.mirrored[net] = self._fixed(net, *paths)

        # SPAD from the top edge down the column of its inverter's gates
        top, bottom = self.devices["XMS1N"]["gate"][0], self.devices["XMS1P"]["gate"][0]
        if top[1] != bottom[1]:
            raise LayoutError("the gates of SPAD's inverter are not on one column")
        self.spad = (MET2, top[1], self.ring_n_top)
        self._fixed("SPAD", [bottom, (MET2, bottom[1], bottom[2]), self.spad], [(MET2, top[1], top[2]), top])
        edge = self.y(self.ring_n_top) + rule(self.kit, "licon.1") // 2 + rule(self.kit, "licon.7") + rule(self.kit, "n/psd.5b")
        half = charge_counter.WIRE // 2
        self.top.box("met2", self.x(top[1]) - half, self.y(self.ring_n_top), self.x(top[1]) + half, edge)

        # CD and OD on met2 just outside them, between the inner rows' terminals
        for net, device, terminal, step in (("CD", "XMCBN", "sources", -1), ("OD", "XMOBN", "drains", 1)):
            column = self.devices[device][terminal][0][1]
            self.mirrored[net] = self._fixed(net, [(MET1, column, inner["P"]), (MET1, column + step, inner["P"]),
                                                   (MET2, column + step, inner["P"]), (MET2, column + step, inner["N"]),
                                                   (MET1, column + step, inner["N"]), (MET1, column, inner["N"])])

        # CD across to the gates of XMWTP and XMWPD, and CB to the gate of XMWTN, in the free rows beside the gates
        column = self.devices["XMCBN"]["sources"][0][1] - 1
        gate = self.devices["XMWTP"]["gate"][0]
        self._fixed("CD", [(MET2, column, gate[2] + 1), (MET1, column, gate[2] + 1), (MET1, gate[1], gate[2] + 1), gate])
        gate = self.devices["XMWPD"]["gate"][0]
        self._fixed("CD", [(MET2, column, inner["N"] - 1), (MET1, column, inner["N"] - 1), (MET1, gate[1], inner["N"] - 1), gate])
        start, gate = self.devices["XMCBN"]["gate"][0], self.devices["XMWTN"]["gate"][0]
        self._fixed("CB", [start, (MET1, start[1], start[2] + 1), (MET1, gate[1], gate[2] + 1), gate])

    def _fixed(self, net, *paths):
        """Reserve and keep for drawing a net's wiring along paths of grid corners; returns its nodes."""
        nodes, edges = set(), []
        for path in paths:
            for start, end in zip(path, path[1:]):
                layer, column, row = start
                steps = abs(end[1] - column) + abs(end[2] - row)
                if end[0] != layer:
                    if steps:
                        raise LayoutError(f"a via of {net} from {start} to {end} is not on one node")
                    edges.append((start, end))
                    nodes |= {start, end}
                    continue
                if end[1] != column and end[2] != row:
                    raise LayoutError(f"the wire of {net} from {start} to {end} is not straight")
                direction = ((end[1] > column) - (end[1] < column), (end[2] > row) - (end[2] < row))
                line = [(layer, column + index * direction[0], row + index * direction[1]) for index in range(steps + 1)]
                edges += list(zip(line, line[1:]))
                nodes |= set(line)
        self.pin(net, nodes)
        drawn, lines = self.fixed.get(net, (set(), []))
        self.fixed[net] = (drawn | nodes, lines + edges)
        return nodes

    def _route(self):
        router = _QuietRouter(self.columns, self.rows, self.reserved, self.halo, quiet=QUIET, early=self.early)
        self.routes = router.route(self.pins)
        self._edge_pins()

    def _edge_pins(self):
        """A path from each net of EDGE_PINS to a met2 node on the grid's bottom row or right column,
        searched once everything else is routed, with a stub from there to the cell's edge."""
        owner = dict(self.reserved)
        for net, (nodes, _) in self.routes.items():
            owner.update(dict.fromkeys(nodes, net))
        router = _QuietRouter(self.columns, self.rows, self.reserved, self.halo, quiet=QUIET)
        sides = {"bottom": {(MET2, column, 0) for column in range(self.columns)},
                 "right": {(MET2, self.columns - 1, row) for row in range(self.row_vdd)}}
        half = charge_counter.WIRE // 2
        self.edge_pins = {}
        for net, edge in EDGE_PINS.items():
            sources = {node for node, name in owner.items() if name == net}
            path = router._search(net, sources, sides[edge] - set(owner), owner)
            if path is None:
                continue
            owner.update(dict.fromkeys(path, net))
            self._fixed(net, path)
            node = self.edge_pins[net] = path[-1]
            x, y = self.x(node[1]), self.y(node[2])
            if edge == "bottom":
                self.top.box("met2", x - half, 0, x + half, y + half)
            else:
                self.top.box("met2", x - half, y - half, self.columns * self.track, y + half)

    def _rails(self):
        super()._rails()
        pad = rule(self.kit, "via.1a") + 2 * rule(self.kit, "via.5a")
        row = self.ring_n_top
        self.top.box("met1", 0, self.y(row) - pad // 2, self.columns * self.track, self.y(row) + pad // 2)
        self.pin("VSS", [(MET1, column, row) for column in range(self.columns)])

    def _labels(self):
        for net, (device, terminal) in LABELS.items():
            layer, column, row = self.edge_pins.get(net) or self.devices[device][terminal][0]
            self.top.label(charge_counter.METALS[layer], net, self.x(column), self.y(row))
        for net, row in (("VSS", self.row_vss), ("VDD", self.row_vdd)):
            self.top.label("met1", net, self.x(1), self.y(row))
        for net, row in self.strip_rows.items():
            self.top.label("met4", net, self.track // 2, self.y(row))
        layer, column, row = self.spad
        self.top.label(charge_counter.METALS[layer], "SPAD", self.x(column), self.y(row))


class _QuietRouter(charge_counter._Router):
    """The counter's router, with a wire beside a quiet net dearer and a crossing over or under one
    charged too. The counter's own routes are drawn already, so only the pixel's nets pay."""

    BESIDE_QUIET = 40
    ACROSS_QUIET = 8

    def _beside(self, net, node, owner):
        cost = super()._beside(net, node, owner)
        if net in self.SUPPLIES or net in self.quiet:
            return cost
        layer, column, row = node
        if owner.get((1 - layer, column, row)) in self.quiet:
            cost += self.ACROSS_QUIET
        return cost

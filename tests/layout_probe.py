"""Layout probes shared by the primitive tests: merged layers, point cover and connectivity."""

import klayout.db as db

from ravic.kits import sky130


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()


def covers(cell, name, point):
    spot = db.Box(round(point.x * 1000) - 1, round(point.y * 1000) - 1, round(point.x * 1000) + 1, round(point.y * 1000) + 1)
    return (db.Region(spot) - region(cell, name)).is_empty()


class Nets:
    """Connectivity of a flattened copy, from diffusion, tap and poly up to met2."""

    def __init__(self, cell):
        layout = db.Layout()
        layout.dbu = cell.layout().dbu
        top = layout.create_cell("flat")
        top.copy_tree(cell)
        top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*sky130.LAYERS[name]), name)
                       for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2")}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        chain = [self.layers[name] for name in ("sd", "licon", "li", "mcon", "met1", "via", "met2")]
        for layer in (*chain, self.layers["poly"], self.layers["tap"]):
            self.l2n.connect(layer)
        for below, above in zip(chain, chain[1:]):
            self.l2n.connect(below, above)
        self.l2n.connect(self.layers["poly"], self.layers["licon"])
        self.l2n.connect(self.layers["tap"], self.layers["licon"])
        self.l2n.extract_netlist()

    def net(self, layer, point):
        found = self.l2n.probe_net(self.layers[layer], point)
        assert found is not None, f"nothing on {layer} at {point}"
        return found.cluster_id

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "MIM": (36, 0), "prBoundary": (189, 4),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class Leaf:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, name, layer_name, x, y):
        self.top.shapes(self.layer(layer_name)).insert(pya.DText(name, x, y))

    def place(self, kind, params, layer_name, trans):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        # KLayout goes on after a PCell error, with an empty or partial cell in its place.
        if cell is None or pya.Region(cell.begin_shapes_rec(self.layer(layer_name))).is_empty():
            raise RuntimeError(f"PCell {kind} {params} was not drawn")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def device(self, kind, x, y, width, length, fingers=None):
        params = {"w": f"{width:g}u", "l": f"{length:g}u"}
        if fingers:
            params["ng"] = str(fingers)
        self.place(kind, params, "Activ", pya.DTrans(x, y))

    def capacitor(self, x, y, side):
        self.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, "MIM", pya.DTrans(x, y))

    def stack(self, x, y, bottom, top):
        """The kit's via stack centred on (x, y), two by two cuts below Metal5 and one TopVia1."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}
        self.place("via_stack", params, top, pya.DTrans(x, y))

    def standard_cell(self, name, x, y, mirrored=False):
        """A kit standard cell with its lower left corner at (x, y), mirrored left to right if asked."""
        path = os.path.join(os.environ.get("PDK_ROOT", ""), STANDARD_CELLS)
        library = pya.Layout()
        try:
            library.read(path)
        except RuntimeError as error:
            raise RuntimeError(f"{path}: cannot be read ({error})") from None
        source = library.cell(name)
        boundary = library.find_layer(*LAYERS["prBoundary"])
        if source is None or boundary is None or source.dbbox_per_layer(boundary).empty():
            raise RuntimeError(f"{path}: no cell {name} with a boundary")
        cell = self.layout.create_cell(name)
        cell.copy_tree(source)
        width = source.dbbox_per_layer(boundary).width()
        trans = pya.DTrans(pya.DTrans.M90, x + width, y) if mirrored else pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def hbus(self, y, x1, x2, layer_name="Metal2"):
        self.box(layer_name, x1, y - 0.3, x2, y + 0.3)

    def vbus(self, x, y1, y2, layer_name="Metal2"):
        self.box(layer_name, x - 0.3, y1, x + 0.3, y2)

    def gate_head(self, x, edge, length, side):
        """Poly, contacts and a Metal1 pad across a vertical finger's gate, above (side 1) or below (-1)."""
        count = int((length - 0.40) / 0.36 + 1e-6) + 1
        start = x + 0.34 + round((length - (count - 1) * 0.36 - 0.16) / 2 / 0.005) * 0.005
        near, far = sorted((edge, edge + side * 0.64))
        self.box("GatPoly", x + 0.34, near, x + 0.34 + length, far)
        for index in range(count):
            left = start + index * 0.36
            low, high = sorted((edge + side * 0.26, edge + side * 0.42))
            self.box("Cont", left, low, left + 0.16, high)
        low, high = sorted((edge + side * 0.20, edge + side * 0.48))
        self.box("Metal1", start - 0.05, low, start + (count - 1) * 0.36 + 0.21, high)

    def gate_riser(self, x, length, edge, side, bus_y):
        """Metal1 from a vertical finger's gate head to a via on its gate bus, above (side 1) or below (-1)."""
        centre = x + 0.34 + length / 2
        low, high = sorted((edge + side * 0.2, bus_y + side * 0.145))
        self.box("Metal1", centre - 0.145, low, centre + 0.145, high)
        self.via(centre, bus_y)

    def well_ties(self, left, right, bottom, height, tie_y):
        """An n-well on vdd over a row of vertical PMOS fingers, tied above at tie_y and at both sides."""
        # The side ties stop 2 um short of the top one, because their buried n layers must be 1.5 um apart or merged.
        self.device("ntap1", left - 2, tie_y - 0.5, right - left + 4, 1)
        self.device("ntap1", left - 2, bottom, 1, height - 1)
        self.device("ntap1", right + 1, bottom, 1, height - 1)
        self.hbus(tie_y, left - 1.92, right + 1.92, "Metal1")
        self.box("Metal1", left - 1.92, bottom + 0.08, left - 1.08, tie_y)
        self.box("Metal1", right + 1.08, bottom + 0.08, right + 1.92, tie_y)
        self.box("NWell", left - 2.6, bottom - 0.4, right + 2.6, tie_y + 1.1)

    def finger_stack(self, x, y, order, width, length, drains):
        """Horizontal NMOS fingers stacked in y, sources left to a vss strap and drains right to a via at
        drains[kind], with a substrate tie for each T and a shorted dummy for each D in the order.

        Returns the y of every gate pad and of the lowest drain via of each kind.
        """
        active = length + 0.68
        gate_x = x + active / 2
        bottom = y
        pads = []
        drain_low = {}
        for kind in order:
            if kind == "T":
                self.device("ptap1", x, y, active, 0.6)
                self.box("Metal1", x - 1.0, y + 0.08, x + active - 0.08, y + 0.52)
                top_tie = y
                y += 1.6
                continue
            self.device("nmos", x, y, width, length, 1)
            self.box("GatPoly", gate_x - 0.3, y + width, gate_x + 0.3, y + width + 0.44)
            self.box("Cont", gate_x - 0.08, y + width + 0.14, gate_x + 0.08, y + width + 0.3)
            self.box("Metal1", gate_x - 0.16, y + width + 0.075, gate_x + 0.16, y + width + 0.365)
            self.box("Metal1", x - 0.6, y, x + 0.23, y + width)
            if kind == "D":
                self.box("Metal1", x + 0.07, y, x + active - 0.07, y + width + 0.365)
            else:
                self.box("Metal1", x + active - 0.23, y + 0.355, drains[kind] + 0.145, y + 0.645)
                self.via(drains[kind], y + 0.5)
                drain_low.setdefault(kind, y + 0.5)
                self.via(gate_x, y + width + 0.22)
                pads.append(y + width + 0.22)
            y += 2.2
        self.box("Metal1", x - 1.0, bottom + 0.08, x - 0.6, top_tie + 0.52)
        return pads, drain_low

    def write(self, output):
        # Written under a temporary name first, so a failed run leaves no partial GDS behind.
        os.makedirs(os.path.dirname(output), exist_ok=True)
        partial = output.replace(".gds", ".part.gds")
        self.layout.write(partial)
        os.replace(partial, output)
        size = self.top.dbbox()
        print(f"wrote {output}: {size.width():.1f} x {size.height():.1f} um")

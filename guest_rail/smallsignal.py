"""Guest-rail small-signal nodal network"""

import numpy as np

from guest_rail.netlist import DIFFUSION_SHEET

# Operating-point quantities of a BSIM4 device that the stamp uses
MOS_OP = ("gm", "gds", "gmbs", "gbd", "gbs",
          "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
          "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb",
          "capbd", "capbs", "cgdo", "cgso", "cgbo", "nrd", "nrs", "w", "l", "nf", "m", "id", "vgs", "vds",
          "vth", "vdsat")
TERMINALS = ("g", "d", "s", "b")


class Network:
    """Linear network (G + sC) v = i over named nodes; node 0 is ground.

    Every element adds its currents leaving a node to that node's row: a conductance g between
    a and b, a capacitance, and a transconductance whose current g (v_c+ - v_c-) flows from a
    through the element to b.
    """

    def __init__(self):
        self.index = {}
        self.names = []
        self.entries_g = []
        self.entries_c = []
        self.sources = []

    def node(self, name):
        if name in ("0", "gnd", "vss"):
            return None
        if name not in self.index:
            self.index[name] = len(self.names)
            self.names.append(name)
        return self.index[name]

    def _add(self, entries, row, column, value):
        if row is not None and column is not None and value != 0.0:
            entries.append((row, column, value))

    def transconductance(self, a, b, control_plus, control_minus, g, entries=None):
        entries = self.entries_g if entries is None else entries
        a, b = self.node(a), self.node(b)
        plus, minus = self.node(control_plus), self.node(control_minus)
        self._add(entries, a, plus, g)
        self._add(entries, a, minus, -g)
        self._add(entries, b, plus, -g)
        self._add(entries, b, minus, g)

    def conductance(self, a, b, g):
        self.transconductance(a, b, a, b, g)

    def capacitance(self, a, b, c):
        self.transconductance(a, b, a, b, c, self.entries_c)

    def mos(self, name, nodes, op, model):
        """BSIM4 device from its operating point.

        Drain current: i_d = gm v_gs + gds v_ds + gmbs v_bs (and -i_d at the source). Charges:
        the current leaving terminal X is s sum_Y c_XY v_Y over g, d, s, b, as the device reports
        them, plus the overlap capacitances (cgdo, cgso, cgbo) and the junctions (capbd,
        capbs). The source and drain diffusions (nrs and nrd squares of the kit's sheet value)
        sit in series outside the intrinsic device, shared by the m copies in parallel. Stamps
        checked against ngspice's AC admittances of one device, forward and reversed (within
        0.02 %).
        """
        drain, gate, source, bulk = nodes
        sheet = DIFFUSION_SHEET[model](op["w"] * 1e6, op["nf"])
        inner = {"g": gate, "b": bulk, "d": drain, "s": source}
        # Parallel devices on the same terminals share their inner nodes
        for side, squares in (("d", op["nrd"]), ("s", op["nrs"])):
            resistance = squares * sheet / op["m"]
            if resistance > 0:
                inner[side] = f"{drain}|{gate}|{source}|{bulk}#{side}"
                self.conductance(inner[side], drain if side == "d" else source, 1.0 / resistance)
        # A device in reverse (vds < 0 as reported) gives its intrinsic quantities about the
        # netlist source, so drain and source swap for those; overlaps and junctions stay put
        d, g, s, b = inner["d"], inner["g"], inner["s"], inner["b"]
        outer_d, outer_s = d, s
        if op["vds"] < 0:
            d, s = s, d
            inner = {"g": g, "b": b, "d": d, "s": s}
        self.transconductance(d, s, g, s, op["gm"])
        self.conductance(d, s, op["gds"])
        self.transconductance(d, s, b, s, op["gmbs"])
        for row in TERMINALS:
            for column in TERMINALS:
                value = op["c" + row + column]
                self._add(self.entries_c, self.node(inner[row]), self.node(inner[column]), value)
        self.capacitance(g, outer_d, op["cgdo"])
        self.capacitance(g, outer_s, op["cgso"])
        self.capacitance(g, b, op["cgbo"])
        self.conductance(b, outer_d, op["gbd"])
        self.conductance(b, outer_s, op["gbs"])
        self.capacitance(b, outer_d, op["capbd"])
        self.capacitance(b, outer_s, op["capbs"])

    def voltage_source(self, name, plus, minus):
        """An independent source; its branch current flows from plus through it to minus."""
        self.sources.append((name, self.node(plus), self.node(minus)))

    def matrices(self):
        size = len(self.names)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for entries, matrix in ((self.entries_g, g), (self.entries_c, c)):
            for row, column, value in entries:
                matrix[row, column] += value
        return g, c

    def augmented(self):
        """G and C with a row and a column for each voltage source (modified nodal analysis)."""
        g, c = self.matrices()
        size = len(self.names)
        total = size + len(self.sources)
        big_g = np.zeros((total, total))
        big_c = np.zeros((total, total))
        big_g[:size, :size] = g
        big_c[:size, :size] = c
        for k, (_, plus, minus) in enumerate(self.sources):
            for node, sign in ((plus, 1.0), (minus, -1.0)):
                if node is not None:
                    big_g[node, size + k] = sign
                    big_g[size + k, node] = sign
        return big_g, big_c

    def transimpedance(self, frequencies, node):
        """Voltage at node for a unit current into each node: {node: array over frequency}.

        One adjoint solve a frequency, (G + sC)^T z = e_node, gives every entry at once.
        """
        g, c = self.augmented()
        target = np.zeros(g.shape[0])
        target[self.index[node]] = 1.0
        solution = np.array([np.linalg.solve((g + 2j * np.pi * f * c).T, target) for f in frequencies])
        return {name: solution[:, k] for name, k in self.index.items()}

    def solve(self, frequencies, currents=None, volts=None):
        """Node voltages and source currents at each frequency.

        currents: {node: current injected into it}; volts: {source name: its voltage}.
        Returns (voltage of each node by name, current of each source by name), each an array
        over frequency.
        """
        g, c = self.augmented()
        size = len(self.names)
        vector = np.zeros(g.shape[0], dtype=complex)
        for name, value in (currents or {}).items():
            vector[self.index[name]] += value
        names = [source[0] for source in self.sources]
        for name, value in (volts or {}).items():
            vector[size + names.index(name)] += value
        solution = np.array([np.linalg.solve(g + 2j * np.pi * f * c, vector) for f in frequencies])
        nodes = {name: solution[:, k] for name, k in self.index.items()}
        branches = {name: solution[:, size + k] for k, name in enumerate(names)}
        return nodes, branches

import numpy as np


class Circuit:
    """Small-signal nodal analysis of R, L, C, VCCS and AC voltage sources at one frequency, node 0 ground."""

    def __init__(self):
        self.elements = []

    def add(self, kind, *args):
        self.elements.append((kind, args))
        return self

    def solve(self, frequency):
        """Node voltages as a dict of complex numbers."""
        nodes = sorted({node for kind, args in self.elements for node in self._nodes(kind, args)} - {"0"})
        index = {node: position for position, node in enumerate(nodes)}
        sources = [args for kind, args in self.elements if kind == "V"]
        size = len(nodes) + len(sources)
        matrix = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)
        omega = 2 * np.pi * frequency

        def stamp(a, b, admittance):
            for row, sign_row in ((a, 1), (b, -1)):
                for column, sign_column in ((a, 1), (b, -1)):
                    if row != "0" and column != "0":
                        matrix[index[row], index[column]] += sign_row * sign_column * admittance

        extra = len(nodes)
        for kind, args in self.elements:
            if kind == "R":
                stamp(args[0], args[1], 1 / args[2])
            elif kind == "C":
                stamp(args[0], args[1], 1j * omega * args[2])
            elif kind == "L":
                stamp(args[0], args[1], 1 / (1j * omega * args[2]))
            elif kind == "G":   # current gm * v(c, d) from a through the source to b, as ngspice's G
                a, b, c, d, gm = args
                for row, sign_row in ((a, 1), (b, -1)):
                    for column, sign_column in ((c, 1), (d, -1)):
                        if row != "0" and column != "0":
                            matrix[index[row], index[column]] += sign_row * sign_column * gm
            elif kind == "V":
                plus, minus, value = args
                for node, sign in ((plus, 1), (minus, -1)):
                    if node != "0":
                        matrix[index[node], extra] += sign
                        matrix[extra, index[node]] += sign
                rhs[extra] = value
                extra += 1
        solution = np.linalg.solve(matrix, rhs)
        return {"0": 0j} | {node: solution[position] for node, position in index.items()}

    @staticmethod
    def _nodes(kind, args):
        return args[:4] if kind == "G" else args[:2]

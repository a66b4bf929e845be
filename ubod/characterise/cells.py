"""What the characteriser needs to know of each cell: ports, next-state function and the events it times."""
import dataclasses
import itertools
from collections import deque


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    """A cell with one stored output Z, whose next value hangs on the inputs and Z itself."""

    name: str
    inputs: tuple
    output: str
    next_state: object  # callable(levels) -> 0 or 1, levels maps each input and the output to 0 or 1
    verilog: str  # the same function on the inputs and the reg state
    about: str
    inverted: tuple = ()  # inner nets that hold the state inverted, started so in the leakage deck

    def settle(self, vector, z):
        """The output that the input vector leaves, starting from z."""
        for _ in range(4):
            after = self.next_state(dict(zip(self.inputs, vector)) | {self.output: z})
            if after == z:
                return z
            z = after
        raise CellError(f"{self.name} does not settle at {vector}")

    def decided(self, vector):
        """The output the vector forces whatever Z held, or None where Z holds."""
        ends = {self.settle(vector, z) for z in (0, 1)}
        return ends.pop() if len(ends) == 1 else None

    def states(self):
        """Every (input vector, Z) that the cell can reach, each with its shortest path of vectors."""
        starts = [vector for vector in itertools.product((0, 1), repeat=len(self.inputs)) if self.decided(vector) is not None]
        if not starts:
            raise CellError(f"{self.name} has no input vector that decides its output")
        paths = {(vector, self.decided(vector)): (vector,) for vector in starts}
        queue = deque(paths)
        while queue:
            vector, z = queue.popleft()
            for at in range(len(self.inputs)):
                moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
                state = (moved, self.settle(moved, z))
                if state not in paths:
                    paths[state] = paths[vector, z] + (moved,)
                    queue.append(state)
        return paths

    def events(self):
        """Every single-input move from a reachable state: (path to the state, pin, new vector, Z before, Z after)."""
        found = []
        for (vector, z), path in sorted(self.states().items(), key=lambda item: (len(item[1]), item[0])):
            for at, pin in enumerate(self.inputs):
                moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
                found.append(Event(path, pin, moved, z, self.settle(moved, z), self.inputs))
        return found

    def arcs(self):
        """Events that move Z, one for each related pin, output edge and side state."""
        return [event for event in self.events() if event.z_before != event.z_after]

    def quiet(self):
        """Events where an input moves and Z holds."""
        return [event for event in self.events() if event.z_before == event.z_after]

    def statetable(self):
        """Rows of Liberty's statetable: input levels, and L, H or N for the next state."""
        rows = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            decided = self.decided(vector)
            if decided is None and any(self.settle(vector, z) != z for z in (0, 1)):
                raise CellError(f"{self.name} at {vector} neither decides nor holds its output")
            rows.append((tuple("LH"[level] for level in vector), "N" if decided is None else "LH"[decided]))
        return rows


@dataclasses.dataclass(frozen=True)
class Event:
    path: tuple
    pin: str
    after: tuple
    z_before: int
    z_after: int
    inputs: tuple

    @property
    def before(self):
        return self.path[-1]

    @property
    def edge(self):
        """1 where the pin rises."""
        return self.after[self.inputs.index(self.pin)]

    @property
    def side(self):
        """The other inputs' levels, as a Liberty when."""
        return "&".join(("" if level else "!") + name for name, level in zip(self.inputs, self.before) if name != self.pin) or "1"

    @property
    def label(self):
        word = "rise" if self.edge else "fall"
        return f"{self.pin}_{word}_" + "".join(map(str, self.before)) + str(self.z_before)


WORDS = {2: "two", 3: "three"}


def c_element(name, inputs):
    every, some = " & ".join(inputs), " | ".join(inputs)
    return Cell(name, tuple(inputs), "Z",
                lambda levels: int(all(levels[pin] for pin in inputs) or levels["Z"] and any(levels[pin] for pin in inputs)),
                f"({every}) | (state & ({some}))",
                f"{WORDS[len(inputs)]}-input Muller C-element, Z = {' '.join(inputs)} + Z ({' + '.join(inputs)})",
                ("z_n",))


def plus_element(name):
    """Z = A (P + Z): P takes part in Z's rise only."""
    return Cell(name, ("A", "P"), "Z", lambda levels: int(levels["A"] and (levels["P"] or levels["Z"])),
                "A & (P | state)", "asymmetric C-element, Z = A (P + Z), P acting on the rising edge only", ("z_n",))


CELLS = {cell.name: cell for cell in [c_element("ub_c2_1", ("A", "B")), plus_element("ub_ac2p_1")]}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no characterisation entry for {name}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]

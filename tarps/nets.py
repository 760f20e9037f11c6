"""Where the TIA's inner nets lie in a netlist, whichever form it takes, for the benches."""

CELL = "tarps_tia"
INSTANCE = "x1"

SIGNAL, CONTROL = "xsig", "xctl"

# each inner net and the sheet instance that holds it; e joins the two sheets in the top
HOMES = {**{name: SIGNAL for name in ("n1", "n2", "n3", "fsrc", "g1", "g2", "g3")}, "e": "",
         **{name: CONTROL for name in ("ina", "sr", "da", "d0", "ta", "sgs", "sgr")}}

# terminals of the elements we meet, where the kind's letter alone fixes them
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "q": 3, "j": 3, "m": 4,
             "e": 4, "g": 4}


class Cell:
    """One .subckt: its statements by index, ports, instance options and the nets its elements touch."""

    def __init__(self, name, head, ends, ports, options):
        self.name, self.head, self.ends, self.ports, self.options = name, head, ends, ports, options
        self.members = []
        self.nets = set()
        self.instances = []


class Netlist:
    """SPICE text split into statements (continuation lines joined), with every .subckt found."""

    def __init__(self, text):
        self.text = text
        self.lines = text.splitlines()
        self.groups = statements(self.lines)
        self.tokens = [" ".join(self.lines[number].strip().lstrip("+") for number in group).split()
                       for group in self.groups]
        self.words = [[token.casefold() for token in tokens] for tokens in self.tokens]
        self.cells = {}
        current = None
        for index, words in enumerate(self.words):
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"{self.tokens[index][1] if len(words) > 1 else '.subckt'} opens inside "
                                     f"{current.name}")
                if len(words) < 2:
                    raise ValueError("a .subckt has no name")
                name = words[1]
                if name in self.cells:
                    raise ValueError(f"the netlist defines {name} twice")
                ports = [token for token in self.tokens[index][2:] if "=" not in token]
                options = [token for token in self.tokens[index][2:] if "=" in token]
                current = Cell(name, index, None, ports, options)
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends with no .subckt open")
                current.ends = index
                self.cells[current.name] = current
                current = None
            elif current is not None:
                current.members.append(index)
                if not words[0].startswith("."):
                    nets, model = terminals(self.tokens[index])
                    current.nets.update(net.casefold() for net in nets)
                    if model is not None:
                        current.instances.append((words[0], [net.casefold() for net in nets], model.casefold()))
        if current is not None:
            raise ValueError(f"{current.name} has no .ends")

    def cell(self, name):
        try:
            return self.cells[name.casefold()]
        except KeyError:
            raise ValueError(f"the netlist defines no {name}") from None

    def inner(self, cell):
        """The nets of cell that are not its ports."""
        return cell.nets - {port.casefold() for port in cell.ports}

    def placed(self, cell):
        """The instances of the netlist's own subcircuits in cell: (instance, nets, Cell)."""
        return [(name, nets, self.cells[model]) for name, nets, model in cell.instances if model in self.cells]

    def uses(self, name):
        """How many instances of the subcircuit name the whole netlist holds."""
        return sum(model == name.casefold() for cell in self.cells.values() for _, _, model in cell.instances)

    def where(self, cell, instance):
        """The statement of cell that places instance."""
        found = [index for index in cell.members if self.words[index][:1] == [instance.casefold()]]
        if len(found) != 1 or instance.casefold() not in [name for name, _, _ in self.placed(cell)]:
            raise ValueError(f"{cell.name} places no subcircuit as {instance}")
        return found[0]

    def rebuilt(self, replaced):
        """The text with the statements in replaced (index: new lines) put in."""
        out = []
        for index, group in enumerate(self.groups):
            out += replaced[index] if index in replaced else [self.lines[number] for number in group]
        return "\n".join(out) + ("\n" if self.text.endswith("\n") else "")


def statements(lines):
    """Line numbers of each statement, a + line joining the one before it."""
    groups = []
    last = None
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and last is not None:
            last.append(number)
            continue
        groups.append([number])
        last = None if not stripped or stripped.startswith("*") else groups[-1]
    return groups


def terminals(tokens):
    """The nets of one element statement and, for an X line, the subcircuit it places."""
    kind = tokens[0][0].casefold()
    plain = [token for token in tokens[1:] if "=" not in token and "(" not in token]
    if kind == "x":
        words = []
        for token in tokens[1:]:
            if "=" in token:
                break
            words.append(token)
        if not words:
            raise ValueError(f"{tokens[0]} places no subcircuit")
        return words[:-1], words[-1]
    if kind in TERMINALS:
        if len(plain) < TERMINALS[kind]:
            raise ValueError(f"{tokens[0]} has {len(plain)} nets, fewer than {TERMINALS[kind]}")
        return plain[:TERMINALS[kind]], None
    return plain, None


def resolve(text, names=tuple(HOMES), cell=CELL, instance=INSTANCE):
    """The bench's node for each inner net of a cell placed as instance, or None where the netlist lacks it.

    A net is looked for in its sheet (x1.xsig.n1), flattened into the top as signoff extracts it (x1.xsig_n1),
    and in the top itself (x1.n1), in that order.
    """
    netlist = Netlist(text)
    top = netlist.cell(cell)
    inner = netlist.inner(top)
    sheets = {name: netlist.inner(child) for name, _, child in netlist.placed(top)}
    found = {}
    for name in names:
        if name not in HOMES:
            raise ValueError(f"{name} is no inner net of {cell}")
        home, net = HOMES[name], name.casefold()
        if home and net in sheets.get(home, ()):
            found[name] = f"{instance}.{home}.{net}"
        elif home and f"{home}_{net}" in inner:
            found[name] = f"{instance}.{home}_{net}"
        elif net in inner:
            found[name] = f"{instance}.{net}"
        else:
            found[name] = None
    return found


def hierarchical(name, instance=INSTANCE):
    """The node of an inner net in the schematic's hierarchy."""
    home = HOMES[name]
    return f"{instance}.{home}.{name}" if home else f"{instance}.{name}"


def missing(found):
    return [name for name, node in found.items() if node is None]


def note(absent, held=False):
    """The bench's line for inner nets the netlist lacks; held adds that stb holds agc alone."""
    if not absent:
        return None
    line = f"# the netlist has no {', '.join(absent)}, so the bench used the ports alone where it names inner nets"
    if held:
        line += ", and held agc alone"
    return line

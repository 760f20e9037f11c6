"""One subcircuit of a SPICE netlist, as Magic's extraction and our schematic netlists write it."""

import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NAME = re.compile(r"[A-Za-z_][^\s=]*")
KIT = "sky130_"  # every subcircuit a flat netlist instantiates

# positional words of each element letter read here: name, nodes and model, or name, two nodes and a value
WORDS = {"M": (6,), "D": (4,), "Q": (5, 6), "R": (4,), "C": (4,)}


class Unreadable(Exception):
    """A netlist, or a line of one, that cannot be read."""


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str | None = None
    value: float | None = None
    params: dict = field(default_factory=dict)
    line: int = 0

    @property
    def letter(self):
        return self.name[0].upper()

    @property
    def parasitic(self):
        """A plain R or C, as Magic writes the wiring."""
        return self.value is not None


@dataclass
class Circuit:
    name: str
    ports: tuple
    elements: list
    path: Path


def net(node):
    """The net a node belongs to: Magic's pieces of one net (NET__label0xt3, NET__a_0_538n6) fold into NET."""
    base = node.split("__", 1)[0]
    return (base or node).lower()


def value(text):
    """A SPICE number, scale suffixes allowed; ValueError otherwise."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def plain(text):
    """A plain number with no suffix, as a size in um must be; ValueError otherwise."""
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"{text!r} is not a plain number")
    return float(text)


def read(path, cell=None):
    """The subcircuit called cell (by default the file's only one) of the netlist at path."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"{path}: cannot read it ({error})") from None

    subcircuits = _subcircuits(path, _statements(path, text))
    if cell is None:
        if len(subcircuits) != 1:
            raise Unreadable(f"{path}: {len(subcircuits)} subcircuits, so the cell must be named")
        cell = next(iter(subcircuits))
    if cell.lower() not in subcircuits:
        raise Unreadable(f"{path}: no .subckt {cell}")
    name, ports, body = subcircuits[cell.lower()]
    return Circuit(name, ports, _flat(path, subcircuits, body, [name.lower()]), path)


def _flat(path, subcircuits, body, within):
    """The elements of a body, each instance of a subcircuit of the file replaced by its own elements: their names
    get the instance's name and a dot in front, and their inner nets the instance's name and an underscore, as
    Magic names the nets of a flattened cell."""
    elements = []
    for number, statement in body:
        element = _element(path, number, statement)
        if element.letter != "X":
            elements.append(element)
            continue
        where = f"{path}: line {element.line}: {element.name} is an instance of {element.model}"
        inner = subcircuits.get(element.model.lower())
        if inner is None:
            if not element.model.lower().startswith(KIT):
                raise Unreadable(f"{where}, which is not a kit device")
            elements.append(element)
            continue
        if element.model.lower() in within:
            raise Unreadable(f"{where}, which holds itself")
        if element.params:
            raise Unreadable(f"{where}, with parameters, which are not read")
        _, ports, inner_body = inner
        if len(ports) != len(element.nodes):
            raise Unreadable(f"{where}, with {len(element.nodes)} nodes for its {len(ports)} ports")
        nodes = {port.lower(): node for port, node in zip(ports, element.nodes)}
        for child in _flat(path, subcircuits, inner_body, within + [element.model.lower()]):
            child.name = f"{element.name}.{child.name}"
            child.nodes = tuple(nodes.get(node.lower(), node if node == "0" else f"{element.name}_{node}")
                                for node in child.nodes)
            elements.append(child)
    return elements


def _statements(path, text):
    """(line number, text) of each statement, continuations joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|(?<!\S)\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise Unreadable(f"{path}: line {number}: a continuation with no line before it")
            statements[-1][1] += " " + line[1:].strip()
        else:
            statements.append([number, line])
    return statements


def _subcircuits(path, statements):
    """name (lower case): (name, ports, body statements) of every subcircuit."""
    found, current = {}, None
    for number, statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise Unreadable(f"{path}: line {number}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise Unreadable(f"{path}: line {number}: .subckt with no name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise Unreadable(f"{path}: line {number}: .ends with no .subckt open")
            if len(words) > 1 and words[1].lower() != current[0].lower():
                raise Unreadable(f"{path}: line {number}: .ends {words[1]} closes .subckt {current[0]}")
            found[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append((number, statement))
    if current is not None:
        raise Unreadable(f"{path}: .subckt {current[0]} has no .ends")
    return found


def _element(path, number, statement):
    where = f"{path}: line {number}"
    words = re.sub(r"\s*=\s*", "=", statement).split()
    name = words[0]
    if name.startswith("."):
        raise Unreadable(f"{where}: {name} inside a subcircuit is not read")
    positional = []
    params = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            if not NAME.fullmatch(key) or not text:
                raise Unreadable(f"{where}: cannot read the parameter {word!r}")
            if key.lower() in params:
                raise Unreadable(f"{where}: {key} is given twice")
            params[key.lower()] = text
        elif params:
            raise Unreadable(f"{where}: the word {word!r} follows the parameters")
        else:
            positional.append(word)

    letter = name[0].upper()
    if letter == "X":
        if len(positional) < 3:
            raise Unreadable(f"{where}: an instance needs nodes and a subcircuit name: {statement!r}")
        model = positional[-1]
        if not NAME.fullmatch(model):
            raise Unreadable(f"{where}: {model!r} is not a subcircuit name")
        return Element(name, tuple(positional[1:-1]), model=model, params=params, line=number)
    if letter not in WORDS:
        raise Unreadable(f"{where}: a {letter} element is not read: {statement!r}")
    if len(positional) not in WORDS[letter]:
        raise Unreadable(f"{where}: cannot read {statement!r}")
    last = positional[-1]
    if letter in "RC" and not NAME.fullmatch(last):
        try:
            number_value = value(last)
        except ValueError:
            raise Unreadable(f"{where}: cannot read the value of {statement!r}") from None
        return Element(name, tuple(positional[1:-1]), value=number_value, params=params, line=number)
    if not NAME.fullmatch(last):
        raise Unreadable(f"{where}: {last!r} is not a model name")
    if letter in "RC" and not params:
        raise Unreadable(f"{where}: {last!r} is neither a value nor a model with its sizes")
    return Element(name, tuple(positional[1:-1]), model=last, params=params, line=number)

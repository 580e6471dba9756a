import math
import re
import sys
from dataclasses import dataclass, field

USAGE = "usage: python3 -m thabu.lef FILE.lef"
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
HEADER_STATEMENTS = ("VERSION", "NOWIREEXTENSIONATPIN", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS")
MACRO_STATEMENTS = ("FOREIGN", "SYMMETRY", "SITE")     # read past, not kept
ROUTING_LAYER = re.compile(r"li1|met\d+|metal\d+")


class LefError(Exception):
    """A LEF file, or a part of one, that cannot be read."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def routing(self):
        return bool(ROUTING_LAYER.fullmatch(self.layer))


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    shape: str = None
    rects: list = field(default_factory=list)

    @property
    def layers(self):
        return list(dict.fromkeys(rect.layer for rect in self.rects))


@dataclass
class Macro:
    name: str
    macro_class: str = None
    width: float = None
    height: float = None
    origin: tuple = (0.0, 0.0)
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)

    @property
    def area(self):
        return self.width * self.height

    @property
    def box(self):
        """The SIZE box in the coordinates of the shapes: ORIGIN moves the shapes, not the box."""
        left, bottom = -self.origin[0], -self.origin[1]
        return left, bottom, left + self.width, bottom + self.height

    @property
    def obstruction_layers(self):
        return list(dict.fromkeys(rect.layer for rect in self.obstructions))

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)


# TOKENS

class Tokens:
    """The words of a LEF file with their line numbers, ';' a word of its own and '#' comments dropped."""

    def __init__(self, text, path):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), start=1):
            line = line.split("#", 1)[0].replace(";", " ; ")
            self.words += [(number, word) for word in line.split()]
        self.position = 0
        self.within = []        # open blocks, for the message at a cut-off end

    def line(self):
        """The line of the word last taken."""
        return self.words[self.position - 1][0] if self.position else 1

    def error(self, message):
        return LefError(f"{self.path}:{self.line()}: {message}")

    def done(self):
        return self.position >= len(self.words)

    def next(self):
        if self.done():
            where = f"inside {' of '.join(reversed(self.within))}" if self.within else "before END LIBRARY"
            raise LefError(f"{self.path}: the file ends {where}; it is cut off")
        word = self.words[self.position][1]
        self.position += 1
        return word

    def statement(self):
        """The words up to the next ';', which is taken too."""
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def numbers(self, keyword, count):
        words = self.statement()
        if len(words) != count:
            raise self.error(f"{keyword} needs {count} numbers, has {' '.join(words)!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise self.error(f"{keyword} {' '.join(words)!r} is not {count} numbers")
        return values

    def end(self, name):
        """The END that closes block name, with the name repeated where LEF repeats it."""
        self.within.pop()
        if name is not None:
            word = self.next()
            if word != name:
                raise self.error(f"END {word} where END {name} closes the block")


# READING

def read_geometry(tokens, block):
    """The rectangles of a PORT or OBS block, each on the LAYER named before it."""
    tokens.within.append(block)
    rects = []
    layer = None
    while True:
        word = tokens.next()
        if word == "END":
            tokens.end(None)
            return rects
        if word == "LAYER":
            words = tokens.statement()
            if len(words) != 1:
                raise tokens.error(f"LAYER {' '.join(words)}: only a bare layer name is read")
            layer = words[0]
        elif word == "RECT":
            if layer is None:
                raise tokens.error("RECT before any LAYER")
            x0, y0, x1, y1 = tokens.numbers("RECT", 4)
            rects.append(Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        else:
            raise tokens.error(f"{word} inside {block} is not read")


def read_pin(tokens, name):
    tokens.within.append(f"PIN {name}")
    pin = Pin(name)
    while True:
        word = tokens.next()
        if word == "END":
            tokens.end(name)
            break
        if word == "DIRECTION":
            pin.direction = " ".join(tokens.statement())
            if pin.direction not in DIRECTIONS:
                raise tokens.error(f"pin {name}: DIRECTION {pin.direction} is none of {', '.join(DIRECTIONS)}")
        elif word == "USE":
            pin.use = " ".join(tokens.statement())
            if pin.use not in USES:
                raise tokens.error(f"pin {name}: USE {pin.use} is none of {', '.join(USES)}")
        elif word == "SHAPE":
            pin.shape = " ".join(tokens.statement())
        elif word.startswith("ANTENNA"):
            tokens.statement()
        elif word == "PORT":
            pin.rects += read_geometry(tokens, "PORT")
        else:
            raise tokens.error(f"{word} inside PIN {name} is not read")
    if not pin.rects:
        raise tokens.error(f"pin {name} has no PORT rectangle")
    return pin


def read_macro(tokens, name):
    tokens.within.append(f"MACRO {name}")
    macro = Macro(name)
    while True:
        word = tokens.next()
        if word == "END":
            tokens.end(name)
            break
        if word == "CLASS":
            macro.macro_class = " ".join(tokens.statement())
        elif word == "ORIGIN":
            macro.origin = tuple(tokens.numbers("ORIGIN", 2))
        elif word == "SIZE":
            words = tokens.statement()
            try:
                macro.width, macro.height = float(words[0]), float(words[2])
            except (IndexError, ValueError):
                macro.width = macro.height = None
            if len(words) != 3 or words[1] != "BY" or macro.width is None:
                raise tokens.error(f"SIZE {' '.join(words)} is not 'SIZE w BY h'")
            if not (0 < macro.width < math.inf and 0 < macro.height < math.inf):
                raise tokens.error(f"SIZE {' '.join(words)} is not a box")
        elif word == "PIN":
            pin = read_pin(tokens, tokens.next())
            if pin.name in [known.name for known in macro.pins]:
                raise tokens.error(f"pin {pin.name} is defined twice")
            macro.pins.append(pin)
        elif word == "OBS":
            macro.obstructions += read_geometry(tokens, "OBS")
        elif word in MACRO_STATEMENTS:
            tokens.statement()
        else:
            raise tokens.error(f"{word} inside MACRO {name} is not read")
    if macro.width is None:
        raise LefError(f"{tokens.path}: MACRO {name} has no SIZE")
    return macro


def parse(text, path="LEF"):
    """The one MACRO of a LEF text."""
    tokens = Tokens(text, path)
    macros = []
    while True:
        word = tokens.next()
        if word == "MACRO":
            macros.append(read_macro(tokens, tokens.next()))
        elif word in HEADER_STATEMENTS:
            tokens.statement()
        elif word == "END":
            word = tokens.next()
            if word != "LIBRARY":
                raise tokens.error(f"END {word} outside any block")
            break
        else:
            raise tokens.error(f"{word} is not read at the top of a LEF")
    if not tokens.done():
        tokens.next()
        raise tokens.error("text after END LIBRARY")
    if len(macros) != 1:
        raise LefError(f"{path}: {len(macros)} MACRO blocks, where one is read")
    return macros[0]


def read_lef(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise LefError(f"cannot read {path}: {getattr(exc, 'strerror', None) or exc}") from None
    return parse(text, path)


# COMMAND LINE

def summary(macro):
    lines = [f"MACRO {macro.name} CLASS {macro.macro_class or '-'} SIZE {macro.width:g} BY {macro.height:g} "
             f"ORIGIN {macro.origin[0]:g} {macro.origin[1]:g}"]
    for pin in macro.pins:
        lines.append(f"  PIN {pin.name} {pin.direction or '-'} {pin.use or '-'} "
                     f"{len(pin.rects)} rectangles on {' '.join(pin.layers)}")
    lines.append(f"  OBS on {' '.join(macro.obstruction_layers) or 'no layer'}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"lef: {USAGE}", file=sys.stderr)
        return 2
    try:
        print(summary(read_lef(argv[0])))
    except LefError as exc:
        print(f"lef: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

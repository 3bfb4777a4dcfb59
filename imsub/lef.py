"""LEF reader."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from imsub.errors import InputError

# Blocks of a technology LEF that are passed over whole, up to END name
SKIPPED_BLOCKS = ("LAYER", "VIA", "VIARULE")

# Single statements passed over up to their ';', by the block they stand in.
# Every PIN statement whose keyword begins with ANTENNA is passed over too.
# A keyword in none of these lists and not read below is an error, so that an
# unknown block with its own END is never skipped as if it were one statement.
SKIPPED_STATEMENTS = {
    "LIBRARY": ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                "NOWIREEXTENSIONATPIN", "USEMINSPACING", "CLEARANCEMEASURE",
                "MAXVIASTACK", "FIXEDMASK"),
    "SITE": ("ROWPATTERN",),
    "MACRO": ("PROPERTY", "EEQ", "LEQ", "SOURCE", "FIXEDMASK"),
    "PIN": ("SHAPE", "TAPERRULE", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
            "MUSTJOIN", "NETEXPR", "PROPERTY"),
}

SYMMETRIES = ("X", "Y", "R90")
MACRO_CLASSES = ("COVER", "RING", "BLOCK", "PAD", "CORE", "ENDCAP")
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")

# Keywords that start a statement or block somewhere in a file
KEYWORDS = {
    "END", "UNITS", "PROPERTYDEFINITIONS", "MANUFACTURINGGRID", "SITE", "MACRO",
    "CLASS", "SYMMETRY", "SIZE", "FOREIGN", "ORIGIN", "PIN", "OBS", "DIRECTION",
    "USE", "PORT", "LAYER", "RECT", "POLYGON", "WIDTH", "VIA", "VIARULE", "PATH",
}
KEYWORDS.update(word for words in SKIPPED_STATEMENTS.values() for word in words)

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
TOKEN = re.compile(r'(?P<newline>\n)|(?P<space>[ \t\r\f\v]+)|(?P<comment>#[^\n]*)'
                   r'|(?P<string>"[^"]*")|(?P<open>")|(?P<end>;)|(?P<word>[^\s;"]+)')


@dataclass
class Site:
    name: str
    site_class: str | None
    symmetry: tuple
    width: int
    height: int


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    shapes: list = field(default_factory=list)

    @property
    def supply(self):
        return self.use in ("POWER", "GROUND")


@dataclass
class Macro:
    name: str
    macro_class: str | None = None
    foreign: tuple | None = None
    origin: tuple = (0, 0)
    size: tuple | None = None
    symmetry: tuple = ()
    site: str | None = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    where: str = ""

    def gds_box(self):
        """The macro's outline in its GDS cell's coordinates: at minus ORIGIN, less the FOREIGN offset."""
        fx, fy = self.foreign[1:3] if self.foreign else (0, 0)
        left, bottom = -self.origin[0] - fx, -self.origin[1] - fy
        return left, bottom, left + self.size[0], bottom + self.size[1]


@dataclass
class Lef:
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)
    units: int = 1000
    files: list = field(default_factory=list)


class Token(NamedTuple):
    text: str
    line: int
    first: bool
    quoted: bool = False


def tokens(path, text):
    """Words, quoted strings and ';' of a LEF text, comments dropped."""
    found = []
    line = 1
    first = True
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "newline":
            line += 1
            first = True
        elif kind == "open":
            raise InputError(f"{path}:{line}: string has no closing '\"'")
        elif kind in ("string", "end", "word"):
            found.append(Token(value, line, first, kind == "string"))
            first = False
            line += value.count("\n")
    return found


class FileReader:
    """One LEF file read into a shared Lef."""

    def __init__(self, path, lef, defined):
        self.path = path
        self.lef = lef
        self.defined = defined
        self.position = 0
        self.layers = 0
        self.units = None
        try:
            data = Path(path).read_bytes()
        except OSError as error:
            raise InputError(f"{path}: cannot read: {error.strerror}") from None
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError as error:
            line = data[:error.start].count(b"\n") + 1
            raise InputError(f"{path}:{line}: not UTF-8 text") from None
        self.tokens = tokens(path, text)

    def error(self, line, message):
        return InputError(f"{self.path}:{line}: {message}")

    # ---- tokens and statements

    def next(self):
        if self.position == len(self.tokens):
            return None
        token = self.tokens[self.position]
        self.position += 1
        return token

    def keyword(self, token):
        if token.quoted or token.text == ";":
            raise self.error(token.line, f"expected a keyword, found {token.text}")
        return token.text.upper()

    def is_keyword(self, token):
        word = token.text.upper()
        return not token.quoted and (word in KEYWORDS or word.startswith("ANTENNA"))

    def statement(self, opener):
        """The words after a keyword up to its ';'."""
        words = []
        while True:
            token = self.next()
            if token is None or (token.first and self.is_keyword(token)):
                raise self.error(opener.line, f"{opener.text} statement has no ';'")
            if token.text == ";":
                return words
            words.append(token)

    def name(self, opener):
        """The name that follows a block keyword on its own line."""
        token = self.next()
        if token is None or token.line != opener.line or token.text == ";":
            raise self.error(opener.line, f"{opener.text} has no name")
        return token.text

    def end_name(self, end, kind, name, line):
        """Check that END closes the block kind name opened at line."""
        token = self.next()
        if token is None or token.line != end.line:
            raise self.error(end.line, f"END without a name inside {kind} {name} of line {line}")
        if token.text != name:
            raise self.error(end.line, f"{kind} {name} of line {line} ends with END {token.text}")

    def missing_end(self, token, kind, name, line):
        closing = f"END {name}" if name else "END"
        label = f"{kind} {name}" if name else kind
        if token is None:
            return self.error(line, f"{label} has no {closing} before the end of the file")
        return self.error(line, f"{label} has no {closing} before {token.text} at line {token.line}")

    def opens_block(self, token):
        """Whether a token starts the header of a library-level block (no ';' after its name)."""
        if not token.first or token.text.upper() not in SKIPPED_BLOCKS + ("MACRO", "SITE"):
            return False
        after = self.tokens[self.position:self.position + 2]
        return len(after) == 2 and after[1].text != ";"

    def skip_block(self, opener, name, nested=True):
        # A VIA and its VIARULE often share a name, so a VIA without its END
        # would swallow the VIARULE. Stop at the next block header instead.
        while True:
            token = self.next()
            if token is None:
                raise self.missing_end(None, opener.text, name, opener.line)
            if nested and self.opens_block(token):
                raise self.missing_end(token, opener.text, name, opener.line)
            if token.text.upper() == "END" and not token.quoted:
                after = self.next()
                if after is not None and after.text == name:
                    return
                if after is not None and after.text == "LIBRARY" and after.line == token.line:
                    raise self.missing_end(token, opener.text, name, opener.line)
                if after is not None:
                    self.position -= 1

    def expect(self, opener, words, count):
        if len(words) != count:
            raise self.error(opener.line, f"{opener.text} takes {count} values, found {len(words)}")

    # ---- numbers

    def decimal(self, token):
        if token.quoted or not NUMBER.fullmatch(token.text):
            raise self.error(token.line, f"{token.text} is not a number")
        return Decimal(token.text)

    def nm(self, token):
        value = self.decimal(token) * 1000
        if value != value.to_integral_value():
            raise self.error(token.line, f"{token.text} is not on the 1 nm grid")
        return int(value)

    def points(self, opener, words):
        if len(words) % 2:
            raise self.error(opener.line, f"{opener.text} has an odd count of numbers")
        values = [self.nm(word) for word in words]
        return tuple(zip(values[0::2], values[1::2]))

    # ---- library

    def read(self):
        macros = sites = 0
        while True:
            token = self.next()
            if token is None:
                break
            word = self.keyword(token)
            if word == "END":
                after = self.next()
                if after is None or after.line != token.line or after.text != "LIBRARY":
                    raise self.error(token.line, "END outside any block")
                rest = self.next()
                if rest is not None:
                    raise self.error(rest.line, "text after END LIBRARY")
                break
            elif word == "MACRO":
                self.read_macro(token)
                macros += 1
            elif word == "SITE":
                self.read_site(token)
                sites += 1
            elif word in SKIPPED_BLOCKS:
                self.skip_block(token, self.name(token))
                self.layers += word == "LAYER"
            elif word == "UNITS":
                self.read_units(token)
            elif word == "PROPERTYDEFINITIONS":
                self.skip_block(token, "PROPERTYDEFINITIONS", nested=False)
            elif word == "MANUFACTURINGGRID":
                words = self.statement(token)
                self.expect(token, words, 1)
                self.decimal(words[0])
            elif word in SKIPPED_STATEMENTS["LIBRARY"]:
                self.statement(token)
            else:
                raise self.error(token.line, f"unknown statement {token.text}")
        if not (macros or sites or self.layers):
            raise InputError(f"{self.path}: holds no SITE, MACRO or LAYER")
        return self.units

    def read_units(self, opener):
        while True:
            token = self.next()
            if token is None:
                raise self.missing_end(None, "UNITS", "UNITS", opener.line)
            word = self.keyword(token)
            if word == "END":
                self.end_name(token, "UNITS", "UNITS", opener.line)
                return
            words = self.statement(token)
            if word == "DATABASE":
                if len(words) != 2 or words[0].text.upper() != "MICRONS":
                    raise self.error(token.line, "DATABASE must read DATABASE MICRONS n")
                value = self.decimal(words[1])
                if value != value.to_integral_value() or value <= 0:
                    raise self.error(token.line, f"DATABASE MICRONS {words[1].text} is not a whole number")
                self.units = int(value)

    # ---- site

    def read_site(self, opener):
        name = self.name(opener)
        site_class = None
        symmetry = ()
        size = None
        while True:
            token = self.next()
            if token is None:
                raise self.missing_end(None, "SITE", name, opener.line)
            word = self.keyword(token)
            if word == "END":
                self.end_name(token, "SITE", name, opener.line)
                break
            if word == "CLASS":
                words = self.statement(token)
                self.expect(token, words, 1)
                site_class = words[0].text
            elif word == "SYMMETRY":
                symmetry = self.symmetry(token)
            elif word == "SIZE":
                size = self.size(token)
            elif word in SKIPPED_STATEMENTS["SITE"]:
                self.statement(token)
            elif self.is_keyword(token):
                raise self.missing_end(token, "SITE", name, opener.line)
            else:
                raise self.error(token.line, f"unknown SITE statement {token.text}")
        if size is None:
            raise self.error(opener.line, f"SITE {name} has no SIZE")
        if name in self.lef.sites:
            first = self.defined[("SITE", name)]
            raise self.error(opener.line, f"SITE {name} defined twice (first at {first})")
        self.defined[("SITE", name)] = f"{self.path}:{opener.line}"
        self.lef.sites[name] = Site(name, site_class, symmetry, *size)

    def symmetry(self, opener):
        words = self.statement(opener)
        if not words:
            raise self.error(opener.line, "SYMMETRY names no axis")
        for word in words:
            if word.text not in SYMMETRIES:
                raise self.error(word.line, f"unknown symmetry {word.text}")
        return tuple(word.text for word in words)

    def size(self, opener):
        words = self.statement(opener)
        if len(words) != 3 or words[1].text.upper() != "BY":
            raise self.error(opener.line, "SIZE must read SIZE width BY height")
        width, height = self.nm(words[0]), self.nm(words[2])
        if width <= 0 or height <= 0:
            raise self.error(opener.line, f"SIZE {words[0].text} BY {words[2].text} is not positive")
        return width, height

    # ---- macro

    def read_macro(self, opener):
        name = self.name(opener)
        macro = Macro(name)
        while True:
            token = self.next()
            if token is None:
                raise self.missing_end(None, "MACRO", name, opener.line)
            word = self.keyword(token)
            if word == "END":
                self.end_name(token, "MACRO", name, opener.line)
                break
            if word == "CLASS":
                words = self.statement(token)
                if not words or words[0].text.upper() not in MACRO_CLASSES:
                    raise self.error(token.line, f"unknown macro CLASS {' '.join(w.text for w in words)}")
                macro.macro_class = " ".join(word.text for word in words)
            elif word == "FOREIGN":
                macro.foreign = self.foreign(token)
            elif word == "ORIGIN":
                words = self.statement(token)
                self.expect(token, words, 2)
                macro.origin = (self.nm(words[0]), self.nm(words[1]))
            elif word == "SIZE":
                macro.size = self.size(token)
            elif word == "SYMMETRY":
                macro.symmetry = self.symmetry(token)
            elif word == "SITE":
                words = self.statement(token)
                if not words:
                    raise self.error(token.line, "SITE names no site")
                macro.site = words[0].text
            elif word == "PIN":
                pin = self.read_pin(token, name)
                if pin.name in macro.pins:
                    raise self.error(token.line, f"PIN {pin.name} defined twice in MACRO {name}")
                macro.pins[pin.name] = pin
            elif word == "OBS":
                macro.obstructions += self.geometry(token, "OBS")
            elif word in SKIPPED_STATEMENTS["MACRO"]:
                self.statement(token)
            elif self.is_keyword(token):
                raise self.missing_end(token, "MACRO", name, opener.line)
            else:
                raise self.error(token.line, f"unknown MACRO statement {token.text}")
        if macro.size is None:
            raise self.error(opener.line, f"MACRO {name} has no SIZE")
        if name in self.lef.macros:
            first = self.defined[("MACRO", name)]
            raise self.error(opener.line, f"MACRO {name} defined twice (first at {first})")
        self.defined[("MACRO", name)] = f"{self.path}:{opener.line}"
        macro.where = f"{self.path}:{opener.line}"
        self.lef.macros[name] = macro

    def foreign(self, opener):
        words = self.statement(opener)
        if len(words) not in (1, 3, 4):
            raise self.error(opener.line, "FOREIGN must read FOREIGN name [x y [N]]")
        if len(words) == 4 and words[3].text.upper() != "N":
            raise self.error(opener.line, f"FOREIGN orientation {words[3].text} is not read, only N")
        if len(words) == 1:
            return words[0].text, 0, 0
        return words[0].text, self.nm(words[1]), self.nm(words[2])

    def read_pin(self, opener, macro):
        pin = Pin(self.name(opener))
        while True:
            token = self.next()
            if token is None:
                raise self.missing_end(None, "PIN", pin.name, opener.line)
            word = self.keyword(token)
            if word == "END":
                self.end_name(token, "PIN", pin.name, opener.line)
                return pin
            if word == "DIRECTION":
                words = self.statement(token)
                pin.direction = " ".join(part.text.upper() for part in words)
                if pin.direction not in DIRECTIONS:
                    raise self.error(token.line, f"unknown DIRECTION {pin.direction}")
            elif word == "USE":
                words = self.statement(token)
                self.expect(token, words, 1)
                pin.use = words[0].text.upper()
                if pin.use not in USES:
                    raise self.error(token.line, f"unknown USE {words[0].text}")
            elif word == "PORT":
                pin.shapes += self.geometry(token, "PORT")
            elif word.startswith("ANTENNA") or word in SKIPPED_STATEMENTS["PIN"]:
                self.statement(token)
            elif self.is_keyword(token):
                raise self.missing_end(token, "PIN", pin.name, opener.line)
            else:
                raise self.error(token.line, f"unknown PIN statement {token.text} in MACRO {macro}")

    def geometry(self, opener, kind):
        """The (layer, polygon) shapes of a PORT or OBS block."""
        shapes = []
        layer = None
        while True:
            token = self.next()
            if token is None:
                raise self.missing_end(None, kind, "", opener.line)
            word = self.keyword(token)
            if word == "END":
                after = self.next()
                if after is not None and after.line == token.line:
                    found = f"END {after.text} at line {token.line}"
                    raise self.error(opener.line, f"{kind} has no END before {found}")
                if after is not None:
                    self.position -= 1
                return shapes
            if word == "LAYER":
                words = self.statement(token)
                if not words:
                    raise self.error(token.line, "LAYER names no layer")
                layer = words[0].text
            elif word in ("RECT", "POLYGON"):
                words = self.statement(token)
                if layer is None:
                    raise self.error(token.line, f"{word} before any LAYER")
                if words and words[0].text.upper() == "MASK":
                    words = words[2:]
                if word == "RECT":
                    shapes.append((layer, self.rect(token, words)))
                else:
                    polygon = self.points(token, words)
                    if len(polygon) < 3:
                        raise self.error(token.line, f"POLYGON has {len(polygon)} points, fewer than 3")
                    shapes.append((layer, polygon))
            elif word == "WIDTH":
                words = self.statement(token)
                self.expect(token, words, 1)
                self.nm(words[0])
            elif word == "CLASS" and kind == "PORT":
                words = self.statement(token)
                self.expect(token, words, 1)
            elif word in ("PIN", "OBS", "MACRO", "SITE"):
                raise self.missing_end(token, kind, "", opener.line)
            else:
                raise self.error(token.line, f"unknown {kind} statement {token.text}")

    def rect(self, opener, words):
        self.expect(opener, words, 4)
        x0, y0, x1, y1 = (self.nm(word) for word in words)
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        return (left, bottom), (right, bottom), (right, top), (left, top)


def read_lef(*paths):
    """Read one or more LEF files into one Lef."""
    if not paths:
        raise InputError("no LEF file given")
    lef = Lef()
    defined = {}
    stated = None
    for path in paths:
        reader = FileReader(path, lef, defined)
        units = reader.read()
        if units is not None and stated is not None and units != stated[1]:
            raise InputError(f"{path}: DATABASE MICRONS {units} differs from {stated[1]} in {stated[0]}")
        if units is not None:
            stated = (path, units)
            lef.units = units
        lef.files.append(Path(path))
    return lef

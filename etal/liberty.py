import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: expected one {kind} {name or ''}, found {len(found)}")
        return found[0]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty near offset {position}: {text[position:position + 40]!r}")
            return
        position = match.end()
        comment, string, punctuation, continuation, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1].replace("\\\n", ""))
        elif punctuation is not None:
            yield ("punct", punctuation)
        elif word is not None:
            yield ("word", word)


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise LibertyError("Liberty ends early")
        item = self.items[self.index]
        self.index += 1
        if expected is not None and item[1] != expected:
            raise LibertyError(f"expected {expected!r}, found {item[1]!r}")
        return item

    def arguments(self):
        self.take("(")
        values = []
        while self.peek()[1] != ")":
            kind, value = self.take()
            if value != ",":
                values.append(value)
        self.take(")")
        return values

    def statement(self, parent):
        kind, name = self.take()
        if kind != "word":
            raise LibertyError(f"expected a name, found {name!r}")
        if self.peek()[1] == ":":
            self.take(":")
            parts = []
            while self.peek()[1] not in (";", "}"):
                parts.append(self.take()[1])
            if self.peek()[1] == ";":
                self.take(";")
            parent.attributes[name] = " ".join(parts)
            return
        args = self.arguments()
        if self.peek()[1] == "{":
            self.take("{")
            group = Group(name, args)
            while self.peek()[1] != "}":
                if self.peek()[0] is None:
                    raise LibertyError(f"group {name} is not closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            if self.peek()[1] == ";":
                self.take(";")
            parent.complex.setdefault(name, []).append(args)


def parse(text):
    parser = Parser(text)
    root = Group("file", [])
    while parser.peek()[0] is not None:
        parser.statement(root)
    libraries = root.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"expected one library group, found {len(libraries)}")
    return libraries[0]


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}")
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}")


def table(group):
    index_1 = numbers(group.complex["index_1"][0][0])
    index_2 = numbers(group.complex["index_2"][0][0])
    rows = [numbers(row) for row in group.complex["values"][0]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind} table does not fit its indices")
    return index_1, index_2, rows


def unquote(value):
    return value.strip().strip('"')

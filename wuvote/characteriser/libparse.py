import re
from dataclasses import dataclass, field

from ..text import read_text


class LibertyError(Exception):
    pass


# One alternative per token. A backslash before the end of a line continues the line,
# outside a string and inside one. A string may not run past its line otherwise, so a
# missing closing quote is reported where it is, not at the end of the file.
TOKEN = re.compile(r"""
    (?P<blank>[ \t\r\f\v]+|\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<line_comment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<open_string>")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?![/*]))+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TEMPLATES = ("lu_table_template", "power_lut_template")


@dataclass(frozen=True)
class Token:
    kind: str  # "word", "string", "punct" or "end"
    text: str
    line: int


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str]
    complex: dict[str, list[list[str]]]
    groups: list["Group"]
    line: int = field(default=0, compare=False)

    def label(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"

    def find(self, kind, name=None) -> list["Group"]:
        """Direct children of this kind, and with this first argument if a name is given."""
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None) -> "Group":
        found = self.find(kind, name)
        wanted = kind if name is None else f"{kind} {name}"
        if not found:
            raise LibertyError(f"{wanted} not found in {self.label()} (line {self.line})")
        if len(found) > 1:
            lines = ", ".join(str(group.line) for group in found)
            raise LibertyError(f"{wanted} appears {len(found)} times in {self.label()} "
                               f"(lines {lines})")
        return found[0]

    def numbers(self, attr) -> list[float]:
        """The numbers of a complex attribute such as index_1 ("0.1, 0.2"), in order."""
        occurrences = self.complex.get(attr, [])
        if len(occurrences) != 1:
            raise LibertyError(f"{attr} is given {len(occurrences)} times in "
                               f"{self.label()} (line {self.line}), expected once")
        found = []
        for arg in occurrences[0]:
            found.extend(read_numbers(arg, f"{attr} of {self.label()} (line {self.line})"))
        return found

    def table(self, library=None) -> tuple[list[float], list[float], list[list[float]]]:
        """(index_1, index_2, values) of a table group such as cell_rise.

        An index the group does not give is taken from the template named by the group's
        first argument, looked up in library. A one-dimensional table has index_2 == []
        and one row of values; the template "scalar" has no index and one value.
        """
        where = f"{self.label()} (line {self.line})"
        index = {}
        for key in ("index_1", "index_2"):
            if key in self.complex:
                index[key] = self.numbers(key)
        template = self.args[0] if self.args else None
        if len(index) < 2 and template not in (None, "scalar"):
            if library is None:
                if not index:
                    raise LibertyError(f"{where} has no index_1 and no library was given "
                                       f"to look up template {template}")
            else:
                found = [group for kind in TEMPLATES for group in library.find(kind, template)]
                if len(found) != 1:
                    raise LibertyError(f"{where}: template {template} is defined "
                                       f"{len(found)} times in {library.label()}, "
                                       f"expected once")
                for key in ("index_1", "index_2"):
                    if key not in index and key in found[0].complex:
                        index[key] = found[0].numbers(key)
        if "index_2" in index and "index_1" not in index:
            raise LibertyError(f"{where} has index_2 but no index_1")

        rows = self.complex.get("values", [])
        if len(rows) != 1:
            raise LibertyError(f"{where}: values is given {len(rows)} times, expected once")
        values = [read_numbers(row, f"values of {where}") for row in rows[0]]
        index_1 = index.get("index_1", [])
        index_2 = index.get("index_2", [])
        if index_2:
            if len(values) != len(index_1):
                raise LibertyError(f"{where}: values has {len(values)} rows, index_1 "
                                   f"has {len(index_1)}")
            for number, row in enumerate(values, start=1):
                if len(row) != len(index_2):
                    raise LibertyError(f"{where}: row {number} of values has {len(row)} "
                                       f"numbers, index_2 has {len(index_2)}")
        else:
            wanted = len(index_1) or 1
            if len(values) != 1 or len(values[0]) != wanted:
                sizes = ", ".join(str(len(row)) for row in values) or "none"
                raise LibertyError(f"{where}: a table of {wanted} value(s) needs one row "
                                   f"of {wanted}, values has rows of {sizes}")
        return index_1, index_2, values


def read_numbers(text, where) -> list[float]:
    items = [item.strip() for item in text.split(",")]
    for item in items:
        if not NUMBER.fullmatch(item):
            raise LibertyError(f"{where}: cannot read '{item}' as a number")
    return [float(item) for item in items]


def tokens(text, name):
    """Yield the tokens of a Liberty text, comments and continuations dropped."""
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "bad":
            if value == "\\":
                raise LibertyError(f"{name}, line {line}: a backslash that does not end "
                                   f"its line")
            raise LibertyError(f"{name}, line {line}: cannot read character {value!r}")
        if kind == "open_comment":
            raise LibertyError(f"{name}, line {line}: comment '/*' is never closed")
        if kind == "open_string":
            raise LibertyError(f"{name}, line {line}: string is not closed on its line")
        if kind == "string":
            yield Token("string", CONTINUATION.sub("", value[1:-1]), line)
        elif kind in ("punct", "word"):
            yield Token(kind, value, line)
        line += value.count("\n")
    yield Token("end", "", line)


class Reader:
    def __init__(self, text, name):
        self.name = name
        self.stream = tokens(text, name)
        self.token = next(self.stream)
        self.open = []  # groups being read, for a message at a truncated end

    def fail(self, message, line=None):
        line = self.token.line if line is None else line
        raise LibertyError(f"{self.name}, line {line}: {message}")

    def found(self):
        if self.token.kind == "end":
            if self.open:
                group = self.open[-1]
                return f"the end of the file inside {group.label()} opened at line {group.line}"
            return "the end of the file"
        return f"'{self.token.text}'"

    def advance(self):
        token = self.token
        self.token = next(self.stream)
        return token

    def expect(self, text, after, line=None):
        if self.token.kind != "punct" or self.token.text != text:
            self.fail(f"expected '{text}' after {after}, found {self.found()}", line)
        return self.advance()

    def value(self, after):
        if self.token.kind not in ("word", "string"):
            self.fail(f"expected a value after {after}, found {self.found()}")
        return self.advance()

    def args(self, head):
        """The arguments between '(' and ')', the '(' already read."""
        found = []
        if self.token.kind == "punct" and self.token.text == ")":
            self.advance()
            return found
        while True:
            item = self.value(f"{head} (").text
            # a bus range such as pin (A[8:0])
            while self.token.kind == "punct" and self.token.text == ":":
                self.advance()
                item += ":" + self.value(f"{head} ({item}:").text
            found.append(item)
            if self.token.kind == "punct" and self.token.text == ",":
                self.advance()
                continue
            self.expect(")", f"{head} ({', '.join(found)}")
            return found

    def library(self):
        if self.token.kind == "end":
            self.fail("file is empty, expected a library group")
        start = self.token
        if start.kind != "word" or start.text != "library":
            self.fail(f"expected a library group, found {self.found()}")
        self.advance()
        self.expect("(", "library", start.line)
        args = self.args("library")
        self.expect("{", f"library ({', '.join(args)})")
        top = self.body("library", args, start.line)
        if self.token.kind != "end":
            self.fail(f"text after the end of {top.label()}: {self.found()}")
        return top

    def body(self, kind, args, line):
        """The statements of a group up to its closing '}', the '{' already read."""
        group = Group(kind=kind, args=args, attrs={}, complex={}, groups=[], line=line)
        seen = {}
        self.open.append(group)
        while True:
            token = self.token
            if token.kind == "punct" and token.text == "}":
                self.advance()
                self.open.pop()
                return group
            if token.kind == "end":
                self.fail(f"file ends inside {group.label()} opened at line {line}")
            if token.kind != "word" or not NAME.fullmatch(token.text):
                self.fail(f"cannot read {self.found()} in {group.label()}: "
                          f"expected an attribute or a group")
            head = self.advance().text
            if self.token.kind == "punct" and self.token.text == ":":
                self.advance()
                value = self.value(f"{head} :")
                self.expect(";", f"{head} : {value.text}", value.line)
                if head in seen:
                    self.fail(f"{head} is given twice in {group.label()} "
                              f"(first at line {seen[head]})", token.line)
                seen[head] = token.line
                group.attrs[head] = value.text
            elif self.token.kind == "punct" and self.token.text == "(":
                self.advance()
                args = self.args(head)
                if self.token.kind == "punct" and self.token.text == "{":
                    self.advance()
                    group.groups.append(self.body(head, args, token.line))
                else:
                    close = f"{head} ({', '.join(args)})"
                    if self.token.kind != "punct" or self.token.text != ";":
                        self.fail(f"expected ';' or '{{' after {close}, found {self.found()}")
                    self.advance()
                    group.complex.setdefault(head, []).append(args)
            else:
                self.fail(f"expected ':' or '(' after {head}, found {self.found()}")


def parse(text, name="<text>") -> Group:
    """The library group of a Liberty text. Anything that does not read raises."""
    return Reader(text, name).library()


def read(path) -> Group:
    return parse(read_text(path, "liberty file", LibertyError), str(path))

import itertools
import re
from dataclasses import dataclass, field


class FunctionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[0-9]+)"
                   r"|(?P<op>[!&*|+^()])|(?P<bad>\S))")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
OPERATORS = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}
# deeper nesting of parentheses and '!' is refused, well before Python's recursion limit
MAX_DEPTH = 100


@dataclass(frozen=True)
class Function:
    """A Boolean function as Liberty writes it. tree is a nested tuple:
    ("name", "A"), ("const", 0 or 1), ("not", x), or ("and" | "or" | "xor", x, y, ...)."""
    text: str
    tree: tuple
    names: tuple[str, ...] = field(repr=False)

    @property
    def inputs(self) -> list[str]:
        """The names in the function, in order of first appearance."""
        return list(self.names)

    def evaluate(self, values: dict[str, int]) -> int:
        return evaluate(self.tree, values, self.text)

    def __str__(self):
        return self.text


def evaluate(node, values, text):
    kind = node[0]
    if kind == "name":
        if node[1] not in values:
            raise FunctionError(f"no value given for {node[1]} of '{text}'")
        value = values[node[1]]
        if not isinstance(value, int) or value not in (0, 1):
            raise FunctionError(f"{node[1]}={value!r} for '{text}' is not 0 or 1")
        return int(value)
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values, text)
    results = [evaluate(item, values, text) for item in node[1:]]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


class Parser:
    # or  := xor (('|' | '+') xor)*
    # xor := and ('^' and)*
    # and := not (('&' | '*') not)*
    # not := '!' not | atom
    # atom := name | '0' | '1' | '(' or ')'

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while True:
            match = TOKEN.match(text, position)
            if not match:
                break  # only blanks remain
            kind = match.lastgroup
            start = match.start(kind)
            value = match.group(kind)
            if kind == "bad":
                self.fail(f"cannot read character {value!r} at column {start + 1}")
            if kind == "const" and value not in ("0", "1"):
                self.fail(f"constant {value} at column {start + 1} is not 0 or 1")
            self.tokens.append((kind, value, start))
            position = match.end()
        self.index = 0
        self.depth = 0
        self.names = []

    def fail(self, message):
        raise FunctionError(f"function '{self.text}': {message}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", len(self.text))

    def where(self, token):
        kind, value, start = token
        if kind == "end":
            return "the end"
        return f"'{value}' at column {start + 1}"

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.binary("or")
        token = self.peek()
        if token[0] != "end":
            if token[1] == ")":
                self.fail(f"')' at column {token[2] + 1} closes no '('")
            if token[0] in ("name", "const") or token[1] in "!(":
                self.fail(f"{self.where(token)} follows an operand with no operator "
                          f"(AND must be written & or *, not a space)")
            self.fail(f"unexpected {self.where(token)}")
        return Function(text=self.text, tree=tree, names=tuple(self.names))

    def binary(self, kind):
        lower = {"or": "xor", "xor": "and", "and": None}[kind]
        operand = (lambda: self.binary(lower)) if lower else self.unary
        items = [operand()]
        while self.peek()[0] == "op" and OPERATORS.get(self.peek()[1]) == kind:
            self.index += 1
            items.append(operand())
        return items[0] if len(items) == 1 else (kind, *items)

    def unary(self):
        self.depth += 1
        if self.depth > MAX_DEPTH:
            self.fail(f"nested more than {MAX_DEPTH} deep")
        token = self.peek()
        kind, value, start = token
        self.index += 1
        if kind == "name":
            if value not in self.names:
                self.names.append(value)
            node = ("name", value)
        elif kind == "const":
            node = ("const", int(value))
        elif value == "!":
            node = ("not", self.unary())
        elif value == "(":
            node = self.binary("or")
            close = self.peek()
            if close[1] != ")" or close[0] != "op":
                if close[0] == "end":
                    self.fail(f"'(' at column {start + 1} is never closed")
                self.fail(f"expected ')' for '(' at column {start + 1}, "
                          f"found {self.where(close)}")
            self.index += 1
        else:
            if kind == "end":
                self.fail("expression ends where an operand is needed")
            self.fail(f"expected an operand, found {self.where(token)}")
        self.depth -= 1
        return node


def parse(text) -> Function:
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not text")
    return Parser(text).parse()


def check_inputs(function, pin, inputs):
    if isinstance(function, str):
        function = parse(function)
    inputs = list(inputs)
    repeated = sorted({name for name in inputs if inputs.count(name) > 1})
    if repeated:
        raise FunctionError(f"input {repeated[0]} is listed twice")
    if pin not in function.names:
        raise FunctionError(f"pin {pin} is not an input of '{function.text}'")
    if pin not in inputs:
        raise FunctionError(f"pin {pin} is not among the inputs {inputs}")
    missing = [name for name in function.names if name not in inputs]
    if missing:
        raise FunctionError(f"'{function.text}' uses {', '.join(missing)}, "
                            f"not among the inputs {inputs}")
    return function, [name for name in inputs if name != pin]


def changes(function, pin, inputs):
    """(state of the other inputs, output with pin 0, output with pin 1) for every
    state under which toggling pin toggles the output."""
    function, others = check_inputs(function, pin, inputs)
    found = []
    for count in range(2 ** len(others)):
        state = {name: (count >> (len(others) - 1 - bit)) & 1
                 for bit, name in enumerate(others)}
        low = function.evaluate({**state, pin: 0})
        high = function.evaluate({**state, pin: 1})
        if low != high:
            found.append((state, low, high))
    return function, found


def sensitising(function, pin, inputs) -> list[dict]:
    """Every state of the other inputs under which toggling pin toggles the output,
    counted in binary with the first of inputs as the most significant bit."""
    return [state for state, _, _ in changes(function, pin, inputs)[1]]


def unateness(function, pin, inputs) -> str:
    function, found = changes(function, pin, inputs)
    if not found:
        raise FunctionError(f"pin {pin} never changes the output of '{function.text}'")
    rising = {high > low for _, low, high in found}
    if rising == {True}:
        return "positive_unate"
    if rising == {False}:
        return "negative_unate"
    return "non_unate"


def when(state: dict) -> str:
    """A Liberty condition such as B&!C; an empty state gives "" (no condition)."""
    terms = []
    for name, value in state.items():
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise FunctionError(f"{name!r} is not a pin name")
        if not isinstance(value, int) or value not in (0, 1):
            raise FunctionError(f"{name}={value!r} is not 0 or 1")
        terms.append(name if value else "!" + name)
    return "&".join(terms)


def precharge_clock(text, inputs) -> str:
    """The clock of a dynamic cell from its precharge condition, "" for none; only a cell precharged
    while its clock is low ("!CLK") is served."""
    if not text:
        return ""
    words = text.replace(" ", "")
    if not (words.startswith("!") and words[1:] in inputs):
        raise FunctionError(f"precharge {text!r} is not '!' and an input")
    return words[1:]


def precharged_level(function, clock):
    """The output level while the clock is low, or None if the other inputs can move it."""
    if isinstance(function, str):
        function = parse(function)
    others = [name for name in function.names if name != clock]
    levels = {function.evaluate({clock: 0, **dict(zip(others, bits))})
              for bits in itertools.product((0, 1), repeat=len(others))}
    return levels.pop() if len(levels) == 1 else None

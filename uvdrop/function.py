import itertools
import re

from .errors import UvdropError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class Expression:
    """A Boolean cell function in Liberty or Verilog operator syntax."""

    def __init__(self, text):
        self.text = text
        self._tokens = self._tokenise(text)
        self._position = 0
        self.tree = self._parse_or()
        if self._position != len(self._tokens):
            raise UvdropError(f"cannot parse function '{text}': unexpected '{self._tokens[self._position][1]}'")
        self.inputs = sorted(self._names(self.tree))

    @staticmethod
    def _tokenise(text):
        tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("const", int(constant)))
            elif symbol is not None:
                if symbol not in "!~'&*|+^()":
                    raise UvdropError(f"cannot parse function '{text}': bad character '{symbol}'")
                tokens.append(("op", symbol))
        if not tokens:
            raise UvdropError("cannot parse an empty function")
        return tokens

    def _peek(self):
        if self._position < len(self._tokens):
            return self._tokens[self._position]
        return (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    # Liberty precedence: postfix ' and prefix ! bind tightest, then ^, then &, then |
    def _parse_or(self):
        node = self._parse_and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._parse_and())
        return node

    def _parse_and(self):
        node = self._parse_xor()
        while self._peek() in (("op", "&"), ("op", "*")):
            self._take()
            node = ("and", node, self._parse_xor())
        return node

    def _parse_xor(self):
        node = self._parse_unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._parse_unary())
        return node

    def _parse_unary(self):
        kind, value = self._take()
        if (kind, value) in (("op", "!"), ("op", "~")):
            node = ("not", self._parse_unary())
        elif (kind, value) == ("op", "("):
            node = self._parse_or()
            if self._take() != ("op", ")"):
                raise UvdropError(f"cannot parse function '{self.text}': missing ')'")
        elif kind == "name":
            node = ("var", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise UvdropError(f"cannot parse function '{self.text}': unexpected {value or 'end'}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        if node[0] == "var":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def evaluate(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "var":
            try:
                return int(bool(values[node[1]]))
            except KeyError:
                raise UvdropError(f"function '{self.text}' needs a value for {node[1]}") from None
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right

    def liberty(self):
        return self._render(self.tree, "!", " * ", " + ", " ^ ")

    def _render(self, node, negate, conjoin, disjoin, exclusive):
        kind = node[0]
        if kind == "var":
            return node[1]
        if kind == "const":
            return str(node[1])
        if kind == "not":
            inner = self._render(node[1], negate, conjoin, disjoin, exclusive)
            if node[1][0] in ("var", "const", "not"):
                return negate + inner
            return f"{negate}({inner})"
        joiner = {"and": conjoin, "or": disjoin, "xor": exclusive}[kind]
        parts = []
        for child in node[1:]:
            text = self._render(child, negate, conjoin, disjoin, exclusive)
            if child[0] in ("and", "or", "xor") and child[0] != kind:
                text = f"({text})"
            parts.append(text)
        return joiner.join(parts)


def truth_table(expression, inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        assignment = dict(zip(inputs, values))
        yield assignment, expression.evaluate(assignment)

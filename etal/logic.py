import re


class FunctionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|^!()]))")


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"bad character at {position} in {text!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def parse(text, names):
    """Tree of a function with the C precedence ! & ^ |: a pin name, ("!", a) or (operator, a, b)."""
    tokens = tokenize(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise FunctionError(f"unexpected end of {text!r}")
        position += 1
        return token

    def binary(operator, operand):
        def parse_level():
            left = operand()
            while peek() == operator:
                take()
                left = (operator, left, operand())
            return left
        return parse_level

    def unary():
        token = take()
        if token == "!":
            return ("!", unary())
        if token == "(":
            inner = either()
            if take() != ")":
                raise FunctionError(f"unbalanced parenthesis in {text!r}")
            return inner
        if token in names:
            return token
        raise FunctionError(f"unexpected {token!r} in {text!r}")

    both = binary("&", unary)
    differ = binary("^", both)
    either = binary("|", differ)

    tree = either()
    if peek() is not None:
        raise FunctionError(f"unexpected {peek()!r} in {text!r}")
    return tree


def evaluate(tree, values):
    if isinstance(tree, str):
        return values[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "^": left ^ right, "|": left | right}[tree[0]]


def compile_function(text, names):
    """Callable on a dict of pin values."""
    tree = parse(text, names)
    return lambda values: evaluate(tree, values)


def render(tree):
    """Liberty text with every binary operation in parentheses, since Liberty ranks ^ above &."""
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "!" + render(tree[1])
    return f"({render(tree[1])}{tree[0]}{render(tree[2])})"

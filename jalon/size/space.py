# ==============================================================================
# space.py    design variables, ties and sizes of a sizing run
# ==============================================================================

import ast
import copy
import math
import operator
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SizingError(ValueError):
    pass


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


@dataclass(frozen=True)
class Variable:
    name:    str
    low:     float = 0.0
    high:    float = 0.0
    step:    float = 0.0
    choices: tuple = ()

    @property
    def integral(self):
        values = self.choices or (self.low, self.high, self.step)
        return all(isinstance(value, int) for value in values)

    def grid(self):
        if self.choices:
            return list(self.choices)
        count = round((self.high - self.low) / self.step)
        values = [self.low + index * self.step for index in range(count + 1)]
        return [int(round(value)) if self.integral else round(value, 6) for value in values]

    def snap(self, fraction):
        # a point of the unit interval to the nearest grid value, for pymoo
        grid = self.grid()
        index = min(len(grid) - 1, max(0, int(math.floor(fraction * len(grid)))))
        return grid[index]


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{what} {path} is unreadable: {error}") from None


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_variables(table):
    variables = []
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise SizingError(f"variable {name}: expected low, high and step or choices")
        if "choices" in entry:
            choices = entry["choices"]
            if set(entry) != {"choices"} or not choices or not all(number(value) for value in choices):
                raise SizingError(f"variable {name}: choices must be a list of numbers alone")
            variables.append(Variable(name, choices=tuple(choices)))
            continue
        if set(entry) != {"low", "high", "step"} or not all(number(entry[key]) for key in entry):
            raise SizingError(f"variable {name}: expected numbers low, high and step")
        low, high, step = entry["low"], entry["high"], entry["step"]
        if step <= 0 or high < low:
            raise SizingError(f"variable {name}: needs step > 0 and high >= low")
        if abs((high - low) / step - round((high - low) / step)) > 1e-6:
            raise SizingError(f"variable {name}: high - low is not a whole number of steps")
        variables.append(Variable(name, low, high, step))
    if not variables:
        raise SizingError("the space has no variables")
    return variables


LIMITS = ("gain_db", "loop_gain_db", "cmfb_phase_margin_deg", "switch_ron_ohm", "switch_loss_db",
          "sigma_k_percent", "offset_3sigma_mv")


class Space:
    def __init__(self, path):
        data = read_toml(path, "space")
        for key in ("variables", "ties", "crossing", "margin", "limits", "area"):
            if key not in data:
                raise SizingError(f"space {path} has no [{key}]")
        self.path        = Path(path)
        self.variables   = read_variables(data["variables"])
        self.ties        = dict(data["ties"])
        self.crossings   = list(data["crossing"])
        self.margin      = data["margin"]
        self.limits      = data["limits"]
        self.area        = data["area"]
        for key in LIMITS:
            if not isinstance(self.limits.get(key), (int, float, list)):
                raise SizingError(f"space {path} has no limit {key}")
        for name, expression in self.ties.items():
            if not isinstance(expression, str):
                raise SizingError(f"tie {name}: expected an expression as text")
            parse_expression(expression, name)

    def names(self):
        return [variable.name for variable in self.variables]

    def start(self, sizes):
        # the point of the space nearest the given sizes, so that a study can begin there
        point = {}
        for variable in self.variables:
            value = variable_value(sizes, variable.name, point)
            grid = variable.grid()
            point[variable.name] = min(grid, key=lambda option: abs(option - value))
        return point

    def apply(self, base, point):
        sizes = copy.deepcopy(base)
        for variable in self.variables:
            if variable.name not in point:
                raise SizingError(f"no value for variable {variable.name}")
            if "." in variable.name:
                set_size(sizes, variable.name, point[variable.name])
        for name, expression in self.ties.items():
            value = evaluate(expression, sizes, point, name)
            current = get_size(sizes, name)
            if isinstance(current, int):
                if abs(value - round(value)) > 1e-9 or round(value) < 1:
                    raise SizingError(f"tie {name} = {expression} gives {value:g}, not a positive whole number")
                value = int(round(value))
            set_size(sizes, name, value)
        return sizes


def variable_value(sizes, name, point):
    # a variable without a dot, such as k, is read back from the sizes it shapes
    if "." in name:
        return get_size(sizes, name)
    if name == "k":
        return get_size(sizes, "pair_a.fingers") / get_size(sizes, "pair_b.fingers")
    raise SizingError(f"variable {name} names no size")


def get_size(sizes, name):
    value = sizes
    for part in name.split("."):
        if not isinstance(value, dict) or part not in value:
            raise SizingError(f"no size '{name}' in sizes.toml")
        value = value[part]
    if not number(value):
        raise SizingError(f"size '{name}' is not a number")
    return value


def set_size(sizes, name, value):
    get_size(sizes, name)
    *path, last = name.split(".")
    table = sizes
    for part in path:
        table = table[part]
    table[last] = value


# ------------------------------------------------------------------------------
# tie expressions
# ------------------------------------------------------------------------------

def parse_expression(text, where):
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise SizingError(f"tie {where}: cannot read '{text}'") from None
    for node in ast.walk(tree):
        allowed = (ast.Expression, ast.BinOp, ast.Constant, ast.Name, ast.Attribute, ast.Load,
                   *OPERATORS.keys())
        if not isinstance(node, allowed):
            raise SizingError(f"tie {where}: '{text}' holds more than sizes, numbers and + - * /")
    return tree


def evaluate(text, sizes, point, where):
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and number(node.value):
            return node.value
        if isinstance(node, ast.BinOp):
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        name = dotted(node)
        if name in point:
            return point[name]
        return get_size(sizes, name)
    return value(parse_expression(text, where))


def dotted(node):
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        return f"{dotted(node.value)}.{node.attr}"
    raise SizingError("a tie names something that is not a size")

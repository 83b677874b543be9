"""SKY130 kit parameters"""

import ast
import math
import re
from pathlib import Path

from sugtrim import spice
from sugtrim.netlist.elements import MIM, NFET, PFET
from sugtrim.equations import SizingError
from sugtrim.fit import FitError

MODELS = {"nfet": NFET, "pfet": PFET}

# SPICE expressions
NUMBER_SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])(?!\w)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s={}']+)")
SUFFIX_VALUE = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max, "log": math.log, "ln": math.log}
RANDOM = ("agauss", "gauss", "aunif", "unif")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _statements(lines):
    """Logical statements (continuations joined, comments dropped) of SPICE lines."""
    statements = []
    for raw in lines:
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1].append(stripped[1:].strip())
        else:
            statements.append([stripped])
    return statements


def _assignments(parts):
    """name -> expression of a .param statement or a parameter list, one line at a time."""
    found = {}
    for part in parts:
        if part.lower().startswith(".param"):
            part = part[len(".param"):]
        if part.count("=") == 1:
            name, value = part.split("=")
            if re.fullmatch(r"\s*\w+\s*", name):
                found[name.strip().lower()] = value.strip()
                continue
        for name, value in ASSIGNMENT.findall(part):
            found[name.lower()] = value
    return found


def _python_expression(text):
    text = text.strip().strip("'").lower().replace("{", "(").replace("}", ")").replace("^", "**")
    return NUMBER_SUFFIX.sub(lambda match: match.group(1) + SUFFIX_VALUE[match.group(2).lower()], text)


class Kit:
    """Parameters of one model section, read from the kit's files the section includes."""

    def __init__(self, header):
        self.global_expressions = {}
        self.files = []
        self._statements = {}
        self._subcircuits = {}
        self._global_values = {}
        for statement in _statements(header.splitlines()):
            keyword = statement[0].split()[0].lower()
            if keyword == ".param":
                self.global_expressions.update(_assignments(statement))
            elif keyword == ".include":
                self.files.append(Path(statement[0].split(None, 1)[1].strip("'\" ")))
        for path in self.files:
            self._read_globals(path)

    def _file(self, path):
        if path not in self._statements:
            try:
                self._statements[path] = _statements(path.read_text(errors="replace").splitlines())
            except OSError as error:
                raise FitError(f"{path}: cannot read ({error.strerror})") from None
        return self._statements[path]

    def _read_globals(self, path):
        depth = 0
        for statement in self._file(path):
            keyword = statement[0].split()[0].lower()
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth = max(0, depth - 1)
            elif keyword == ".param" and depth == 0:
                self.global_expressions.update(_assignments(statement))

    def subcircuit(self, name):
        """Statements of one subcircuit, from the first included file that defines it."""
        if name in self._subcircuits:
            return self._subcircuits[name]
        for path in self.files:
            inside = None
            for statement in self._file(path):
                words = statement[0].split()
                keyword = words[0].lower()
                if inside is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                    inside = [statement]
                elif inside is not None:
                    if keyword == ".ends":
                        self._subcircuits[name] = inside
                        return inside
                    inside.append(statement)
        raise FitError(f"the kit defines no subcircuit {name} in {', '.join(map(str, self.files))}")

    def _global(self, name, trail):
        if name in self._global_values:
            return self._global_values[name]
        if name not in self.global_expressions:
            raise FitError(f"kit parameter {name} is not defined")
        if name in trail:
            raise FitError(f"kit parameter {name} refers to itself")
        value = self._evaluate(self.global_expressions[name], None, None, trail | {name})
        self._global_values[name] = value
        return value

    def _evaluate(self, expression, local, draw, trail=frozenset()):
        """Value of an expression; random calls in local scope take draw(...), elsewhere their mean."""
        try:
            tree = ast.parse(_python_expression(expression), mode="eval")
        except SyntaxError:
            raise FitError(f"cannot read kit expression {expression!r}") from None

        def value(node):
            if isinstance(node, ast.Expression):
                return value(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
                return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
            if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
                try:
                    return OPERATORS[type(node.op)](value(node.left), value(node.right))
                except (ZeroDivisionError, OverflowError):
                    raise FitError(f"kit expression {expression!r} has no value") from None
            if isinstance(node, ast.Name):
                if local is not None and node.id in local:
                    return local[node.id](trail)
                return self._global(node.id, trail)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
                arguments = [value(argument) for argument in node.args]
                if node.func.id in RANDOM:
                    if local is not None and draw is not None:
                        return draw(node.func.id, arguments, (expression, node.col_offset))
                    return arguments[0]
                if node.func.id in FUNCTIONS:
                    return FUNCTIONS[node.func.id](*arguments)
            raise FitError(f"cannot evaluate {ast.dump(node)[:60]} in kit expression {expression!r}")

        return value(tree)

    def _local_scope(self, statements, instance, draw):
        """name -> value function of a subcircuit's parameters, the instance's values first."""
        expressions = {}
        header = statements[0]
        first = header[0].split()
        expressions.update(_assignments([" ".join(word for word in first[2:] if "=" in word)] + header[1:]))
        for statement in statements[1:]:
            if statement[0].split()[0].lower() == ".param":
                expressions.update(_assignments(statement))
        expressions.update({name.lower(): repr(float(number)) for name, number in instance.items()})
        scope = {}
        for name, expression in expressions.items():
            def lookup(trail, name=name, expression=expression):
                if name in trail:
                    raise FitError(f"subcircuit parameter {name} refers to itself")
                return self._evaluate(expression, scope, draw, trail | {name})
            scope[name] = lookup
        return scope

    def mismatch(self, model, element, parameter, instance):
        """Coefficient of the one unit-gaussian mismatch draw in an element parameter of a subcircuit."""
        statements = self.subcircuit(model)
        found = None
        for statement in statements[1:]:
            if statement[0][:1].lower() == element:
                parameters = _assignments([" ".join(statement[0].split()[1:])] + statement[1:])
                if parameter in parameters:
                    found = parameters[parameter]
        if found is None:
            raise FitError(f"{model}: no {parameter} on its {element} element")

        def at(unit):
            sites = set()

            def draw(function, arguments, site):
                sites.add(site)
                if function != "agauss" or len(arguments) != 3 or arguments[2] == 0:
                    raise FitError(f"{model}: {function}{tuple(arguments)} is not a gaussian mismatch draw")
                mean, spread, sigmas = arguments
                return mean + spread / sigmas * unit

            scope = self._local_scope(statements, instance, draw)
            return self._evaluate(found, scope, draw), sites

        (low, sites), (middle, _), (high, _) = at(-1.0), at(0.0), at(1.0)
        if len(sites) != 1:
            raise FitError(f"{model}: {parameter} holds {len(sites)} random draws, expected one")
        slope = high - middle
        if not math.isclose(middle - low, slope, rel_tol=1e-9, abs_tol=1e-18):
            raise FitError(f"{model}: {parameter} is not linear in its mismatch draw")
        return slope, middle

    def mos_pair_sigma_mv(self, kind, w_total, l, nf=1):
        """Sigma (mV) of the delvto difference of a pair, from the kit's matching parameters."""
        slope, _ = self.mismatch(MODELS[kind], "m", "delvto", {"w": w_total, "l": l, "nf": nf, "mult": 1})
        return math.sqrt(2) * abs(slope) * 1e3

    def mim_sigma_pct(self, w, l):
        """Sigma (%) of one capacitor's relative deviation, from the kit's matching parameters."""
        slope, nominal = self.mismatch(MIM, "c", "c", {"w": w, "l": l, "mult": 1})
        return abs(slope / nominal) * 100


# MiM capacitance

def mim_parameters(design, process):
    """(area capacitance in F/um2, width offset in um) of cap_mim_m3_1 in the model section of this process."""
    lines = spice.lib_section(design.model_lib, process)
    factor = None
    for line in lines:
        match = re.match(r"\.param\s+corner_factor\s*=\s*([-\d.eE+]+)", line)
        if match:
            factor = float(match.group(1))
    files = [line.split(None, 1)[1] for line in lines if line.startswith(".include") and "parameters_cap" in line]
    if factor is None or len(files) != 1:
        raise SizingError(f"{design.model_lib}: section {process} has no corner_factor or no single capacitor parameter file")
    text = Path(files[0]).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-\d.eE+]+)\s*\+\s*corner_factor\s*\*\s*([-\d.eE+]+)\s*\}}", text)
        if not match:
            raise SizingError(f"{files[0]}: {name} not found in the form {{a+corner_factor*b}}")
        values[name] = float(match.group(1)) + factor * float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6

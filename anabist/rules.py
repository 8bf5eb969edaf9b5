"""What a design folder may hold, checked before any tool sees it.

A student hands in a folder of SPICE netlists and, for the layout labs, a ``layout.py``.
Nothing in it may do more than describe a circuit: a netlist that ngspice includes could
otherwise run shell commands (``.control`` / ``shell``), read any file (``.include``) or hide
an ideal element inside a block that is signed off as drawn in kit devices; a layout script
could do anything Python can. Every tool still runs in the sandbox (``anabist.sandbox``);
these rules come first and give the student one line per cause, naming the file and line.

Netlists (every ``.spice`` file a lab includes in its benches):
- only comments, continuation lines, ``.param``, ``.subckt`` / ``.ends`` and element lines;
- every element sits inside a ``.subckt`` and is an ``X`` instance of a kit device
  (``nfet_01v8``, ``pfet_01v8``, ``cap_mim_m3_1``, ``res_high_po*``), a ``sky130_fd_sc_hd``
  cell, a subckt of the same file or one the lab provides: no ideal R, C, L, V, I, no
  behavioural (B), controlled (E, F, G, H) or XSPICE (A) element anywhere, since every
  subckt of a design is an on-chip block that is signed off;
- sizes are finite numbers within the kit's range (``W=1e6`` is refused, not simulated);
- the subckts the lab asks for exist with their pins in order.

Layout scripts: Python that only computes text. Imports from a short list, no ``open``,
``exec``, ``eval``, ``__import__``, ``getattr`` and the like, no dunder attributes.

A design folder: a real folder (not a symbolic link), holding only plain files and folders,
no links, small (sizes below), UTF-8 text in the files the lab reads.
"""

from __future__ import annotations

import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# ---------------------------------------------------------------- limits of a design folder
MAX_FILES = 64
MAX_FILE_BYTES = 1 << 20          # 1 MiB: the largest reference netlist is 7 kB
MAX_TOTAL_BYTES = 8 << 20
MAX_DEPTH = 3

# ---------------------------------------------------------------- kit devices
# name prefix -> (pins, {parameter: (low, high)}); sizes in um (the kit's scale), counts integer.
_FET = (4, {"w": (0.42, 10000.0), "l": (0.15, 100.0)})
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": _FET,
    "sky130_fd_pr__pfet_01v8": _FET,
    "sky130_fd_pr__cap_mim_m3_1": (2, {"w": (1.0, 100.0), "l": (1.0, 100.0)}),
    "sky130_fd_pr__res_high_po": (3, {"l": (0.5, 10000.0), "w": (0.35, 100.0)}),
}
COUNTS = {"nf": (1, 4096), "m": (1, 4096), "mult": (1, 4096)}
STDCELL_PREFIX = "sky130_fd_sc_hd__"
DEVICE_NAMES = "nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po"

# ---------------------------------------------------------------- expressions
_SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6",
           "g": "e9", "t": "e12", "mil": "*25.4e-6"}
_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[fpnumkgt])?[a-z]*(?![\w.])", re.I)
FUNCS = {"sqrt": math.sqrt, "abs": abs, "max": max, "min": min, "exp": math.exp, "log": math.log,
         "ln": math.log, "log10": math.log10, "pow": math.pow, "int": lambda x: float(int(x)),
         "floor": math.floor, "ceil": math.ceil, "sin": math.sin, "cos": math.cos, "tan": math.tan,
         "atan": math.atan}
_CONSTS = {"pi": math.pi}


class NotANumber(ValueError):
    """An expression that does not give a finite number (the message says why)."""


class Unset(ValueError):
    """An expression that uses a parameter left unset ('?'): said once, where it is set."""


def _spice_to_python(expr: str) -> str:
    def num(m: re.Match) -> str:
        suffix = (m.group(3) or "").lower()
        return m.group(1) + (m.group(2) or "") + _SUFFIX.get(suffix, "")
    return _NUMBER.sub(num, expr.strip()).replace("^", "**")


def evaluate(expr: str, names: dict[str, float]) -> float:
    """A SPICE expression (``{wf*nf}``, ``max(0.42, wdn/128)``, ``62.5u``) as a float, by
    walking its syntax tree: numbers, the names given, + - * / ** %, and a few functions.
    Nothing else is evaluated (no attribute, no subscript, no call of anything but FUNCS)."""
    text = expr.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not text or len(text) > 400:
        raise NotANumber("empty" if not text else "longer than 400 characters")
    try:
        tree = ast.parse(_spice_to_python(text), mode="eval")
    except SyntaxError:
        raise NotANumber(f"'{expr.strip()}' is not an expression") from None
    lower = {k.lower(): v for k, v in names.items()}

    def walk(node) -> float:
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key in lower:
                if lower[key] is None:
                    raise Unset(node.id)
                return float(lower[key])
            if key in _CONSTS:
                return _CONSTS[key]
            raise NotANumber(f"'{node.id}' is not a defined parameter")
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            v = walk(node.operand)
            return v if isinstance(node.op, ast.UAdd) else -v
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div,
                                                                ast.Pow, ast.Mod)):
            a, b = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Pow) and abs(b) > 64:
                raise NotANumber("an exponent above 64")
            try:
                if isinstance(node.op, ast.Pow):
                    return math.pow(a, b)
                return {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b}[type(node.op)] \
                    if isinstance(node.op, (ast.Add, ast.Sub, ast.Mult)) else \
                    (a / b if isinstance(node.op, ast.Div) else math.fmod(a, b))
            except (ZeroDivisionError, ValueError, OverflowError):
                raise NotANumber("a division by zero or an overflow") from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords \
                and node.func.id.lower() in FUNCS and 0 < len(node.args) <= 8:
            args = [walk(a) for a in node.args]
            try:
                return float(FUNCS[node.func.id.lower()](*args))
            except (TypeError, ValueError, OverflowError, ZeroDivisionError):
                raise NotANumber(f"{node.func.id}() of {args}") from None
        raise NotANumber(f"'{expr.strip()}' uses something other than numbers, parameters "
                         f"and {', '.join(sorted(FUNCS))}")

    value = walk(tree)
    if not math.isfinite(value):
        raise NotANumber(f"'{expr.strip()}' is not a finite number")
    return value


# ---------------------------------------------------------------- reading lines
@dataclass
class Line:
    number: int        # first physical line of a logical line (continuations joined)
    text: str          # comments removed, continuation lines joined


def _strip_comment(line: str) -> str:
    # ngspice: '*' at the start is a comment; ' $ ' and ';' start an end-of-line comment
    out = re.split(r"\s\$|^\$|;", line, maxsplit=1)[0]
    return out.rstrip()


def logical_lines(text: str) -> list[Line]:
    out: list[Line] = []
    for n, raw in enumerate(text.splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_comment(s)
        if not s:
            continue
        if s.startswith("+"):
            if out:
                out[-1].text += " " + s[1:].strip()
                continue
            out.append(Line(n, s))          # a '+' with nothing to continue: refused below
            continue
        out.append(Line(n, s))
    return out


def tokens(text: str) -> list[str]:
    """Split on blanks outside braces and parentheses; 'k = v' becomes 'k=v'."""
    text = re.sub(r"\s*=\s*", "=", text)
    out, cur, depth = [], "", 0
    for ch in text:
        if ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
        if ch.isspace() and depth <= 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def read_text(path: Path, shown: str) -> tuple[str | None, list[str]]:
    """A design file's text, or the one line saying why it cannot be read."""
    if not path.is_file():
        return None, [f"{shown}: file missing: the design folder must hold it"]
    data = path.read_bytes()
    if len(data) > MAX_FILE_BYTES:
        return None, [f"{shown}: {len(data)} bytes, more than the {MAX_FILE_BYTES >> 10} kB a design file may hold"]
    if not data.strip():
        return None, [f"{shown}: the file is empty"]
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        line = data[:e.start].count(b"\n") + 1
        return None, [f"{shown}:{line}: not UTF-8 text (byte 0x{data[e.start]:02x}): save the file as plain UTF-8"]
    if "\0" in text:
        return None, [f"{shown}:{text[:text.index(chr(0))].count(chr(10)) + 1}: holds a NUL byte: not a text file"]
    return text, []


# ---------------------------------------------------------------- parameters
_UNSET = re.compile(r"^(\?+|todo|tbd|xxx)$", re.I)
_NODE = re.compile(r"^[A-Za-z0-9_.:#<>\[\]-]+$")
_NAME = re.compile(r"^[A-Za-z_][\w.]*$")


def params(text: str, shown: str) -> tuple[dict[str, float | None], list[str]]:
    """``.param`` values in order (each may use the ones before it; an unset one is None), and
    the reasons for any that is unset ('?'), not a number or not finite (unset ones in one line)."""
    values: dict[str, float | None] = {}
    unset: list[tuple[str, int]] = []
    bad: list[str] = []
    for ln in logical_lines(text):
        words = ln.text.split(None, 1)
        if words[0].lower() != ".param":
            continue
        for tok in tokens(words[1] if len(words) > 1 else ""):
            name, eq, value = tok.partition("=")
            if not eq or not _NAME.match(name):
                bad.append(f"{shown}:{ln.number}: '.param {tok}' is not name=value")
                continue
            if _UNSET.match(value):
                unset.append((name, ln.number))
                values[name] = None
                continue
            try:
                values[name] = evaluate(value, values)
            except Unset:
                values[name] = None
            except NotANumber as e:
                values[name] = None             # said here; what uses it is not said again
                bad.append(f"{shown}:{ln.number}: parameter '{name}' = '{value}' is not a number: {e}")
    out = []
    if unset:
        names = ", ".join(n for n, _ in unset)
        out.append(f"{shown}:{unset[0][1]}: parameter{'s' if len(unset) > 1 else ''} '{names}' "
                   f"{'are' if len(unset) > 1 else 'is'} not set ('?'): choose a value for "
                   f"{'each' if len(unset) > 1 else 'it'}")
    return values, out + bad


# ---------------------------------------------------------------- netlists
_DOT_WHY = {
    ".control": "a .control block runs simulator commands (shell, file writes): the bench holds the analyses",
    ".endc": "a .control block runs simulator commands: the bench holds the analyses",
    ".include": "the bench includes the kit and the design's files itself",
    ".inc": "the bench includes the kit and the design's files itself",
    ".lib": "the bench loads the kit's corner itself",
    ".option": "simulator options are the bench's", ".options": "simulator options are the bench's",
    ".model": "only the kit's models are used: instantiate a kit device (X... sky130_fd_pr__...)",
    ".func": "a design defines no functions: write the value into .param",
    ".global": "global nodes are the bench's",
    ".end": "the bench ends the deck",
}
# ngspice commands (valid in .control or a script): a line starting with one is refused by name
COMMANDS = {"shell", "system", "source", "exec", "echo", "set", "setcs", "let", "run", "write", "wrdata",
            "wrs2p", "print", "load", "cd", "rusage", "quit", "exit", "alias", "codemodel", "osdi",
            "remcirc", "listing", "destroy", "reset", "setseed", "op", "tran", "ac", "dc", "noise"}
_ELEMENT_WHY = {
    "r": "an ideal resistor", "c": "an ideal capacitor", "l": "an ideal inductor",
    "v": "an ideal voltage source", "i": "an ideal current source",
    "b": "a behavioural source", "a": "an XSPICE element",
    "e": "an ideal controlled source", "f": "an ideal controlled source",
    "g": "an ideal controlled source", "h": "an ideal controlled source",
    "k": "a coupling", "m": "a bare MOSFET (it needs a .model)", "d": "a bare diode (it needs a .model)",
    "q": "a bare bipolar (it needs a .model)", "s": "a switch", "w": "a switch",
    "t": "an ideal line", "o": "an ideal line", "u": "an ideal line", "y": "an ideal line",
    "j": "a bare JFET", "z": "a bare MESFET", "n": "a Verilog-A or OSDI device", "p": "a coupled line",
}


def kit_device(name: str) -> tuple[int, dict] | None:
    n = name.lower()
    for prefix, spec in KIT_DEVICES.items():
        if n == prefix or (prefix.endswith("res_high_po") and n.startswith(prefix + "_")):
            return spec
    return None


@dataclass
class Subckt:
    name: str
    pins: list[str]
    line: int
    names: set = field(default_factory=set)      # its instances' names (lower case)


def check_netlist(path: Path, shown: str, interface: dict[str, tuple[str, ...]] | None = None,
                  external: tuple[str, ...] = ()) -> list[str]:
    """Reasons (one line each, file:line first) why a design netlist is refused; [] if none.

    ``interface``: subckts the lab needs, with their pins in order; ``external``: subckts the
    lab provides beside the design (e.g. the SAR logic)."""
    text, why = read_text(path, shown)
    if text is None:
        return why
    values, why = params(text, shown)
    lines = logical_lines(text)
    subckts: dict[str, Subckt] = {}
    inside: Subckt | None = None
    nested = 0                          # .subckt inside .subckt: said once, skipped to its .ends
    control = False
    for ln in lines:
        if control:                     # said once at .control; its lines are not read
            control = not ln.text.lower().startswith(".endc")
            continue
        if ln.text.startswith("+"):
            why.append(f"{shown}:{ln.number}: a continuation line '+' with no line before it")
            continue
        words = tokens(ln.text)
        head = words[0].lower()
        if head.startswith("."):
            if head == ".param":
                continue
            if head == ".subckt":
                if inside:
                    if not nested:
                        why.append(f"{shown}:{ln.number}: .subckt inside .subckt {inside.name}: close it "
                                   "with .ends first (subckts are not nested)")
                    nested += 1
                    continue
                if len(words) < 2 or not _NAME.match(words[1]):
                    why.append(f"{shown}:{ln.number}: .subckt without a valid name")
                    continue
                pins = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                bad = [p for p in pins if not _NODE.match(p)]
                if bad:
                    why.append(f"{shown}:{ln.number}: pin name '{bad[0]}' has characters a node name cannot have")
                for w in words[2:]:
                    if "=" in w:
                        k, _, v = w.partition("=")
                        try:
                            evaluate(v, values)
                        except Unset:
                            pass
                        except NotANumber as e:
                            why.append(f"{shown}:{ln.number}: subckt parameter {k}: {e}")
                inside = Subckt(words[1], pins, ln.number)
                if words[1].lower() in subckts:
                    why.append(f"{shown}:{ln.number}: .subckt {words[1]} is defined twice")
                subckts[words[1].lower()] = inside
                continue
            if head == ".ends":
                if nested:
                    nested -= 1
                    continue
                if not inside:
                    why.append(f"{shown}:{ln.number}: .ends without a .subckt")
                inside = None
                continue
            control = head == ".control"
            reason = _DOT_WHY.get(head, "a design netlist holds only .param, .subckt and .ends cards")
            why.append(f"{shown}:{ln.number}: '{words[0]}' is not allowed in a design netlist: {reason}")
            continue
        letter = head[0]
        if head in COMMANDS:
            why.append(f"{shown}:{ln.number}: '{words[0]}' is a simulator command: a design netlist runs "
                       "no commands (it describes a circuit)")
            continue
        if letter != "x":
            what = _ELEMENT_WHY.get(letter, "not an element line")
            where = f"inside .subckt {inside.name}" if inside else "in the design"
            why.append(f"{shown}:{ln.number}: '{words[0]}' is {what} {where}: an on-chip block holds kit "
                       f"devices only ({DEVICE_NAMES}: X instances); ideal parts belong to the bench")
            continue
        if not inside:
            why.append(f"{shown}:{ln.number}: '{words[0]}' is outside any .subckt: a design's devices sit "
                       "inside its subckts (the bench instantiates them)")
            continue
        if not nested:
            if words[0].lower() in inside.names:
                why.append(f"{shown}:{ln.number}: {words[0]} is named twice in .subckt {inside.name}: "
                           "give each instance its own name")
            inside.names.add(words[0].lower())
            why += _check_instance(ln, words, shown, values, subckts)
    if inside:
        why.append(f"{shown}:{inside.line}: .subckt {inside.name} has no .ends")
    # instances of the file's own subckts, checked once all are known; a subckt the lab needs
    # and the file lacks is said once, with its users
    refs = _check_references(lines, shown, subckts, external)
    for name, pins in (interface or {}).items():
        s = subckts.get(name.lower())
        if s is None:
            users = [w for m, w in refs if m == name.lower()]
            refs = [(m, w) for m, w in refs if m != name.lower()]
            why.append(f"{shown}: no '.subckt {name} {' '.join(pins)}': the lab's benches instantiate it"
                       + (f" (and {len(users)} instance{'s' if len(users) > 1 else ''} here)" if users else ""))
        elif tuple(p.lower() for p in s.pins) != tuple(pins):
            why.append(f"{shown}:{s.line}: pins of {name} are '{' '.join(s.pins)}', must be '{' '.join(pins)}'")
    why += [w for _, w in refs]
    return list(dict.fromkeys(why))


def _check_instance(ln: Line, words: list[str], shown: str, values: dict, subckts: dict) -> list[str]:
    pos = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
    kv = [w for w in words[1:] if "=" in w]
    if not pos:
        return [f"{shown}:{ln.number}: '{words[0]}' names no subckt"]
    nodes, model = pos[:-1], pos[-1]
    card = next((n for n in pos if n.startswith(".")), None)
    if card:
        return [f"{shown}:{ln.number}: '{card}' continues {words[0]} ('+' line): a card cannot sit in an "
                "element line"]
    bad = [n for n in nodes + [model] if not _NODE.match(n)]
    if bad:
        return [f"{shown}:{ln.number}: '{bad[0]}' in {words[0]} is not a node or subckt name"]
    spec = kit_device(model)
    sizes: dict[str, float] = {}
    out = []
    for w in kv:
        k, _, v = w.partition("=")
        try:
            sizes[k.lower()] = evaluate(v, values)
        except Unset:
            return []                           # said once, where the parameter is set
        except NotANumber as e:
            out.append(f"{shown}:{ln.number}: {words[0]} {k}={v}: {e}")
    if out or spec is None:
        return out
    npins, ranges = spec
    if len(nodes) != npins:
        return [f"{shown}:{ln.number}: {words[0]} has {len(nodes)} pins; {model} has {npins}: "
                "fix its node list"]
    for k, (lo, hi) in ranges.items():
        if k not in sizes:
            if k == "l" or model.lower().endswith(("01v8", "mim_m3_1")):
                out.append(f"{shown}:{ln.number}: {words[0]} gives no {k.upper()}: size every kit device")
            continue
        per = sizes[k] / sizes.get("nf", 1.0) if k == "w" and "nf" in sizes else sizes[k]
        if not (lo <= sizes[k] <= hi) or (k == "w" and per < lo):
            out.append(f"{shown}:{ln.number}: {words[0]} {k.upper()}={sizes[k]:g} um is outside the kit's "
                       f"{lo:g}..{hi:g} um" + (" per finger" if per != sizes[k] else ""))
    for k, (lo, hi) in COUNTS.items():
        if k in sizes and (sizes[k] != int(sizes[k]) or not lo <= sizes[k] <= hi):
            out.append(f"{shown}:{ln.number}: {words[0]} {k}={sizes[k]:g} must be a whole number "
                       f"from {lo} to {hi}")
    return out


def _check_references(lines: list[Line], shown: str, subckts: dict, external: tuple[str, ...]
                      ) -> list[tuple[str, str]]:
    """(subckt name, reason) for instances of what is neither a kit device nor known, and
    for pin counts that differ from the file's own subckt (a name that a refused .model line
    defines is not said again)."""
    out = []
    models = {tokens(ln.text)[1].lower() for ln in lines
              if ln.text.lower().startswith(".model") and len(tokens(ln.text)) > 1}
    ext = {e.lower() for e in external}
    for ln in lines:
        words = tokens(ln.text)
        if words[0][0].lower() != "x":
            continue
        pos = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
        if not pos:
            continue
        model = pos[-1].lower()
        if kit_device(model) or model.startswith(STDCELL_PREFIX) or model in ext or model in models \
                or any(p.startswith(".") for p in pos):
            continue
        if model.startswith("sky130_fd_pr__"):
            out.append((model, f"{shown}:{ln.number}: {words[0]} uses {pos[-1]}: on chip only {DEVICE_NAMES}"))
        elif model not in subckts:
            out.append((model, f"{shown}:{ln.number}: {words[0]} uses subckt '{pos[-1]}', which is neither a "
                               "kit device nor defined in this file: define it or fix the name"))
        elif len(pos) - 1 != len(subckts[model].pins):
            out.append((model, f"{shown}:{ln.number}: {words[0]} has {len(pos) - 1} pins; subckt {pos[-1]} "
                               f"has {len(subckts[model].pins)}: make its node list match"))
    return out


# ---------------------------------------------------------------- Python scripts (layout, tester)
LAYOUT_IMPORTS = ("__future__", "math", "itertools", "functools", "dataclasses", "typing",
                  "collections", "fractions", "decimal", "string", "textwrap")
# the project's Magic Tcl writer: only as 'from anabist.drawing import Tcl, ...' (an
# 'import anabist.drawing' would bind the package, and with it paths that can write files)
LAYOUT_FROM = ("anabist.drawing",)
_FORBIDDEN_NAMES = {"open", "exec", "eval", "compile", "__import__", "globals", "locals", "vars",
                    "getattr", "setattr", "delattr", "input", "breakpoint", "memoryview", "help",
                    "exit", "quit", "__builtins__", "__loader__", "__spec__"}


def check_python(path: Path, shown: str, allowed: tuple[str, ...] = LAYOUT_IMPORTS,
                 allowed_from: tuple[str, ...] = LAYOUT_FROM) -> list[str]:
    """Reasons why a design's Python script (a layout script, a tester) is refused: it may only
    compute (the Tcl text, the figures asked for)."""
    text, why = read_text(path, shown)
    if text is None:
        return why
    try:
        tree = ast.parse(text, filename=shown)
    except SyntaxError as e:
        return [f"{shown}:{e.lineno or '?'}: syntax error: {e.msg}"]
    except (ValueError, RecursionError, MemoryError) as e:
        return [f"{shown}: cannot be read as Python: {type(e).__name__}"]
    ok = set(allowed)
    for node in ast.walk(tree):
        line = getattr(node, "lineno", "?")
        if isinstance(node, ast.Import):
            for a in node.names:
                if a.name not in ok:
                    why.append(f"{shown}:{line}: 'import {a.name}': a design's Python script may import only "
                               f"{', '.join(allowed)}")
        elif isinstance(node, ast.ImportFrom):
            if node.level or (node.module or "") not in ok | set(allowed_from) \
                    or any(a.name == "*" for a in node.names):
                why.append(f"{shown}:{line}: 'from {'.' * node.level}{node.module or ''} import ...': a design's "
                           f"Python script may import only {', '.join(allowed)} and names from "
                           f"{', '.join(allowed_from)}")
        elif isinstance(node, ast.Name) and node.id in _FORBIDDEN_NAMES:
            why.append(f"{shown}:{line}: '{node.id}' is not allowed in a design's Python script: it only "
                       "computes (no files, no dynamic code)")
        elif isinstance(node, ast.Attribute) and node.attr.startswith("__"):
            why.append(f"{shown}:{line}: attribute '{node.attr}' is not allowed in a design's Python script")
    first: dict[str, str] = {}              # one reason a line: the outermost of a chain
    for w in why:
        first.setdefault(w.split(": ", 1)[0], w)
    return list(first.values())


# ---------------------------------------------------------------- the folder
def check_folder(src: Path, shown: str) -> list[str]:
    """Reasons why a design folder is refused before it is copied: a link, a special file,
    too many or too large files."""
    if os.path.islink(src):
        return [f"{shown}: is a symbolic link: hand in a plain folder"]
    if not src.is_dir():
        return [f"{shown}: no such design folder"]
    why, n, total = [], 0, 0
    base = len(src.parts)
    for root, dirs, files in os.walk(src, followlinks=False):
        rootp = Path(root)
        depth = len(rootp.parts) - base
        for name in dirs + files:
            p = rootp / name
            rel = f"{shown}/{p.relative_to(src)}"
            if name == "__pycache__":
                continue
            st = os.lstat(p)
            if os.path.islink(p):
                why.append(f"{rel}: is a symbolic link: a design folder holds plain files only")
            elif name in dirs:
                if depth + 1 > MAX_DEPTH:
                    why.append(f"{rel}: folders nested deeper than {MAX_DEPTH}")
            elif not p.is_file() or not (st.st_mode & 0o170000 == 0o100000):
                why.append(f"{rel}: not a plain file")
            else:
                n += 1
                total += st.st_size
        dirs[:] = [d for d in dirs if not os.path.islink(rootp / d) and d != "__pycache__"
                   and len(rootp.parts) - base + 1 <= MAX_DEPTH]
    if n > MAX_FILES:
        why.append(f"{shown}: {n} files, more than the {MAX_FILES} a design folder may hold")
    if total > MAX_TOTAL_BYTES:
        why.append(f"{shown}: {total >> 20} MiB, more than the {MAX_TOTAL_BYTES >> 20} MiB a design folder may hold")
    return why

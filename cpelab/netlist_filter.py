"""Accept only what a student's schematic or netlist may hold; refuse the rest with a message naming it.

Schematics (xschem .sch/.sym): xschem evaluates Tcl while it netlists (`tcleval(...)` in any
attribute, `tclcommand=` on launcher symbols, the `@tcleval` form), so a schematic can run commands
on the grading machine before any check.  `check_schematic_folder` refuses every .sch/.sym of the
submission that carries Tcl, and any symbol reference that leaves the submission folder or the
kit's symbol libraries (an absolute path or `..`, in a symbol reference or a `schematic=`
attribute), BEFORE xschem is started.

Netlists: `filter_netlist` accepts only device instance lines (a letter first; whether the device is
a kit device is judged separately, cpelab.netlist.ideal_elements), `.subckt`/`.ends`, the `.end`
xschem writes last, comments (`*`, and xschem's `*.PININFO`), and `+` continuations of an accepted
line.  Every other dot-card (.inc, .include, .lib, .temp, .option(s), .param, .control/.endc,
.model, .func, .global, .csparam, ...) and any control-language word on an instance line (`shell`,
`source`, ...) is refused: an include can hide an ideal element or a control block, and a `.temp`
overrides the bench's temperature at every corner.  Messages name the line number and the card,
and show only the line itself (never the contents of a file it points to).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

MAX_LINE_SHOWN = 160


class Refused(ValueError):
    """The submission holds something the grader does not accept; str() names every offending line."""

    def __init__(self, problems: list[str]):
        self.problems = problems
        more = f" (and {len(problems) - 5} more)" if len(problems) > 5 else ""
        super().__init__("; ".join(problems[:5]) + more)


def _show(line: str) -> str:
    s = line.strip()
    return s if len(s) <= MAX_LINE_SHOWN else s[:MAX_LINE_SHOWN] + "..."


# ---- schematics ------------------------------------------------------------------------------
TCL_PATTERNS = [
    (re.compile(r"tcleval\s*\(", re.I), "tcleval(...) (Tcl evaluated by xschem while netlisting)"),
    (re.compile(r"\btclcommand\s*=", re.I), "tclcommand= (Tcl run by xschem)"),
    (re.compile(r"\bxschem\s+(?:set|eval|exec|source|load|save|netlist)\b", re.I), "an xschem command"),
    (re.compile(r"\bnetlist_commands\b|\bspice_ignore\s*=\s*tcleval", re.I), "netlist commands"),
]
SYMBOL_REF = re.compile(r"^C\s+\{([^}]*)\}|\bschematic\s*=\s*\"?([^\s\"}]+)", re.M)


def check_schematic_text(text: str, name: str) -> list[str]:
    probs = []
    for no, line in enumerate(text.splitlines(), 1):
        for pat, what in TCL_PATTERNS:
            if pat.search(line):
                probs.append(f"{name} line {no}: {what} is not accepted in a submission: {_show(line)!r}")
    for m in SYMBOL_REF.finditer(text):
        ref = (m.group(1) or m.group(2) or "").strip()
        if ref.startswith(("/", "~", "$")) or ".." in Path(ref).parts:
            no = text.count("\n", 0, m.start()) + 1
            probs.append(f"{name} line {no}: symbol reference {ref!r} leaves the submission and the kit's "
                         f"libraries (use a library-relative name such as sky130_fd_pr/nfet_g5v0d10v5.sym)")
    return probs


def check_schematic_folder(folder: Path) -> None:
    """Refuse (Refused) if any .sch/.sym in the submission folder carries Tcl or an escaping path."""
    probs = []
    for p in sorted(Path(folder).rglob("*")):
        if p.suffix.lower() in (".sch", ".sym", ".tcl") and p.is_file():
            if p.suffix.lower() == ".tcl":
                probs.append(f"{p.name}: Tcl files are not accepted in a submission")
                continue
            try:
                text = p.read_text(errors="replace")
            except OSError as exc:
                probs.append(f"{p.name}: unreadable ({exc.strerror})")
                continue
            probs += check_schematic_text(text, p.relative_to(folder).as_posix())
    if probs:
        raise Refused(probs)


# ---- netlists --------------------------------------------------------------------------------
ALLOWED_DOT = (".subckt", ".ends", ".end")
CONTROL_WORDS = re.compile(r"(?<![\w.])(shell|source|system|exec|popen|wrdata|write|set\s+\w+|codemodel)\b", re.I)


@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    params: dict
    line: int
    text: str


@dataclass
class Netlist:
    subckt: str
    pins: list[str]
    instances: list[Instance] = field(default_factory=list)
    text: str = ""


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(first line number, joined text) with `+` continuations folded in."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if out:
                out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:])
            else:
                out.append((no, raw))
            continue
        out.append((no, raw))
    return out


def filter_netlist(text: str, name: str = "netlist", max_bytes: int = 2_000_000) -> Netlist:
    """Parse a student's subcircuit netlist, accepting only instances, .subckt/.ends and comments."""
    if len(text.encode()) > max_bytes:
        raise Refused([f"{name} is {len(text.encode())} bytes; a ladder netlist is a few kB (limit {max_bytes})"])
    probs: list[str] = []
    subckt, pins, depth = None, [], 0
    insts: list[Instance] = []
    for no, ln in logical_lines(text):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            probs.append(f"{name} line {no}: a continuation with nothing to continue: {_show(s)!r}")
            continue
        if s.startswith("."):
            card = s.split()[0].lower()
            if card == ".subckt":
                tok = s.split()
                if depth > 0 or subckt is not None:
                    probs.append(f"{name} line {no}: only one subcircuit is accepted (nested or second .subckt)")
                elif len(tok) < 2:
                    probs.append(f"{name} line {no}: .subckt without a name")
                else:
                    subckt, pins = tok[1], [t for t in tok[2:] if "=" not in t]
                    if any("=" in t for t in tok[2:]):
                        probs.append(f"{name} line {no}: parameters on .subckt are not accepted: {_show(s)!r}")
                depth += 1
            elif card == ".ends":
                depth -= 1
            elif card == ".end":
                pass
            else:
                probs.append(f"{name} line {no}: the card {card} is not accepted in a student netlist "
                             f"(only device instances, .subckt/.ends and comments): {_show(s)!r}")
            continue
        if not s[0].isalpha():
            probs.append(f"{name} line {no}: not a device instance, .subckt/.ends or comment: {_show(s)!r}")
            continue
        if depth != 1:
            probs.append(f"{name} line {no}: device {s.split()[0]} outside the subcircuit")
            continue
        body = re.sub(r"'[^']*'|\{[^}]*\}", "", s)   # quoted expressions are values, not words
        m = CONTROL_WORDS.search(body)
        if m:
            probs.append(f"{name} line {no}: control-language word {m.group(1)!r} on a device line: {_show(s)!r}")
            continue
        toks = re.findall(r"\S+='[^']*'|\S+=\{[^}]*\}|\S+", s)
        pos = [t for t in toks[1:] if "=" not in t]
        params = {}
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
        model = pos[-1] if pos else ""
        insts.append(Instance(toks[0], pos[:-1], model, params, no, s))
    if subckt is None and not probs:
        probs.append(f"{name}: no .subckt in the netlist")
    if depth not in (0,) and not probs:
        probs.append(f"{name}: .subckt without a matching .ends")
    if probs:
        raise Refused(probs)
    return Netlist(subckt, pins, insts, text)

"""A bench's running state handed from one ngspice run to the next (design review B1).

A first run of a deck saves every node that `.ic` can name, and prints each one's value at its
last time point (one instant: a `stop when time = ...` breakpoint). The next run of the same
deck and seed (the same instances in the same order, so the same mismatch) starts from that
state by `.ic` on every node, without `uic`: the operating point holds those nodes and solves
the rest (the devices' internal body nodes, which `.ic` can't name).

    probe_nodes(raw_path, driven) -> [node, ...]
        the nodes of a probe run's binary rawfile (`.save all`), less the devices' internal
        nodes (NAME#...) and the nodes in `driven` (each fixed by a voltage source to ground,
        where an .ic would fight the source), sorted
    control_dump(nodes) -> .control lines printing each node's value at the last time point
    parse_dump(log, nodes) -> {node: value} from those lines in the run's log
    write_state(path, t, state, note) / read_state(path, nodes, vdd) -> (t, {node: value})
    ic_lines(state) -> the deck's `.ic` lines
Every reader fails (StateError) on a missing, repeated, unknown, non-numeric, non-finite or
out-of-range node: a run is never started from a part state.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

_NODE = re.compile(r"^[a-z0-9_][a-z0-9_.\-\[\]]*$", re.I)


class StateError(ValueError):
    pass


def probe_nodes(raw_path, driven) -> list[str]:
    """The nodes in a rawfile's header (binary or ascii), as v(NODE) vectors, that .ic can name."""
    data = Path(raw_path).read_bytes()
    end = data.find(b"Binary:\n")
    if end < 0:
        end = data.find(b"Values:\n")
    if end < 0:
        raise StateError(f"{raw_path}: no rawfile header (no Binary: or Values: line)")
    head = data[:end].decode("ascii", errors="strict")
    m = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    part = head.split("Variables:\n", 1)
    if not m or len(part) != 2:
        raise StateError(f"{raw_path}: the rawfile header lists no variables")
    rows = [line.split() for line in part[1].splitlines() if line.strip()]
    if len(rows) != int(m.group(1)):
        raise StateError(f"{raw_path}: {len(rows)} variables listed, the header says {m.group(1)}")
    drive = {d.lower() for d in driven}
    nodes = set()
    for row in rows:
        name = row[1].lower()
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in drive:
            continue
        nodes.add(node)
    if not nodes:
        raise StateError(f"{raw_path}: no node voltages in the rawfile")
    return sorted(nodes)


def control_dump(nodes) -> list[str]:
    """.control lines that print every node's value at the plot's last time point, with the
    time (numdgt: 10 digits in signoff's start-up file)."""
    lines = ["let h_nl = length(time) - 1", "let h_st_time = time[h_nl]", "echo \"state begin\"",
             "print h_st_time"]
    for k, n in enumerate(nodes):
        lines += [f"let h_st{k} = v({n})[h_nl]", f"print h_st{k}"]
    lines.append("echo \"state end\"")
    return lines


def _number(token: str, what: str) -> float:
    try:
        x = float(token)
    except ValueError:
        raise StateError(f"{what}: {token!r} is not a number") from None
    if not math.isfinite(x):
        raise StateError(f"{what}: {token!r} is not finite")
    return x


def parse_dump(log: str, nodes) -> tuple[float, dict[str, float]]:
    """(time, {node: value}) from the lines control_dump printed in a run's log."""
    blocks = re.findall(r"^state begin\s*$(.*?)^state end\s*$", log, re.M | re.S)
    if len(blocks) != 1:
        raise StateError(f"the run printed {len(blocks)} state blocks, not 1")
    seen = {}
    for name, value in re.findall(r"^(h_st\w+) = (\S+)\s*$", blocks[0], re.M):
        if name in seen:
            raise StateError(f"{name} printed twice")
        seen[name] = _number(value, name)
    if "h_st_time" not in seen:
        raise StateError("the state's time was not printed")
    out = {}
    for k, n in enumerate(nodes):
        if f"h_st{k}" not in seen:
            raise StateError(f"node {n} (h_st{k}) was not printed")
        out[n] = seen[f"h_st{k}"]
    if len(seen) != len(nodes) + 1:
        raise StateError(f"{len(seen) - 1} node values printed for {len(nodes)} nodes")
    return seen["h_st_time"], out


def write_state(path, t: float, state: dict[str, float], note: str = "") -> None:
    lines = [f"# {note}" if note else "# bench state", f"time {t:.12e}"]
    lines += [f"{n} {v:.12e}" for n, v in sorted(state.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_state(path, nodes, vdd: float) -> tuple[float, dict[str, float]]:
    """(time, {node: value}) from a state file, holding exactly `nodes`, each a number within
    -0.5 vdd .. 1.5 vdd (a node of this IP's supply)."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise StateError(f"{path}: cannot be read ({exc})") from None
    t, state = None, {}
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        w = line.split()
        if len(w) != 2:
            raise StateError(f"{path}:{k}: {len(w)} words, not a node and its value")
        if w[0] == "time":
            if t is not None:
                raise StateError(f"{path}:{k}: a second time line")
            t = _number(w[1], f"{path}:{k}")
            continue
        if not _NODE.match(w[0]):
            raise StateError(f"{path}:{k}: {w[0]!r} is not a node name")
        if w[0] in state:
            raise StateError(f"{path}:{k}: node {w[0]} given twice")
        v = _number(w[1], f"{path}:{k}")
        if not -0.5 * vdd <= v <= 1.5 * vdd:
            raise StateError(f"{path}:{k}: node {w[0]} at {v} V, outside -0.5..1.5 vdd")
        state[w[0]] = v
    if t is None or t <= 0:
        raise StateError(f"{path}: no time line, or a time not after 0")
    missing = sorted(set(nodes) - set(state))
    extra = sorted(set(state) - set(nodes))
    if missing or extra:
        raise StateError(f"{path}: nodes missing {missing[:5]} ({len(missing)}), unknown {extra[:5]} ({len(extra)})")
    return t, state


def ic_lines(state: dict[str, float], per_line: int = 6) -> str:
    """`.ic` lines setting every node of the state (without uic: the operating point solves the
    rest)."""
    if not state:
        raise StateError("an empty state")
    items = [f"v({n})={v:.9g}" for n, v in sorted(state.items())]
    return "\n".join(".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line))

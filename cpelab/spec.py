"""The specification table: loading, judging a measured figure, printing the brief beside it."""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import yaml

SPEC = Path(__file__).resolve().parents[1] / "spec/spec.yaml"
FROZEN = SPEC.with_name("frozen.sha256")


class SpecError(ValueError):
    pass


@dataclass
class Row:
    id: str
    block: str
    quantity: str
    brief: str
    limit: dict
    unit: str
    kind: str
    status: str
    condition: str
    reason: str
    revision: dict | None = None

    @property
    def lo(self):
        lim = self.effective_limit
        return lim.get("min")

    @property
    def hi(self):
        return self.effective_limit.get("max")

    @property
    def effective_limit(self) -> dict:
        return (self.revision or {}).get("limit", self.limit)

    def limit_text(self) -> str:
        lo, hi = self.lo, self.hi
        if lo is not None and hi is not None:
            return f"{lo:g} .. {hi:g} {self.unit}"
        if lo is not None:
            return f">= {lo:g} {self.unit}"
        if hi is not None:
            return f"<= {hi:g} {self.unit}"
        return "(information)"

    def judge(self, value: float) -> tuple[bool, str]:
        """(passed, message).  The message names the row, the brief and the margin."""
        if self.kind == "info":
            return True, f"{self.id}: {value:.4g} {self.unit} (information; brief {self.brief})"
        ok = (self.lo is None or value >= self.lo) and (self.hi is None or value <= self.hi)
        if ok:
            return True, f"{self.id}: {value:.4g} {self.unit} within {self.limit_text()} (brief {self.brief})"
        edge = self.lo if self.lo is not None and value < self.lo else self.hi
        return False, (f"{self.id} ({self.quantity}): measured {value:.4g} {self.unit}, limit "
                       f"{self.limit_text()}, off by {abs(value - edge):.3g} {self.unit} (brief {self.brief}; "
                       f"condition: {self.condition})")


def load(path: Path | str = SPEC) -> dict[str, Row]:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise SpecError(f"cannot read specification table {path}: {exc}") from None
    rows = {}
    for i, raw in enumerate(data.get("rows", [])):
        try:
            row = Row(**raw)
        except TypeError as exc:
            raise SpecError(f"{path}: row {i} ({raw.get('id', '?')}) malformed: {exc}") from None
        if row.id in rows:
            raise SpecError(f"{path}: duplicate row id {row.id}")
        if row.kind not in ("limit", "info"):
            raise SpecError(f"{path}: row {row.id}: kind must be limit or info")
        if row.kind == "limit" and row.lo is None and row.hi is None:
            raise SpecError(f"{path}: row {row.id}: a limit row needs min or max")
        rows[row.id] = row
    return rows


def row_digest(row: Row) -> str:
    """Hash of what may not change silently: the brief's figure and the Release-1 limit."""
    key = json.dumps({"id": row.id, "brief": row.brief, "limit": row.limit, "unit": row.unit},
                     sort_keys=True)
    return hashlib.sha256(key.encode()).hexdigest()


def frozen() -> dict[str, str]:
    out = {}
    for line in FROZEN.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            digest, rid = line.split()
            out[rid] = digest
    return out


def check_frozen(rows: dict[str, Row]) -> list[str]:
    """Problems with the table against the Release-1 record (empty list: all good)."""
    problems = []
    ref = frozen()
    for rid in ref:
        if rid not in rows:
            problems.append(f"row {rid} was deleted; rows are never deleted")
    for rid, row in rows.items():
        if rid in ref and row_digest(row) != ref[rid]:
            problems.append(f"row {rid}: brief, limit or unit differs from the Release-1 record; "
                            "a change goes into one reasoned 'revision' field instead")
        if row.revision is not None:
            rev = row.revision
            if not isinstance(rev, dict) or set(rev) - {"limit", "reason", "date"} or "limit" not in rev:
                problems.append(f"row {rid}: revision must hold 'limit' and 'reason' (and 'date') only")
            elif not str(rev.get("reason", "")).strip() or len(str(rev["reason"])) < 40:
                problems.append(f"row {rid}: revision needs a written engineering reason")
    return problems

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
    # second kit column (issue 14): a row may carry a limit for IHP SG13G2 with its own reason
    # (and, where it differs, its condition); without one the SKY130 limit applies unchanged
    limit_sg13g2: dict | None = None
    reason_sg13g2: str | None = None
    condition_sg13g2: str | None = None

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

    def for_kit(self, kit: str = "sky130") -> "Row":
        """The row as judged on `kit` ("sky130" or "sg13g2"): the SG13G2 column's limit and
        condition replace the SKY130 ones where the row has them; the SKY130 row is unchanged."""
        if kit == "sky130":
            return self
        if kit != "sg13g2":
            raise SpecError(f"unknown kit {kit!r} (sky130 or sg13g2)")
        if self.limit_sg13g2 is None:
            return self
        return Row(self.id, self.block, self.quantity, self.brief, dict(self.limit_sg13g2), self.unit,
                   self.kind, self.status, self.condition_sg13g2 or self.condition,
                   self.reason_sg13g2 or self.reason)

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
        data = yaml.load(path.read_text(), Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader))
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


def check_kit_columns(rows: dict[str, Row]) -> list[str]:
    """Problems with the SG13G2 column: a limit there needs a written reason and min or max."""
    problems = []
    for rid, row in rows.items():
        if row.limit_sg13g2 is None:
            continue
        if not isinstance(row.limit_sg13g2, dict) or set(row.limit_sg13g2) - {"min", "max"}:
            problems.append(f"row {rid}: limit_sg13g2 must be a mapping of min/max")
        elif row.kind == "limit" and not row.limit_sg13g2:
            problems.append(f"row {rid}: limit_sg13g2 needs min or max")
        if len(str(row.reason_sg13g2 or "").strip()) < 40:
            problems.append(f"row {rid}: limit_sg13g2 needs a written reason (reason_sg13g2)")
    return problems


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

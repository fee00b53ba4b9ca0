"""The block registry: the only place where cpelab imports a block.

A block is a folder `blocks/<name>/` with a module `block.py` that defines `BLOCK`, a `Block`
(below).  `get(name)` imports `blocks.<name>.block` on demand and returns `BLOCK`; `names()` lists the
folders that have a `block.py`.  cpelab modules never import `blocks.*` at module level.

    python -m cpelab.blocks                      # list the blocks and their benches
    python -m cpelab.blocks NAME datasheet [--long] [...]   # the block's datasheet entry point
    python -m cpelab.blocks NAME pex [--rc]      # the block's post-layout entry point
"""
from __future__ import annotations

import importlib
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .spice import ROOT

BLOCKS = ROOT / "blocks"


@dataclass
class Block:
    name: str
    folder: Path                        # blocks/<name>
    cell: str                           # top cell / subckt name
    netlist: Callable[..., Path]        # netlist(lvs=False) -> the schematic's netlist (xschem)
    benches: dict = field(default_factory=dict)   # name -> cpelab.bench.Bench
    flow: object | None = None          # cpelab.signoff.Flow of its layout, if it has one
    entry: dict = field(default_factory=dict)     # command -> "module" with main(argv) -> int
    print_bench: Callable = print       # print_bench(bench name, measured) for the bench CLI


def names() -> list[str]:
    return sorted(p.parent.name for p in BLOCKS.glob("*/block.py"))


def get(name: str) -> Block:
    if not (BLOCKS / name / "block.py").is_file():
        raise KeyError(f"no block {name!r}: blocks/{name}/block.py does not exist (blocks: {', '.join(names())})")
    mod = importlib.import_module(f"blocks.{name}.block")
    blk = getattr(mod, "BLOCK", None)
    if not isinstance(blk, Block):
        raise TypeError(f"blocks/{name}/block.py defines no BLOCK = cpelab.blocks.Block(...)")
    return blk


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        for n in names():
            b = get(n)
            print(f"{n}: cell {b.cell}; benches {', '.join(b.benches) or '-'}; "
                  f"layout {'yes' if b.flow else 'no'}; commands {', '.join(b.entry) or '-'}")
        return 0
    blk = get(argv[0])
    if len(argv) < 2 or argv[1] not in blk.entry:
        print(f"usage: python -m cpelab.blocks {blk.name} {{{','.join(blk.entry)}}} [options]")
        return 2
    return int(importlib.import_module(blk.entry[argv[1]]).main(argv[2:]) or 0)


if __name__ == "__main__":
    # run the imported module's main: blocks/<name>/block.py builds its BLOCK from cpelab.blocks.Block,
    # not from this __main__ copy of the module
    from cpelab.blocks import main as _main
    sys.exit(_main())

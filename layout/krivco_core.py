"""Draws krivco_pair, krivco_tail_dac and krivco_bank, and the core that joins them, into build/gds."""

from pathlib import Path

import gdstk

import bank
import core
import pair
import tail_dac

BLOCKS = [pair, tail_dac, bank]


def main():
    folder = Path(__file__).resolve().parents[1] / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for block in BLOCKS:
        library = gdstk.Library()
        cell = block.draw(library)
        library.write_gds(folder / f"{cell.name}.gds")
        print(f"{cell.name}: {folder / cell.name}.gds")
        cells[cell.name] = cell

    library = gdstk.Library()
    cell = core.draw(library, cells)
    library.write_gds(folder / f"{cell.name}.gds")
    print(f"{cell.name}: {folder / cell.name}.gds")


if __name__ == "__main__":
    main()

"""The netlists that a bench run simulated, named from its cells.spice, for the plots' footnotes."""

from pathlib import Path


def netlist_source(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"{cells}: no such file, so the plot cannot name its netlists")
    extracted = [line[1:].split(",")[0].strip() for line in cells.read_text().splitlines()
                 if line.startswith("*") and line.rstrip().endswith(", extracted by the project")]
    if not extracted:
        return "every block from its schematic"
    return (f"{' and '.join(extracted)} extracted (Magic, capacitance only, no well capacitance), "
            "other blocks schematic")


def finish(figure, run, source, out, dpi=100):
    """The run and netlist footnote under the axes, then the PNG."""
    figure.text(0.01, 0.01, f"Run: {run}\nNetlists: {source}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out, dpi=dpi)

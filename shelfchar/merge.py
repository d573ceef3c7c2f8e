import os
from pathlib import Path

from . import kit, liberty
from .liberty import LibertyError


def _source(item, position):
    if isinstance(item, os.PathLike) or (isinstance(item, str) and "{" not in item):
        path = Path(item)
        try:
            return str(path), path.read_text()
        except OSError as error:
            raise LibertyError(f"{path}: {error.strerror}") from None
    return f"text {position}", item


def merge(texts_or_paths, header, generator="shelfchar"):
    templates = {}
    cells = []
    names = set()
    supplies = set()
    for position, item in enumerate(texts_or_paths, 1):
        where, text = _source(item, position)
        try:
            library = liberty.parse(text)
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None
        if library.kind != "library":
            raise LibertyError(f"{where}: top group is {library.kind}, not library")
        if library.attributes.get("delay_model") != "table_lookup":
            raise LibertyError(f"{where}: delay_model is not table_lookup")
        try:
            theirs = kit.header_from_group(library, header.library, header.corner, where, header.model_section)
        except kit.KitError as error:
            raise LibertyError(str(error)) from None
        differences = header.differences(theirs)
        if differences:
            raise LibertyError(f"{where}: header disagrees with {header.name} in {', '.join(differences)}")

        for kind in ("lu_table_template", "power_lut_template"):
            for group in library.find(kind):
                variables = tuple(group.attributes[f"variable_{axis}"]
                                  for axis in (1, 2, 3) if f"variable_{axis}" in group.attributes)
                if group.name in templates and templates[group.name] != (kind, variables):
                    raise LibertyError(f"{where}: template {group.name} differs from an earlier file")
                templates[group.name] = (kind, variables)

        found = library.find("cell")
        if not found:
            raise LibertyError(f"{where}: no cell group")
        for cell in found:
            if cell.name in names:
                raise LibertyError(f"{where}: cell {cell.name} is already in the merge")
            names.add(cell.name)
            for pg_pin in cell.find("pg_pin"):
                supplies.add(pg_pin.attributes.get("voltage_name", pg_pin.name))
            start, end = cell.span
            cells.append("    " + text[start:end])

    if not cells:
        raise LibertyError("nothing to merge")
    lines = liberty.header_lines(header, supplies, templates, generator)
    return "\n".join(lines + cells + ["}", ""])


# KIT MEDIAN
KIT_MEDIAN_BOUND = 0.25  # plain netlists against the kit's tables


def within_kit_median(results, bound=KIT_MEDIAN_BOUND):
    """Cells kept so that the library's median error against the kit stays within bound.

    results maps each cell to its kitref.CellResult. While the pooled median is
    past the bound, the cell with the largest median of its own leaves first
    (ties go by name). Returns the kept names and, per cell left out, the
    pooled median it left at and its own median.
    """
    from . import kitref

    if not results:
        raise LibertyError("no cells to weigh against the kit")
    kept = dict(results)
    left = {}
    while kept:
        pooled = kitref.pool(kept.values())["overall"]["median_abs"]
        if pooled is None:
            raise LibertyError("no cell has a point compared with the kit")
        if pooled <= bound:
            return sorted(kept), left
        own = {base: result.summary()["overall"]["median_abs"] for base, result in kept.items()}
        if any(value is None for value in own.values()):
            raise LibertyError(f"cells without a point compared with the kit: "
                               f"{', '.join(sorted(base for base, value in own.items() if value is None))}")
        worst = min(kept, key=lambda base: (-own[base], base))
        left[worst] = {"library_median": pooled, "median": own[worst]}
        del kept[worst]
    return [], left

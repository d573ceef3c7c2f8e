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


# TEMPLATES

def read_template(group, where):
    label = f"{where}: line {group.line}: template {group.name}"
    variables = []
    while f"variable_{len(variables) + 1}" in group.attributes:
        variables.append(group.attributes[f"variable_{len(variables) + 1}"])
    if not variables:
        raise LibertyError(f"{label} has no variable_1")

    # ABC reads the index sizes of a template and crashes on a template without them
    indices = []
    for axis in range(1, 4):
        try:
            index = liberty.index_values(group, f"index_{axis}")
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None
        if axis <= len(variables) and index is None:
            raise LibertyError(f"{label} has no index_{axis}")
        if axis > len(variables) and index is not None:
            raise LibertyError(f"{label} has index_{axis} but no variable_{axis}")
        if index is not None:
            indices.append(tuple(index))
    return liberty.Template(group.kind, tuple(variables), tuple(indices))


def check_tables(cell, declared, where):
    for table in liberty.tables(cell):
        label = f"{where}: line {table.line}: {table.kind} of {cell.name}"
        template = declared.get(table.name)
        if template is None:
            raise LibertyError(f"{label} names template {table.name}, which the file does not declare")
        for axis in range(1, 4):
            try:
                index = liberty.index_values(table, f"index_{axis}")
            except LibertyError as error:
                raise LibertyError(f"{where}: {error}") from None
            if index is None:
                continue
            if axis > len(template.indices):
                raise LibertyError(f"{label} has index_{axis}, template {table.name} has {len(template.indices)} axes")
            if len(index) != len(template.indices[axis - 1]):
                raise LibertyError(f"{label} has {len(index)} points in index_{axis}, "
                                   f"template {table.name} has {len(template.indices[axis - 1])}")


# MERGE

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

        declared = {}
        for kind in liberty.TEMPLATE_GROUPS:
            for group in library.find(kind):
                if group.name in declared:
                    raise LibertyError(f"{where}: template {group.name} is declared twice")
                declared[group.name] = read_template(group, where)
        for name, template in declared.items():
            if name in templates and templates[name] != template:
                raise LibertyError(f"{where}: template {name} differs from an earlier file")
            templates[name] = template

        found = library.find("cell")
        if not found:
            raise LibertyError(f"{where}: no cell group")
        for cell in found:
            if cell.name in names:
                raise LibertyError(f"{where}: cell {cell.name} is already in the merge")
            names.add(cell.name)
            check_tables(cell, declared, where)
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

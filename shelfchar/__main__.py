import argparse
import os
import sys
from pathlib import Path

from . import cells as cell_specs
from . import kit
from .runner import run_name

DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_LIST = "cells/release1.list"


def built_cells(list_path):
    """Cells of the list that have a description; the others are not built yet."""
    names = cell_specs.read_list(list_path)
    ready = [name for name in names if (cell_specs.CELLS / f"{name}.toml").is_file()]
    return ready, [name for name in names if name not in ready]


def selection(options):
    """(library, cell) pairs of this run, and the listed ones that are not built yet.

    A sample names its pairs; otherwise every library given takes the cells given, or the list's.
    """
    if options.sample:
        if options.cells or options.libraries:
            raise SystemExit("shelfchar: --sample names its own libraries and cells; give no --library or --cell")
        pairs = cell_specs.read_sample(options.sample)
        ready = [(library, base) for library, base in pairs if (cell_specs.CELLS / f"{base}.toml").is_file()]
        return ready, [pair for pair in pairs if pair not in ready]
    libraries = options.libraries or ["hdll", "hd"]
    bases, waiting = (options.cells, []) if options.cells else built_cells(options.list)
    return ([(library, base) for library in libraries for base in bases],
            [(library, base) for library in libraries for base in waiting])


def libraries_of(pairs):
    return list(dict.fromkeys(library for library, _ in pairs))


def command_characterise(options):
    from . import characterise

    pairs, waiting = selection(options)
    if waiting:
        print("shelfchar: not built yet (see signoff/pending): "
              + " ".join(f"{library} {base}" for library, base in waiting))
    grid = characterise.read_grid(options.grid)
    generator = f"shelfchar characterise, run {run_name()}"
    written = characterise.characterise(pairs, options.corner, grid, options.jobs, options.build, generator)
    for path in written:
        print(f"shelfchar: wrote {path}")


def command_merge(options):
    from . import characterise, kitref, merge, validate

    pairs, _ = selection(options)
    for library in libraries_of(pairs):
        header = kit.read_header(library, options.corner)
        folder = characterise.cell_folder(options.build, library, options.corner)
        verdicts = validate.read_verdicts(options.build, library, options.corner)
        bases = [base for one, base in pairs if one == library]
        paths, left_out = [], []
        for base in bases:
            if base not in verdicts:
                raise SystemExit(f"shelfchar: {base} in {library} has no validation verdict; run validate first")
            (paths if verdicts[base]["passed"] else left_out).append(folder / f"{base}.lib")
        for path in left_out:
            print(f"shelfchar: {path.stem} misses its accuracy bound in {library} and is left out of the merge")
        results = {path.stem: kitref.compare_file(path, library, options.corner) for path in paths}
        kept, past = merge.within_kit_median(results)
        for base, figures in past.items():
            print(f"shelfchar: {base} takes the {library} median against the kit to "
                  f"{figures['library_median'] * 100:.1f}% (its own {figures['median'] * 100:.1f}%), past "
                  f"{merge.KIT_MEDIAN_BOUND * 100:g}%, and is left out of the merge")
        paths = [path for path in paths if path.stem in kept]
        if not paths:
            raise SystemExit(f"shelfchar: no cell of {library} can be merged")
        target = Path(options.build) / "liberty" / f"{kit.library_name(library)}__{options.corner}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        generator = f"shelfchar merge of {len(paths)} per-cell files, run {run_name()}"
        target.write_text(merge.merge(paths, header, generator=generator))
        print(f"shelfchar: wrote {target}")


def command_validate(options):
    from . import validate

    missed = validate.main(selection(options)[0], options.corner, options.build, options.jobs, options.reports,
                           run_name())
    if missed and not options.keep_going:
        sys.exit(1)


def command_crosscheck(options):
    from . import crosscheck

    sys.exit(crosscheck.cli(selection(options)[0], options.corner, options.build, run_name()))


def command_datasheet(options):
    from . import datasheet

    for library, base in selection(options)[0]:
        print(f"shelfchar: wrote {datasheet.write(library, options.corner, base, options.build)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shelfchar")
    parser.add_argument("--build", default=os.environ.get("SHELFCHAR_BUILD", "build"))
    parser.add_argument("--corner", default=DEFAULT_CORNER)
    parser.add_argument("--library", dest="libraries", action="append", help="hdll or hd (repeat for both; default both)")
    parser.add_argument("--list", default=DEFAULT_LIST)
    parser.add_argument("--cell", dest="cells", action="append", help="a cell of the list (repeat for more)")
    parser.add_argument("--sample", help="a fixed sample list of library and cell pairs, in place of the others")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise")
    characterise.add_argument("--grid")
    characterise.set_defaults(run=command_characterise)

    validate = commands.add_parser("validate")
    validate.add_argument("--reports", default="reports")
    validate.add_argument("--keep-going", action="store_true", help="record misses without a failing status")
    validate.set_defaults(run=command_validate)

    merge = commands.add_parser("merge")
    merge.set_defaults(run=command_merge)

    crosscheck = commands.add_parser("crosscheck")
    crosscheck.set_defaults(run=command_crosscheck)

    datasheet = commands.add_parser("datasheet")
    datasheet.set_defaults(run=command_datasheet)

    options = parser.parse_args(argv)
    os.environ["SHELFCHAR_BUILD"] = options.build
    options.run(options)


if __name__ == "__main__":
    main()

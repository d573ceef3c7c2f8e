# shelfchar

shelfchar characterises standard cells of the open sky130 PDK from the kit's own transistor netlists and writes NLDM Liberty for them. Each cell is characterised in sky130_fd_sc_hdll and in its sky130_fd_sc_hd twin at a named corner. Every arc is simulated with ngspice on a sparse set of grid points, a model built on the inverter delay equation is fitted to those samples, and every delay, transition and energy table is filled from the fit. A delay or transition table's index gains points where the table, read between its points as OpenSTA reads it, would miss the fit. Constraints (setup, hold, recovery, removal and minimum pulse width) are bisected at every point of their own index, which is dense enough that a table read between its points as OpenSTA reads it holds the constraint bound. Points that no table was built from, on index points and between them, are simulated as well and the written tables are held to them.

The first release covers dfrtp_1, dfstp_2, sdfrtp_1, dlrtp_1, a21oi_2 and inv_8 at tt_025C_1v80. At present inv_8, a21oi_2, dfrtp_1, dfstp_2 and dlrtp_1 are built, the flip-flops and the latch with their delay arcs, energy, capacitance, leakage, and setup, hold, recovery, removal and minimum pulse width by bisection. Every constraint is bisected from two histories of the state before its edges, the held state's operating point and a preamble that sets it 0.3 ns before, and the latch's also from a third, in which RESET_B is asserted and released before that preamble. The largest is written. sdfrtp_1 is not built yet. Everything still missing is listed, with its reason, in `signoff/pending`.

## Use

On a machine with the tools below, these two commands do all the set-up:

    make                        # characterise the cell list in both libraries, write Liberty and datasheets
    make test                   # the whole release: unit tests, make, own checks, then signoff on both libraries
    make test SAMPLE=ci         # the same on CI's fixed sample, cells/ci.sample

`make` creates a Python 3.11 virtual environment in `.venv` with the project and its test extras, then writes:

| Output | Path |
|---|---|
| per-cell Liberty, a complete library each | `build/cells/<library>/<corner>/<cell>.lib` |
| merged Liberty | `build/liberty/<library>__<corner>.lib` |
| datasheet with R_eq and C_int per edge | `build/datasheets/<library>/<cell>.md` |
| accuracy report at the validation points | `reports/accuracy_<library>_<corner>.md` |

`make release-run` empties the build folder, runs the whole `make test` and records it in `reports/release_run.md` (date, commit, cores, wall time, each signoff run's last line, each library's validation summary, where the time went, and the whole first release projected from the measured cost a point). A release is cut only from such a run at the released commit, and any later change to the method makes the record stale.

`make bench` sweeps the full grid of one arc of every kind (inv_8 A to Y, a21oi_2 B1 and A1 to Y, dfrtp_1 CLK to Q and RESET_B to Q, dfstp_2 SET_B to Q, dlrtp_1 D to Q and GATE to Q) in both libraries, judges the candidate bases, and the tables as written from the adopted one, at every grid point the fit did not see, writes `reports/basis_study.md`, and prints the runs and core seconds of the sparse method against the full sweep and the sample seconds of every built cell. It then bisects every two-axis constraint table of dfrtp_1 in both libraries on a 17 by 17 grid and each pulse width at 33 transitions, judges the candidate constraint forms and pulse indices, searches for the levels the written two-axis index needs to hold the bound between its points and checks that the grid spec holds exactly those, bisects the 5 by 5 base again with its confirmation at a 1 ps largest step, projects the size of sdfrtp_1's per-cell file from the dfrtp_1 samples, compares every passing end with the report it replaces, reruns what `make` bisects in a cache of its own to count the runs and core seconds of each point, and writes `reports/constraint_study.md`. Last, it bisects every constraint kind of every built flip-flop and latch from both histories at the kit's own constraint levels, writes `reports/history_study.md`, and writes `grids/histories.toml`, which lets `make` drop the held-long history only for a kind whose two histories stayed within 0.5 ps at every point. `JOBS=N` sets the number of worker processes (default: the number of cores). Samples are cached under `build/cache/` by a hash of their deck, so a second `make` simulates nothing that has not changed.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with libngspice | every simulation |
| the sky130A PDK and sky130_fd_sc_hdll under `$PDK_ROOT` | models, netlists, shipped Liberty headers and LEF |
| OpenSTA (`sta`) | reading every per-cell Liberty file |
| Yosys | reading the merged Liberty (through `signoff`) |
| ABC as Yosys ships it (`yosys-abc`) | reading every per-cell and merged Liberty file as Yosys maps logic through it |
| `signoff` | the project's sign-off |
| Python 3.11, NumPy, SciPy, pytest | the characteriser and its tests |

`signoff` is the sign-off tool the project needs. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows of `signoff/pending`, and is not signed off. A table whose model misses its bound is left out of the per-cell files and listed in `signoff/pending` as `shelfchar:arc:CELL/PIN/TIMING_TYPE/TABLE` with its measured error. `python -m shelfchar.pending`, which CI runs after `make test`, fails while a per-cell file of the build folder (`--build`, default `build`) still holds a listed table. An input whose own internal_power group the files lack stands there as `shelfchar:pin_power:CELL/PIN`, and the same command fails while a file still holds that group. An R_eq or C_int that misses its second method stands there as `shelfchar:crosscheck:CELL/FIGURE/RELATED_PIN/TIMING_TYPE/EDGE`, and `make crosscheck` prints it as a listed miss and fails once it passes.

The whole release (`make test`) builds every cell of `cells/release1.list` in both libraries and runs `signoff run signoff/hdll.toml` and `signoff run signoff/hd.toml` on it. CI builds the fixed sample that `cells/ci.sample` names (inv_8, a21oi_2 and dfrtp_1 in hdll, inv_8 and a21oi_2 in hd) and signs it off with `signoff/hdll_ci.toml` and `signoff/hd_ci.toml`, which name exactly those cells, include the same locked limits and have names of their own, so the pending rows of the whole release do not stand under them. sdfrtp_1, dfstp_2, dlrtp_1 and the flip-flops of hd are built by the release run only, because every constraint is bisected from two histories, the latch's from three, and CI on two cores would take more than 45 minutes with them. Nothing but that list chooses what CI builds. Before signoff, `make test` reads every per-cell Liberty file with OpenSTA (`make readcheck`) and every per-cell and merged file with ABC's `read_lib` (`make abccheck`). ABC refuses to map with a library of fewer than three cell classes, and every per-cell file and, for now, both merged libraries are such; `abccheck` tolerates that refusal and prints it against the file, and fails on a crash, an error line, a time-out or output it cannot read. Each stage of `make test` prints its wall time.

## Layout

| Path | Holds |
|---|---|
| `shelfchar/` | the package; deck templates in `shelfchar/decks/` |
| `cells/` | the release list, CI's sample list and one description a cell (pins, functions) |
| `grids/` | grid specs |
| `sta/` | Tcl for OpenSTA |
| `signoff/` | signoff configurations, their locked limits, and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/fixtures/` files taken from elsewhere, `tests/faults/` planted faults |
| `doc/` | design review and method notes |
| `reports/`, `liberty/samples/` | committed short reports and small Liberty samples |

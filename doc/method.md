# Characterisation method

We characterise each cell from the kit's own netlist with the kit's combined device models (`libs.tech/combined/sky130.lib.spice`, the section named by the corner's prefix). The hd netlist is used as written. The hdll CDL is converted so that every transistor becomes an instance of its `sky130_fd_pr__` subcircuit, with `topography`, `area` and `perim` dropped and the sizes left in microns. This is the circuit that `signoff` simulates too.

## Stimulus and measurement

Thresholds, derate, units, supplies and operating conditions come from the header of the shipped Liberty file of that library and corner. Nothing of the kind is typed into the code.

- An input edge is a straight rail-to-rail ramp lasting `slew * slew_derate_from_library / (upper - lower)`, which is 1.25 times the index in hdll and 1.67 times in hd.
- Delay runs from the input crossing `input_threshold_pct_*` to the output crossing `output_threshold_pct_*`.
- Transition is the time between the output's slew thresholds divided by the derate.
- The load is an ideal capacitor on the output.
- Internal energy of an output edge is the supply energy from VPWR and VPB over the edge's window, less the leakage over the window (the supply power at its settled end), less `C * VDD^2` when the output rises.
- Pin capacitance is the charge into the pin over its swing, at the middle slew and load of the kit's index, for each edge.
- Leakage is the supply power at the DC operating point of each input state with `gmin` at 1e-15, and `cell_leakage_power` is the mean over the states.

One arc sample is one transient in which the related pin rises, the cell settles, and the pin falls. It gives both output edges. Every sample is one complete batch deck rendered from `shelfchar/decks/cell.sp`. The deck's text, which carries a digest of the model files and the netlist, is hashed with SHA-256 and the hash keys a small JSON cache file of the measured figures. A cell's uncached samples run in one libngspice session, where the circuit is loaded once and each sample sets its sources, load and options by `alter` and `option`. Integration is gear with `reltol=1e-3`, `trtol=0.15` and a maximum step of a twentieth of the input ramp (between 0.1 and 20 ps). With the default `trtol` of 7, ngspice failed on some runs with "timestep too small" at the final time point, and a quarter of the maximum step moved transitions by up to 2%. With 0.15 a quarter of the step moves delays and transitions by at most 0.5% (hdll inv_8, eight points).

## Tables from sparse samples

Delay and transition tables use the kit's index for the cell with the geometric mean inserted in every interval, 13 by 13. Energy tables stay on the kit's 7 by 7 index. The sample design and the delay basis come from the study in `reports/basis_study.md`. Validation points are fixed by `shelfchar/plan.py` and are never fitted.

Where an arc has several sensitising side states, each state is fitted, and the written delay at each grid point is that of the slowest state, with that state's transition.

## Checks of our own

| Check | Bound | Code |
|---|---|---|
| delay and transition at the validation points, read from the written per-cell file | 5% or 2 ps, the worst point | `shelfchar/validate.py` |
| internal energy at the validation points | 2 fJ per edge, absolute | `shelfchar/validate.py` |
| R_eq per edge against two step-input runs at the two largest kit loads | 20% | `shelfchar/crosscheck.py` |
| C_int per edge against the unloaded step delay over 0.69 R_eq from the same runs | 30% | `shelfchar/crosscheck.py` |
| internal energy at one point against ngspice's own `meas ... integ` of the same deck | 10% or 2 fJ | `shelfchar/crosscheck.py` |
| leakage of each state against the supply current after a long transient | 10% | `shelfchar/crosscheck.py` |
| every per-cell Liberty file read by OpenSTA | no warning, error or crash | `shelfchar/readcheck.py` |

A cell that misses the validation bound is left out of the merged library and is listed by name in `signoff/pending` with its measured error.

## Rules for parts not built yet

- Input pin energy is measured on a transition of the pin that leaves the output still (CLK with D equal to Q). The output arc's energy for the same edge and slew then has the pin's energy subtracted, because a power tool adds the pin table at every clock edge and the output table at every edge that switches Q. The sum of both tables is checked against one simulated clock edge that switches Q.
- The hdll against hd comparison evaluates both libraries at equal physical input ramps and loads. Each output transition, ours and the kit's, is multiplied by its own library's `slew_derate_from_library` before the ratio is taken, so that the ratios compare physical transition times. Its test uses two headers with unequal derates.

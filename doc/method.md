# Characterisation method

We characterise each cell from the kit's own netlist with the kit's combined device models (`libs.tech/combined/sky130.lib.spice`, the section named by the corner's prefix). The hd netlist is used as written, except that Magic's internal net names lose their trailing `#` (spelt `_h`), because ngspice reads `#` as the mark of a branch current once such a net is saved. The hdll CDL is converted so that every transistor becomes an instance of its `sky130_fd_pr__` subcircuit, with `topography`, `area` and `perim` dropped and the sizes left in microns.

The hdll CDL gives the pass devices of its flip-flops and latches as `nfet_01v8` at 0.36 um, and the narrowest bin of that model in the combined file is 0.42 um, so ngspice finds no model for them. The hd netlist gives the same devices as `special_nfet_01v8`, whose bins start at 0.36 um, and the conversion does the same for any narrower `nfet_01v8`. The converted subcircuit of every cell is written to `build/netlists/<library>/<cell>.sp`, and `signoff/hdll.toml` points signoff at it for each hdll cell that needs the change, so both simulate the same circuit. The kit's own CDL cannot be simulated as it stands, which is a finding on the kit.

## Stimulus and measurement

Thresholds, derate, units, supplies and operating conditions come from the header of the shipped Liberty file of that library and corner. Nothing of the kind is typed into the code.

- An input edge is a straight rail-to-rail ramp lasting `slew * slew_derate_from_library / (upper - lower)`, which is 1.25 times the index in hdll and 1.67 times in hd.
- Delay runs from the input crossing `input_threshold_pct_*` to the output crossing `output_threshold_pct_*`.
- Transition is the time between the output's slew thresholds divided by the derate.
- The load is an ideal capacitor on the output.
- A combinational arc's related pin rises in one run and falls in a second, and each run starts from the operating point of the level before its edge. A node between two transistors that are both off keeps its charge for microseconds, so a second edge in the same run would start from a history that the settle window sets. On a21oi_2 A1 to Y, where Y rises through the PMOS stack, the stack node left after Y fell made the rise transition at 428.62 ps and 0.5 fF 81.6 ps with the falling ramp 0.3 ns after the end of the rising one, 77.8 ps 10 ns after it, and 74.51 ps from the operating point (hdll, a probe with the characteriser's own decks, not kept as a report).
- Internal energy of an output edge is the energy drawn from VPWR and VPB over the edge's window, less `VDD * C * (v_end - v_start)` of the output when it rises, which is the charge that went into the load.
- An input's own energy is measured where its edges leave every output still, at the smallest load of the delay index: the pin toggles away from its resting level and back, each edge with a window of its ramp and 1 ns. An output stays where it never reaches the threshold of an edge away from its level and ends each window within 10% of that level. A combinational cell starts from its operating point with the pin low, so the rise comes first. The input couples to the output through the gate to drain capacitance, and on a21oi_2 at the fastest input and 0.5 fF that pulse reaches 0.196 V (hdll, A1 rising with A2=B1=0, the characteriser's own deck), short of the threshold.
- Pin capacitance is the charge into the pin over its swing, at the middle slew and load of the kit's index, for each edge.
- Leakage is the supply power at the DC operating point of each state with `gmin` at 1e-15, and `cell_leakage_power` is the mean over the states.

No leakage is taken off the energy of a window. Each window closes once the output is within 1% of its rail, while the load is still charging, so the supply power at its end is no leakage and taking it off would be wrong by several fJ at heavy loads. The cells leak below 100 pW, which over a window of at most 50 ns is below 0.01 fJ.

Every sample is one complete batch deck rendered from `shelfchar/decks/cell.sp`. The deck's text, which carries a digest of the model files and the netlist and a method number for the measurement, is hashed with SHA-256 and the hash keys a small JSON cache file of the measured figures. A cell's uncached samples run in one libngspice session, where the circuit is loaded once and each sample sets its sources, load and options by `alter` and `option`. Integration is gear with `reltol=1e-3` and `trtol=0.15`.

### Windows and time steps

Each window is sized from the cell's own drive. Before its samples, a cell session runs drive probes: every delay arc in its first side state at the smallest slew, at the lightest and the heaviest load, each starting with a 1 ns window that is doubled until the output settles. The settle time of a sample at load C is then the probes' settle time interpolated in C, times 1.5, plus 0.1 ns. A sample whose output has not finished its edge when the window closes (it never crosses a threshold, or it is not within 1% of its rail) is run again with the window doubled, at most four times, and then the sample is an error that names its deck. Every window that was too short is kept in the cache as such, so a later run goes straight to the longer one. No figure is ever written from an unsettled run. An output that stays within 10% of its starting rail from the input crossing to the end of the window has not started its edge at all, and that edge never came. The characterisation stops on it as an error, and the validation counts it as a miss of the arc that claims the edge.

The largest time step is a twentieth of the measured input ramp or a five-hundredth of the settle window, whichever is larger, and at least 2 ps and at most 20 ps. A transient whose stop time over its largest step passes 200,000 is refused with the name of its deck. Against a step of a twentieth of the ramp (0.63 ps and 0.83 ps at the 10 ps index), a 2 ps step moved delays by at most 0.05 ps and transitions by at most 0.1 ps on hdll dfrtp_1 CLK to Q, hd inv_8 and hd a21oi_2 B1 at the four corners of the grid (a probe run with `ngspice-45`, not kept as a report).

### Flip-flop testbench

A stored value is set by a preamble in the same transient: the data inputs start at levels that load the wanted value, the asynchronous pins start released, and one active clock edge (at the 10 ps index) stores it. Every later data or preamble edge is followed by 0.3 ns of quiet before the next clock edge.

| Sample | Sequence after the preamble | Measured |
|---|---|---|
| clock to output | data to the state that makes Q rise, clock edge, clock back, data to the state that makes Q fall, clock edge | both Q edges |
| clear or preset | side state set, then the asynchronous pin asserts against a stored value that it must change | the forced Q edge |
| input pin | side state set, the pin toggles away from its resting level and back | energy and charge of both edges; Q must stay as for every input's own energy |
| held state | the state's levels, held 2 ns | every node's voltage |

The side states of each arc come from the ff group. The clock-to-output arc pairs every data state that loads a 1 with one that loads a 0. A clear or preset arc is sampled in every combination of the other inputs with the other asynchronous pins released. An input pin's own energy is the mean over the states that leave every output still: for the clock, the states in which next_state equals the stored value; for a data pin, either clock level and stored value; for an asynchronous pin, the forced value.

The leakage of a stored state is not read from a transient. A node between two transistors that are both off drains for microseconds, and a transient average of a few picoamperes is lost in the solver's own error. Each state is entered and held in a transient, and its node voltages at the end start an operating point of that state, one instance per state in a single deck with `.nodeset` on every internal net. An operating point whose outputs leave their stored levels is an error.

### Latch testbench

The latch dlrtp_1 has a testbench of its own, because an open latch passes every data edge to Q. Its preamble opens GATE with D at the wanted value and closes it again, so the value is stored by the closing edge. Entering a state moves GATE and the data a quiet time (0.3 ns) apart, closing GATE before the data moves and opening it after, so that no data edge races the enable. A state with GATE high is a state only where D equals the stored value.

| Sample | Sequence after the preamble | Measured |
|---|---|---|
| D to Q (transparent) | GATE high and RESET_B high from the start, D rises in one run and falls in another, each from its operating point as for every combinational arc | both Q edges |
| GATE to Q | GATE closed, D to the value that makes Q rise, GATE opens, GATE closes, D to the other value, GATE opens | both Q edges |
| clear | GATE to its side level, then D, then RESET_B asserts against a stored 1; with GATE high and D high RESET_B is then released and the open latch takes D again | the clearing fall, and the release's rise where the latch is open |
| input pin | as for the flip-flop, in the states that leave Q still | energy and charge of both edges |
| held state | the state's levels, entered in that order, held 2 ns | every node's voltage |

The clear arc is sampled with GATE low at either D and with GATE high and D high, never with GATE high and D low, whose Q is already 0. Its rise tables hold the release through the open latch, the one state that makes that edge, as the kit's clear group does. The data arc's energy is written less D's own energy of the same edge, as for the clocked arcs. D's own energy is measured with GATE low, RESET_B's in the states whose release leaves Q at 0, and GATE's with D at the stored value. Leakage is written for the ten states of the kit: each holding state with either stored value, each open state with Q at D, and each cleared state.

## Tables from sparse samples

Delay and transition tables are sampled on the kit's index for the cell with the geometric mean inserted in every interval, 13 by 13, the grid on which the fit points and the check points lie. Energy tables stay on the kit's 7 by 7 index. The sample design and the delay basis come from the study in `reports/basis_study.md`. Validation points are fixed by `shelfchar/plan.py` and are never fitted.

OpenSTA reads a table between its index points by linear interpolation in both axes. Where an output falls before the input's midpoint, at slow inputs, cell_fall bends too sharply for the 13 by 13 grid: on that grid alone hd inv_8's table reads 17.56 ps at 1217.4 ps and 16.553 fF, where the characteriser's own deck gives 19.71 ps, and direct runs at the four grid points around it, read the same way, give 17.48 ps (a sweep with the characteriser's own decks on the samples of 04e9b87, not kept as a report). So each timing group's written index gains points where its tables need them (`plan.refine_index`). The tables as written are read between index points at a quarter, a half and three quarters of every interval in both axes and compared with the fit itself there. While the worst share of the delay bound exceeds one half, the log midpoint of that interval pair's slew interval, load interval or both is inserted, whichever leaves the smallest worst share, at most four points an axis. An insertion that does not lower the worst share is not made, as at a jump in a transition table where the written side state changes, which more points only narrow. The other half of the bound is left to the fit's own error. The samples and the fit do not change. The record beside each per-cell file lists each timing group's inserted points and the worst share left. In the release run at f1fbd5f (`reports/release_run.md`), hd inv_8 A to Y gained slews of 801.8 and 1217.4 ps and loads of 8.761, 16.553, 31.277 and 59.098 fF (15 by 17), hdll inv_8 A to Y 1217.4 ps and 7.61 fF (14 by 14), and hd a21oi_2 B1 to Y 1217.4 ps and 4.002 fF (14 by 14). No other timing group gained a point. The largest share left is 0.52, on hdll dfstp_2 SET_B to Q, where no insertion lowers it. At the validation's points between index points that run came to at most 0.62 of the bound in hd (dlrtp_1 RESET_B to Q fall_transition at 1217 ps and 6.982 fF) and 0.45 in hdll.

| Arc class | Delay and transition fit points | Energy fit points |
|---|---|---|
| combinational | 7 by 7 lattice (every other grid level), 49 | inv_8: every kit point but the 4 check points, 45; a21oi_2: as for clock to output, 38 |
| clock to output | 5 by 5 lattice, 23 | every kit point but the check points at a slew with input pin samples (kit slews 0, 1, 2, 3, 5 and 6), 38, with 36 runs more than the delay lattice |
| clear and preset | 7 by 7 lattice, 49 | as for clock to output, 38 |
| latch D to Q | as combinational, 49 | as for clock to output, 38 |
| latch GATE to Q | as clock to output, 23 | as for clock to output, 38 |

The energy of a clock-to-output arc was first fitted on 9 kit points, and the written hdll dfrtp_1 fall_power missed by 2.4 fJ at 650 ps and 0.5 fF, between the four check points, so every arc now fits its energy on all the kit points.

A delay or transition table whose samples fill a lattice (every 7 by 7 design) is the basis fit plus the fit's residuals at the samples, read between lattice levels bilinearly in the logarithms of slew and load. The table then takes each sample's own value, and the basis gives the shape between samples, where the basis alone can miss a surface such as a clear arc's fall transition at slow inputs and light loads. In `reports/basis_study.md` the basis alone comes to 1.05 of the bound on hdll a21oi_2 A1 to Y rise_transition at 185.9 ps and 0.5 fF, and the table written from it to 0.89 there. The step law and its readings (R_eq and C_int in the datasheets and the second method) stay the basis fit's. The 5 by 5 design leaves two check points out of its lattice and keeps the basis fit.

Where an arc has several sensitising side states, each state is fitted. The states are ordered by how many delay samples each is the slowest at, most first. At each grid point the written state is the first in that order whose fitted delay lies within a quarter of the bound (5% or 2 ps) of the largest fitted delay there, and its delay and its own transition are written. States whose delays differ by less than the fit's error, as the clear arcs' do while their fall transitions differ by more than the bound, so keep one state along the table. A state that is slower by more than the quarter bound is still written where it is slower. The record beside each per-cell file names the written state at every grid point, and the validation holds each transition entry to that state. Energy is the mean over the states.

Every input with states that leave every output still has energy of its own, the mean over those states, in an internal_power group without related_pin: every input of the flip-flops and the latch, and a21oi_2's A1 and A2 (the other A low, or B1 high) and B1 (A1 and A2 high). An inverter's input moves its output at every edge and has none. The energy of an arc whose related pin has energy of its own is fitted and written less that energy of the same input edge and slew, because a power tool adds the pin table at every pin edge and the output table at every edge that switches the output, so such an edge is counted once. The input pin tables are one-dimensional in the pin's transition, fitted as `internal + short_circuit * s * ln(1 + s / tau)` on four of the seven kit slews and checked at two others. In the release run at f1fbd5f a21oi_2's own tables came within 0.04 of the 2 fJ bound at their check points (hdll A2 rise_power at 650.7 ps, -7.691 fJ against -7.770 fJ) and within 0.057 at the 24 cases of `tests/cases/pin_energy_cases.toml` (hdll A1 rise_power at 10 ps, -7.623 fJ against -7.510 fJ), and its arc tables, written less them, within 0.12 (hd A1 to Y rise_power at 650.7 ps). The written fall of a still input is the one that follows its rise 1 ns later. After a long time high a node of the PMOS stack of a21oi_2 has leaked up to the supply, and B1's fall then draws 4.3 fJ (hd) and 4.8 fJ (hdll) where 2.5 and 3.0 fJ are written (own decks of the review of this change, each instance on supplies of its own), 0.92 and 0.90 of the bound.

### Pin limits

Every pin has `max_transition` at the last slew of the delay index (1.5 ns). An output's `max_capacitance` is the largest load, at most the last of the index, up to which every rise_transition and fall_transition table on the pin stays within the output's max_transition for each related transition from zero to the related pin's max_transition, because at the last load the hd dfrtp_1 CLK to Q rise transition reaches 1.84 ns. The tables are read as written (five digits) and as OpenSTA reads them, bilinear and extrapolated linearly past the index. A bilinear surface peaks at a corner of its cell, so it is enough to follow the table in load, where it is piecewise linear, at zero, at each slew index point below the related limit and at that limit. The first load past the output's limit on any of these lines, least over the tables, is written rounded down to five digits. A table past the limit by the first load is an error. Values within one part in 1e9 of the limit count as at the limit, to absorb the rounding of numbers read back in SI units.

## Constraints by bisection

A constraint is the smallest skew at which the cell still works, found by bisection on pass or fail runs (`shelfchar/bisect.py`). Every skew is signed so that a larger one is safer. A cell's constraints run in one session for each kind (setup, hold, recovery and removal) and one for each pin with a pulse width.

| Constraint | Skew | Run passes when |
|---|---|---|
| setup_rising | clock crossing less data crossing | Q takes the new value, ends within 10% of its rail, and clock-to-Q is at most 1.10 times the reference |
| hold_rising | data crossing less clock crossing | Q takes the value captured before the data edge, ends within 10% of its rail, and clock-to-Q is at most 1.10 times the reference |
| recovery_rising | clock crossing less RESET_B release | as setup, with D at the value that changes Q from its cleared level |
| removal_rising | RESET_B release less clock crossing | Q never crosses the output threshold and ends within 10% of its cleared level |
| min_pulse_width on CLK | width at the input threshold, high or low, storing a 1 and storing a 0 | as setup, with clock-to-Q taken from the edge that stores |
| min_pulse_width on RESET_B | width of the low pulse, with CLK low and with CLK high | Q crosses to its cleared level within 1.10 times the clear delay of a 5 ns pulse, and ends within 10% of it |
| setup_falling (latch) | GATE fall crossing less D crossing | Q takes D, D to Q is at most 1.10 times the open latch's own D to Q, and Q ends within 10% of its rail after GATE closes |
| hold_falling (latch) | D crossing less GATE fall crossing | Q keeps the value it had when GATE closed, never crosses the output threshold and ends within 10% of it |
| recovery_falling (latch) | GATE fall crossing less RESET_B release | Q takes D (high), RESET_B to Q is at most 1.10 times the open latch's own RESET_B to Q, and Q holds after GATE closes |
| removal_falling (latch) | RESET_B release less GATE fall crossing | Q stays cleared, never crosses the output threshold and ends within 10% of 0 |
| min_pulse_width on GATE (latch) | width of the high pulse, storing a 1 and storing a 0 | Q takes D from the opening edge, at most 1.10 times the reference, and holds after GATE closes |
| min_pulse_width on RESET_B (latch) | width of the low pulse, with GATE low | Q crosses to 0 within 1.10 times the clear delay of a 5 ns pulse and ends within 10% of it; with GATE high D would undo the clear on release |

A latch has no clock-to-Q at its closing edge, so its setup and recovery take the pushout on D to Q and on RESET_B to Q, measured from the constrained edge with GATE closing 5 ns later, and the run must end with Q holding the new value after GATE has closed. Its hold and removal keep the output still and take their windows from the setup and recovery references.

The state before the measured edges (the stored value, the side state, the data level before the constrained edge, the asynchronous pin asserted, the clock at its far level before a low pulse) is set once, not at every run. A start run simulates the flip-flop preamble and those preparing edges and ends where the measured edges would begin, 0.3 ns after the last of them, as the runs of the first landing did. Its node voltages then start every check run of the point: each internal net and output is pulled to its held voltage through a 1 S behavioural source while the operating point is solved, the pull is let go over the first 2 ps, and from then on its current is exactly zero, so only the cell's own netlist moves. The measured edges begin 50 ps later. A start run is made once a session for each start state and setting. A check run whose Q does not sit at the stored value when the measured edges begin is an error, not a fail.

The reference is clock-to-Q (RESET_B to Q for the RESET_B pulse) at the same related transition and the smallest load of the delay index, with the skew 5 ns on the passing side, started from the held state like every run. The reference is measured once a session for each timed pin and its transition, output edge, side state, load and setting: a low clock pulse takes the reference of the high pulse that stores the same value, whose capture is at the same active edge. Where the other pin's edge comes after the measured one (a flip-flop's hold, where D moves 5 ns after the clock, and every latch constraint, where GATE closes 5 ns after the timed edge), its transition leaves the key. On dfstp_2 the hold references shared so gave check runs whose decks are those of the per-point references, so the cache answered them. Before a flip-flop's setup, recovery and removal the constrained edge comes first, and its transition stays in the key although the edge is 5 ns away. A 1.5 ns release of RESET_B 5 ns before the clock still moves clock-to-Q by 0.17 ps (hdll, CLK at 10 ps) to 0.43 ps (hd, CLK at 1.5 ns), and recovery is so flat near its boundary that a reference shared across constrained transitions moved its passing ends by up to 3.3 ps. Removal has no delay of its own to measure, so its window takes recovery's reference. A run's window is fixed at its last input crossing plus five reference delays, and a Q that has not settled by then is a fail. A pulse is a triangle at the index's ramp rate in each direction, cut flat at the rail where it is wide enough, so every width from zero can be drawn and zero width touches the threshold without crossing it.

The bracket starts at the prediction plus and minus 2 ps, or at -1 ns and 2 ns for the first point of a table. The plan's 10 ps was set when predictions came from a smooth fit of a few points. On the dense grid a point is read from its bisected neighbours, and a replay of every bisected table of the release run at b87a646 (the passing ends and the predictions as the run made them) needs 7.0 to 7.4 normal runs a point from plus and minus 2 ps, against 8.4 to 8.6 from 10 ps, 7.3 to 7.5 from 4 ps and 7.4 to 7.6 from 3 ps. A 4 ps bracket reaches the 0.5 ps resolution in three halvings, and a miss costs one doubling each time. A two-axis table is bisected coarse to fine, the kit's 3 by 3 first and then each depth of log midpoints, and a point's prediction is the table read bilinearly from the bisected rectangle around it. Where no rectangle is bisected yet, the prediction is the nearest bisected point until six are known, then a smooth fit of them (`root_quadratic_both`), which only centres the bracket. A pulse width's first point starts at 0 and 2 ns. A bracket that does not pass at its upper end and fail at its lower end is doubled toward the missing side, at most eight times, and then the point is an error that names it. It is halved until it is at most 0.5 ps wide. Both ends are then run again at the confirmation setting (reltol 1e-4 and a largest step of 5 ps, a quarter of the normal 20 ps), from a start run and with a reference of that setting, in the same session, and where the ends do not fail and pass the bracket is formed and halved once more at that setting. The passing end is written. The form study bisects every point again with its confirmation at a 1 ps largest step and narrows both confirmed brackets to 1/16 ps at their own setting before it compares them, because two bisections whose boundaries fall either side of one bracket edge differ by a whole final bracket (0.31 ps from a 20 ps bracket). The normal runs take a 20 ps largest step because the edges' breakpoints and the truncation error set the steps where anything moves. At the 10 ps and 1.5 ns transitions, steps of 2 to 20 ps moved clock-to-Q near the setup boundary by at most 0.01 ps (a probe run on hdll, not kept as a report). In the study's run of 2026-12-21 07:15 UTC the refined ends of the two settings agree within 0.078 ps at every one of 768 points, and every passing end lies within 0.67 ps of the first landing's, which simulated the preamble in every run and took a reference of its own at every point.

A bisected point of dfrtp_1 costs a median of 2.1 core seconds, on the two-axis tables and the pulse widths alike, and at most 4.2, its share of the start runs and references included and model load left out, in the budget of the study run of 2026-12-21 10:51 UTC (`reports/constraint_study.md`, Budget). A point takes about 12 runs of its own, two of them at the confirmation setting. A library of dfrtp_1 now bisects 642 points in the characterisation (90 for each two-axis table and 17 for each pulse-width state) and 48 in the validation, 1,439 (hdll) and 1,451 (hd) core seconds in that run, where the 15-point fit of the run of 07:15 UTC bisected 192 and 36 points in 476 and 470 core seconds.

In the release run at d691ce7 (`reports/release_run.md`), with the 2 ps bracket, a bisected point of the characterisation cost 1.52 (hdll) and 1.48 (hd) core seconds on dfrtp_1, 1.97 and 2.13 on dfstp_2 and 0.82 and 0.84 on dlrtp_1. dfstp_2 takes as many runs a point as dfrtp_1, but each of its runs costs more, and each run of the latch costs less than one of dfrtp_1.

Bisecting both histories doubles the points, and the latch's third history (Histories, below) adds half as much again to the latch. In the release run at f1fbd5f (`reports/release_run.md`, 8 workers), a flip-flop bisected 1,284 points a library and the latch 1,773 (hd) and 1,791 (hdll), at 1.16 (hdll) and 1.18 (hd) core seconds a point on dfrtp_1, 1.60 and 1.55 on dfstp_2 and 0.67 and 0.59 on dlrtp_1, and the characterisation took 1,479 s of the run's 37 min 34 s, with a run of the unit tests and two ngspice runs of a probe on the machine's other cores for part of it. The held-long sessions pay two model loads more than the others, one for their operating-point deck and one to load the cell again. CI's sample under `taskset -c 0,1` with hdll dfrtp_1 and dlrtp_1 took 3,445 s for `make test SAMPLE=ci` at 4951464, so CI now builds dfrtp_1 as its only sequential cell, and dfstp_2 and dlrtp_1 are built by the release run only until a sparse design cuts the points a table. Without dlrtp_1, CI at e5f6d0d took 2,360 s for `make test SAMPLE=ci` and 39 min 51 s in all, beside a release run on the other six cores.

### Histories

A constraint depends on how long the state before its measured edges has been held, and on what came before it. Nodes that an asserted pin or a closed latch isolates keep their charge far longer than a run, so the start run above, which sets the state 0.3 ns before the measured edges, gives only one bound. Every constraint is therefore bisected from two histories, the latch's from a third as well, and the largest passing end is written at each point.

| History | Bisected for | Check runs start from |
|---|---|---|
| held briefly | every constraint | the end of the start run, as above |
| held long | every constraint | the operating point of the same held state (inputs at the start run's final levels, `gmin` 1e-15, every internal net and output seeded by `.nodeset` from the start run's end) |
| after a clear | every constraint of the latch | the end of a start run whose operating point has RESET_B asserted, which releases it by an edge at the 10 ps index at the first edge time and runs the held-brief preamble and preparing edges 0.3 ns later |

The held-long operating points of a session are solved together in one deck with one instance of the cell a state, after the start runs that seed them, because the deck is a circuit of its own and the session's circuit is loaded again once afterwards. `gmin` is 1e-15 there for the reason it is in the leakage, so an isolated node settles where its own leakage puts it. A state whose output leaves its stored level in the operating point is an error. The held-long points of a kind run in a session of their own, and their references are held long too. So do the latch's points after a clear, whose references start after a clear as well.

A history may be dropped for a kind of constraint of a cell only where the history study (`make bench`, `reports/history_study.md`) finds the two closer than 0.5 ps at every study point, the kit's own 3 by 3 constraint levels of every table and state and its three pulse transitions, and then the history never below the other is kept. A difference of exactly 0.5 ps does not count as closer, because that is also the bisection's resolution. The study writes its decision to `grids/histories.toml`, and the characteriser and the validation read it. In the study run of 2026-12-21 19:11 UTC, which read every bisection from the cache of the run of 18:27 UTC and decided by the rule above, no kind of any cell stayed that close. hdll dlrtp_1's RESET_B pulse came nearest at 0.5 ps, so every constraint is bisected from both histories. The study decides between these two only. It does not run the history after a clear, which the latch takes in every kind. The differences run both ways:

- Removal is larger held briefly, by 11 to 20 ps on dfrtp_1 and 1.6 to 6.9 ps on dfstp_2.
- Recovery of dfstp_2 is larger held long, by 1.7 to 7.4 ps, and so is the latch's recovery, by 1.8 to 4.3 ps.
- Setup and hold of the flip-flops are larger held briefly, by up to 5.2 and 10.7 ps.
- The latch's setup is larger held long in hd, by 1.5 to 4.8 ps, and goes either way in hdll. The pulse widths go either way between states.

The held-back probe's recovery misses on dfstp_2 (design review, H1) were of this kind. So was the latch's setup (H2). A second deck written from the criterion alone, started from the held operating point, gave hd dlrtp_1's D setup_falling fall_constraint 2.5 ps above the project's value at 188 by 70.71 ps and 3.0 ps above at 115.3 by 188 ps, and the project's own deck started from the same voltages agreed within the 0.5 ps resolution. The waveforms, thresholds, reference and window of the two decks agree. The cause is the latch's start state. Its start run begins from an operating point with GATE closed, which ngspice solves with Q at 0, and the preamble then writes the 1 over it. The falling master node leaves the feedback stack node (a_654_47#, between the keeper's two n-devices) floating at -0.311 V and the input stack node (a_465_47#) at 1.107 V, where the held operating point has 0.009 V and 1.370 V. When GATE falls the negative charge helps Q capture the new value, so the held-brief setup is 2.5 ps early. Set alone to its held voltage, a_654_47# moves the setup by 1.3 to 1.5 ps and a_465_47# by 0.5 to 1.0 ps. Run out to 50 ns, a_654_47# has only recovered to -0.242 V, so the held-long history is the physical one for a latch that has been open a while.

The latch's hold depends on a clear before the state in the same way. In hdll a clear from the operating point leaves the feedback pull-down stack node (net101, between the n-device clocked by clkneg and the one gated by m1) at -0.317 V at the end of the start run that opens the latch on a 1, where the held-brief start run leaves +0.758 V, and with that charge D must fall later for the latch to keep its 1. In the release run at 5891492 (`reports/release_run.md`), hdll dlrtp_1's D hold_falling fall_constraint is larger after a clear at every one of its 90 index points, by 0.95 to 4.53 ps (most at 10 by 1500 ps). At 10 by 10 ps it is -31.74 ps, against -34.30 ps held long and -35.77 ps held briefly, and a probe case of its own gives -30.75 ps there. In hd the two start runs end within 0.05 V at every node, and the clear does not move the hold at any index point (-29.18 ps at 10 by 10 ps, probe case -28.3 ps). Elsewhere in that run the history after a clear is the largest only for hdll's GATE pulse storing a 1, by up to 0.99 ps at 14 of its 19 transitions. On every other table of the latch it is at most the larger of the other two, and up to 7.0 ps below it (hdll setup).

The flip-flops are not bisected after a clear. A probe of every dfrtp_1 and dfstp_2 table and state in both libraries at 10 by 10 ps (10 ps for a pulse width), run with the characteriser's own decks on 2026-12-22 and not kept as a report, found the history after a clear at most 0.49 ps above the larger of the other two, less than the bisection's resolution.

No history bisected bounds every case. The same second deck found that a latch closed on its value for 1 ns and opened again without a write leaves a_654_47# at +0.54 V, and its setup at 188 by 70.71 ps is -6.0 ps, 2.5 ps above the held-long history's -8.5 ps. That point is a probe case of its own (`tests/cases/constraint_probe_cases.toml`), held to the 3 ps class bound with the others.

### Tables

A two-axis table (setup, hold, recovery, removal) is bisected at every point of its index and written as bisected, with the related pin's transition as index_1. The index is the kit's three constraint transitions (10 ps, 0.5 ns and 1.5 ns) with a log midpoint in each interval, and the levels that the grid spec inserts, each a log midpoint of two neighbours: 10 related levels (10, 70.7, 115, 188, 307, 500, 658, 866, 1140 and 1500 ps) by 9 constrained levels (the same without 115 ps). The kit's hdll dlrtp_1 tables stand on 10 ps, 0.75 ns and 1.5 ns instead, so each inserted level is carried to the same log position within its interval of that base (10, 86.6, 149, 255, 437, 750, 892, 1061, 1261 and 1500 ps), and every level is again a log midpoint of its neighbours. OpenSTA reads the table by bilinear interpolation between its points, so the index must hold the 3 ps class bound there as well. The constraint study (`make bench`, `reports/constraint_study.md`) bisects every dfrtp_1 table in both libraries on a 17 by 17 grid, the 5-point base with a log midpoint inserted twice in every interval, and inserts one level at a time where the bisected grid read bilinearly misses most, into the axis whose midpoint on the cell's edges misses more, until every point of that grid off the index is within 2.5 ps. The 0.5 ps left to the bound is the validation's resolution. The tables bend most between 70 and 500 ps, but removal and recovery also missed by up to 5.5 ps in the last interval, so the index gained 658 and 1140 ps as well as levels below 500 ps. The study also checks that the grid spec holds exactly the levels its search ends at.

The first landing fitted a form on 15 points instead, a value at each level of either transition plus four coupling terms, which came within 2.54 ps at the other points of the 5 by 5 grid. It cannot serve a denser index. Fitted on every point of the 10 by 9 index its residual still reaches 2.5 ps, so the error of reading between points has little room left, and with two fit points of its own for each inserted level it misses 3 ps at index points off its design and between them (the study run of 2026-12-21 10:51 UTC, Written index). The study keeps the form comparison on the 5 by 5 base and shows the form on the written index beside the bisected grid.

The validation bisects six points of each two-axis table again. Four are index points, where the log midpoints of the kit's intervals meet (70.7 and 866 ps on either axis, 86.6 and 1061 ps for hdll dlrtp_1). The characterisation bisected them too, so they check the values, places and labels the file claims, not the reading between points. Two are held out between index points in both axes: the log middle of the interval that ends at 500 ps on each axis, in the bend, and of the last interval on each axis. It places them on the index each table holds in the file, so a table without the kit's transitions and their midpoints fails. Each is bisected from a bracket centred on the characterisation record beside the file (its bisected grid read as the table is read, or a pulse width's bisected neighbours), never on the table under test, so a file with a wrong label starts its bisection where a correct one would and a fault build answers from the cache. Where a constraint has several sensitising states, each is bisected and the largest value is written. The validation bisects each point in every state and in every history the characterisation bisected, and compares the table with the largest. It also bisects the probe cases of `tests/cases/constraint_probe_cases.toml`, points where an independent probe found a table optimistic, and holds the table read there within 3 ps of its own bisection and of the probe's value. A probe case whose table is left out and listed in `signoff/pending` is printed as not checked. A clock pulse is bisected storing a 1 and storing a 0, because the master latch takes either level through its own devices (at 10 ps a low pulse storing a 0 needs 140.1 ps in hdll against 110.4 ps storing a 1). A pulse on RESET_B is bisected with CLK at either level, because with CLK high the master latch holds its value and must be cleared as well as the slave, which takes a wider pulse (at 10 ps, 190.4 ps against 119.6 ps in hdll and 186.5 ps against 117.7 ps in hd).

A pulse width is bisected at every point of its own index and written as bisected, with no fit. The widths are nearly flat from 10 to 50 ps, bend up to 500 ps and bend back above it, so no form of two to five terms on 3 to 9 transitions came within 3 ps everywhere, and the five-point index read by linear interpolation, as OpenSTA reads it, misses by up to 23 ps between its points. The index is therefore the kit's three transitions with geometric steps of at most 1.4 between them, an even number per kit interval so that the two-axis index is part of it: 17 points from 10 ps to 1.5 ns, 12 steps below 0.5 ns and 4 above. The points are bisected coarse to fine (the kit's three first), and each later bracket is centred on the line between the bisected neighbours on either side. The validation bisects two transitions on no index point, the log midpoints of the interval just below 0.5 ns (425 ps), where the widths bend most, and of the last interval (1.31 ns), and compares them with the table read between its points. It places them on each table's own index_1 as the file holds it, not on the grid spec, so a file built with another step is held out between its own points, and a table whose index lacks one of the kit's transitions fails the validation. The study behind these choices is in `reports/constraint_study.md`. Above 1.5 ns OpenSTA extrapolates linearly and overstates the width, which max_transition (1.5 ns) keeps out of use.

## Checks of our own

| Check | Bound | Code |
|---|---|---|
| delay and transition at the validation points (the grid's check points, found by value in the written index), between index points of each timing group (the log centre of the interval pair above each check point, and of the pair where a quadratic read of each table through three index points an axis departs most from the bilinear one) and at the arc probe cases of `tests/cases/arc_probe_cases.toml`, read from the written per-cell file as OpenSTA reads the table (a delay against the slowest side state, a transition against the state that the record names as written there) | 5% or 2 ps, the worst point | `shelfchar/validate.py` |
| internal energy (arcs and input pins) at the validation points | 2 fJ per edge, absolute | `shelfchar/validate.py` |
| R_eq per edge against two step-input runs at the two largest kit loads | 20% | `shelfchar/crosscheck.py` |
| C_int per edge against the unloaded step delay over 0.69 R_eq from the same runs | 30% | `shelfchar/crosscheck.py` |
| internal energy at one point against ngspice's own `meas ... integ` of the same deck, the output table plus the related pin's table for a clocked or asynchronous arc | 10% or 2 fJ, and 2 fJ for the sums | `shelfchar/crosscheck.py` |
| leakage of each state against the supply current after a long transient | 10% | `shelfchar/crosscheck.py` |
| setup, hold, recovery and removal at six points of each table (four index points bisected again and two held out between index points, read bilinearly), and pulse widths at two transitions between index points read by linear interpolation, bisected again by the criterion of the timing type the file claims | 3 ps, the worst point | `shelfchar/validate.py` |
| the bisection itself: a scan in 0.25 ps steps across 4 ps around the bisected end, at the first held-out point of each kind of constraint (the pulse widths of each pin counting as one) | boundary within 0.5 ps | `shelfchar/validate.py` |
| every transition table of each output in the written per-cell file, at loads up to the output's max_capacitance and related transitions up to the related pin's max_transition, read as for the pin limits | at or below the output's max_transition, and a missing limit, related pin or table fails | `shelfchar/limits.py`, run by `shelfchar/validate.py` on reading each file |
| every per-cell Liberty file read by OpenSTA | no warning, error or crash | `shelfchar/readcheck.py` |
| every per-cell and merged Liberty file read by ABC's `read_lib` | no crash, error or warning; a refusal for fewer than three cell classes is tolerated and printed | `shelfchar/abccheck.py` |
| library median against the kit's delay and transition tables | 25% (plain netlists) | `shelfchar/merge.py` and signoff reference |

A cell that misses the validation bound is left out of the merged library and is listed by name in `signoff/pending` with its measured error. So is a cell that takes its library's median against the kit past 25%. The cell with the largest median of its own leaves first.

A single table whose model misses its bound is left out of the per-cell file instead, with its timing group once that is empty, and stands in `signoff/pending` as `shelfchar:arc:CELL/PIN/TIMING_TYPE/TABLE` (CELL the kit's full cell name) with its measured error until it passes. The validation and the comparison with the kit accept a table as absent only when it is listed so, and `python -m shelfchar.pending` fails while a per-cell file of the build still holds a listed table. OpenSTA reads an arc without one of its delay tables with a warning (1211, seen on hd inv_8 without cell_fall), so a delay or transition table left out this way fails the read check until it returns.

An R_eq or C_int of the crosscheck that misses its bound stands in `signoff/pending` as `shelfchar:crosscheck:CELL/FIGURE/RELATED_PIN/TIMING_TYPE/EDGE` with its measured figures. The crosscheck prints it as a listed miss, and fails on a listed check that passes or that it did not make, so a row cannot outlive its miss. These figures describe the fit's step limit and are written only to the datasheet, so a miss there leaves the tables as they are. The hdll dfstp_2 preset arc with CLK low is such a miss: its fit gives R_eq 3.08 kohm where the step runs give 4.94 kohm, while the same arc with CLK high gives 4.96 kohm, and its tables hold the validation.

## Rules for parts not built yet

- The hdll against hd comparison evaluates both libraries at equal physical input ramps and loads. Each output transition, ours and the kit's, is multiplied by its own library's `slew_derate_from_library` before the ratio is taken, so that the ratios compare physical transition times. Its test uses two headers with unequal derates.

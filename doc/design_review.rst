Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each fault below was shown with a failing case and the plan was fixed. A second set of cases, found later by reading the plan and the specification, is in the second table. Where the part is not built yet, the row of ``signoff/pending`` that stands for it is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A quadratic in log slew through the fitted levels of the kit's hdll dfrtp_1 recovery row (-246, -150 and +41 ps) gives -313 ps at the inserted 70.7 ps point where the row gives -234 ps, so every constraint class misses 3 ps.
     - high
     - Constraints are fitted as a bilinear surface in linear slew, with a bend term only if the dfrtp_1 study needs it, on fit points at kit and inserted levels. The study found that no smooth surface serves (see T1), and that no form on a few points holds 3 ps between the points of a denser index (C1), so every two-axis table is now bisected at every point of its 10 by 9 index.
     - ``reports/constraint_study.md`` (``make bench``, both libraries, every dfrtp_1 table bisected on a 17 by 17 grid) and the constraint validation on and between index points in ``reports/accuracy_*.md``
   * - R2
     - A full-swing pulse cannot be narrower than its ramp (1.875 ns at the 1.5 ns hdll index), so every drawable width passes and the pulse-width bracket never forms.
     - high
     - Pulses are triangles at the index's ramp rate that need not reach the far rail. Zero width is the failing end.
     - the pulse widths of ``reports/constraint_study.md``, bisected up to 1.5 ns in both libraries (hdll CLK high 259 ps where the ramp is 1875 ps), ``tests/test_bisect.py`` (a zero width touches the threshold without crossing it, a narrow pulse is a triangle, a wide one a trapezoid), and the written pulse-width tables of dfrtp_1 with their held-out validation in ``reports/accuracy_*.md``
   * - R3
     - The latch dlrtp_1 has no clock-to-Q at the closing edge, so setup_falling, hold_falling and recovery_falling never bracket against a clock-to-Q reference.
     - high
     - Latch criteria take the pushout on D to Q or RESET_B to Q and require that Q holds after GATE closes.
     - ``bisect.latch_constraints`` and the latch runs of ``shelfchar/bisect.py`` with their tests in ``tests/test_bisect.py`` (the closing edge follows the timed edge by the skew, hold and removal keep Q still); every dlrtp_1 constraint table bisected at every index point in both libraries, held out in ``reports/accuracy_*.md`` (latch constraint class) and signed off by ``signoff`` in ``reports/release_run.md``
   * - R4
     - Confirming each final bracket as its own deck either hits the cache or pays the 8 s model load about 1,600 times, about two hours on two cores.
     - high
     - Both ends are confirmed in the same session with reltol ten times smaller and a 1 ps maximum step, which makes them distinct decks. The budget was recomputed.
     - ``shelfchar/bisect.py`` runs the reference and both ends again at reltol 1e-4 and a 1 ps step in the cell's session, whose decks differ from the normal ones in their options. The bisection cost per table is in ``reports/constraint_study.md`` and the CI time under ``taskset -c 0,1`` in the closing note of the constraint work.
   * - R5
     - The fast-regime inverter model is a straight line in load at slow inputs, while the kit's hd inv_8 row at 1.5 ns has a load slope falling from 6.8 to 0.7 ps/fF. A fit of that form missed 5% or 2 ps by five to twelve times.
     - high
     - The basis is chosen by a study on full sweeps of inv_8 in both libraries, with a slow-input term whose load slope falls with load.
     - ``reports/basis_study.md`` (``make bench``) and the validation at grid points the fit did not see (``reports/accuracy_*.md``)
   * - R6
     - The SCE setup of sdfrtp_1 can be met storing a 0 or a 1 and ``signoff`` simulates both, so bisecting one state could write a value about 50 ps short.
     - medium
     - Constraints are bisected in every sensitising state and the largest value is written.
     - not built yet: ``hdll:liberty:sky130_fd_sc_hdll__sdfrtp_1/tt/present`` and the hd row
   * - R7
     - hd has ``slew_derate_from_library`` 1.0 and hdll 0.75, so the same index is a 1.875 ns ramp in hdll and a 2.5 ns ramp in hd. Comparing tables index by index inflates every transition ratio by 1.33.
     - medium
     - Stimulus reads each library's own header. The comparison evaluates both libraries at equal physical ramps and loads.
     - ramp round trip in each library in ``tests/test_session.py``; the comparison is not built yet: ``shelfchar:feature:compare``
   * - R8
     - The corner ``tt`` matches both tt_025C_1v80 and tt_100C_1v80 in hd, and for ss the first file by name would pair hdll at 1.44 V and -40 C with hd at 1.40 V and 100 C.
     - medium
     - Corners are full kit names that must match exactly one shipped Liberty, and the model section comes from the name's prefix.
     - ``tests/test_kit.py`` (an ambiguous, a missing and a wrong kit name)
   * - R9
     - A flip-flop that misses the 25% median is left out of the merged library, so a writer fault on it changes nothing that ``signoff`` reads.
     - medium
     - The own validation reads every per-cell file, merged or not, and simulates what the file says.
     - ``shelfchar/validate.py`` and ``tests/test_validate.py``; the writer faults wait for their parts (``shelfchar:fault:*`` rows)
   * - R10
     - With 13 by 13 energy tables and 48 leakage groups, sdfrtp_1 comes to about 46 KB, and a 15 by 15 grid would pass 50 KB.
     - medium
     - Energy tables stay on the kit's 7 by 7 index, and a test fails any per-cell file of 50 KB or more.
     - ``liberty.check_size`` on every written per-cell file, tested in ``tests/test_liberty.py``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A per-cell file held only a ``cell`` group. A cell left out of the merge (hd dfrtp_1 at 37% below the kit is likely) then had no Liberty file that OpenSTA could load, and no check read it. OpenSTA 3.1.0 crashes on such a file.
     - high
     - Every per-cell file is a complete library with the shipped header values, and the merge keeps only the cell groups. ``make test`` reads every per-cell file with OpenSTA and fails on any warning, error or crash.
     - ``shelfchar/readcheck.py`` with ``tests/test_readcheck.py``, and the ``bare_per_cell_file`` fault in ``signoff/hdll.toml``
   * - S2
     - The output arc's energy of a clocked cell holds the clock's internal energy, which the CLK pin table holds as well, so a power tool counts it twice at every edge that switches Q.
     - medium
     - The input pin's energy for the same edge and slew is subtracted from the output arc's energy, and the sum of both tables is checked against one simulated clock edge that switches Q.
     - not built yet: ``shelfchar:feature:input_pin_energy``. inv_8 has no input pin energy table, because every edge of A switches Y.
   * - S3
     - Output transitions in table units are divided by each library's derate, so every hdll over hd transition ratio is 1.33 times too high, which hides a real disagreement or makes a false one.
     - medium
     - Each output transition, ours and the kit's, is multiplied by its own library's ``slew_derate_from_library`` before the ratio is taken, and a test uses unequal derates.
     - not built yet: ``shelfchar:feature:compare``

Review of the inv_8 work
------------------------

A review of the landed inv_8 work found the first five cases below, and the plan's review of the sequential work found T1 to T5. The W cases were found while dfrtp_1 and a21oi_2 were built, each with a failing run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Settle windows assumed a 10 kohm driver, so one hd inv_8 sample at the largest load took 9.5 s of the cell's 24.4 s of sample time, 87 times the median sample.
     - medium
     - Windows are sized from drive probes of the cell itself (settle time at the lightest and heaviest load, interpolated, times 1.5). A window too short is doubled and the run repeated, at most four times, and never written from. Short windows stay in the cache as such.
     - ``tests/test_session.py`` (extended window, a sample without rebuild, the limit), the sample seconds per cell in ``make bench``. The goal of at most twice hdll's sample time for hd inv_8 is not met: the run behind ``reports/basis_study.md`` gives 2.3 s against 0.6 s (about 3.8 times, from 5.2). At equal step counts an hd step costs about 3.5 times an hdll one, because the hd netlist has 16 transistors where the hdll CDL has 2 with m=8, and no window can change that.
   * - V2
     - A sample with a slew in the wrong unit (a 10 ms ramp) ran for 11 minutes until stopped.
     - medium
     - A transient whose stop time over its largest step passes 200,000 is refused with the deck's name, in the deck and in the session alike.
     - ``test_step_count_limit`` just past and just under the count, ``test_ramp_in_the_wrong_unit_is_refused_by_name``
   * - V3
     - characterise, validate and bench were silent for minutes.
     - low
     - Every cell session prints one line to stderr with library, cell, runs, cache hits and seconds.
     - ``test_progress_line_per_session``
   * - V4
     - Outputs had no ``max_transition``, pg_pins no ``related_bias_pin`` or ``physical_connection``, and no test compared them with the kit.
     - low
     - The writer follows the kit's pg_pins, and outputs and inputs carry ``max_transition``.
     - ``tests/test_conventions.py`` against the shipped cell of every committed sample
   * - V5
     - kit and liberty imported each other, and datasheet took ``run_name`` from ``__main__``.
     - low
     - The merge moved to ``shelfchar/merge.py`` and ``run_name`` to ``shelfchar/runner.py``.
     - ``tests/test_imports.py`` (the package has no cycle; a planted one is found)
   * - T2
     - The CLK to Q energy is written less the CLK pin energy, and signoff's energy check might compare Q's tables with the whole supply energy.
     - high
     - The specified definition is kept. signoff's energy check allows a clock pin's own energy to be taken out, and its energy items of dfrtp_1 pass in both libraries, so no ``tool:`` row is needed. The pending reader still accepts a ``tool:`` energy row and fails on a delay, slew or reference row.
     - ``signoff run`` (arcs, energy/Q and energy/CLK), the sum check in ``shelfchar/crosscheck.py``, ``tests/test_pending.py``
   * - T3
     - Extending a window until the output settles would turn a setup run just short of the boundary into an endless extension.
     - high
     - Only samples that carry a rebuild (delay, energy and pin samples) are extended. A sample without one fails on its first short window, which is what the constraint runs will use.
     - ``test_window_without_rebuild_is_not_extended``; constraint runs carry no rebuild, their window is the last input crossing plus five reference delays, and ``passes`` fails an unsettled Q (``tests/test_bisect.py``, settle band at 9.9% and 10.1%)
   * - T1
     - Along CLK transition the kit's hdll dfrtp_1 recovery column reads -245.8, -368.0 and -481.5 ps, so no bilinear surface comes within 22.4 ps of it, and the hd setup and hold tables bend along both axes.
     - high
     - A study on a full 5 by 5 bisection of dfrtp_1 in both libraries found that no smooth form of up to nine terms came within 3 ps on 9 or 13 fit points, because our tables bend hard between the kit's 10 and 500 ps levels, and that a value at each grid level of either transition with four smooth coupling terms came within 2.54 ps at the grid points. Between the grid points, where OpenSTA reads a table bilinearly, no form serves (C1), so every two-axis table is now bisected at every point of a 10 by 9 index and written as bisected.
     - sections Forms, Written index and Between grid points of ``reports/constraint_study.md`` (``make bench``), the constraint validation points on and between index points in ``reports/accuracy_*.md``
   * - T4
     - Confirming a 0.5 ps bracket at a tighter tolerance moves clock-to-Q by about 1 ps, so one end often flips, and a 1 ps step is coarser than the normal step at the 10 ps index.
     - high
     - Normal constraint runs take a 20 ps largest step, so the confirmation's 1 ps is the finer one. The reference and both ends are run again at the tight setting, and a bracket that does not fail and pass there is formed and halved once more at that setting before the point is an error.
     - ``tests/test_bisect.py`` (the tight boundary moved by 3 ps either way, a tight setting that never agrees), the tight runs and new brackets per table in ``reports/constraint_study.md``
   * - T5
     - A second-method scan within 1 ps of the written (fitted) value fails a correct build whose fit residual is 2 ps, inside the 3 ps bound.
     - medium
     - The scan is compared with the bisected passing end at that point, in 0.25 ps steps across 4 ps, and must change from fail to pass once within 0.5 ps of it.
     - the scan at the first held-out point of each kind in ``reports/accuracy_*.md``, ``test_scan_verdict``
   * - W1
     - The hdll CDL gives the flip-flop pass devices as ``nfet_01v8`` at 0.36 um, below the narrowest bin (0.42 um), so ngspice stopped with "could not find a valid modelname" on every hdll flip-flop.
     - high
     - A narrower ``nfet_01v8`` takes ``special_nfet_01v8``, as in the hd netlist, and signoff is given the converted subcircuit of the hdll flip-flops.
     - ``tests/test_netlist.py``, signoff logic and arcs on hdll dfrtp_1
   * - W2
     - With windows closing at 1% of the rail, the energy's leakage taken from the window's tail held the load's last charging current, and hd inv_8 rise_power missed 2 fJ by 5.3 times at 290 fF.
     - high
     - No tail leakage is taken off (the true leakage over a window is below 0.01 fJ), and a rising output is charged ``VDD * C * (v_end - v_start)``.
     - validation of inv_8 energy, ``test_rising_output_energy_takes_off_the_charge_the_load_received``
   * - W3
     - The ramp basis missed 5% or 2 ps on dfrtp_1 CLK to Q (1.08 of the bound), on the clear arc (1.7) and on a21oi_2 transitions (2.6) at grid points the fit did not see, because a stage before the output driver bends the load dependence.
     - high
     - The adopted basis adds the driver's answer to its gate node's own ramp and an input-limited share. Combinational and clear arcs are fitted on the 7 by 7 lattice.
     - ``reports/basis_study.md`` (``make bench``), held-out validation
   * - W4
     - Flip-flop leakage read as the mean supply current 45 ns into a held state came out 4 to 120 times the settled value, because nodes between two off transistors drain for microseconds.
     - high
     - Each state's leakage comes from an operating point started from the node voltages of its held run.
     - signoff arcs leakage items, crosscheck leakage with a 1 ms hold
   * - W5
     - The clock-to-output energy, fitted as a whole and the CLK pin energy taken off afterwards, missed 2 fJ by 1.7 times at 650 ps, because the clock buffers' short circuit is no part of the output's crossover.
     - medium
     - The arc's energy is fitted net of the pin's measured energy at each fit point.
     - validation of dfrtp_1 energy
   * - W6
     - The RESET_B pulse width was bisected with CLK low only. signoff found the cell still failing 6 ps above the written width at 10 ps (hdll 119.6 ps, hd 117.7 ps) from CLK=1 D=1, because with CLK high the master latch holds and must be cleared as well.
     - high
     - A pulse on an asynchronous pin is bisected with the clock at either level and the larger width is written.
     - signoff arcs (pulse items of dfrtp_1 in both libraries), ``test_pulse_widths_are_written_as_bisected_on_their_own_index``
   * - W7
     - The clock pulse widths were bisected storing a 1 only. A probe storing a 0 found the low pulse wider at the fast transitions, by 29.7 ps in hdll and 29.8 ps in hd at 10 ps (140.1 ps against 110.4 ps in hdll), so the written low pulse width was optimistic there.
     - high
     - A clock pulse is bisected storing either value and the larger width is written.
     - ``test_pulse_widths_are_written_as_bisected_on_their_own_index``, the held-out pulse widths in both states in ``reports/accuracy_*.md``

Review of the changed method
----------------------------

The method above changed the plan's windows, energy, basis, designs, leakage and merge rule, so it was reviewed again by a reviewer who had no part in it, with the specification, the plan, ``doc/method.md`` and the code. The reviewer replayed the project's own decks and recomputed budgets from the cache.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The 0.3 ns quiet time between a data edge and the next clock edge is shorter than the setup of sdfrtp_1 at hdll ss_n40C_1v44 (the kit gives 1914 ps for SCD falling), so Q never falls and the cell session errors. At tt it already pushes sdfrtp_1 CLK to Q out by 2.55 ps.
     - high
     - None in this work: on dfrtp_1 at tt, 0.3 ns and 3 ns of quiet differ by at most 0.2 ps (0.1%) at the 10 ps and 1.5 ns slews in both libraries. The quiet time must grow with the cell's setup before sdfrtp_1 and the ss corner are built.
     - ``shelfchar:feature:constraints`` and the sdfrtp_1 rows of ``signoff/pending``
   * - X2
     - The table holds the slowest state's delay and that state's transition. On hd dfrtp_1 RESET_B to Q at 988 ps and 15.23 fF the two states' delays differ by 0.8 ps, and the other state's transition is 11% larger than the written one.
     - medium
     - The written state is the one most often slowest at the samples while within a quarter of the bound of the slowest, with its own transition, named in the record. Lattice fits add back their residuals.
     - ``tests/cases/arc_probe_cases.toml``, ``tests/test_flop.py``, ``tests/test_fit.py``
   * - X3
     - The clear arc's energy is the mean over its side states, and every single state lies 4.5 to 5.0 fJ from it, against the 2 fJ bound.
     - medium
     - None in this work: the plan writes the mean, and validation compares the mean. State-dependent internal power with ``when`` is the remedy.
     - ``shelfchar:feature:state_energy`` in ``signoff/pending``
   * - X4
     - The 9-point energy design of the clock-to-output arc missed 2 fJ by 1.2 times at 650 ps and 0.5 fF (hdll dfrtp_1 fall_power, 2.37 fJ), between the four check points.
     - medium
     - Every arc fits its energy on all kit points but the check points.
     - validation of dfrtp_1 energy, ``reports/basis_study.md``
   * - X5
     - dlrtp_1 does not fit the flip-flop testbench: a transparent latch moves Q in held states, in clear side states with GATE high and in D's pin samples.
     - medium
     - The latch has its own preamble (GATE opens on the stored value and closes again) and enters every state with GATE and the data a quiet time apart. A state with GATE high holds Q at D, so the clear arc leaves out GATE high with D low, D's own energy is measured with GATE low, and leakage covers the open and the holding states (ten, as the kit's).
     - ``sample.enter`` and the latch states in ``tests/test_latch.py`` and ``tests/test_cells.py``; dlrtp_1 validated in both libraries in ``reports/accuracy_*.md`` (latch classes) and signed off in ``reports/release_run.md``
   * - X6
     - Measured flip-flop runs cost 0.15 to 0.98 s, so the remaining cells and their bisection come to about 5,900 core seconds, about 49 minutes on two cores before validation, crosscheck, signoff and the unit tests.
     - medium
     - None in this work: the clear arc's side states that do not change its figures (D on dfrtp_1 moves the delay by 0.1 ps) and the real cost of a bisection run must be measured before the next cells. The constraint work measured it: a normal run costs about 0.5 s and a confirmation run 1 to 2.5 s, a point about 15 runs, and CI took 33 minutes under ``taskset -c 0,1``, 24 of them for dfrtp_1, so three more flip-flops do not fit in 60 minutes.
     - the budget of ``reports/constraint_study.md`` and ``reports/release_run.md``, after the cost change of C2 below
   * - X7
     - a21oi_2 rise transitions at slow inputs and light loads missed 5% against direct runs: a run's second edge started from the PMOS stack node its first edge left.
     - medium
     - Each combinational edge runs from its own operating point.
     - ``tests/cases/arc_probe_cases.toml``, ``tests/test_session.py``
   * - X8
     - hd inv_8 cell_fall read between index points missed 2 ps at slow inputs: the grid was too coarse there.
     - medium
     - A timing group's index gains log midpoints where its tables read between points miss the fit.
     - ``tests/test_plan.py``
   * - X9
     - a21oi_2 inputs had no energy of their own, so an edge leaving Y still read 0 against 2.5 to 8 fJ.
     - medium
     - Every input that can leave the outputs still has it; arc energy is written less it.
     - ``tests/cases/pin_energy_cases.toml``

Review of the pulse-width index
-------------------------------

No pulse-width form on the kit's three transitions met 3 ps, so the plan changed: every point of a dense pulse index is bisected and written, and the validation holds out transitions between index points (``doc/method.md``, Tables). The change and the simulation budget were reviewed by a reviewer who had no part in it, with the specification, the plan and the study's bisected widths at 20 and 33 transitions of each table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With held-out transitions at 60 ps and 425 ps, the span from 0.5 to 1.5 ns goes unchecked, although five of the six tables have their worst interpolation error there (up to 1.51 ps near 1.31 ns, always below the bisected width), while 60 ps reads 0.0 to 0.6 ps. A curvature 2.8 times larger would pass the validation at 2.1 ps and miss 3 ps in the table.
     - medium
     - The held-out transitions are the log midpoints of the interval just below 0.5 ns and of the last interval (425 ps and 1.31 ns).
     - ``plan.pulse_check_transitions`` and its test in ``tests/test_bisect.py``, the held-out pulse widths in ``reports/accuracy_*.md``
   * - P2
     - At equal ramps an hd transition matches hdll at 4/3 of it, so hd's 1.14 and 1.5 ns pulse widths need hdll beyond its 1.5 ns index. The hdll over hd ratio of RESET_B there rests on an extrapolation and on differences below the bisection's resolution.
     - medium
     - None in this work: the comparison of the two libraries is not built. It must compare pulse widths only where both indices cover the ramp and call a ratio within the combined resolution undecided.
     - ``shelfchar:feature:compare`` in ``signoff/pending``
   * - P3
     - OpenSTA extrapolates a one-axis table linearly, and carrying the last interval on from 1.14 to 1.5 ns overshoots the bisected width by 8.6 to 13.3 ps.
     - low
     - None: ``max_transition`` of 1.5 ns keeps STA inside the index.
     - recorded here
   * - P4
     - Seventeen bisected points and two held-out ones a pulse table cost about 2,600 core seconds more over the first release than five points would.
     - high
     - None in this work, see P5.
     - the budget of ``reports/constraint_study.md``, after the cost change of C2 below
   * - P5
     - A constraint point costs 13 to 15 runs and 6.4 to 8.7 core seconds, 3.9 to 5.6 of them in the confirmation stage, whose tight reference alone simulates the 5 ns skew at a 1 ps step (about 9,000 time points). The first release bisects 44 two-axis tables a library at 19 points each and 11 pulse tables, about 13,400 to 18,200 core seconds, or 111 to 152 minutes on two cores before delay arcs, model loads and signoff. The confirmation stage alone takes about 54 to 60 minutes, so no reading of the plan's confirmation rule fits the first release into CI's 60 minutes on two cores.
     - high
     - CI characterises a fixed sample, as the specification allows: the hdll library, after CI with both libraries took 61 min 47 s under ``taskset -c 0,1`` on 73f94eb. A plain ``make test`` builds and signs off both libraries and must pass before a release. Which cells the sample holds once the release grows, or another confirmation rule, waited for a decision, which the plan's change of C2 and C4 below made: start runs, shared references and a 5 ps tight step, and the fixed sample of ``cells/ci.sample``.
     - the budget of ``reports/constraint_study.md``, ``reports/release_run.md``, and CI's time by stage in the closing note of that change

Review of the constraint cost and the CI sample
-----------------------------------------------

The constraint cost and CI's sample were changed as the plan's findings C2 to C4 ask (``doc/method.md``, Constraints by bisection). A reviewer with no part in the change read it against the specification, the plan and the work item, replayed single runs through the project's own functions and found the cases F1 to F6. Two of them, F4 and F5, the constraint study found as well in its first run on the changed method.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The adopted constraint form holds a value at each grid level and none between levels, so inserting 188 ps into the index (hd recovery misses by 17.5 ps there) leaves the table without a value until points on that level are bisected. The plan said a denser index adds no bisection.
     - high
     - A 17 by 17 study grid of every dfrtp_1 table showed that the form cannot serve a denser index. Fitted on the 15-point design with two points of its own a level, it misses by more than 3 ps at index points off its design on the 10 by 9 index and between them, and even fitted on every index point its residual reaches 2.5 ps, which leaves little room for the error of reading between points. Every two-axis table is therefore bisected at every point of its index, like a pulse width, from a bracket centred on the bisected rectangle around the point. Levels were inserted one at a time where the bisected grid missed 2.5 ps between points, giving 10 related by 9 constrained levels, with 658 and 1140 ps above 500 ps as well, because removal and recovery missed by up to 5.5 ps in the last interval. The budget counts every index point.
     - sections Written index, Between grid points and Budget of ``reports/constraint_study.md`` (``make bench``); the validation's held-out points between index points (bend and last interval) in ``reports/accuracy_*.md``; ``tests/test_constraint_study.py`` (index search), ``tests/test_plan.py`` (index, order, held-out points)
   * - C2
     - At 0.36 core seconds a normal run, about 9.8 normal runs a point and two tight runs of 1.6 to 2.3 core seconds, no point costs less than 3.6 core seconds, and the first landing measured 8.9 to 11.5 core seconds a point of the fit design (mean per table).
     - high
     - Each point's preparing edges run once a session and setting in a start run, and every check run starts from its held node voltages, which halves a normal run. The first bracket is the prediction plus and minus 10 ps, the tight setting takes a 5 ps largest step (a quarter of the normal one), and references are shared (C3). CI's sample leaves sdfrtp_1 and the hd flip-flops to the release run, and each stage of ``make test`` prints its time.
     - the budget of ``reports/constraint_study.md`` (``make bench``), the CI time by stage in the closing note, ``reports/release_run.md``
   * - C3
     - A reference shared by related slew, output edge and load is wrong for the latch criteria, whose pushout changes with the constrained pin's slew, and would merge a RESET_B pulse with a CLK pulse in one pulse session.
     - high
     - The reference is keyed by the timed pin and its transition, the output edge, the side state, the load and the setting, and for a two-axis table by the constrained transition as well (F4). A low clock pulse takes the reference of the high pulse that stores the same value.
     - ``tests/test_bisect.py`` (two pins and two transitions in one session, a repeated point sharing its reference, removal sharing recovery's start run)
   * - C4
     - In CI the hd library holds only inv_8 and a21oi_2, so a path launched by dfrtp_1 or a counter mapped with ``dfflibmap`` cannot be built from it.
     - medium
     - CI's sample is the committed list ``cells/ci.sample``, signed off by ``signoff/hdll_ci.toml`` and ``signoff/hd_ci.toml``, which name exactly its cells. Paths and mapping designs are to be made from the cells in each library's merged file.
     - ``tests/test_sample_list.py``; the path and mapping checks are not built yet (``shelfchar:feature:timed_paths`` and ``shelfchar:feature:yosys_mapping``)
   * - C5
     - sdfrtp_1 writes 17 constraint tables (14 two-axis, 3 pulse width), about 41 KB at 5 by 5, 48 KB at 8 by 8 and 51 KB at 9 by 9, past the 50 KB limit.
     - medium
     - sdfrtp_1's per-cell file is projected from the written dfrtp_1 file of each library at the adopted index, with the two scan pins, their eight two-axis tables and the kit's 48 leakage states. The same projection gives 40.8 KB from the 5 by 5 dfrtp_1 samples committed at f0fdbb3. At the 10 by 9 index it comes to 52.7 KB in both libraries, so the index that holds 3 ps does not fit sdfrtp_1, and ``signoff/pending`` lists it.
     - section Size of sdfrtp_1 of ``reports/constraint_study.md``, ``tests/test_constraint_study.py`` (size projection), ``liberty.check_size`` on every per-cell file
   * - F1
     - Validation read the characterisation record of every cell for the constraint predictions, and the records of inv_8 and a21oi_2 hold no constraints, so ``make validate`` stopped on every combinational cell and the slew_terms_dropped fault crashed instead of missing its bound.
     - high
     - A cell without constraint entries reads no record.
     - ``tests/test_validate.py`` (a cell without constraints needs no record)
   * - F2
     - ``signoff/hdll_ci.toml`` names dfstp_2 and dlrtp_1, which are not built, and the rows of ``signoff/pending`` were keyed ``hdll:``, so the CI configuration ended SIGNOFF FAIL.
     - high
     - Rows keyed ``hdll_ci:`` for the two cells.
     - CI's ``signoff run signoff/hdll_ci.toml``
   * - F3
     - The committed Liberty samples still carried templates without index values and the dfrtp_1 constraints of the first landing, so every ``rebuilt`` item differed and ABC crashed on the samples.
     - high
     - The samples are written again from the release run's build.
     - signoff ``rebuilt`` in CI and in the release run
   * - F4
     - The shared two-axis reference took its far constrained edge at 10 ps. At hdll RESET_B recovery, 10 ps by 1500 ps, the reference is 174.94 ps with a 10 ps release and 174.76 ps with a 1.5 ns release 5 ns before the clock, and the flat recovery criterion turns that into a passing end 1.9 ps early, on the optimistic side. The study found 14 recovery points moved by 1.2 to 3.3 ps against the first landing, all at constrained transitions of 866 ps and above.
     - medium
     - A two-axis reference keeps the point's constrained transition.
     - the section Against the previous method of ``reports/constraint_study.md``, ``tests/test_bisect.py`` (the reference point keeps the constrained transition)
   * - F5
     - The tight and 1 ps passes share the normal stage and confirm the same final bracket of 0.31 ps, so two boundaries 0.30 ps apart gave equal passing ends, while two boundaries either side of a bracket edge differed by a whole bracket. The first study run found 28 points differing by exactly 0.31 ps.
     - low
     - The study narrows every confirmed bracket to 1/16 ps at its own setting and compares those ends; the written ends keep the 0.5 ps resolution.
     - the section Tight setting against a 1 ps step of ``reports/constraint_study.md``, ``tests/test_bisect.py`` (the refined passing end)
   * - F6
     - Start runs were named by constraint, so removal ran recovery's preparing edges a second time for its reference, ``bisect.start_key`` was unused, and the pending row of the CI budget still described the old sample.
     - low
     - Start runs are named by their levels, stored value and a digest of their edges; the unused function is gone and the row is rewritten.
     - ``tests/test_bisect.py`` (removal shares the start run of the recovery that serves it)

Held-back misses and the two histories
--------------------------------------

A held-back probe with its own decks, bisection and seed checked dfstp_2, dlrtp_1 and the dfrtp_1 figures of both libraries, and five of its 48 constraint comparisons missed on the optimistic side against the worse of two histories (H1 to H3). The repair bisects every constraint from both histories (``doc/method.md``, Histories). A reviewer with no part in the change read it against the specification, the plan and the work item, and found the cases below the H rows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - dfstp_2 SET_B recovery_rising was 4.0 to 4.9 ps below the probe in both libraries (hd -4.40 ps at 75.6 by 260.7 ps and -4.32 ps at 1494 by 1269 ps, hdll -4.91 ps at 705.6 by 1411 ps and -3.99 ps at 1170 by 1160 ps). The tables followed a preamble that asserts SET_B 0.3 ns before the edges, and held from the operating point recovery is larger.
     - high
     - Every constraint is bisected from both histories and the larger is written. A history is dropped for a kind only where the history study finds both within 0.5 ps at every study point, which only hdll dlrtp_1's RESET_B pulse did.
     - ``reports/history_study.md`` and ``grids/histories.toml`` (``make bench``); ``tests/test_histories.py`` (every session of every built cell bisects both histories unless the study dropped one, the larger is written in either order, a drop past 0.5 ps is refused); the four points as probe cases in ``tests/cases/constraint_probe_cases.toml``, bisected by the validation of the release run in ``reports/release_run.md``
   * - H2
     - hd dlrtp_1 D setup_falling fall_constraint was 3.80 ps below the probe at 168.7 by 115.3 ps (table 12.805 ps, probe 16.602 ps) and 2.3 to 2.7 ps below at the four index points around it.
     - high
     - A second deck written from the criterion alone found the cause in the latch's start state: the preamble writes the 1 over an operating point with Q at 0 and leaves the keeper's stack node at -0.311 V, where the held operating point has 0.009 V, which makes the held-brief setup 2.5 to 3.0 ps early. The held-long history covers it.
     - ``doc/method.md`` (Histories); the point and a third history found by the second deck as probe cases, bisected by the validation of the release run
   * - H3
     - At hdll dfstp_2's written SET_B minimum pulse width the preset took 2.27 times the wide-pulse delay, and at hd's Q was not preset with CLK low, so a path timed through the preset arc after a minimum pulse was 2.27 times slower than its table.
     - medium
     - A pulse on an asynchronous pin also holds the forced delay to 1.10 times the delay of a 5 ns pulse, as the clock pulses do.
     - ``tests/test_bisect.py`` (a forced delay at 1.09 and 1.11 times the reference); the written pulse widths of the release run beside the kit's in ``reports/accuracy_*.md``
   * - H4
     - hdll dlrtp_1 D hold_falling fall_constraint at 10 by 10 ps was 3.55 ps optimistic after a clear and release before the latch opened.
     - high
     - Every latch constraint is also bisected after a clear.
     - probe cases, release run
   * - B1
     - ``signoff/hdll.toml`` and ``signoff/hd.toml`` named dfstp_2 samples that were not committed, and the committed dfrtp_1 and dlrtp_1 samples held the held-brief tables, which the study puts up to 4.2 ps below the new hdll dlrtp_1 recovery, so ``rebuilt`` would fail in CI and in the release run.
     - high
     - The samples of dfrtp_1, dfstp_2, dlrtp_1 and inv_8 in both libraries are written again from the release run's build.
     - signoff ``rebuilt`` in CI and in the release run (``reports/release_run.md``)
   * - B2
     - The work item leaves the three tables of H1 and H2 out and lists them until each repair holds, and the change added no rows and showed no passing case.
     - medium
     - The tables stay written only because the release run at the same commit bisects every probe case and holds each within 3 ps. A case that misses lists its table and leaves it out.
     - the probe cases in the validation of the release run (``reports/accuracy_*.md``, constraint class)
   * - B3
     - dfstp_2 left CI's sample with no CI time measured under ``taskset -c 0,1``, so the plan's rule that CI runs every arc and constraint kind was broken on an estimate, and CI now checks no probe case and no preset arc.
     - medium
     - CI was run under ``taskset -c 0,1`` on a clean clone of 4951464 with dfrtp_1 and dlrtp_1 in hdll and both histories: ``make test SAMPLE=ci`` took 3,445 s, the characterisation 2,824 s of it. dlrtp_1 left the sample too. Without it, CI on a clean clone of b862a51 took 2,599 s for ``make test SAMPLE=ci`` and 44 min 8 s in all, beside a release run on the other six cores. The plan cannot be edited here, so the gap stands in ``signoff/pending`` as ``shelfchar:feature:ci_sample`` until the constraint tables are filled from a sparse design.
     - the closing note of this work, ``signoff/pending``
   * - B4
     - The held-long operating point is solved at ``gmin`` 1e-15 and the check runs at 1e-12. On hd dlrtp_1 at 188 by 70.71 ps the input stack node sits at 1.484 V at 1e-15 and 1.370 V at 1e-12.
     - low
     - None. The operating point stands for the cell held long, where its own leakage and not the solver's ``gmin`` sets an isolated node, as in the leakage. A change of 0.26 V on that node moved the setup by 0.5 to 1.0 ps (H2's second deck), and the higher voltage gives the larger setup.
     - ``doc/method.md`` (Histories)
   * - B5
     - The latch's reopened history sits 2.5 ps above the held-long one at one point, and was measured nowhere else, so the written larger of two histories does not bound it.
     - medium
     - The point is a probe case within 3 ps, and the third history stands in ``signoff/pending`` as ``shelfchar:feature:latch_reopened_history`` until it is studied at every latch kind.
     - ``signoff/pending``, the probe case in the validation of the release run
   * - B6
     - The study dropped a history at a largest difference of exactly 0.5 ps, which is also the resolution, and kept the held-brief history where the held-long one was never below it.
     - low
     - A history is dropped only below 0.5 ps, and the one never below the other is kept. No kind is dropped now.
     - ``tests/test_histories.py`` (0.49 ps drops either history, 0.5 ps with rounding either way does not), ``grids/histories.toml``
   * - B7
     - A probe case with a misspelt library matched no cell and was skipped without a word, and a pulse-width case could not be attached at all.
     - low
     - A case must name a library of the characteriser and a described cell, and pulse-width cases are attached at their transition.
     - ``tests/test_validate.py`` (a wrong library or cell fails, a pulse-width case is bisected in both histories)
   * - B8
     - The held-long test asserted that every ``.nodeset`` line holds ``.nodeset``, so it passed with every seed removed.
     - low
     - The test compares the seeds, node by node and state by state, with the start runs' voltages.
     - ``tests/test_bisect.py``
   * - B9
     - The asynchronous pulse test judged single figures only and never ran both clock states through a session in both orders.
     - medium
     - A session bisects the pulse in both clock states, with the forced delay at 1.11 times each state's own reference just short of its width and 1.09 times past it, in both orders, and checks that each state has references of its own.
     - ``tests/test_bisect.py``
   * - B10
     - The validation's scan of each kind takes the first state held briefly, so the second method never sees a held-long bisection, which writes most dfstp_2 and latch recovery values.
     - low
     - None. The scan checks the bisection, which runs the same code for both histories, and a scan a history would add 17 tight runs a kind to CI. The held-long values are held to the table at the held-out points.
     - ``shelfchar/validate.py`` (constraint_jobs)

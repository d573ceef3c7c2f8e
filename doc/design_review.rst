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
     - Constraints are fitted as a bilinear surface in linear slew, with a bend term only if the dfrtp_1 study needs it, on fit points at kit and inserted levels.
     - not built yet: ``shelfchar:feature:constraints``
   * - R2
     - A full-swing pulse cannot be narrower than its ramp (1.875 ns at the 1.5 ns hdll index), so every drawable width passes and the pulse-width bracket never forms.
     - high
     - Pulses are triangles at the index's ramp rate that need not reach the far rail. Zero width is the failing end.
     - not built yet: ``shelfchar:feature:constraints``
   * - R3
     - The latch dlrtp_1 has no clock-to-Q at the closing edge, so setup_falling, hold_falling and recovery_falling never bracket against a clock-to-Q reference.
     - high
     - Latch criteria take the pushout on D to Q or RESET_B to Q and require that Q holds after GATE closes.
     - not built yet: ``hdll:liberty:sky130_fd_sc_hdll__dlrtp_1/tt/present`` and the hd row
   * - R4
     - Confirming each final bracket as its own deck either hits the cache or pays the 8 s model load about 1,600 times, about two hours on two cores.
     - high
     - Both ends are confirmed in the same session with reltol ten times smaller and a 1 ps maximum step, which makes them distinct decks. The budget was recomputed.
     - not built yet: ``shelfchar:feature:constraints``. Per-sample options are set in the session (``deck.Sample.options``) and ``tests/test_session.py`` replays session samples as standalone decks.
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

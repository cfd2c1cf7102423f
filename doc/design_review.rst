Design review
=============

This table answers each finding of the architecture's design review. A row whose test belongs to a
part that is not built yet says so, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Libraries without a two-input gate make ABC abort, and ABC removes buf_8.
     - serious
     - nand2_1 is in both cell lists and in every written library. The small design instantiates its
       path cells by name and leaves one two-input NAND as glue for ABC.
     - ``tests/design/test_views.py::test_path_cells_survive_the_map_onto_every_library`` maps the design
       onto the merged committed library of every corner of both kits and finds buf_8, nand3 and xor2 or
       xnor2 in each, and ``make views`` does the same on every library that CI builds.
       ``tests/design/test_yosys.py`` reproduces the ABC abort on a library whose nand2_1 has no function.
   * - R2
     - An SDF in ps on a 1ns Verilog model delays 1000 times too long in Icarus.
     - serious
     - SDF values are written in ns with ``(TIMESCALE 1ns)``, and the Icarus run refuses an SDF with
       any other TIMESCALE.
     - ``tests/verilog/test_icarus.py::test_buffer_delay_is_the_sdf_value_in_ns`` annotates one
       sky130_fd_sc_hd__buf_8 and finds 53 and 79 ps for 0.053 and 0.079 ns, and
       ``test_timescale_other_than_1ns_fails``. In ``make views`` every path of the small design arrives
       in Icarus within 0.5 ps a value of the sum of its SDF values.
   * - R3
     - COND IOPATHs before a default IOPATH are overwritten in OpenSTA.
     - serious
     - The default IOPATH is written first. Icarus gets the SDF without COND, and vvp runs with
       ``-sdf-warn``, on which any warning fails.
     - ``tests/design/test_views.py::test_cond_value_of_the_xor_differs_from_its_default`` reads
       ``report_edges`` of the xor2_1 and xnor2_1 of the small design, where each conditional arc
       differs from the default. ``tests/sta/test_reads.py::test_default_after_condition_overwrites_it``
       shows the fault with the order reversed. ``tests/verilog/test_icarus.py::test_unconditional_iopath_sets_the_conditional_path``
       checks the default delay on a conditional path in Icarus, and ``test_cond_entry_fails`` the
       warning on a COND line.
   * - R4
     - Truncated numerators leave a remainder under exact long division.
     - serious
     - Power series modulo s^16 with ascending division in production. The remainder is checked only
       in exact mode.
     - ``tests/reduce/test_suppress.py::test_exact_and_production_agree_in_sixteen_coefficients`` runs the
       three-sink tree (trunk of 10, branches of 6, 9 and 14) and the 30-node tree with leaves of 12 in both
       modes on Fraction, and every determinant, numerator and transfer function agrees exactly in its
       first sixteen coefficients. ``test_float_moments_agree_with_fraction`` holds the float64 moments of
       every entry within 1e-9 of Fraction. The float64 coefficients themselves differ from about s^8
       upward, a listed miss (``test_float_coefficients_agree_with_fraction``, pending row
       ``float_coefficients``). Both trees, with a driver resistance, are among the tree cases of
       ``make nets`` (``reports/nets.md``), whose held-out sinks and slews meet 5% or 2 ps at order 3 by
       the closed form and by playback.
   * - R5
     - CI built too few cells and corners for signoff's lock.
     - serious
     - The CI sample is inv_1 and nand2_1 at every corner of both kits and the kit's xor at its nominal
       corner. make merges the fresh sample with the committed fragments, and ``[[rebuilt]]`` compares
       each cell of the sample at each of its corners.
     - The ``.ci/run`` below, on a clean clone under ``taskset -c 0,1``, at all nine corners.
   * - R6
     - A negative continued-fraction coefficient appears only at high orders.
     - serious
     - A requested order up to 15 uses the highest stable order.
     - ``tests/reduce/test_hurwitz.py::test_order_15_on_the_30_node_tree_stops_below_the_first_nonpositive_coefficient``:
       on Fraction, c1 to c13 are positive and c14 is the first that is not, at every sink, and order 13 is
       used. In float64 the index is found and the order stops below it as well, but at sink a5 the index
       is 10 (pending row ``float_coefficients``), so ``make nets`` runs the tree class at the requested
       order 15 on Fraction coefficients. ``reports/nets.md`` lists the first non-positive coefficient of
       every tree sink (c12 on the three-sink tree with its 420 ohm driver, c14 on the 30-node tree), and
       the ``hurwitz_negative`` fault of ``signoff/sky130hd.toml`` keeps that coefficient and makes the
       order-15 playback of the three-sink tree miss.
   * - R7
     - A zero conductance row makes ``det(G_II)`` vanish.
     - serious
     - Connected components after reading, foreign nodes grounded, a floating node is an error.
     - ``tests/parasitics/test_nodal.py``: ``test_r7_a_coupling_to_a_net_without_a_d_net_is_grounded_there``
       and the ``test_r7_b_`` tests on SPEF written in the tests, and
       ``tests/parasitics/test_committed_cases.py`` on the committed cases, where
       ``three_sink_tree_cut.spef`` (one ``*RES`` line dropped) fails with the file, net and node named.
       The ``aggressor_tree`` case couples to a net with no ``*D_NET`` and meets 5% or 2 ps against its
       ngspice netlist in ``make nets``.
   * - R8
     - A ``~/.spiceinit`` changes results without entering the cache key.
     - serious
     - Every run folder has its own ``.spiceinit`` (empty for sky130, the kit's for sg13g2), which is
       hashed into the key, and every run has HOME set to its folder.
     - ``tests/characterise/test_runs.py``: a ``.spiceinit`` with ``option reltol=0.1`` in a temporary HOME leaves
       the key and the results unchanged on a fresh cache, and the same option in the deck does change a
       result.
   * - R9
     - Fault commands in an editable install never execute the patched copy.
     - serious
     - Fault commands set ``PYTHONPATH=src``, stand in ``signoff/sky130hd.toml`` only, and each runs one
       case (the three-sink tree) at one slew (25 ps) through playback.
     - ``tests/test_faults.py::test_the_copy_imports_its_own_code`` checks that a fault command imports
       ivory_span from the copy it runs in, ``test_the_planted_spef_fault_fails_its_command`` runs one
       fault end to end, and signoff's faults check catches all three in CI. The SPEF fault's path check is not built yet
       (pending row ``paths``).
   * - R10
     - Mesh determinants overflow float64.
     - serious
     - Unit-constant factors with the scale as a logarithm, numpy arrays of shape (boundary, boundary, 16)
       with vectorised pivot updates, and the frequency scaled by the Elmore delay of the net's whole
       capacitance behind the driver's conductance.
     - ``tests/reduce/test_suppress.py::test_mesh_moments_are_finite_and_match_fraction``: 32x32 meshes at
       segment ratios of 1 and 0.1 (log10 det(G) of 495.0 and -525.1) give finite moments within 1e-9 of
       the Fraction path's, committed in ``tests/cases/nets/`` by ``write_mesh_moments.py``.
       ``reports/reduce.md`` (``make reduce-report`` at the commit it names) gives the float path's time:
       1.3 to 1.4 CPU s a 32x32 mesh and 11 to 13 CPU s a 64x64 mesh, where the review's Python-speed path took 170 s
       and 23 min. The Fraction runs themselves took 5552 and 5523 CPU s at commit 65fb3a1. Both meshes,
       with a driver resistance, are mesh cases of ``make nets``, played back against ngspice on the full
       net.
   * - R11
     - The CI budget was smaller than the measured rates.
     - minor
     - Each CI step is timed into ``build/steps.txt`` and restated below.
     - The timed run below.
   * - R12
     - A ``.control`` loop without ``destroy all`` grows by about 220 MB over 250 points.
     - minor
     - Every point ends with ``destroy all``.
     - ``tests/characterise/test_runs.py`` bounds the growth of peak resident memory from a 10-point to a 250-point
       sg13g2 deck to 30 MB. ``pytest -s tests/test_runs.py -k memory`` (now ``tests/characterise/test_runs.py``) at commit abcf98f measured
       17.9 MB at 10 points and 18.7 MB at 250 points.
   * - R13
     - An order-11 ``s_xfer`` block stalled ngspice for minutes without an error.
     - serious
     - Every ngspice run has a watchdog, 20 times (6 s plus 0.1 s an analysis), and a run that reaches it
       is stopped and fails. Playback realises ``H_k`` as real modal sections and never uses ``s_xfer``.
     - ``tests/spice/test_ngspice.py`` stops a stand-in ngspice that sleeps past a 1 s watchdog with an
       error naming the deck, and passes one that ends within its limit.
       ``tests/dcalc/test_playback.py::test_orders_11_to_15_play_back_through_modal_sections`` plays a
       4x4 mesh back at orders 11 to 15 (9 to 15 complex pairs over its sinks, as the test prints) and matches the closed
       form, ``test_the_closed_form_matches_an_s_xfer_run_at_one_point`` compares it once with an order-4
       ``s_xfer`` block, and the ``hurwitz_negative`` fault's clean command runs to completion in CI.
   * - R14
     - vvp without ``-ginterconnect`` drops every INTERCONNECT, prints "SDF ERROR" and exits 0.
     - serious
     - Compile with ``-gspecify -ginterconnect``, write full triples, and fail on any ``SDF ERROR``,
       ``SDF WARNING``, ``Error`` or ``Warning`` line.
     - ``tests/design/test_views.py::test_one_interconnect_moves_the_arrival_by_exactly_its_change``
       adds 0.300 ns to one INTERCONNECT of the small design and finds its output 300 ps later, and
       ``tests/verilog/test_icarus.py::test_interconnect_change_moves_only_its_sink`` does the same on
       a hand-written design. ``test_check_sdf_passes_full_triples_and_single_values`` and its
       neighbours refuse a triple without its typical value.
   * - R15
     - OpenSTA ignores ``set_input_transition`` once an SDF is read.
     - serious
     - One SDF a kit, corner and primary-input slew, named in its header and its file name.
     - ``tests/design/test_views.py::test_first_iopath_differs_between_input_transitions`` finds the
       buffer's IOPATH of the 30 ps and 250 ps SDFs different in both kits
       (``tests/dcalc/test_design.py::test_two_input_transitions_give_two_first_iopaths`` likewise). The
       timed paths at both slews, each from its own SDF, are not built yet (pending row ``paths``).
   * - R16
     - A window that cuts off an edge makes ngspice print "meas tran ... failed!", and a retried point
       prints its measurements twice, so a reader that treats a failed measurement as an error rejects
       every deck with a retry.
     - minor
     - An attempt settles by ``meas ... find ... at=``, which cannot fail, prints an ``attempt`` echo
       line, and only the accepted attempt is measured and prints a ``point`` line. The reader requires
       one accepted attempt a point after at most four, every earlier one short of its rail.
     - ``tests/characterise/test_review_cases.py`` (a 7 ns first window rejected, 14 ns accepted, the
       reader accepts the point, case 1 below). ``tests/characterise/test_timing.py`` fails the reader on
       a point that never settled, stopped early, ran five attempts, settled without measurements, was
       measured after a settled attempt, repeats another window, has a failed measurement, was never run
       or lies outside the deck, and on a short or garbled attempt line.
   * - R17
     - Without ``reset``, the first round of one sky130 side state is 65% transient CPU at best, so 80%
       was out of reach.
     - minor
     - The aim is at least 65% of the CPU in transients at tt on sky130, with at least 3 of 4 cores
       busy.
     - The speed figures in the README, with their run. The sky130 share is below the aim (see there).
   * - R18
     - With the greatest transition on the default arc, OpenSTA still carries the default edge's slew
       under ``set_case_analysis``, so a tied xor2_1 path sees 47.2 ps where its state gives 28.6 ps.
     - serious
     - Timed paths are to disable the default arc and the other states' arcs as edge objects. The
       design's SDF takes the driver transition behind its INTERCONNECT delays, and the transitions it
       carries on, from the conditional arc whose ``when`` holds under the design's constants.
     - ``tests/dcalc/test_design.py::test_constants_choose_the_conditional_arc`` (the xor2_1 with B
       tied to 0, to 1, and free). The timed paths are not built yet (pending row ``paths``).
   * - R19
     - The data input of mux2i_1 had two sensitising states and only a default arc, so nothing could
       select the state.
     - serious
     - Every arc with several sensitising states, unate ones included, has a conditional arc a state
       with ``when`` and ``sdf_cond`` beside its default arc.
     - ``tests/characterise/test_default_arcs.py`` finds the arcs of every committed fragment from its
       ``function`` and requires one default arc and one ``when`` arc a side state (it failed on the
       a21oi and mux cells of both kits before the change). The timed path that ties the state of a
       mux on both sides is not built yet (pending row ``paths``).
   * - R20
     - A default ``internal_power`` group holding the greatest value would inflate OpenSTA's
       ``report_power``, which averages every group of a related pin.
     - serious
     - The default ``internal_power`` group holds the mean over the side states.
     - ``tests/characterise/test_arc.py`` refines an a21oi B1 arc whose three states draw unequal
       energies, listed and reversed, and requires each default power table to equal the mean of the
       states' tables while its delay is the greatest. The libraries of ``make lib`` at b9dcde3, judged
       by ``make reports`` at 9688421, passed every energy item of signoff's arcs check at every corner.
       Against signoff's own ngspice figure the output pins lay within 18% at sg13g2 (sg13g2_a21oi_1 Y
       at typ_1p20V_25C, 4.937 fJ against 4.212 fJ) and within a factor of 2.1 at sky130
       (sky130_fd_sc_hd__xor2_1 X at ss_n40C_1v28, 5.842 fJ against 12 fJ), where the default group
       holds the mean of side states whose energies differ up to tenfold (signoff gives a range of
       1.97 to 19.18 fJ for the same arc at ss_100C_1v60). The input pins that switch no output lay far
       apart (sg13g2_nand2_1 B with !A at typ_0p90V_25C, 0.02686 fJ against 0.0003994 fJ, and
       sky130_fd_sc_hd__a21oi_2 B1 with A1&A2 at tt_025C_1v80, -0.00248 fJ against 1.776 fJ), which
       signoff passed as a rough comparison. These stand in ``signoff/pending`` under
       ``second_simulation``.
   * - R21
     - Judging only the maxima lets the faster state's conditional tables miss between points.
     - serious
     - Refinement judges every written table at every midpoint: each side state's own tables and the
       default arc's maxima.
     - ``tests/characterise/test_arc.py`` refines an arc whose two states are each linear in slew and
       cross at the midpoint, where only the maxima miss, and the midpoint becomes a grid point. Every
       written table, conditional and default, is also simulated at the held-out points of its settled
       grid at every corner, and an arc past 5% or 2 ps there is left out of the library
       (``tests/characterise/test_heldout.py``, ``tests/characterise/test_cell.py``, and the held-out
       columns of the corner reports).
   * - R22
     - At tt_025C_1v20, sky130_fd_sc_hd__inv_1 Y rise_transition was 6.49 ns at its own
       ``max_capacitance`` (0.181 pF) and 1.5 ns input, against a slew axis and ``max_transition`` of
       1.5 ns. sg13g2_nand3_1 reached 5.23 ns at typ_0p90V_25C against 2.51 ns.
     - serious
     - At a reduced supply the slew axis ends at S, the nominal ``default_max_transition`` times the
       greatest measured slowdown over the cell list, and ``max_transition`` is S. Each
       ``max_capacitance`` is the greatest load where the pin's transitions at input S stay at most S,
       and never more than the nominal one. A closure check leaves a cell with a transition past S
       within these limits out of the library.
     - ``tests/characterise/test_limits.py`` checks the stretched axes against the kit's own
       ss_n40C_1v28 axes, the greatest slowdown and the greatest closure value with unequal values in
       both orders, the search with two transition tables whose crossing loads differ in both orders,
       and the closure check just past S, just inside and on garbled tables.
       ``tests/characterise/test_committed_limits.py`` runs the closure check on every committed
       reduced-supply fragment and compares the ratio that sets S at tt_025C_1v20 (xor2_1 B to X
       rise_transition, 3.86187 in the ``limits.json`` of ``make lib`` at f89325d) with a hand
       calculation from two table entries (3.86293).
       ``tests/liberty/test_limits_sta.py`` runs OpenSTA's ``report_check_types -max_slew
       -max_capacitance`` on a chain of inv_1 and nand2_1, each loaded to its ``max_capacitance`` and
       driven at S. In the run of that test at 9aa9735 the libraries rebuilt at both reduced corners
       report no violation, and the library of 99f5629 reports u2/A at 6.490920 ns against 1.5 ns.
       ``tests/characterise/test_review_cases.py`` runs inv_1 at its ``max_capacitance`` and input S in
       ngspice and requires its transitions within the last slew index of every receiver, and
       ``tests/test_pending.py`` checks the gate on closure records.


Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - case
     - what held for the plan
     - what is done
   * - 1
     - A point counted as measured before its output had settled.
     - The output must be within 0.5% of the supply of its rail just before the second edge and at the
       end of the window. Otherwise the deck runs the point again in the same process with twice the
       window, at most four attempts in all, and the point then fails (R16 below).
       ``tests/characterise/test_review_cases.py`` runs sky130 inv_1 at ss_n40C_1v28 (0.01 ns, 60 fF)
       with a first window of 7 ns: the output was 1.2316 V before the end, 48 mV short of its 1.28 V
       rail against a bound of 6.4 mV, so that attempt was rejected, and the second at 14 ns was
       accepted. Its values agree with a run whose first window is 140 ns within 0.1% (cell_rise
       2983.53 ps against 2986.17 ps). For its power, a point must also have the supply current,
       averaged over the last tenth of each interval, back at the DC leakage of the state after the
       edge, within 1% of both edges' internal energies, or it is run again with twice the window. A
       point whose current is still off leakage on its last attempt keeps its delays and transitions,
       and the power groups of its arc or input state are left out of the library and stand in
       ``signoff/pending`` as ``ivory-span:power`` rows with the share measured.
       ``tests/characterise/test_timing.py`` and ``tests/characterise/test_power.py`` check that bound
       just inside and just past it, both ways, and ``tests/test_pending.py`` the rows.
   * - 2
     - The libraries stated no load or slew limit, and reduced-supply tables kept the nominal slew range.
     - Output pins carry ``max_capacitance`` and input pins ``max_transition`` from the last simulated
       index. At sky130 tt_025C_1v20, inv_1 at the last point of its kit grid (1.5 ns, 0.181 pF) gave a
       rise_transition of 6.49 ns, 4.33 times the last slew index, until the reduced-supply limits of
       R22 were built. ``tests/characterise/test_review_cases.py`` now runs inv_1 at its own
       ``max_capacitance`` and input S at both reduced corners and requires its transitions within the
       last slew index of the inv_1 and nand2_1 it drives. Only inv_1 was run as the driver there, and
       the closure check of R22 covers every cell's tables.
   * - 3
     - One Verilog file a cell cannot hold the delays of every corner.
     - Not built yet. The pending row ``specify`` states one file a kit, corner and cell.

Faults found by running the project
-----------------------------------

F1 to F4 were found on commit e7a4488 by running the project as a new user would, and F5 on
commit 58a7deb by running its committed libraries against ngspice runs written apart from the
project's decks, at points on and between the grid lines.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - fault
     - failing case
     - fix and test
   * - F1
     - ``make signoff`` piped ``signoff run`` into ``tee`` under ``/bin/sh``, where a pipeline returns
       the status of ``tee``. A library with one garbled table made signoff print ``SIGNOFF FAIL`` and
       exit 1, while ``make signoff`` and ``.ci/run`` exited 0.
     - Recipes run under bash with ``-eu -o pipefail``. ``tests/test_make.py`` puts a stand-in
       ``signoff`` that prints ``SIGNOFF FAIL`` and exits 1 first on the PATH, and asserts that
       ``make signoff`` and ``tools/step signoff make signoff`` both fail, also when only the second kit
       fails. The same tests fail on the old Makefile.
   * - F2
     - A cache entry cut in half, or filled with random bytes, was returned as it was. Every later run
       failed with "102 of 205 points reported" or a ``UnicodeDecodeError``, and no message named the
       entry.
     - An entry holds the SHA-256 of its output in its first line, and an output is cached only after it
       parses completely. An entry whose digest does not match, or whose output does not parse
       completely, is reported with its file name, removed and simulated again. The key also hashes the
       ngspice binary, its ``spinit`` and the code models that ``spinit`` names. ``tests/spice/test_cache_runs.py``
       damages two entries of a sg13g2_inv_1 run both ways and gets a fragment byte-identical to the clean
       run. ``tests/spice/test_cache.py`` covers each kind of damage and an incomplete fresh output.
   * - F3
     - Two characterisations of one cell into one cache shared the run folder named by the first 16 hex
       digits of the key, and each deleted it, so one died with ``FileNotFoundError`` on its
       ``ngspice.log``.
     - Every run gets a folder of its own, the key's first 16 digits and a unique suffix.
       ``tests/spice/test_cache_runs.py`` starts two runs of sg13g2_inv_1 together into one cache and compares their
       fragments. Both ``tests/spice/test_cache_runs.py`` cases fail on commit e7a4488.
   * - F4
     - Every error ended in a traceback of 18 to 67 lines, ``--kit nokit`` gave a raw ``KeyError``, and
       the output folder was made before the cell names were checked.
     - Bad input ends with one line and exit status 2, a failed run with one line naming kit, corner,
       cell and arc and exit status 1, and ``--debug`` shows the traceback. Every kit fact and grid is read
       before the first run, and the output folder is made only when the fragments are written.
       ``tests/test_cli.py`` covers ``--kit nokit``, an unknown corner, a cell outside the cell list, a
       cell that the kit lacks, a garbled spec line, a missing fragment, a missing or garbled pending list,
       a missing signoff report and a stand-in ngspice that fails in a pool worker. A missing file that is
       not an input, such as a run's log, still ends in a traceback.
   * - F5
     - A default arc took, at every point, the delay and the transition of the side state with the
       greatest delay. Its transition tables jumped where two states' delays cross and understated the
       transition of the other state. sg13g2_mux2_1 A0 to X (typ_1p20V_25C, 1.57386 ns, 30.886 fF)
       interpolated a fall_transition of 135.134 ps against 143.013 ps for ``!A1&!S`` (-5.5%), and
       sky130_fd_sc_hd__mux2i_1 A0 to Y (tt_025C_1v80, 1.5 ns, 1.136 fF) gave 166.703 ps against
       208.555 ps for ``A1&!S`` (-20.1%). The fall_transition of sg13g2_a21oi_1 B1 to Y at 2.5074 ns
       fell from 312.036 ps to 289.742 ps as the load rose from 1 fF to 3.8 fF.
     - Every delay and transition table of a default arc holds the greatest value of that table over
       the side states, and every arc with several side states has a conditional arc a state (R19).
       ``tests/characterise/test_timing.py`` picks the greatest value with unequal values in both
       orders, a tie, a missing state (which fails) and a delay and a transition from different
       states. ``tests/characterise/test_default_arcs.py`` runs every side state of both mux cases at
       their points and compares the interpolated default tables with the greatest value within 5% or
       2 ps (now +0.3% and 0.0%), and requires that no default transition table of a committed fragment
       falls by more than 0.5% or 0.1 ps as the load rises. These three failed on the fragments of
       58a7deb and pass on those rebuilt by ``make lib``. ``tests/characterise/test_second_simulation.py``
       checks the falling output of the default and conditional tables of mux2i_1 at one grid point
       against a deck written apart from the template, within 1% or 0.5 ps (the state of the greatest
       delay has a fall_transition 24% below the greatest there). Its rising output is a listed miss,
       because the template's second edge starts before the rise stops depending on the time since the
       fall (pending row ``second_edge_settling``).
   * - F6
     - Refinement skipped cell centres and capped axes at 13 points, so sky130hd tables
       missed 5% or 2 ps at slow-slew centres.
     - Centres are judged, axes hold up to 25 points, and every last-interval cell has a held-out
       point (``tests/characterise/test_slow_slew_cells.py``).

CI step times
-------------

Measured with ``HOME`` empty and ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 59cdffc
(every corner of both kits, the net playback, the views of the small design at every corner and the
three planted faults, 1892 tests and four listed misses). The whole run took 2850 s of the 60 minutes.
The unit tests took 715 s, against 491 s at commit 08ba73b and 573 s at 7d2c21d, because the tests of
the design map, the delay calculation, the SDF writer, the cell models (which compile every model in
Icarus and check every ``sdf_cond`` there) and the OpenSTA and Icarus checks came in. The CI sample
took 1665 s, against 1566 s at 08ba73b and 1525 s at 7d2c21d with the same cells and corners, and the
difference was not traced. The views step maps the design, writes two SDFs and reads them in OpenSTA
and Icarus at nine corners in 60 s. The budgets below are restated from this run.

.. list-table::
   :header-rows: 1

   * - step
     - budget (min)
     - measured (s)
   * - install
     - 5
     - 52
   * - unit tests
     - 15
     - 715
   * - net playback (``make nets``: 16 full-net decks, 20 playback decks, four trees reduced again on
       Fraction coefficients)
     - 6
     - 174
   * - CI sample at every corner
     - 35
     - 1665
   * - rebuilt fragments against the committed ones, byte for byte
     - 
     - 0
   * - merge
     - 
     - 23
   * - views of the small design at every corner (Yosys map, SDFs, OpenSTA reads, Icarus run)
     - 2
     - 60
   * - signoff, both kits, with the three faults of sky130hd (43 s)
     - 10
     - 161
   * - total
     - 60
     - 2850

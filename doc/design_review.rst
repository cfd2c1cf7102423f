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
     - nand2_1 is in both cell lists and in every written library.
     - The Yosys mapping of the small design is not built yet (pending row ``ivory-span:build:design``).
   * - R2
     - An SDF in ps on a 1ns Verilog model delays 1000 times too long in Icarus.
     - serious
     - SDF values are to be written in ns with ``(TIMESCALE 1ns)``.
     - Not built yet (pending rows ``sdf`` and ``icarus``).
   * - R3
     - COND IOPATHs before a default IOPATH are overwritten in OpenSTA.
     - serious
     - The default IOPATH is to be written first.
     - Not built yet (pending row ``sdf``). The Liberty side exists: the conditional arcs of xor2_1 and
       xnor2_1 carry ``when`` and ``sdf_cond`` and the default arc holds the slowest side state
       (``tests/test_nldm.py``, signoff's arcs check).
   * - R4
     - Truncated numerators leave a remainder under exact long division.
     - serious
     - Power series modulo s^16 with ascending division in production.
     - Not built yet (pending row ``reduce``).
   * - R5
     - CI built too few cells and corners for signoff's lock.
     - serious
     - The CI sample is inv_1, nand2_1 and the kit's xor at each built corner. make merges the fresh
       sample with the committed fragments, and ``[[rebuilt]]`` compares the sample.
     - The ``.ci/run`` below, on a clean clone under ``taskset -c 0,1``. The corners not built yet stand
       in ``signoff/pending``, so the sample covers the nominal corners only.
   * - R6
     - A negative continued-fraction coefficient appears only at high orders.
     - serious
     - A requested order up to 15 uses the highest stable order.
     - Not built yet (pending row ``reduce``).
   * - R7
     - A zero conductance row makes ``det(G_II)`` vanish.
     - serious
     - Connected components after reading, foreign nodes grounded, a floating node is an error.
     - Not built yet (pending row ``parasitics``).
   * - R8
     - A ``~/.spiceinit`` changes results without entering the cache key.
     - serious
     - Every run folder has its own ``.spiceinit`` (empty for sky130, the kit's for sg13g2), which is
       hashed into the key, and every run has HOME set to its folder.
     - ``tests/test_runs.py``: a ``.spiceinit`` with ``option reltol=0.1`` in a temporary HOME leaves
       the key and the results unchanged on a fresh cache, and the same option in the deck does change a
       result.
   * - R9
     - Fault commands in an editable install never execute the patched copy.
     - serious
     - Fault commands set ``PYTHONPATH=src``.
     - Not built yet (pending row ``faults``).
   * - R10
     - Mesh determinants overflow float64.
     - serious
     - Unit-constant factors with the scale as a logarithm.
     - Not built yet (pending row ``reduce``).
   * - R11
     - The CI budget was smaller than the measured rates.
     - minor
     - Each CI step is timed into ``build/steps.txt`` and restated below.
     - The timed run below.
   * - R12
     - A ``.control`` loop without ``destroy all`` grows by about 220 MB over 250 points.
     - minor
     - Every point ends with ``destroy all``.
     - ``tests/test_runs.py`` bounds the growth of peak resident memory from a 10-point to a 250-point
       sg13g2 deck to 30 MB. ``pytest -s tests/test_runs.py -k memory`` at commit abcf98f measured
       17.9 MB at 10 points and 18.7 MB at 250 points.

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
       end of the window, or the point is run again with a longer window (at most three times) and then
       fails. The supply current check belongs to internal power, which is not built yet. Not simulated
       at ss_n40C_1v28, which is not built yet.
   * - 2
     - The libraries stated no load or slew limit.
     - Output pins carry ``max_capacitance`` and input pins ``max_transition`` from the last simulated
       index. Extending the slew axis at the reduced supplies is not built yet (pending row
       ``reduced_slew_axis``).
   * - 3
     - One Verilog file a cell cannot hold the delays of every corner.
     - Not built yet. The pending row ``specify`` states one file a kit, corner and cell.

CI step times
-------------

Measured with ``HOME`` empty and ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit abcf98f
(the two nominal corners, 239 tests).

.. list-table::
   :header-rows: 1

   * - step
     - budget (min)
     - measured (s)
   * - install
     - 5
     - 26
   * - unit tests
     - 3
     - 29
   * - CI sample at the nominal corners
     - 14
     - 168
   * - merge
     - 
     - 2
   * - signoff, both kits
     - 10
     - 11

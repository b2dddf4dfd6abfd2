Corners and CI time
===================

Sign-off runs every bench at three corners: tt (27 C, 1.2 V, typical passives), ss_hot (85 C, supply -5 %, res
and cap wcs) and ff_cold (-40 C, supply +5 %, res and cap bcs). The matching rows add 30 fixed-seed mismatch samples
at tt. The crossings that the ranges also allow (ss at -40 C, ff at 85 C with the supply at -5 %, ss with bcs
passives, ff with wcs passives, sf and fs) are run once outside CI, with every bench that carries a binding row. That
study is not run yet, and its row in ``signoff/pending`` is ``unbuilt:study:corner_crossings``.

CI time
-------

CI must end within 60 minutes on a machine of two cores. One run of ``.ci/run`` on a clean clone of commit 0d34189
was held to two cores with ``taskset -c 6,7`` on its own process tree, with an empty HOME and CI=true, and each line
of its output was stamped with the seconds since the start. It ended with exit 0, SIGNOFF OPEN for lna and SIGNOFF
PASS for primitives.

.. list-table::
   :header-rows: 1
   :widths: 50 18 18

   * - step
     - time on 2 cores
     - plan's budget
   * - packages, tools and ``make layout extract``
     - 0.1 min
     - 5 min
   * - ``make test`` (758 cases)
     - 2.1 min
     - 5 min
   * - ``signoff run signoff/lna.toml``, faults included
     - 2.7 min
     - 30 min
   * - ``signoff run signoff/primitives.toml``
     - 0.7 min
     - 8 min
   * - LDO
     - not built
     - 10 min
   * - total
     - 5.6 min
     - under 60 min

In the LNA's run the spec group took 146 s and the three faults 19 s. The two-tone transients are its longest runs:
each keeps 140 ns at a step of 12.2 ps and takes about 20 s on one core, and ``twotone`` runs six of them (bands 0 and
7 at three corners) while ``twotone_check`` runs two in one deck. ``tests/lna_matching.test`` runs 60 mismatch
samples and is the longest suite, at about 50 s on one core. The schematic benches leave a wide margin, so the step
count of the transients was not tightened. The LNA's layout, extraction and the LDO are still to come, and the table
is to be timed again when they land.

Corners and CI time
===================

Sign-off runs every bench at three corners: tt (27 C, 1.2 V, typical passives), ss_hot (85 C, supply -5 %, res and cap
wcs) and ff_cold (-40 C, supply +5 %, res and cap bcs). The matching rows add 30 fixed-seed mismatch samples at tt.
The crossings that the ranges also allow (ss at -40 C, ff at 85 C with the supply at -5 %, ss with bcs passives, ff
with wcs passives, sf and fs) are to be run once outside CI, with every bench that carries a binding row.

One crossing already fails the normal gain. With ss transistors, res and cap bcs, 85 C and 1.14 V, the least S21 over
band 7 (Cex code 0, load code 0) is 19.81 dB against the 20 dB limit, where ss_hot reads 20.34 dB. The loss follows
the rppd corner, because R1, which sets the stage-1 gain, is at its low value there: with bcs resistors alone the band
reads 19.57 dB, and with bcs capacitors alone 20.59 dB. Bands 0 to 6 hold the gain (least 20.20 dB), and S11 and NF
hold at every band. The figures come from ``signoff sim`` of the ``sp`` bench on the extracted block of commit
3dfb6f5, with ``signoff/lna.toml`` and one corner added for each case. The rest of the study is not run, and its row
in ``signoff/pending`` is ``unbuilt:study:corner_crossings``.

CI time
-------

CI must end within 60 minutes on a machine of two cores. One run of ``.ci/run`` on a clean clone of commit b8de262
was held to two cores with ``taskset -c 6,7`` on its own process tree, with an empty HOME and CI=true, and each line
of its output was stamped with the seconds since the start. It ended with exit 0, SIGNOFF OPEN for lna (signed after
extraction, two rows open) and SIGNOFF PASS for primitives.

.. list-table::
   :header-rows: 1
   :widths: 50 18 18

   * - step
     - time on 2 cores
     - plan's budget
   * - packages, tools and ``make layout extract``
     - 0.5 min
     - 5 min
   * - ``make test`` (1156 cases)
     - 4.6 min
     - 5 min
   * - ``signoff run signoff/lna.toml``, faults included
     - 17.8 min
     - 30 min
   * - ``signoff run signoff/primitives.toml``
     - 1.0 min
     - 8 min
   * - LDO
     - not built
     - 10 min
   * - total
     - 23.9 min
     - under 60 min

In the LNA's run the spec group took 977 s on the extracted netlist and the five faults 90 s, each fault rebuilding
the layout and the extraction. The extracted block holds about 900 device and capacitor cards, and every bench
runs on it at three corners. The two-tone transients are still the longest runs, and
``swing`` adds six more on its own. ``make test`` is within 0.4 min of its budget.

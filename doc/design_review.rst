Design review
=============

The plan was read by three reviewers, each hunting one kind of failure, before any part was built. Their findings and
the project's answer to each are kept here, with the test or run that covers the fix. Where the part is not built yet,
the table names the part that will carry the fix, and the part's row in ``signoff/pending`` carries the rule.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The LDO's PMOS input pair caps the pass gate near VREF plus its VSG (about 1.0 V), while 1 mA at ff and
       85 C needs 1.23 V, so OUT rises to about 1.45 V at light load.
     - high
     - NMOS common-centroid input pair with a PMOS cascode mirror load tied to VIN.
     - Not built. The LDO schematic and its ``load`` bench at 1 mA (``unbuilt:ldo:schematic``,
       ``unbuilt:ldo:benches``).
   * - DR2
     - A match placed on equation (1) alone reaches -9.8 dB in band 0 at ss_hot once the shunt capacitance at the
       gate is counted.
     - high
     - The band plan matches the impedance at RFIN, shunt branch included, over tt, ss_hot and ff_cold.
     - ``lna/analysis/band_plan.tcl`` (worst -17.5 dB by hand), its comparison with a bench at band 3 in
       ``tests/band_plan.test`` (case band_plan-1.2, with 1.3 and 1.4 failing without the shunt branch or with twice
       the Cex), and row s11_db on the schematic at every band and corner (worst -16.0 dB).
   * - DR3
     - Halving M1 together with its 1/N replica keeps its current, so S11 stays at -11.2 dB and the fault slips.
     - medium
     - The patch halves M1 alone, and two fault entries name spec:s11_db and spec:gain_db.
     - Fault ``finger_count_halved`` in ``signoff/lna.toml`` halves M1 in ``lna/lna.spice`` and ``lna/lna_parts.tcl``
       alike with ``build = "make layout extract"``, and its two entries are caught after extraction by s11_db and
       gain_db in ``signoff run signoff/lna.toml`` (``doc/lna.rst``, Whole block).
   * - DR4
     - Fourteen two-tone transients cost 34 to 84 minutes on two cores, more than all of CI may take.
     - high
     - One power at bands 0 and 7 in ``twotone``, two powers at band 3 only in ``twotone_check``.
     - ``lna/benches/twotone.sp`` (six transients) and ``twotone_check.sp`` (two). A run of ``.ci/run`` held to two
       cores, with the LNA signed after extraction, took 23.9 minutes in all, 17.8 of them for the LNA's sign-off
       (``doc/corners.rst``).
   * - DR5
     - At -35 dBm per tone the stage-2 drain swing reaches 90 % of its bias, so the IIP3 fit uses a compressed
       point.
     - medium
     - A 100 ohm output tap and tones at -45 and -40 dBm, with the drain swing printed.
     - Rows iip3_dbm (least -11.4 dBm against -15 dBm) and iip3_agreement_db (0.004 dB) are met after extraction.
       Row swing_pct (at most 30 %) read 25.1 to 27.9 % on the schematic with R1 at 84 ohm and reads 33.1 to 35.7 %
       there with R1 at 114 ohm. It is not measured after extraction, where M3 has no name for its probe, and it
       stays open in ``signoff/pending``.
   * - DR6
     - A 2 kohm gate switch on the cascode adds 0.5 to F - 1 through the M1 drain capacitance, so NF reaches
       3.9 dB at ss_hot.
     - medium
     - A MIM bypass of at least 1 pF on the gate side of every cascode and steering switch.
     - The bypasses are drawn in ``lna/lna.spice`` at ten or more times each line's gate capacitance. The noise
       budget of ``doc/lna.rst`` (``lna/analysis/noise_budget.tcl`` at ss_hot, band 1) puts the switches and gate
       lines at 0.001 of F - 1, and row nf_db is met on the schematic (2.10 dB at ss_hot).
   * - DR7
     - Cells signed with ``extracted =`` have no target that writes that netlist, so lvs and pex fail on a clean
       clone.
     - medium
     - ``make extract`` writes the spiral netlists after ``make layout``, and layout faults rebuild with it.
     - ``.ci/run`` runs ``make layout extract``, ``make signoff`` depends on ``extract``, and ``spiral_test`` passes
       lvs and pex on ``build/extract/spiral_test.spice`` in ``signoff run signoff/primitives.toml``. The LNA is drawn
       as ``lna_core`` (``lna/lna_core.tcl``, no spirals), which passes drc, lvs and pex in ``signoff run
       signoff/lna.toml``, and its layout faults ``cascode_gate_open`` and ``cex_unit_short`` name ``build = "make
       layout extract"`` and are caught by lvs on the rebuilt GDS. The block ``lna`` is signed on
       ``build/extract/lna.spice``, which ``make extract`` writes for any number of spirals in a cell, and every LNA
       fault rebuilds with ``make layout extract``.
   * - DR8
     - A wildcard pending row such as ``lna:*`` would hide a regression in a row that once passed.
     - medium
     - After a block's first whole run its wildcard is replaced by one row for each failing item.
     - Done for ``primitives:*``, which was dropped after the first whole run of ``signoff/primitives.toml``
       because nothing under it failed, and for ``lna:*``, replaced by one ``lna:spec:ROW`` row for each item that
       failed in the first whole run of ``signoff/lna.toml``. ``ldo:*`` follows after its first run.
   * - DR9
     - ``make test`` fails on any failing case, so the first listed miss turns every landing red.
     - low
     - ``tests/all.tcl`` reads the ``miss:`` rows, reports listed misses apart, fails on unlisted failures and on
       listed misses that now pass.
     - ``tests/runner.test``, cases runner-2.1 to runner-2.4.

Findings of the second review
-----------------------------

A second review found four cases by reading the plan and the specification. SR1 was fixed when the spiral's sign-off
path was built, and its effect was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - SR1
     - The spiral netlist takes Magic's DC resistance, while at 2.3 GHz the skin depth (about 1.9 um in 3 um of
       TopMetal2) roughly doubles it, and the substrate loss is dropped. A reported Q of 8 is really about 4.
     - ``make extract`` scales the extracted resistance by the model's skin-effect factor at the band frequency and
       keeps the substrate-loss branch of the model beside the extracted capacitance.
     - ``flow/extract.tcl`` multiplies Magic's resistance by the skin factor (1.985 at 2.3 GHz) and puts the
       model's substrate branch in series with Magic's capacitance at each end (``tests/extract.test``, cases
       extract-6.2 and extract-6.5). On copies of the extracted ``spiral_test`` netlist, the bench read Q = 21.9 with
       the DC resistance and no substrate branch, 15.4 with the DC resistance alone and 9.4 with both.
   * - SR2
     - The corner crossings are run with each block's shortest bench (``op``, ``load``), which cannot see S11, gain,
       NF, mu or phase margin failing at ss with bcs passives or at ff and 85 C.
     - Every bench with a binding limit is run at each crossing, once and outside CI.
     - Not built (``unbuilt:study:corner_crossings``).
   * - SR3
     - With bypass-I taken as M2 off and M2s on, S21 can read 23, -17 and -57 dB, which meets gain_step_db and
       bypass1_margin_db while the receiver is deaf in both bypass modes.
     - M2 and M4 are never switched off, dump devices beside them set the bypass gains by a drawn ratio, and the
       absolute bypass gains are printed against windows of the project's own.
     - ``lna/lna.spice`` keeps unit 1 of the stage-1 cascode and units 1 to 9 of the stage-2 cascode on the load
       side in every mode. The ``modes`` bench reads bypass-I at -0.2 to +3.0 dB and bypass-II at -7.4 to -4.3 dB
       (stretch rows s21_bypass1_db and s21_bypass2_db, met), and the fault ``bypass1_dead`` is caught by row
       bypass1_step_db.
   * - SR4
     - ngspice's noise figure refers the source noise to the simulation temperature, so at 85 C a printed 2.8 dB is
       3.26 dB referred to 290 K.
     - ``sp`` prints NF from F290 = 1 + (F - 1) T / 290 with T the simulation temperature in kelvin. The ``noise``
       cross-check subtracts the source's own noise at the simulation temperature and divides by that of a 290 K
       source.
     - ``lna/benches/sp.sp`` and ``tests/lna_benches.test``, where the bench's own conversion reads 3.49 dB for a
       matched 3 dB pad at 85 C (3.01 dB from ngspice) and fails with a factor of 2, a 300 K source or no conversion.
       ``lna/benches/noise.sp`` and ``tests/lna_crosscheck.test``, where the same pad reads 3.09 dB at 27 C and
       3.49 dB at 85 C, and the source term taken at 290 K, a swapped sign or the reference at the simulation
       temperature each fail. Row nf_agreement_db is met at tt.

Findings of the third review
----------------------------

A third reviewer, with no part in the plan, hunted faults in the current steering, the new primitives and the budgets
with single-stage ngspice decks of the kit's PSP models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - TR1
     - A stage steered by a 13.1:1 dump device steps 19.0 dB instead of 23.0 dB, partly because 1 pF of bypass
       leaves the dump gate swinging 31 % of the M1 drain voltage.
     - Each switched gate line has a bypass of at least ten times its gate capacitance and never less than 1 pF,
       and the unit counts are set from simulated steps.
     - ``lna/lna.spice`` (S1A and S1D 2.65 pF for about 233 fF of gates, S2A and S2D 1.74 pF for about 138 fF).
       Rows bypass1_step_db (22.4 to 22.9 dB) and bypass2_step_db (29.7 to 30.1 dB) are met on the schematic at
       bands 0 and 7 and every corner.
   * - TR2
     - A diode-connected replica sets 4.5 mA at VDS = VGS, while M1 under its cascode carries 3.57 mA, and a dump
       device turned on beside M2 raises M1's drain and its current by 15.5 %.
     - Each cascode is an array of equal units that a mode moves between the load and the dump side, and the M1
       replica is one M1 finger under one cascode finger on the same gate line.
     - ``lna/lna.spice``. Row idd_ma is met in every mode and corner, on the schematic and after extraction. The
       band plan takes gm1, Cgs and Cgd from the stage at its own bias (gm1 46.2 mS at tt, 42.2 at ss_hot and 50.3
       at ff_cold).
   * - TR3
     - The bypass gain moves one for one with the normal gain over corners and bands, so a 6 dB window on the
       absolute bypass gain can fail while the mode works.
     - The binding rows hold the steps (bypass1_step_db 20 to 26 dB, bypass2_step_db 26.7 to 32.7 dB), and the
       absolute bypass gains are stretch rows.
     - ``signoff/lna.toml`` rows bypass1_step_db and bypass2_step_db (binding) and s21_bypass1_db and
       s21_bypass2_db (stretch), all met on the schematic, and the fault ``bypass1_dead``.

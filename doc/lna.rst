LNA
===

The LNA is an inductively degenerated two-stage cascode for 1.85 to 2.8 GHz in eight sub-bands, moved from the LTE
paper (Design of a Multi-Band Low Noise Amplifier for 3GPP LTE Applications in 90nm CMOS, section II) to SG13G2 at 1.2
V. The input device M1 has the off-chip Lg in series with its gate and the bond-wire Ls from its source. A 3-bit
switched-capacitor array Cex between the M1 gate and source tunes the input match, as equation (1) of the paper
describes. Stage 1 is loaded by a spiral with a parallel rppd, whose low Q covers the whole range untuned. Stage 2 is
AC coupled to stage 1 and tuned by a spiral and a 3-bit load array. The output is tapped from the stage-2 drain to 50
ohm through an on-chip MIM, which presents about 100 ohm at the drain.

The cascode of each stage is an array of equal units on the stage's input drain. Each unit holds a load-side device
(M2 or M4, drain on the stage load) and a dump-side device (M2s or M4s, drain on VDD), and exactly one of the two is
on. A mode moves units from the load side to the dump side, so the total cascode width, the input device's drain
voltage and its current are the same in every mode, and the gain steps by the ratio of units left on the load side.

The block is ``lna`` in ``lna/lna.spice``. It holds ``lna_core`` (everything but the spirals) and the two load
spirals, drawn as the kit's ``inductor2`` and simulated with the project's model in ``models/inductor2.lib``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - RFIN
     - in
     - M1 gate, after the off-chip Lg and DC block
   * - LS
     - inout
     - M1 source, to the off-chip bond-wire Ls
   * - RFOUT
     - out
     - 50 ohm output, DC blocked on chip
   * - IREF
     - in
     - 100 uA bias reference current, sunk by the block (the pin sits at 0.54 V at tt)
   * - CEX0, CEX1, CEX2
     - in
     - input Cex code, bit 0 first, high switches the bit in
   * - CL0, CL1, CL2
     - in
     - load capacitor code, bit 0 first
   * - BYP1, BYP2
     - in
     - mode: 00 normal, 10 bypass-I, 11 bypass-II
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     - substrate and guard rings

Devices
-------

Every transistor is sg13_lv_nmos or sg13_lv_pmos. Every capacitor is cap_cmim and every resistor rppd. The reference
mirror and the cascode gate stack use long devices, and every RF device has L = 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - device
     - size
     - role
   * - M1 (XM1)
     - 199.8/0.13 um, 45 fingers of 4.44 um
     - input device, 4.5 mA
   * - M2, M2s (XM2A1-15, XM2D1-15)
     - 15 units of 13.32/0.13 um, 3 fingers each, a load-side and a dump-side device in every unit
     - stage-1 cascode. Unit 1 stays on the load side, units 2 to 15 follow BYP1.
   * - M1 replica (XM1R, XM2R)
     - one M1 finger under one cascode finger, 4.44/0.13 um each
     - sets the M1 gate through RB1 at M1's own drain voltage, 100 uA
   * - R1 (XR1)
     - rppd 7/2.8 um, 114 ohm
     - sets the stage-1 load's Q and the stage-1 gain
   * - L1 (XL1)
     - 7 turns of 5 um at 2.1 um, 150 um inside, 14.7 nH, Q 7.6 at 2.3 GHz
     - stage-1 load spiral
   * - CC, RB3 (XCC, XRB3)
     - 1.95 pF, rppd 0.5/20 um (10.3 kohm)
     - interstage coupling and the M3 gate bias
   * - M3 (XM3)
     - 200/0.13 um, 40 fingers of 5 um
     - stage-2 input, 7.0 mA
   * - M4, M4s (XM4A1-20, XM4D1-20)
     - 20 units of 10/0.13 um, 2 fingers each
     - stage-2 cascode. Units 1 to 9 stay on the load side, units 10 to 20 follow BYP2.
   * - M3 replica (XM3R, XM4R)
     - one M3 finger under one cascode finger, 5/0.13 um each
     - sets the M3 gate through RB3, 175 uA
   * - L2 (XL2)
     - 3 turns of 12 um at 2.1 um, 180 um inside, 3.38 nH, Q 11.0 at 2.3 GHz
     - stage-2 load spiral
   * - CO (XCO)
     - 30 x 30 um, 1.35 pF
     - output tap and DC block
   * - Cex (XCEX, lna_cex)
     - base 6.3 x 6.3 um (60.5 fF), bits of 1, 2 and 4 units of 6.65 x 6.65 um (67.4 fF), a 20/0.13 um switch for
       each unit
     - input match, between the M1 gate and source
   * - load array (XCL, lna_cload)
     - bits of 1, 2 and 4 units of 10 x 10 um (151.6 fF), a 15/0.13 um switch for each unit
     - stage-2 tuning, from the drain to VSS
   * - reference mirror (XNR, XNO)
     - 20/4 um, 4 fingers
     - IREF to the pmos ratio array, 1:1
   * - pmos ratio array (XPR, XPA, XPB, XPC)
     - units of 10/1 um, 25 uA each
     - reference 4 units, M1 replica 4, M3 replica 7, cascode gate stack 1
   * - cascode gate stack (XNC1, XNC2)
     - 2/1 um over 2/0.5 um, diode connected
     - VCAS, 1.03 V at tt
   * - mode switches (XI1A, XI1D, XI2A, XI2D)
     - inverters of 2/0.13 um pmos and 1/0.13 um nmos, the pmos source on VCAS
     - drive each switched gate line to VCAS or VSS
   * - gate line bypasses
     - S1A and S1D 42 x 42 um (2.65 pF), S2A and S2D 34 x 34 um (1.74 pF), VCAS 36 x 36 um (1.95 pF)
     - at least ten times the gate capacitance on each line
   * - code buffers (lna_buf)
     - two inverters of 2/0.13 and 1/0.13 um
     - CEX and CL inputs to the array switches
   * - code line bypasses (XCB0-2, XCE0-2)
     - 26 x 26 um, 1.02 pF each
     - hold the array switch gates at AC ground

Each switched gate line has a MIM bypass on the gate side of its switch. The gate capacitance of an on cascode device
is about 1.25 fF/um (250 fF for M1's 199.8 um in an AC simulation at its operating point), so line S1A with 186.5 um
of gates carries about 233 fF against 2.65 pF, and S2A with 110 um about 138 fF against 1.74 pF. Without the bypass
the switch's on resistance would add its noise through the capacitance at the M1 drain, and a gate that is not at AC
ground moves the current split away from the drawn ratio.

Bias
----

IREF feeds a diode-connected 20/4 um nmos, mirrored 1:1 into a pmos diode of four 25 uA units. The pmos ratio array
sources 100 uA into the M1 replica, 175 uA into the M3 replica and 25 uA into the cascode gate stack. Each replica is
one finger of its input device under one finger of its stage's cascode, with the cascode gate on VCAS, so it carries
the input device's current density at the input device's own drain voltage. The replica's cascode drain is its gate,
and it reaches M1's gate through RB1 (20.5 kohm) and M3's gate through RB3. A diode-connected replica at VDS = VGS
would set M1's current at the wrong drain voltage. Halving M1 alone leaves the replica and its current as they are, so
M1's current halves, which the fault ``finger_count_halved`` uses.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - IDD (mA)
     - M1 (mA)
     - M3 (mA)
     - gm1 (mS)
     - VCAS (V)
     - M1 drain (V)
   * - tt
     - 12.15
     - 4.59
     - 7.16
     - 46.2
     - 1.028
     - 0.404
   * - ss_hot
     - 11.78
     - 4.46
     - 6.94
     - 42.2
     - 1.036
     - 0.387
   * - ff_cold
     - 12.57
     - 4.74
     - 7.41
     - 50.3
     - 0.967
     - 0.367

The bias, replicas and switches take 0.40 mA at tt. The currents above come from the operating point of the ``op``
bench's circuit in normal mode with band 3's codes. IDD rises from normal mode to bypass-II by 19.6 uA at tt, 24.9 uA
at ss_hot and 12.9 uA at ff_cold (``op`` on the extracted block in ``signoff run signoff/lna.toml`` of commit
3dfb6f5).

Band plan
---------

The sub-bands tile 1.85 to 2.8 GHz in equal frequency ratio. Sub-band k runs from 1.85 (2.8/1.85)^(k/8) to 1.85
(2.8/1.85)^((k+1)/8) GHz. One Lg, one Ls and one set of device sizes serve every band, and only the codes change.
``lna/analysis/band_plan.tcl`` places them and writes ``lna/benches/codes.inc``, which the benches include:

.. code-block:: sh

   tclsh lna/analysis/band_plan.tcl -write lna/benches/codes.inc

The script matches the impedance at RFIN. Equation (1) of the LTE paper is its gate-source branch, with Ct = Cgs +
Cex, the switch resistance of the on Cex units in series with Cex, and Ls with its 0.2 ohm beside the 80 fF LS pad.
Beside that branch sits the gate's shunt to ground: Cgd with its Miller current, Cgb, the 80 fF RFIN pad, the gate
wiring (none on the schematic) and the off capacitance of the Cex bits to substrate. Lg with its Q = 40 resistance and
the DC block are in series. The Miller current is solved from the drain node with the cascode's gm2 as its load,
because vgs lags the gate by about 30 degrees at 2.3 GHz and a fixed factor 1 + gm1/gm2 loses the real part of that
current. In an ngspice check of band 3's centre at tt, the bench read 46.6 - j100.8 ohm at RFIN. Equation (1) with a
fixed Miller factor gave a real part of 32.3 ohm and the script's model gives 47.7 - j98.5 ohm.

The device figures come from one ngspice run at each corner. The run holds the whole ``lna`` at its drawn bias and,
beside it, three copies of M1 whose terminals are held at the lna's own node voltages, each with one terminal driven.
The gate current of a device in saturation sees far less of the drain than the drain sees of the gate, so Cgs and Cgd
are read from the current that the driven gate puts into the source and the drain. The same run measures the Cex array
alone at every code, for its switch resistance and its shunt to substrate, and the admittance at D2 at every band
centre for the load codes. The Cex capacitance itself is the MIM area and perimeter at the corner's density (1.5
fF/um^2 typical, 1.1 times at wcs and 0.9 times at bcs).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - corner
     - gm1 (mS)
     - gm2 (mS)
     - Cgs (fF)
     - Cgd (fF)
     - Cgb (fF)
   * - tt
     - 46.2
     - 44.3
     - 157.4
     - 85.3
     - 6.5
   * - ss_hot
     - 42.2
     - 40.9
     - 150.6
     - 81.9
     - 6.2
   * - ff_cold
     - 50.3
     - 48.6
     - 170.3
     - 90.5
     - 6.3

The script scans Lg from 6.0 to 9.5 nH, picks for each band the Cex code whose worst S11 over both band edges and all
three corners is lowest, and keeps the Lg with the best worst case. On the schematic alone it chose 7.1 nH. The
codes in use were planned for the extracted block (see Whole block below) with ``-wiring 88 -tank 200``, which put
Lg at 6.1 nH. The table below is the schematic-only plan. The load code of
each band is the one whose stage-2 tank resonance is nearest the band's geometric centre, with L2 = 3.378 nH from the
current-sheet formula and the D2 capacitance (824 fF at band 7 to 1058 fF at band 0, the tap's share falling with
frequency) plus the load array's MIM value.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 20 20 10 14

   * - band
     - edges (GHz)
     - Cex code
     - S11 at the low edge (dB)
     - S11 at the high edge (dB)
     - load code
     - tank (GHz)
   * - 0
     - 1.850 to 1.948
     - 7
     - -17.54 (ff_cold)
     - -20.07 (ss_hot)
     - 7
     - 1.882
   * - 1
     - 1.948 to 2.052
     - 6
     - -19.95 (ff_cold)
     - -19.19 (ss_hot)
     - 6
     - 1.970
   * - 2
     - 2.052 to 2.161
     - 5
     - -22.14 (ff_cold)
     - -18.57 (ss_hot)
     - 5
     - 2.072
   * - 3
     - 2.161 to 2.276
     - 4
     - -24.89 (ff_cold)
     - -17.66 (ss_hot)
     - 4
     - 2.192
   * - 4
     - 2.276 to 2.397
     - 3
     - -24.75 (ff_cold)
     - -18.03 (ss_hot)
     - 3
     - 2.336
   * - 5
     - 2.397 to 2.524
     - 2
     - -27.02 (ff_cold)
     - -17.93 (ss_hot)
     - 2
     - 2.512
   * - 6
     - 2.524 to 2.659
     - 1
     - -28.02 (ff_cold)
     - -18.98 (ss_hot)
     - 2
     - 2.548
   * - 7
     - 2.659 to 2.800
     - 0
     - -23.81 (ss_hot)
     - -19.18 (ss_hot)
     - 1
     - 2.781

Each S11 is the worst of the three corners at that edge, and the corner is named. The worst of the plan is -17.54 dB.
The script also prints a study of other Cex units and of a designed shunt capacitance at RFIN. A shunt always cost
margin (with the drawn unit, -17.5 dB without a shunt, -14.8 dB with 50 fF and -12.2 dB with 100 fF), so none is
drawn. A 6.15 um unit left bands 6 and 7 both on code 0 and reached only -15.4 dB, which is why the unit is 6.65 um.

``tests/band_plan.test`` compares the script's |S11| with a bench at band 3 and tt (0.021, 0.031 and 0.081 by hand
against 0.044, 0.004 and 0.052 simulated at the low edge, centre and high edge, within the test's 0.05). The same case
fails with twice the Cex or without the shunt branch. The suite also checks that the committed codes file is what the
script writes now, so a resize that forgets to rewrite it fails ``make test``.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/lna.toml`` on the schematic of commit 55d0e6b (SIGNOFF OPEN, because
the layout is not drawn yet and the two-tone benches are not written). Each cell holds the worst S11, the least S21
and the worst NF referred to 290 K over the band.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - band
     - tt: S11, S21, NF (dB)
     - ss_hot: S11, S21, NF (dB)
     - ff_cold: S11, S21, NF (dB)
   * - 0
     - -18.3, 23.92, 1.60
     - -19.5, 22.41, 2.08
     - -16.0, 24.83, 1.18
   * - 1
     - -21.0, 23.92, 1.61
     - -20.9, 22.44, 2.10
     - -17.9, 24.85, 1.20
   * - 2
     - -23.9, 23.95, 1.61
     - -20.6, 22.53, 2.08
     - -19.5, 24.86, 1.20
   * - 3
     - -25.7, 24.00, 1.61
     - -19.7, 22.65, 2.07
     - -21.5, 24.86, 1.22
   * - 4
     - -24.7, 24.12, 1.56
     - -20.4, 22.87, 1.98
     - -21.3, 24.88, 1.19
   * - 5
     - -23.9, 24.25, 1.53
     - -20.5, 23.13, 1.91
     - -22.6, 24.92, 1.19
   * - 6
     - -25.1, 24.23, 1.46
     - -22.4, 23.14, 1.78
     - -22.8, 24.88, 1.15
   * - 7
     - -24.0, 24.59, 1.38
     - -24.6, 23.67, 1.62
     - -24.4, 25.09, 1.13

The limits are S11 at most -10 dB, S21 at least 20 dB and NF at most 3.0 dB at every band and corner. The worst S11 is
-16.0 dB (ff_cold, band 0), the least gain 22.4 dB (ss_hot, band 0) and the worst NF 2.10 dB (ss_hot, band 1). NF is
within 0.07 dB of the NFmin that the same analysis reports (row nf_excess_db, a stretch goal of 0.5 dB). The gain at
the eight band centres spreads by 0.76 dB at tt, 1.28 dB at ss_hot and 0.49 dB at ff_cold (row gain_ripple_db, a
stretch goal of 2 dB). The supply current is 11.78 to 12.58 mA in every mode and corner (limit 15 mA), and the least
Edwards-Sinsky mu from 0.1 to 10 GHz is 1.0002 at 100 MHz, where the DC-blocked input reflects almost all of its
power.

The ``noise`` and ``ac`` benches repeat band 3's centre at tt with ``.noise`` and ``.ac``. Both agree with the ``.sp``
figures to better than 1e-9 dB, which shows that the 50 ohm source, the load and the 290 K referral are set up alike.
They cannot disagree on the device noise itself, because both analyses take it from the same models at the same
operating point.

Modes
~~~~~

The stage-1 cascode keeps 1 of its 15 units on the load side in bypass-I and bypass-II (a drawn step of 20 log10 15 =
23.5 dB), and the stage-2 cascode keeps 9 of its 20 in bypass-II (6.9 dB more). The table gives S21 at the band centre
in each mode from the ``modes`` bench.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner, band
     - normal (dB)
     - bypass-I (dB)
     - bypass-II (dB)
     - step I (dB)
     - step II (dB)
     - S11 bypassed (dB)
   * - tt, 0
     - 24.16
     - 1.34
     - -5.99
     - 22.82
     - 30.15
     - -20.5
   * - tt, 7
     - 24.92
     - 2.41
     - -4.78
     - 22.51
     - 29.70
     - -25.7
   * - ss_hot, 0
     - 22.75
     - -0.16
     - -7.36
     - 22.91
     - 30.11
     - -21.7
   * - ss_hot, 7
     - 24.02
     - 1.47
     - -5.66
     - 22.56
     - 29.69
     - -24.7
   * - ff_cold, 0
     - 24.91
     - 2.20
     - -5.20
     - 22.70
     - 30.11
     - -17.4
   * - ff_cold, 7
     - 25.40
     - 2.96
     - -4.27
     - 22.44
     - 29.67
     - -28.1

The steps stay within 22.4 to 22.9 dB and 29.7 to 30.1 dB over corners and bands (rows 20 to 26 dB and 26.7 to 32.7
dB). The absolute bypass gains read -0.16 to 2.96 dB and -7.36 to -4.27 dB against their stretch windows of -3 to +3
dB and -9.7 to -3.7 dB. Bypass-I at ff_cold in band 7 is within 0.05 dB of its window's edge, because the normal gain
is highest there. The step falls short of the drawn 23.5 dB by 0.6 to 1.1 dB, and the unit counts were kept from these
simulated steps. The cause of the shortfall was not studied. The fault ``bypass1_dead`` puts the always-on unit on the
switched line, so bypass-I passes nothing, and the step reads 60 to 65 dB, which row bypass1_step_db catches.

Linearity
~~~~~~~~~

IIP3 comes from a two-tone transient and a coherent FFT. ``twotone`` places the tones on the 10 MHz grid nearest the
band centre (1.90 and 1.91 GHz in band 0, 2.73 and 2.74 GHz in band 7), at -40 dBm of available power each from a 50
ohm source, into a 50 ohm load. After 40 ns of settling it keeps exactly 100 ns, linearised to 8192 points of
12.207 ps, so both tones and every intermodulation product fall on exact 10 MHz bins and no window function is needed.
``checks/twotone.tcl`` reads the waveform and takes the transform with tcllib's ``math::fourier::dft``, which uses an
FFT for a power-of-two count. It reads the fundamentals and both third-order products (2f1 - f2 and 2f2 - f1) as
powers at 50 ohm and gives IIP3 = Pin + (Pfund - PIM3)/2, with the mean of the two fundamentals and the worse of the two
products. It stops with a message when a tone lies more than 1e-3 bins off an exact bin, when the record is not a
power of two or not uniformly sampled, and when the worse product stands less than 10 dB above the largest bin beside
the cluster of products, which is the record's numerical floor (about -120 dBm here, against IM3 near -73 dBm).

Outside sign-off, ``make sim BENCH=twotone`` runs the deck alone, and ``tclsh checks/twotone.tcl -dir build/sim/twotone``
reads its IIP3.

``twotone_check`` repeats band 3 at tt at -45 and -40 dBm per tone, fits lines of slope 1 and 3 through the
fundamentals and the products, and compares their intercept with the single-power figure at -40 dBm. The bench also
prints the peak swing of M3's drain current as a share of its bias (row swing_pct, at most 30 %), so that neither test
level compresses the output stage. The swing is read from the device's own current, a probe that holds on the
schematic. After extraction the devices are renumbered, so the layout step must read the swing another way. The table
comes from ``signoff sim signoff/lna.toml twotone --schematic`` at commit df47940.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - corner
     - IIP3 band 0 (dBm)
     - IIP3 band 7 (dBm)
     - swing, worst band (%)
   * - tt
     - -10.51
     - -10.46
     - 27.9
   * - ss_hot
     - -11.20
     - -11.57
     - 26.8
   * - ff_cold
     - -11.39
     - -11.00
     - 27.2

The limit is -15 dBm at every corner in bands 0 and 7, so the least margin is 3.4 dB (ss_hot, band 7). The slope fit
at band 3 and tt gives -10.27 dBm against -10.27 dBm from the single power (row iip3_agreement_db 0.002 dB, at most
1.0 dB). In copies of the bench's band-0 run at ff_cold with the input lowered, the swing scaled with the
input (27.2 %, 19.1 % and 13.4 % at -40, -43 and -46 dBm), so the -40 dBm point is not compressed. ``tests/twotone.test`` checks the script against a memoryless cubic whose IIP3
is known by hand and against a behavioural cubic simulated in ngspice.

Noise budget
~~~~~~~~~~~~

``lna/analysis/noise_budget.tcl`` runs the ``noise`` bench with ngspice's per-source output noise and groups it. Each
share is the group's output noise power over that of a 290 K source, so the shares add up to F - 1. At ss_hot at the
centre of band 1, the band with the worst NF:

.. code-block:: sh

   tclsh lna/analysis/noise_budget.tcl -corner ss_hot -band 1

.. list-table::
   :header-rows: 1
   :widths: 46 18

   * - group
     - share of F - 1
   * - Lg loss, DC block and Ls loss (off chip)
     - 0.072
   * - M1, its channel and its gate resistance
     - 0.149
   * - Cex array, its switches and code buffers
     - 0.072
   * - M1 bias: replica, RB1, mirrors
     - 0.011
   * - stage-1 cascode units
     - 0.024
   * - mode switches, gate lines and VCAS
     - 0.001
   * - stage-1 load, R1 and L1
     - 0.202
   * - stage 2, coupling, tank and tap
     - 0.058
   * - total F - 1, NF
     - 0.590, 2.01 dB

The budget adds up to the ``noise`` bench's own 2.01 dB at that point (``tests/noise_budget.test`` checks the sum at
tt), against the 3.0 dB limit. The band's worst NF, at its edge, is 2.10 dB. The gate lines' bypasses keep the switch
noise at 0.001, where the first review estimated 0.65 for an unbypassed 2 kohm switch. The kit's default MOS model
carries a gate resistance of its own (0.5 ohm for M1 at its operating point), and its noise is part of M1's share, so
no hand term is added. The stage-1 load is the largest share because R1 is low by design. It sets the stage-1 gain,
and the gain that stage 1 gives up is what leaves stage 2 its IIP3 margin.

Matching
~~~~~~~~

Two benches run 30 fixed-seed mismatch samples at tt. ``mirror`` reads the M1 current at the LS pin against 45 times
IREF, the drawn ratio through the 1:1 nmos mirror, the 4:4 pmos array and the 45:1 replica. ``cex`` reads one Cex unit
(code 1 less code 0) against the mean unit of the array ((code 7 less code 0)/7) between RFIN and LS, with IREF at 0
so that M1 carries no current.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 16 12

   * - row
     - no mismatch
     - sigma of 30
     - hand sigma
     - 3 sigma row
     - goal
   * - mirror_ratio_error_pct
     - +2.00 %
     - 6.21 %
     - 5.72 %
     - 18.6 %, missed
     - 2 %
   * - cex_mismatch_pct
     - +0.14 %
     - 0.136 %
     - 0.139 %
     - 0.52 %, met
     - 1 %

The hand sigmas come from ``analysis/pelgrom.tcl`` and ``analysis/capmatch.tcl`` in ``tests/lna_matching.test``, which
fails when the two differ by more than 35 %. The mirror's spread is almost all the replica's: one finger of 4.44/0.13
um against M1's 45 carries about 5.4 % of current mismatch, beside 0.4 % from each mirror. A 2 % goal at 3 sigma would
need a replica of about 65 times that area, more than M1 itself, at a replica current that the bias budget cannot
carry, so the stretch goal is out of reach with a 1/N replica. Its effect on the block is small. Over the same 30
samples in band 0 at tt, S11 reads -17.2 to -18.8 dB and the gain has a sigma of 0.26 dB. The Cex read +1.0 % without
mismatch until the switch gate lines were bypassed, because the code buffers alone left the switch gates off AC ground
at 2.3 GHz. The 1 pF bypass on each code line brought that to +0.14 %.

Faults
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - fault
     - patch
     - caught by
   * - finger_count_halved
     - M1 at 22 of its 45 fingers, its replica as drawn
     - s11_db (-5.9 dB at ss_hot, band 7) and gain_db (19.5 dB at ss_hot, band 0), two entries
   * - bypass1_dead
     - the always-on stage-1 unit on the switched line
     - bypass1_step_db (60 to 65 dB)

The gain entry of ``finger_count_halved`` is caught by 0.5 dB only, so a change that raises the gain at ss_hot in band
0 can lose it. ``bypass1_dead`` also routes the fixed stage-1 unit's gate to the S1A track in ``lna/lna_core.tcl``, so
that it is still caught once the block is signed after extraction. The layout half of ``finger_count_halved`` comes
with the whole block's layout.

Core layout
-----------

``lna_core`` is drawn by ``lna/lna_core.tcl`` from the 49 parts of ``lna/lna_parts.tcl``, one library call for each
structure of the schematic (the primitives manual lists them). ``make layout`` builds it into
``build/gds/lna_core.gds`` with the steps of ``flow/``. The parts stand in two rows on either side of one routing
channel. The devices and two of the resistors sit below it with their pins facing up, and every capacitor, capacitor
bit and the two long bias resistors sit above it with their pins facing down. Every net with two or more pins has a
Metal4 track in the channel, spanning only its own pins, and tracks whose spans do not overlap share a height. Each pin
reaches its track by a stub on its own layer, Metal3 from a trunk, Metal5 from a capacitor's bottom-plate tab and
TopMetal1 from a top-plate strip, so a stub crosses the other tracks without touching them. Ring and control pins are
first lifted to Metal3 by a via stack. Parts of the upper row are slid right until none of their Metal3 stubs lies
within 1 um of one from the lower row. VDD runs along the foot of the channel and VSS along its top, each 12 um wide.
Only the 16 ports of ``lna_core`` keep their labels.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - group
     - parts
     - lower row, x in um
     - upper row, x in um
   * - bias
     - both mirrors, VCAS stack, replicas, RB1, VCAS and replica bypasses
     - 0 to 145.6
     - 0 to 81.0
   * - stage 1
     - M1, stage-1 cascode, R1, the Cex base and bits, CC
     - 149.6 to 263.1
     - 85.0 to 228.5
   * - stage 2
     - replicas of M3 and M4, M3, stage-2 cascode, RB3, the load bits, CO
     - 267.1 to 364.0
     - 240.0 to 409.8
   * - mode and code lines
     - six inverters, six buffers, their bypasses
     - 368.0 to 488.9
     - 413.8 to 769.8

The lower row spans y = -10.3 to 0 um and the upper row starts at 51.8 um. Between them the channel holds VDD at 8.0
um, 16 shared signal tracks at 1.4 um pitch and VSS at 43.8 um. The cell is 777.8 x 114.4 um, and sign-off reports an
area of 89,017 um2 (``lna_core.area_um2``, run of ``signoff run signoff/lna.toml`` at the commit that added this
section). The picture below was written by ``flow/picture.py build/gds/lna_core.gds doc/lna_core.png 900``.

.. image:: lna_core.png

In that run ``lna_core`` passes drc (the kit's KLayout deck), lvs (111 devices and 50 nets after parallel merging,
matched uniquely by netgen) and pex, and the ring check in ``make test`` finds every MOS structure of the core in its
ring. Two layout faults are each judged on a GDS rebuilt with ``make layout extract``:

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - fault
     - change to ``lna/lna_core.tcl``
     - caught by
   * - cascode_gate_open
     - the stage-1 cascode's VCAS pin gets no stub, so its fixed unit's gates float
     - lvs of lna_core
   * - cex_unit_short
     - a TopVia1 stack and a TopMetal1 bar join the bottom plate of Cex bit 0's unit to its top-plate strip
     - lvs of lna_core

Known weaknesses of the core layout:

- The library joins each net of a device on one 0.3 um Metal2 strap across its fingers and one 0.3 um Metal3 trunk.
  M1 and the stage-1 cascode carry about 4.5 mA on D0, and M3 and the stage-2 cascode about 7 mA on D3, VSS and, in
  the bypass modes, VDD, well past what 0.3 um of these metals should carry. Only the channel's VDD and VSS rails are
  sized for the 12 mA. Straps and trunks sized for a net's current are not built in the library, and no check here
  judges current density, so this stays open.
- The RFIN track runs about 104 um from RB1 to M1's gate trunk under the Cex bits, and LS about 90 um. The input path
  is compact but not symmetric about M1.
- The core is a long strip (about 7 to 1). The spirals of the next step will sit above it.

Whole block
-----------

``lna`` is drawn by ``lna/lna.tcl``. It draws ``lna_core`` into a child cell by the core's own script, places the two
spirals above the core side by side with 2 um between their keep-outs (the kit's LVS deck reads keep-outs that touch
as one inductor), draws one p+ ring around both, and wires each lead down to the core on TopMetal2. The stage-1 D1
lead lands straight over the stage-1 cascode's D1 trunk, each VDD lead on the VDD rail, and the stage-2 D2 lead jogs on
TopMetal1 in a 5 um band above the core to a landing over the stage-2 cascode's D2 trunk. The ring reaches the VSS
rail at two points on TopMetal2. Each landing is a via stack from TopMetal2 down to the Metal4 track, placed at least
5 um from any Metal5 or TopMetal1 stub of the upper row that passes its height. The block's 14 ports are labelled in
the top cell on the core's pins. The cell is 777.8 x 431.5 um, and sign-off reports 335,690 um2
(``lna.area_um2``), inside the plan's 0.35 mm2.

.. image:: lna.png

The picture was written by ``flow/picture.py build/gds/lna.gds doc/lna.png 700``.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16 16

   * - spiral
     - turns, w, s, d (um)
     - L, current sheet
     - L, Greenhouse
     - Q at 2.3 GHz, model
     - R and C extracted
   * - L1 (XL1)
     - 7, 5, 2.1, 150
     - 14.73 nH
     - 13.95 nH
     - 7.6
     - 28.9 ohm, 264 fF
   * - L2 (XL2)
     - 3, 12, 2.1, 180
     - 3.38 nH
     - 3.17 nH
     - 11.0
     - 4.92 ohm, 196 fF

The stage-1 spiral was 6 turns of 7 um, 200 um inside, on the schematic. The spiral model of ``analysis/spiral.tcl``
gives 7 turns of 5 um, 150 um inside, the same 14.7 nH at Q 7.6 against 7.7 in a 245 um octagon against 305 um, with
37 fF of oxide capacitance against 57 fF. R1 sets the stage-1 load's Q, so the lower spiral Q costs nothing, and the
block fits the area only with the smaller spiral. L2 keeps its geometry: the smaller ones of the same L lose Q (9.3 at
237 um). The extracted R of each spiral is Magic's dc value of its metal and TopVia2 arrays times the model's skin
factor 1.985. Both Q figures come from the model's R, which has no current crowding across the width, so they are
likely high at 2.3 GHz (the primitives manual's spiral section).

``make extract`` writes ``build/extract/lna.spice`` from a Magic extraction of the block without its spirals and
one ``inductor2`` line with its R and C for each spiral. Capacitors on nodes that no device reaches (the rppd bodies,
32.7 fF) are left out, because such a node has no dc path and leaves the operating point singular. The block is
signed on that netlist, and its drc, lvs and pex pass in ``signoff run signoff/lna.toml``.

Extraction added 88 fF at RFIN (39 fF to VSS, 18 fF to LS), 101 fF at D1 and 149 fF at D2, and the first run of
the extracted block missed S11 at the upper bands (-7.0 dB at ss_hot, band 7) and the gain (17.8 dB at ss_hot, band
6). Two changes recover them. The band plan was run again with the RFIN wiring and the D2 tank capacitance of the
extraction (``tclsh lna/analysis/band_plan.tcl -wiring 88 -tank 200 -write lna/benches/codes.inc``; 200 fF includes
the spirals' extracted capacitance above the model's), which gives Lg = 6.1 nH, Cex codes 7 7 5 4 3 2 1 0 and load
codes 5 4 3 2 2 1 0 0. R1 went from 7/2 um (84 ohm) to 7/2.8 um (114 ohm) for about 1.3 dB of stage-1 gain. The
figures below are that run's, after extraction at every corner.

They hold with VDD and VSS ideal at the block's pins, VSS common with the ground of the RF ports and of the Ls
return, and Lg and Ls at exactly 6.1 nH and 1 nH. No supply or ground inductance and no tolerance of Lg or Ls is
allowed for, although the block has no supply decoupling of its own, both load spirals return to VDD and M3's source
is on VSS.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - row (limit)
     - worst after extraction
     - where
     - on the schematic, before these changes
   * - s11_db (at most -10 dB)
     - -10.6 dB
     - ss_hot, band 7
     - -16.0 dB
   * - gain_db (at least 20 dB)
     - 20.3 dB
     - ss_hot, band 7
     - 22.4 dB
   * - nf_db (at most 3 dB)
     - 2.43 dB
     - ss_hot, band 1
     - 2.10 dB
   * - iip3_dbm (at least -15 dBm)
     - -11.4 dBm
     - ff_cold, band 0
     - -11.57 dBm
   * - idd_ma (at most 15 mA)
     - 12.58 mA
     - ff_cold, mode 2
     - 12.58 mA
   * - bypass1_step_db (20 to 26 dB)
     - 22.2 to 22.5 dB
     - every corner
     - 22.4 to 22.9 dB
   * - bypass2_step_db (26.7 to 32.7 dB)
     - 29.1 to 29.6 dB
     - every corner
     - 29.7 to 30.1 dB
   * - s11_bypass_db (at most -10 dB)
     - -11.3 dB
     - ss_hot, band 7
     - -17.4 dB
   * - stability_mu (at least 1)
     - -1.18, missed
     - ss_hot, band 0, bypass-II
     - 1.0002
   * - swing_pct (at most 30 %)
     - not measured
     - device probe
     - 27.9 %

Two rows stay open in ``signoff/pending``. At band 0 mu falls below 1 in every mode, normal mode included, at every
corner, so 9 of the row's 18 points fail (least -1.178 at ss_hot in bypass-II). The row judges bands 0 and 7 only.
Band 1 at every corner and band 2 at tt and ff_cold fail as well (``signoff sim signoff/lna.toml stability`` at every
band, commit 3dfb6f5), while bands 3 to 7 hold. The failing points lie between 8.4 GHz and the sweep's end at 10 GHz,
where the input reflects slightly more than it receives. The extraction added capacitance at LS and between M1's drain
and source (38 fF), and with the 1 nH bond wire a capacitive source turns the input resistance negative far above the
band. No fix is drawn.

The swing row reads M3's drain current from a device probe (``lna/benches/swing.sp``, split from ``twotone.sp`` so
that the IIP3 is read on the extracted block), and the extracted netlist does not name M3. On the schematic with the
new R1 it reads 33.1 to 35.7 %, and the extracted stage-1 gain is about 1.1 dB lower than the schematic's, so the
extracted swing is estimated near 31 %.

All five faults are caught in that run. ``finger_count_halved`` halves M1 in ``lna/lna.spice`` and in
``lna/lna_parts.tcl`` alike and fails s11_db and gain_db after extraction, ``bypass1_dead`` fails bypass1_step_db,
and ``cascode_gate_open`` and ``cex_unit_short`` fail the core's lvs.

Special cases
-------------

S22 is a stretch goal of -10 dB at bands 0 and 7 and is missed (-3.6 to -9.1 dB). The tap presents about 100 ohm at
the stage-2 drain, so that the drain swing stays well inside the stage's bias at the two-tone levels, while the
drain's own resistance (the spiral's loss and the cascode's output) is several hundred ohm. A shunt resistance that
brought the drain down to 100 ohm would match the output but cost about 4 dB of gain, which stage 1 could only return
at the price of the IIP3 margin.

The ngspice noise figure is referred to a source at the simulation temperature, so ``sp`` refers it to 290 K as 10
log10(1 + (F - 1) T/290), and NFmin in the same way. ``tests/lna_benches.test`` runs the bench's own conversion on a
matched 3 dB pad, which reads 3.01 dB from ngspice at 85 C and 3.49 dB after the conversion. The same suite checks the
bench's mu against hand values for two passive two-ports.

The extracted netlists will carry the kit's default MOS model, which has no gate resistance, so the noise budget adds
M1's in-finger gate resistance by hand. With 45 fingers of 4.44 um contacted at both ends it is below 1 ohm.

BYP1 BYP2 = 01 is not a mode and is not simulated. It switches the stage-2 units alone.

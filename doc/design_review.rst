Design review
=============

This page lists the findings of the review of the first plan of troic and
what became of each. The review read the troic architecture beside the
requirements and the kit's model files and worked out every failing case with
hand calculations. It ran no simulation, so the numbers below are estimates
until a test or run confirms them. The design review of the first plan gives
the full reasoning behind each finding.

Each row gives the failing case, its severity, the fix that the troic
architecture now carries or the reason it has none, and the test or run that
must cover the finding. The status column says whether that test or run
exists. So far the project holds its skeleton, CI, the layouts of the two
input quads with signoff's DRC, LVS and extraction, the check of guard ring
and dummies, the device fit with its gm/ID check, the class-AB study, the
distortion study, the sizing of bb_buffer with its netlists and sizing
report, and the op bench with its rows. bb_buffer has no layout yet, so the
op bench runs on the schematic only, and its rows stay in the pending list
until the extracted netlist is simulated. A status that reads not built yet
names the row of the sign-off pending list that stands for it. CI prints that
list at the end of each run.
The pending list names a row of the locked specification as
``bb_buffer:spec:`` followed by the row's name. The stretch rows of the
specification have no row in the pending list. A status changes only when its
test or run exists and passes in CI.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 13 25 8 21 17 12

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
     - Status
   * - 1
     - The bias formula counted n twice.
     - The bulk of MB2 is the substrate, so its source settles at UT·ln 4
       rather than n·UT·ln 4. With RB = 175 kΩ the core runs at IB = 205 nA,
       18% under its target. GBW at ss (res_wcs, cap_wcs) and 85 °C then
       falls to 0.94 to 1.00 MHz against the 1 MHz row.
     - High
     - IB = UT·ln 4/RB with RB ≈ 143 kΩ, about 550 squares of rppd.
       ``troic size`` solves the core with the fitted model. Weak-inversion
       gm is ln 4/(n·RB), so the GBW budget carries n and g(IC).
     - A sizing test holds the predicted IB to an ngspice operating point of
       the core within 5% at tt, 27 °C. The loop bench runs at ss, 85 °C.
     - Part built. ``troic size`` solves the core with the fitted model,
       body effect included, and takes RB from the source voltage it finds.
       With MB1 at IC 0.3 rather than 0.1, RB is 174.0 kΩ. The sizing test
       of ``make test`` holds the predicted IB at tt, 27 °C to an ngspice
       operating point of the core alone within 5%, and the prediction lies
       1.4% under it. In the sign-off run the row ``ib_prediction`` holds
       the IB of the op bench within 20% of the prediction at all 15
       corner-temperatures, and the op bench lies 0.5% to 2.0% above it.
       The sizing report predicts a GBW of 1.22 MHz at ss, 85 °C, its
       lowest. The loop bench is not built yet. Pending row
       ``bb_buffer:spec:gbw``.
   * - 2
     - Offset and headroom could not both hold for the summing devices.
     - For offset the first plan put MP3/MP4 at IC ≈ 13 and MN3/MN4 at
       IC ≈ 5. At ff, 85 °C the two stacks with their cascodes need 0.46 V
       and 0.37 V where 0.37 V and 0.31 V are free. The cascodes leave
       saturation and ``dc_gain`` drops by 20 to 30 dB.
     - High
     - MP3/MP4 at IC ≈ 2 with W·L ≈ 75 um², and MN3/MN4 at IC ≈ 0.7 with
       W·L ≈ 110 um². The offset budget gives 3σ ≈ 3.3 mV.
     - The headroom table of ``troic size`` at ff, sf and fs, 85 °C. An
       operating-point check that vds exceeds vdsat for MP3 to MP6 and MN3
       to MN6. The loop bench at ff, 85 °C. The offset row and ``make mc``.
     - Part built. MP3 and MP4 are four PMOS units each at IC 2, with
       W·L = 72.6 um². MN3 and MN4 run at IC 7 with L = 10 um, below VDSsat
       at equal VDS (finding 15). At that IC the fit's length limit allows
       them 17.9 um² each, so the offset of this mirror stays open until the
       offset bench runs. The headroom table of ``troic size`` covers all 15
       corner-temperatures, and its smallest margin is +14 mV, at node B at
       ff, 85 °C. The row ``stack_saturation`` of the op bench stands for
       the operating-point check, with MN5 and MN6 in place of MN3 and MN4
       (finding 15). The loop bench, the offset bench and ``make mc`` are
       not built yet. Pending rows ``bb_buffer:spec:dc_gain``,
       ``bb_buffer:spec:offset`` and ``troic:mc``.
   * - 3
     - The headroom check took 4·UT as the saturation voltage of every
       device.
     - One stack clears a fixed 0.25 V rule by 0.12 V, yet misses by 0.10 V
       once each device gets its own VDSsat.
     - Medium
     - Each device gets VDSsat = UT·(2·sqrt(IC + 0.25) + 3) at the current
       and IS of that corner and temperature.
     - A unit test of the headroom table with one stack just past the limit
       and one just inside it.
     - Built and passing. ``troic size`` takes this VDSsat for every device
       at the current and IS of each corner and temperature, prints seven
       headroom checks at all 15 corner-temperatures, and refuses a 1.2 V
       design with a negative margin. ``Device.vdsat`` has unit tests at
       IC = 0 and 2. The sizing tests hold the VDSsat of MP4 and MP6 to the
       rule, refuse a stack 1 mV past its limit and pass one 1 mV inside
       it.
   * - 4
     - The fit left out the body effect.
     - At ss, −40 °C the source of MPAB sits 0.54 V below its n-well. Its VSG
       grows by about 0.12 V and VABP falls to 0.09 V, while the current
       source under it needs 0.12 V. A table fitted at VSB = 0 shows 0.21 V
       for the same node.
     - Medium
     - The fit sweeps VSB at 0, 0.3 and 0.6 V and takes
       VG = VT0 + n·(VS + VP(IC)). MPAB and its replica each sit in an n-well
       tied to their source.
     - A fit test that holds the predicted VGS at VSB = 0.5 V to ngspice
       within 10 mV at every corner. An operating point at ss, −40 °C that
       reads the VABP node.
     - Fit part built and passing in CI. The fit sweeps VSB at 0, 0.3 and
       0.6 V. ``Device.vgs`` reads VGS off the swept currents, and the fit
       test holds it within 2.3 mV of ngspice at VSB = 0.5 V at all five
       corners, 27 °C. The formula VG = VT0 + n·(VS + VP) with n fitted at
       VSB = 0 does not hold to 10 mV. The same test prints it 26 to 83 mV
       off for the NMOS, so ``vgs`` does not use it (the page Device fit,
       section Check results). ``troic size`` predicts VABP at 0.227 V at
       ss, −40 °C, 138 mV above the VDSsat of its sink MSABP. No bench reads
       the VABP node yet, and the pending list holds no row for it.
   * - 5
     - Halving the output PMOS cannot make ``swing_high`` fail.
     - MPOUT is sized for a source peak of 20 times its quiescent current.
       Half of it still sources 23 uA or more at VSD = 0.1 V at every corner,
       where the swing bench draws about 6 uA, so the headroom stays under
       50 mV. A stretch row cannot take its place, because a fault run judges
       binding rows only. The review showed this on a small case.
     - High for the release
     - None, because catching this fault would mean weakening the design.
       The ``[[fault]]`` entry stays, and its miss goes into the pending list
       with the headroom it reached.
     - The fault run of ``signoff run``. The miss and its figure appear in
       the pending list and in this table.
     - Not built yet. Pending row ``fault:pmos_half_width``. This table gives
       the headroom figure once the fault run exists.
   * - 6
     - The committed views could never pass the rebuilt check.
     - The views were written straight into ``views/`` before the extracted
       netlist existed. A datasheet also cannot carry the hash of the commit
       that holds it.
     - High
     - Every stage writes under ``build/``. ``[[rebuilt]]`` compares
       ``views/*`` with ``build/views/*``. The Verilog-A fit reads the
       netlist that ``signoff extract`` writes. The datasheet is made after
       the sign-off run and is not part of rebuilt.
     - ``make`` in a fresh clone leaves ``git status --porcelain views doc``
       empty, and the sign-off report lists the rebuilt items as passed.
     - Not built yet. Pending rows ``handover:lef``, ``handover:symbol``,
       ``handover:veriloga`` and ``handover:datasheet``.
   * - 7
     - Θ = 1.9 contradicts the rows that ask for a peak of 20 times the
       quiescent current.
     - At Θ = 1.9 the quiescent current is 0.244·IDmax, so the peak is only
       4.1 times it. With IQ = 5 uA the first plan provided for a peak of
       20 uA, and a peak of 100 uA would need 24 uA of quiescent current.
     - Medium
     - ``troic size`` takes Θ = arccos(−1/(r − 1)), which is 1.6235 rad for
       r = 20. Θ = 1.9 remains the study example.
     - A class-AB unit test of the ratio at Θ and of Θ(20). The sizing
       report prints IQ and IDmax. The classab bench.
     - Part built. ``troic classab --ratio 20`` takes Θ = 1.6235 rad,
       where the peak is 20 times the zero-crossing current. The unit tests
       hold Θ(20), the ratios at Θ = 1.9 and π/2, and equations 6.4 and 6.5
       against an FFT of 4096 points. ``troic size`` takes the same Θ from
       the peak ratio of the specification, and the sizing report prints
       IDmax = 86.0 uA for 4.3 uA of quiescent current in each output
       device. A sizing test reads both from the report. The classab bench
       is not built yet. ``peak_source`` and ``peak_sink`` are stretch rows,
       so the pending list holds no row for them.
   * - 8
     - The output stage cannot sink 20 times its quiescent current.
     - MNOUT at IC ≈ 5, with its gate held near 0.69 V, reaches about 51 uA,
       a ratio of 9 to 11 at every corner. A wider MNOUT breaks the headroom
       of node B at ff, 85 °C.
     - Medium, stretch row
     - None in this output stage. ``peak_sink`` is expected to stay unmet,
       and its best figure is recorded.
     - The classab bench at every corner, and the predicted peaks in the
       sizing report.
     - Not built yet. The sizing report prints the planned peak but no
       predicted peak at each corner, and the classab bench is not built.
       ``peak_sink`` is a stretch row, so the pending list holds no row for
       it.
   * - 9
     - The strong-inversion pair was normalized by half its voltage.
     - With the drive on one gate the balance overdrive is 2nUT·sqrt(IC).
       The doctoral thesis on a low-power, low-voltage 434 MHz CMOS
       transceiver working from 1 V gives XIIP3 in its Table A.3 as
       (8/sqrt 3)·nUT·sqrt(IC). Normalized by nUT·sqrt(IC), a simulated
       ideal pair shows X1dB = 1.476 in place of 0.738.
     - Medium
     - Normalize by 2nUT·sqrt(IC).
     - A ``--simulate`` test on a square-law pair at IC = 10 that gives
       X1dB within 5% of the table value.
     - Built and passing in CI. ``troic distort`` normalizes the
       strong-inversion pair by 2nUT·sqrt(IC). The test runs a level-1
       square-law pair at IC = 10 through ``--simulate`` and gets
       X1dB = 0.7381 against the table's 0.738. A pair of sg13_lv_nmos
       devices at IC = 10 and L = 2 um gives 0.7792, because the kit's
       device is no pure square law there (the page Distortion study).
   * - 10
     - Some device lengths fell outside the fit, and 1.0 V leaves no room.
     - MN3/MN4 and the start-up leak device asked for L of 11 to 100 um,
       beyond the grid and beyond the 10 um limit of the model. At 1.0 V and
       ss, −40 °C the class-AB control has A − B = −0.01 V.
     - Medium
     - The grid ends at the model's limit. ``width_for`` refuses with an
       error an L outside 0.13 to 10 um or an IC outside 0.01 to 30. Long
       devices are drawn as series stacks. The headroom refusal applies at
       1.2 V only, and the 1.0 V stretch rows are expected to stay unmet
       until ``bb_buffer_1v0``.
     - Unit tests of ``width_for`` at 0.12 um and 10.5 um. The ``iq_ua``
       figure of the op bench. The ``low_supply`` rows.
     - Part built. The grid ends at 10 um, and ``width_for`` refuses
       L = 0.12 um and 10.5 um, IC outside 0.01 to 30 and a finger outside
       0.15 to 10 um with an error that names the range. Unit tests cover
       each refusal and both ends of each range. ``troic size`` draws the
       start-up leak device MS2 as a series stack of 16 PMOS of 10 um and
       holds MN3 and MN4 at L = 10 um. A sizing test holds every finger of
       the device table within 0.15 to 10 um and every device longer than
       10 um as a series stack. The ``iq_ua`` figure of the op bench meets
       ``iq_total`` at all 15 corner-temperatures (finding 16). At 1.0 V
       ``troic size`` prints the margins and refuses nothing. Twelve of them
       are negative, down to −102 mV for A − B at ss, 85 °C. The op bench at
       1.0 V meets the stretch row ``low_supply_iq`` at all 15 points, with
       13.79 uA at the most, at ff, 85 °C. The other ``low_supply`` rows
       need the loop and swing benches, which are not built yet. Pending row
       ``bb_buffer_1v0:*``.

Findings of the feasibility run and of the changed plan
-------------------------------------------------------

After the review, a hand-sized netlist of the planned topology, with kit
devices only, was simulated at all 15 corner-temperatures, with 40 mismatch
samples at tt, 27 °C and at ff, 85 °C. That run found findings 11 to 15. A
further round on the changed architecture, by hand calculation, hunted
faults at limits and mode changes and found findings 16 to 20. The design
review of the first plan, sections Feasibility simulation and Review of the
changed plan, gives the reasoning. The columns are those of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 13 25 8 21 17 12

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
     - Status
   * - 11
     - DIBL raised the current of the bias core.
     - With MB2 at L = 2 um and its drain about 0.5 V above that of MB1,
       the core ran at 380 nA in place of 250 nA at tt, 27 °C. The
       weak-inversion NMOS mirrors passed the error on, and ``iq_total``
       went past 15 uA at ff, 85 °C.
     - High
     - Cascodes MB1C and MB2C, the core at L = 4 um, and the NMOS sinks fed
       from a diode in moderate inversion. With MB1 at IC ≈ 0.1 its source
       sits at about 1.56·UT, so RB ≈ 159 kΩ. ``troic size`` solves the core
       with the fit.
     - The sizing test of IB against an ngspice operating point of the core
       within 5% at tt, 27 °C. The ``iq_ua`` figure of the op bench at ff
       and fs, 85 °C.
     - Built and passing. The core has the cascodes MB1C and MB2C and runs
       at L = 4 um, with MB1 at IC 0.3 (row 1). The NMOS sinks copy MNR,
       the VCN replica at IC 0.3 and L = 8 um. Row 1 gives the sizing test
       of the core and the row ``ib_prediction``. ``iq_total`` is met at ff
       and fs, 85 °C (finding 16).
   * - 12
     - The kit's model depends on the finger width.
     - A PMOS finger of 30 um, past the model's 10 um, conducts 16 times
       less per um than one of 10 um. An NMOS in weak inversion conducts 2.3
       times more per um in fingers of 12.5 um than in fingers of 1 um. A
       fit at one finger width therefore sizes narrow devices and replicas
       up to 2.3 times off in current.
     - High
     - Fingers of 10 um or less. The fit sweeps finger widths from 0.15 to
       10 um, and ``width_for`` returns the width with its fingers and
       refuses a finger outside the sweep. A replica takes the finger width
       and length of its main device (finding 20).
     - The gm/ID check at the sizes that ``width_for`` returns, a finger
       under 1 um among them.
     - Built and passing. The fit sweeps these finger widths, and the gm/ID
       check sizes a replica of two 0.15 um fingers at every length and IC
       and passes at all five corners. In bb_buffer every finger lies
       between 0.15 and 8.23 um, and MPOR, MNOR, MNR, MPR and MPSWR take the
       finger width and length of their main devices.
   * - 13
     - The compensation left too little phase margin.
     - CC1 + CC2 = 1.45 pF with the zero of RZ on the output pole gave a
       phase margin of 56.3° at ff, 85 °C and a GBW of 1.10 MHz at ss,
       −40 °C.
     - High
     - CC ≈ 0.8 pF and RZ ≈ 1.1·RB on each side, which puts the zero at
       about 0.6 of the output pole (finding 19). The run then gave at least
       65.2° and 1.33 MHz at all 15 points.
     - The loop bench at all 15 points. The planted fault that cuts the
       Miller capacitor to a quarter.
     - Part built. ``troic size`` draws CC1, CC2, RZ1 and RZ2 at these
       values and predicts GBW and the zero at every corner and temperature
       (row 1 and finding 19). The loop bench and the fault are not built
       yet. Pending rows ``bb_buffer:spec:phase_margin``,
       ``bb_buffer:spec:gbw`` and ``fault:miller_quarter``.
   * - 14
     - Diode references for the cascodes do not follow temperature.
     - MN3 and MN4 left saturation at −40 °C, where the loop gain fell to
       54 dB, and MP6 left it at ff, 85 °C.
     - High
     - VCN is VGS of a quarter-current replica of MN6 plus IB·R with
       R ≈ 3.7·RB, and VCP likewise with 3.5·RB.
     - The operating-point check of VDS against VDSsat for MP3 to MP6 and
       MN3 to MN6 at all 15 points. The loop bench.
     - Part built. VCN is VGS of MNR, a replica of MN6 at a third of its
       current, plus IB·RCN with RCN = 2.6·RB. VCP uses MPR, a replica of
       MP6, with the ratio of the architecture. The row
       ``stack_saturation`` of the op bench checks MP3 to MP6, MN5, MN6,
       MPOUT and MNOUT and is met at all 15 points (finding 15). MN3 and MN4
       run below VDSsat by design and are left out. The loop bench is not
       built yet. Pending row ``bb_buffer:spec:dc_gain``.
   * - 15
     - MN5 runs in triode and causes a systematic offset.
     - At ff and fs, 85 °C the VGS of MN3, 0.17 to 0.24 V, cannot hold MN3
       and MN5 both saturated. MN3 and MN4 then see different VDS, and the
       follower shows 2.1 mV of systematic offset, so 40 samples give 5.1 mV
       of 3σ about the mean against the 6 mV of the row.
     - Medium
     - Open after the feasibility run. The rule became equal VDS of MN3 and
       MN4 with MN5 and MN6 saturated, and a systematic offset under 0.3 mV
       at every point (finding 17).
     - The op bench at all 15 points. The offset row. ``make mc``.
     - Part built. MN3 and MN4 run at IC 7 with equal VDS below VDSsat, and
       VCN leaves MN5 and MN6 saturated. On the schematic
       ``stack_saturation`` is met at all 15 corner-temperatures, with
       24 mV at the least, at ff, 85 °C. ``vos_sys`` is met at 13 points and
       missed at ff, −40 °C with −0.94 mV and at ff, 27 °C with −0.64 mV.
       There the NMOS pair takes 14% and 40% of the tail at mid-supply, and
       the drains of MN5 and MN6 lie 109 and 97 mV apart. Pending row
       ``bb_buffer:spec:vos_sys/schematic``. The offset bench and
       ``make mc`` are not built yet. Pending rows ``bb_buffer:spec:offset``
       and ``troic:mc``.
   * - 16
     - ``iq_total`` had about 1% of margin, not 8%.
     - The feasibility run's 13.87 uA at ff, 85 °C held 4.3 uA in the
       output. At the planned 5 uA the total would be about 14.9 uA, and one
       more reference branch of 0.33 uA at 85 °C would pass 15 uA.
     - High
     - The output stays at 4.3 uA. ``troic size`` predicts the total at all
       15 points and refuses a worst point above 14 uA. No branch is added
       without taking its current from another.
     - The ``iq_ua`` figure of the op bench at ff and fs, 85 °C. A sizing
       test of the refusal.
     - Built and passing. ``troic size`` trims the class-AB control to the
       output quiescent current at tt, 27 °C and predicts the worst total
       at 13.67 uA, at fs, 85 °C. On the schematic the op bench measures
       13.9 uA at the most, at ff, 85 °C, so ``iq_total`` is met at all 15
       points. The sizing tests refuse a total of 14.01 uA, pass one of
       13.99 uA, and see the command refuse a design with a larger output
       current and write no file. The NMOS sink reference shares the VCN
       branch, so the design has one branch fewer than the architecture
       draws.
   * - 17
     - Neither fix named for MN5 can work.
     - VDS(MN3) + VDS(MN5) = VGS(MN3) whatever VCN is. At 85 °C both
       saturated need 0.276 V against 0.17 to 0.24 V. A higher IC of MN4 is
       capped near 2 by node B and gives only 0.23 to 0.30 V against
       0.306 V.
     - Medium
     - The mirror needs equal VDS of MN3 and MN4, not their saturation.
       Either MN5 and MN6 stay saturated with VCN on a replica of MN3, or
       the diode connection is level-shifted. The systematic offset stays
       under 0.3 mV at every point.
     - The op bench's VDS(MN3) − VDS(MN4), the saturation of MN5 and MN6
       and the systematic offset at all 15 points.
     - Part built. This design takes the first fix, with VCN built on a
       replica of MN6 rather than of MN3. MN3 and MN4 run at IC 7, above
       the cap of this finding, because
       node B now needs room for the VDS of MN4 and not for its VDSsat. The
       op bench prints all three figures. VDS(MN3) − VDS(MN4) stays within
       1.7 mV at all 15 points and MN5 and MN6 stay saturated. The
       systematic offset misses at ff as finding 15 gives.
   * - 18
     - The switch referred to VDD turns a split-dependent offset into poor
       ``psrr_vdd``.
     - At ff, 85 °C the split moves by 6.6 per volt of VDD. With 2.1 mV of
       systematic offset from a mirror error of 2.4%, dVos/dVDD ≈ 14 mV/V
       and ``psrr_vdd`` ≈ 37 dB against 60 dB.
     - Medium, stretch row
     - Finding 17 first. 60 dB needs the split-dependent offset under
       0.15 mV at 85 °C. The op bench prints the offset at both ends of the
       hand-over.
     - The psrr bench at ff and fs, 85 °C.
     - Not built yet. The op bench prints ``vos_start_mv`` and
       ``vos_end_mv`` at the two ends of the hand-over, and no row judges
       them. At ff, 85 °C the offset is −2.64 mV at the start and +0.06 mV
       at the end, far more split-dependent offset than 60 dB allows. The
       psrr bench is not built. ``psrr_vdd`` and ``psrr_vss`` are stretch
       rows, so the pending list holds no row for them or for the bench.
   * - 19
     - The compensation rule contradicted its own values.
     - CC = 0.8 pF and RZ = 178 kΩ put the zero at 1.2 to 1.3 MHz, under the
       output pole of 1.8 to 2.0 MHz. The written rule, with the zero above
       the pole, gives RZ ≈ 96 kΩ and a phase margin of 51 to 57° at ff,
       85 °C.
     - Medium
     - The zero sits at about 0.6 of the output pole. The phase-margin
       budget carries the zero's lead and the RZ poles at nodes A and B, and
       ``troic size`` prints the zero-to-pole ratio and the RZ poles.
     - The loop bench at all 15 points.
     - Part built. ``troic size`` prints the zero, the output pole, their
       ratio and the RZ poles at every corner and temperature. At tt, 27 °C
       the zero lies at 1.09 MHz, 0.667 of the output pole at 1.64 MHz, and
       the RZ poles lie at 13.5 MHz at node A and 9.92 MHz at node B. Over
       the 15 points the ratio runs from 0.563 to 0.845. The loop bench is
       not built yet. Pending row ``bb_buffer:spec:phase_margin``.
   * - 20
     - The replica rule pushed MNOUT off the fit or into the phase margin.
     - MNOUT against its replica at 20:1, at equal finger width and length,
       needs fingers under 0.5 um, then outside the sweep, or an MNOUT of
       about 10 um by 4 to 8 um. That gate loads node B so that the RZ pole
       falls to 1.7 to 3.6 MHz, near the crossover at 2 MHz.
     - Medium
     - A replica may be a series stack of its main device's fingers. The
       finger sweep starts at 0.15 um, and ``width_for`` refuses a finger
       outside the sweep.
     - The gm/ID check at a 0.15 um finger. The loop bench at ff, 85 °C.
     - Part built. MNOUT is 17 fingers of 0.16 um at L = 3 um, and its
       replica MNOR is one of those fingers, so no series stack is needed.
       The gm/ID check covers fingers of 0.15 um (finding 12). ``troic size``
       predicts the RZ pole at node B at 8.92 MHz at the lowest, at ss and
       sf, 85 °C. The loop bench is not built yet. Pending row
       ``bb_buffer:spec:phase_margin``.

Cases from the second review
----------------------------

The second review found the case below. Its rule replaces the comparison that
the troic architecture, section Start-up, gives for the start-up bench.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 32 20

   * - Case
     - Finding
     - Failing case
     - Rule for the bench
     - Status
   * - 1
     - The start-up test passes a bias core that never starts.
     - The start-up bench of the troic architecture compares IB 50 us after the ramp with
       the final value of the same waveform. A core that stays near zero
       current, for example at ss, −40 °C with a start-up path that is too
       weak, therefore passes. ``startup.settle_us`` has no row in the locked
       specification, and the binding benches start from a DC operating
       point that finds the running state, so no binding row sees the dead
       core either.
     - When the bench is built, it reads IB at that same instant after each
       ramp, of 1 us and of 1 ms, and compares it with the expected running
       current at that corner and temperature. That current is about 250 nA
       at tt, 27 °C and scales with UT·ln 4/RB for temperature and the rppd
       corner. IB must lie within 5% of it, and a miss fails CI as a project
       check.
     - Not built yet. The rule stands in the reason of the pending row
       ``bench:startup``. No simulation was run for this case.

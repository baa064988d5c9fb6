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
and dummies, the device fit with its gm/ID check, the class-AB study and the
distortion study. A status that reads not built yet names the row of the
sign-off pending list that stands for it. CI prints that list at the end of
each run.
A row written as ``bb_buffer:spec:*`` followed by a name stands for that row
of the locked specification. A status changes only when its test or run
exists and passes in CI.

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
     - Not built yet. Pending rows ``troic:size`` and ``bb_buffer:spec:*``
       for ``gbw``.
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
     - Not built yet. Pending rows ``troic:size``, ``bb_buffer:spec:*`` for
       ``dc_gain`` and ``offset``, and ``troic:mc``.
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
     - Part built. ``Device.vdsat`` gives UT·(2·sqrt(IC + 0.25) + 3) at the
       table's temperature and has unit tests at IC = 0 and 2. The headroom
       table and its test are not built yet. Pending row ``troic:size``.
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
       off for the NMOS, so ``vgs`` does not use it (doc/fit.md, Check
       results). The VABP operating point is not built yet. Pending row
       ``troic:size``.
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
     - Study part built and passing in CI. ``troic classab --ratio 20``
       takes Θ = 1.6235 rad, where the peak is 20 times the zero-crossing
       current. The unit tests hold Θ(20), the ratios at Θ = 1.9 and π/2,
       and equations 6.4 and 6.5 against an FFT of 4096 points. The sizing
       report and the classab bench are not built yet. Pending rows
       ``troic:size`` and ``bb_buffer:spec:*`` for ``peak_source``.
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
     - Not built yet. Pending rows ``bb_buffer:spec:*`` for ``peak_sink``
       and ``troic:size``.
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
       device is no pure square law there (doc/distortion.md).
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
     - Fit part built and passing in CI. The grid ends at 10 um, and
       ``width_for`` refuses L = 0.12 um and 10.5 um, IC outside 0.01 to 30
       and a finger outside 0.15 to 10 um with an error that names the
       range. Unit tests cover each refusal and both ends of each range.
       The series stacks, the op bench and the 1.0 V margins are not built
       yet. Pending rows ``troic:size``, ``bb_buffer:spec:*`` for
       ``iq_total`` and the ``low_supply`` rows, and ``bb_buffer_1v0:*``.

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

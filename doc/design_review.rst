Design review
=============

The table below lists every finding of the design review of the first plan,
numbered as the review numbers them, one case from the second review as
row 26, and findings 27, 28 and 30 of the review of the troic architecture as changed for
the remaining benches. For each finding you read the failing case, its severity, the fix that
the troic architecture carries or the reason it has none, and the test or run
that covers it. The pending list, signoff/pending, tells you which of those
tests and runs are still open.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The bias formula counted n twice.
     - The bulk of MB2 is the substrate, so its source settles at UT·ln 4
       rather than n·UT·ln 4, and the core runs 18% under its 250 nA. GBW at
       ss (res_wcs, cap_wcs) and 85 °C then falls to 0.94 to 1.00 MHz
       against the 1 MHz row.
     - High
     - ``troic size`` solves the core with the fitted model, body effect
       included, and takes RB from the source voltage it finds. The GBW
       budget carries n and g(IC).
     - A sizing test holds the predicted IB to an ngspice operating point of
       the core within 5% at tt, 27 °C, and the row ``ns_prediction`` holds
       the op bench's voltage across RB within 20% of the predicted IB·RB at
       all 15 points.
       The loop bench at ss, 85 °C gives 1.41 MHz against the 1 MHz row.
   * - 2
     - Offset and headroom could not both hold for the summing devices.
     - With MP3/MP4 at IC ≈ 13 and MN3/MN4 at IC ≈ 5 for offset, the two
       stacks need 0.46 V and 0.37 V at ff, 85 °C where 0.37 V and 0.31 V
       are free. The cascodes leave saturation and ``dc_gain`` drops by 20 to
       30 dB.
     - High
     - MP3 and MP4 move to IC ≈ 2 with W·L ≈ 75 um², sized against both the
       offset and the headroom tables. MN3 and MN4 follow findings 15 and 17.
     - The headroom table of ``troic size`` at all 15 points, and
       ``troic check op`` in ``make``, which judges the saturation of MN5 and
       MN6 in place of MN3 and MN4. The loop bench at ff, 85 °C, the offset row (3σ of
       6 mV or less) at tt with 40 samples, and ``make mc`` with 500.
   * - 3
     - The headroom check took 4·UT as the saturation voltage of every
       device.
     - One stack clears a fixed 0.25 V rule by 0.12 V yet misses by 0.10 V
       once each device gets its own VDSsat.
     - Medium
     - Each device gets VDSsat = UT·(2·sqrt(IC + 0.25) + 3) at the current
       and IS of that corner and temperature.
     - Unit tests of ``Device.vdsat`` at IC = 0 and 2. Sizing tests that
       refuse a stack 1 mV past its limit and pass one 1 mV inside it.
   * - 4
     - The fit left out the body effect.
     - At ss, −40 °C the source of MPAB sits 0.54 V below its n-well, and
       VABP falls to 0.09 V where the current source under it needs 0.12 V.
       A table fitted at VSB = 0 shows 0.21 V for the same node.
     - Medium
     - The fit sweeps VSB at 0, 0.3 and 0.6 V, and MPAB and its replica each
       sit in an n-well tied to their source. ``Device.vgs`` reads VGS off
       the swept currents, because the long-channel formula misses by tens
       of millivolts (the page Device fit, section Check results).
     - A fit test holds the predicted VGS at VSB = 0.5 V to ngspice within
       10 mV at every corner. An operating point at ss, −40 °C that reads
       the VABP node, not built yet.
   * - 5
     - Halving the output PMOS cannot make ``swing_high`` fail.
     - Half of MPOUT still sources 23 uA or more at VSD = 0.1 V at every
       corner, where the swing bench draws about 6 uA, so the headroom stays
       under 50 mV. A stretch row cannot take its place, because a fault run
       judges binding rows only.
     - High for the release
     - None, because catching this fault would mean weakening the design.
       The ``[[fault]]`` entry stays, and its miss goes into the pending list
       with the headroom it reached.
     - The fault run of ``signoff run``. The patch halves MPOUT in the
       device table after the checks of ``troic size``, which would refuse
       it, and the fault's build remakes the netlists and the layout, so the
       extracted netlist holds 9 of MPOUT's 18 fingers (finding 30 of the
       second review). At commit 40270ad it meets ``swing_high`` with
       34.96 mV at ss, 85 °C against 18.61 mV unfaulted, and the miss stands
       in the pending list.
   * - 6
     - The committed views could never pass the rebuilt check.
     - The views were written straight into ``views/`` before the extracted
       netlist existed. A datasheet also cannot carry the hash of the commit
       that holds it.
     - High
     - Every stage writes under ``build/``, ``[[rebuilt]]`` compares
       ``views/*`` with ``build/views/*``, and the Verilog-A fit reads the
       netlist that ``signoff extract`` writes. The datasheet is made after
       the sign-off run and is not part of rebuilt.
     - ``make`` in a fresh clone leaves ``git status --porcelain views doc``
       empty, and the sign-off report lists the rebuilt views as passed. Not
       built yet for the views.
   * - 7
     - Θ = 1.9 contradicts the rows that ask for a peak of 20 times the
       quiescent current.
     - At Θ = 1.9 the quiescent current is 0.244·IDmax, so the peak is only
       4.1 times it.
     - Medium
     - ``troic size`` takes Θ = arccos(−1/(r − 1)), which is 1.6235 rad for
       r = 20. Θ = 1.9 remains the study example.
     - Class-AB unit tests hold Θ(20) and the ratios at Θ = 1.9 and π/2
       against an FFT of 4096 points, and a sizing test reads IDmax = 20·IQ
       from the sizing report. The classab bench, not built yet.
   * - 8
     - The output stage cannot sink 20 times its quiescent current.
     - MNOUT at IC ≈ 5, with its gate held near 0.69 V, reaches about 51 uA,
       a ratio of 9 to 11 at every corner. A wider MNOUT breaks the headroom
       of node B at ff, 85 °C.
     - Medium, stretch row
     - None in this output stage. ``peak_sink`` is expected to stay unmet,
       and its best figure is recorded.
     - The classab bench at every corner and the predicted peaks in the
       sizing report, neither built yet.
   * - 9
     - The strong-inversion pair was normalized by half its voltage.
     - With the drive on one gate the balance overdrive is 2nUT·sqrt(IC),
       as the XIIP3 of (8/sqrt 3)·nUT·sqrt(IC) shows in the doctoral thesis
       on a low-power, low-voltage 434 MHz CMOS transceiver working from 1 V,
       Table A.3. Normalized by
       nUT·sqrt(IC), a simulated ideal pair gives X1dB = 1.476 in place of
       0.738.
     - Medium
     - Normalize by 2nUT·sqrt(IC).
     - A ``--simulate`` test on a square-law pair at IC = 10 that gives
       X1dB within 5% of 0.738, the value of the same thesis, Table A.2.
   * - 10
     - Some device lengths fell outside the fit, and 1.0 V leaves no room.
     - MN3/MN4 and the start-up leak device asked for L of 11 to 100 um,
       beyond the model's 10 um. At 1.0 V and ss, −40 °C the class-AB
       control has A − B = −0.01 V.
     - Medium
     - ``width_for`` refuses an L outside 0.13 to 10 um, an IC outside 0.01
       to 30 and a finger outside 0.15 to 10 um, and long devices are drawn
       as series stacks. The headroom refusal applies at 1.2 V only, and the
       1.0 V stretch rows are expected to stay unmet until ``bb_buffer_1v0``.
     - Unit tests of ``width_for`` at L = 0.12 um and 10.5 um and at both
       ends of each range, and a sizing test that holds every finger within
       0.15 to 10 um. The ``iq_ua`` figure of the op bench, and the
       ``low_supply`` rows of the op, loop and swing benches at 1.0 V.
   * - 11
     - DIBL raised the current of the bias core.
     - With MB2 at L = 2 um and its drain about 0.5 V above that of MB1, the
       core ran at 380 nA in place of 250 nA at tt, 27 °C. The NMOS mirrors
       passed the error on, and ``iq_total`` went past 15 uA at ff, 85 °C.
     - High
     - Cascodes MB1C and MB2C, the core at L = 4 um, and the NMOS sinks fed
       from a diode in moderate inversion. ``troic size`` solves the core
       with the fit.
     - The sizing test of IB within 5% at tt, 27 °C and the row
       ``ns_prediction`` (finding 1). The ``iq_ua`` figure of the op bench
       against 15 uA at ff and fs, 85 °C.
   * - 12
     - The kit's model depends on the finger width.
     - A PMOS finger of 30 um conducts 16 times less per um than one of
       10 um, and an NMOS in weak inversion conducts 2.3 times more per um in
       fingers of 12.5 um than of 1 um. A fit at one finger width sizes
       narrow devices and replicas up to 2.3 times off in current.
     - High
     - Fingers of 10 um or less, a fit that sweeps finger widths from 0.15 to
       10 um, and ``width_for`` returning the fingers with the width. A
       replica takes the finger width and length of its main device.
     - The gm/ID check at the sizes that ``width_for`` returns, with a
       replica of two 0.15 um fingers at every length and IC at all five
       corners.
   * - 13
     - The compensation left too little phase margin.
     - CC1 + CC2 = 1.45 pF with the zero of RZ on the output pole gave a
       phase margin of 56.3° at ff, 85 °C and a GBW of 1.10 MHz at ss,
       −40 °C.
     - High
     - CC ≈ 0.8 pF and RZ ≈ 1.1·RB on each side put the zero at about 0.6 of
       the output pole (finding 19). The feasibility run with these values
       gave at least 65.2° and 1.33 MHz at all 15 points.
     - The loop bench at all 15 points against 55° and 1 MHz, and the
       planted fault ``miller_quarter``, which the ``phase_margin`` row
       catches with −4.4° at ff, 85 °C.
   * - 14
     - Diode references for the cascodes do not follow temperature.
     - MN3 and MN4 left saturation at −40 °C, where the loop gain fell to
       54 dB, and MP6 left it at ff, 85 °C.
     - High
     - VCN is the VGS of a replica of MN6 plus IB times a resistor of the
       same rppd as RB, and VCP likewise on a replica of MP6. The cascode
       margin then scales with UT.
     - ``troic check op`` at all 15 points. The loop bench against 60 dB and
       troic's target of 64 dB.
   * - 15
     - MN5 runs in triode and causes a systematic offset.
     - At ff and fs, 85 °C the VGS of MN3, 0.17 to 0.24 V, cannot hold MN3
       and MN5 both saturated. The follower shows 2.1 mV of systematic
       offset, and 40 samples give 5.1 mV of 3σ about the mean against the
       6 mV of the row.
     - Medium
     - MN3 and MN4 run at equal VDS with MN5 and MN6 saturated, and the
       systematic offset stays under 0.3 mV at every point (finding 17).
     - The row ``vos_sys`` of the op bench, within ±0.3 mV at all 15 points,
       which the schematic meets. The offset row at tt with 40 samples, and
       ``make mc`` with 500.
   * - 16
     - ``iq_total`` had about 1% of margin, not 8%.
     - The feasibility run's 13.87 uA at ff, 85 °C held 4.3 uA in the
       output. At the planned 5 uA the total would be about 14.9 uA, and one
       more reference branch of 0.33 uA at 85 °C would pass 15 uA.
     - High
     - The output stays at 4.3 uA, and no branch is added without taking its
       current from another. ``troic size`` predicts the total at all 15
       points and refuses a worst point above 14 uA.
     - The ``iq_ua`` figure of the op bench against 15 uA at all 15 points.
       Sizing tests that refuse a total of 14.01 uA and pass one of
       13.99 uA.
   * - 17
     - Neither fix named for MN5 can work.
     - VDS(MN3) + VDS(MN5) = VGS(MN3) whatever VCN is, and both saturated
       need 0.276 V at 85 °C against 0.17 to 0.24 V. A higher IC of MN4,
       capped near 2 by node B, gives only 0.23 to 0.30 V against 0.306 V.
     - Medium
     - The mirror needs equal VDS of MN3 and MN4, not their saturation.
       MN5 and MN6 stay saturated with VCN on a replica, and the systematic
       offset stays under 0.3 mV at every point.
     - The op bench prints VDS(MN3) − VDS(MN4) at all 15 points.
       ``troic check op`` judges the saturation of MN5 and MN6, and the row
       ``vos_sys`` the systematic offset.
   * - 18
     - The switch referred to VDD turns a split-dependent offset into poor
       ``psrr_vdd``.
     - At ff, 85 °C the split moves by 6.6 per volt of VDD. With 2.1 mV of
       systematic offset from a mirror error of 2.4%, dVos/dVDD ≈ 14 mV/V
       and ``psrr_vdd`` ≈ 37 dB against 60 dB.
     - Medium, stretch row
     - Finding 17 first. 60 dB needs the split-dependent offset under
       0.15 mV at 85 °C, and ``troic check op`` prints the offset at both
       ends of the hand-over.
     - The psrr bench at all 15 points in the sign-off run of ``make`` at
       commit 95159c7, at mid-supply and at both ends of the hand-over that
       ``troic size`` predicts. At ff, 85 °C ``psrr_vdd`` reads 52.4 dB at
       mid-supply and 41.2 dB at the start of the hand-over, and at fs,
       85 °C 65.7 dB and 41.8 dB. The row misses 60 dB at 11 of 15 points
       and stays in the pending list with its figure.
   * - 19
     - The compensation rule contradicted its own values.
     - CC = 0.8 pF and RZ = 178 kΩ put the zero at 1.2 to 1.3 MHz, under the
       output pole of 1.8 to 2.0 MHz. The written rule, with the zero above
       the pole, gives RZ ≈ 96 kΩ and a phase margin of 51 to 57° at ff,
       85 °C.
     - Medium
     - The zero sits at about 0.6 of the output pole, and the phase-margin
       budget carries its lead and the RZ poles at nodes A and B.
       ``troic size`` prints the zero-to-pole ratio and the RZ poles.
     - The loop bench at all 15 points.
   * - 20
     - The replica rule pushed MNOUT off the fit or into the phase margin.
     - A replica at 20:1 with equal finger width and length needs fingers
       under 0.5 um or an MNOUT of about 10 um by 4 to 8 um. That gate pulls
       the RZ pole at node B down to 1.7 to 3.6 MHz, near the crossover at
       2 MHz.
     - Medium
     - A replica may be a series stack of its main device's fingers. The
       finger sweep starts at 0.15 um, and ``width_for`` refuses a finger
       outside the sweep.
     - The gm/ID check at a 0.15 um finger. The loop bench at ff, 85 °C.
   * - 21
     - The device probes of the op bench void the whole run on the extracted
       netlist.
     - Extraction in signoff renumbers the devices, so a probe such as
       ``@n.xdut.xmn5...[vdss]`` finds no device and the run is void at all
       15 points, taking ``iq_total`` with it. Deleting the rows instead loses
       the only guard against a dead core.
     - High
     - Binding figures come from nets and supply currents only, and the
       dead-core guard compares v(xdut.ns) with the VNS that troic predicts.
       VDSsat margins move to troic's own op check on the schematic in
       ``make``.
     - The sign-off run at commit 40270ad runs the op bench on the extracted
       netlist at all 15 points, and ``iq_total``, ``vos_sys`` and
       ``ns_prediction`` are met there, ``ns_prediction`` within +0.78% to
       +1.78%. ``troic check op`` passes on the schematic in ``make``. In
       ``test_the_dead_core_guard_fails_a_core_without_its_start_up``, a copy
       with the start-up stack removed still finds the running core in
       ngspice's operating point, with a nodeset of the dead state too, and
       passes the guard. These two cases are expected failures. The copy with
       VBP also held at VDD stands for a core that stays dead and fails the
       guard at −99%.
   * - 22
     - The troic architecture put 15 to 25 times too much capacitance on
       nodes A and B, so its layout rule guarded the wrong nodes.
     - The gates of MPOUT and MNOUT give 36 and 65 fF, not 0.9 and 0.6 pF.
       At ff, 85 °C, 30 fF added on each of A and B takes the phase margin
       from 56.6° to 54.4°, while 20 fF on Z1, Z2 or OUT moves it by under
       0.2°.
     - Medium
     - At most 40 fF of extracted capacitance on each of A and B beyond the
       gates, with A and B kept short and on one metal level. ``troic size``
       prints the phase margin's sensitivity to it.
     - ``troic check nodes`` runs as a command bench of the sign-off, and
       the rows ``node_a_cap`` and ``node_b_cap`` hold A and B at 40 fF. At
       commit 40270ad the extracted netlist gives 31.51 fF on A and 32.57 fF
       on B, and the loop bench at ff, 85 °C gives 55.24° against 62.72° on
       the schematic. ``troic size`` predicts −0.0498° per fF on A and
       −0.0320° per fF on B there, 2.61° for these figures, and removing
       the capacitors of A and B from the extracted netlist gives back
       2.92°. The rest of the loss comes from other nets (``doc/layout.md``,
       section Schematic and extracted netlist).
   * - 23
     - The start-up rule's expected current was the formula that finding 11
       replaced.
     - UT·ln 4/RB gives 206 nA at tt, 27 °C against 254 nA simulated, and
       the running current lies 1.21 to 1.28 times above the formula at the
       three corners tried. A core that starts well therefore fails a 5%
       window everywhere.
     - Medium
     - Compare v(xdut.ns) 50 us after the ramp within 5% with the VNS of the
       core that troic solves for that point, or with a DC point solved from
       a running-state nodeset (the troic architecture, section Start-up).
     - The start-up bench at all 15 points, and a copy with MS2 removed,
       which must fail. Neither is built yet, and the rule of the pending
       row ``bench:startup`` now reads as this fix.
   * - 24
     - The class-AB figures cannot come from nets.
     - The only net-side proxy for the quiescent current of MPOUT is the
       total Iq, 2.09 times the output stage's 4.59 uA at tt, 27 °C, so a
       peak ratio read that way is half its true value. The minimum current
       has no proxy at all.
     - Medium to low, stretch rows
     - A ``command`` bench finds MPOUT and MNOUT in the extracted netlist by
       their terminal nets and size, and fails unless exactly one device
       matches.
     - The classab bench on the extracted netlist against the schematic run
       at tt, 27 °C, not built yet.
   * - 25
     - The comparison of the loop probe with the LC break cannot catch a
       broken current injection.
     - At the INN gate the voltage injection alone already gives the loop
       gain, within 0.83% of GBW and 0.42° of the LC break at tt, 27 °C.
       That lies inside the check's 2% of GBW and 1°.
     - Low
     - A unit test of the probe's formula on a small linear loop with finite
       impedance on both sides of the break, tight enough to catch a dropped
       term.
     - ``test_probe_formula_gives_the_loop_gain_of_a_linear_loop`` in
       ``make test``. On its linear loop the voltage injection alone reads
       3.3 dB more gain and 24% more GBW than the closed form.
   * - 26
     - A case from the second review. The start-up test passes a bias core
       that never starts.
     - The start-up bench as first planned compared IB 50 us after the ramp
       with the final value of the same waveform, which a core stuck near
       zero current also reaches. The binding benches start from a DC
       operating point in the running state, so no binding row sees the dead
       core either.
     - Not rated in the second review
     - The bench reads the core 50 us after each ramp, of 1 us and of 1 ms,
       and requires it within 5% of its expected running value at that corner
       and temperature, never of the waveform's own final value. A miss fails
       CI as a project check, and finding 23 sets the expected value.
     - The start-up bench at all 15 points, not built yet. No simulation was
       run for this case.
   * - 27
     - The CMRR at 1 kHz divided the differential gain at 1 Hz by the
       common-mode gain at 1 kHz.
     - At tt, 27 °C the differential gain is 73.4 dB at 1 Hz but 61.5 dB at
       1 kHz. The troic architecture reported 71.1 dB where the true figure is 59.3 dB,
       and its second method at 1 Hz passed anyway. A supply step of ±10 mV
       at mid-supply spans the bend of the hand-over and reads the psrr
       2.4 dB low, which fails a correct bench.
     - High
     - The cmrr bench takes both gains from one deck at the same frequency,
       one AC run with 1 V on both inputs and one with 1 V on INP alone. The
       DC second methods step by ±1 mV, and the one of cmrr sits at a common
       mode of 0.3 V, outside the hand-over.
     - ``test_cmrr_agrees_with_two_operating_points`` reads 95.342 dB at
       1 Hz against 95.347 dB from DC at 0.3 V, and
       ``test_psrr_agrees_with_two_operating_points`` reads 62.134 dB
       against 62.107 dB for VDD and 71.390 dB against 71.387 dB for VSS,
       each within its 1 dB, at commit d8cafe1. The sign-off run of
       ``make`` at commit 95159c7 gives ``cmrr_1k_db`` from 42.1 to 71.9 dB
       over the 15 points.
   * - 28
     - \|T(100 kHz)\| does not measure the pairs' gm.
     - At tt, 27 °C the figure is 0.68 to 0.87 of the pairs' own gm, lowest
       where the PMOS pair works alone. It varies by ±19.9% where the pairs'
       gm varies by ±10.2%, and the second method at mid-supply passes
       anyway.
     - Medium
     - The row is judged on the stage's effective Gm, which sets GBW.
       ``troic size`` predicts Gm over the common mode with the division at
       the folding nodes, and the second method compares it where each pair
       works alone. The bench takes the open-loop gain at 100 kHz from one
       stepped transient, because an AC run at each of the 49 common modes
       costs seconds on the extracted netlist.
     - ``test_the_bench_gm_agrees_with_the_prediction_where_each_pair_works_alone``
       reads 10.34 uS against 11.84 uS predicted at 0.3 V (+14.6%) and
       14.96 uS against 14.59 uS at 0.9 V (−2.5%), within 15%, at commit
       2317cc3. ``test_the_stepped_transient_agrees_with_the_loop_probe``
       holds the transient within 1.3% of the loop probe in AC at 0.1, 0.6
       and 1.1 V. In the sign-off run of ``make`` at commit 95159c7
       ``gm_flatness`` is missed at all 15 points, from 19.1% at ss, 85 °C
       to 73.5% at ff, 85 °C, and stays in the pending list.
   * - 30
     - The half-width patch on the written netlist cannot reach an extracted
       bench.
     - The layout generators read the device table, so the GDS keeps MPOUT
       at 18 fingers of 5.58 um. The fault run would simulate the full
       device after extraction and record a figure of a device never
       halved, and LVS would flag the width.
     - Medium
     - The patch halves MPOUT's fingers in the device table after the checks
       of ``troic size``, and the fault's build remakes the netlists and the
       layout from it.
     - The fault run of ``signoff run`` in the sign-off run of ``make`` at
       commit 95159c7 simulates 9 of MPOUT's 18 fingers on the extracted
       netlist. It meets ``swing_high`` with at most 34.96 mV at ss, 85 °C
       against 100 mV, so the fault is not caught, as the troic
       architecture (section Verification) expects. The row
       ``bb_buffer:faults:pmos_half_width`` records the miss.

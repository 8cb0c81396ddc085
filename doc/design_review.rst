Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second reading of the plan
added the cases S1 to S3. Each case below held for the plan as it stood, and
the plan or the design was changed where it did. The cases C1 to C3 came from
a review of a proposed fix for S1, and were shown in scratch simulations of
the block netlists at ss_cold. The cases D1 to D5 came from the review of the
fix that was built (a mutual-exclusion element in each group, below), which
worked the listed cases by hand and in scratch simulations of
``cdac_switch`` with the array at ss_cold, tt and ff_hot. The cases G1 to G4
came from the review of a second change, which adds group 2 to the gain group
because the drawn array adds about 9.5 fF from each top plate to VSS. That
review simulated the extracted array and copies of the changed netlists at
tt, ss_cold and ff_hot. Figures in the failing cases
are the reviewers' hand estimates, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A top-plate parasitic Cp of 25 to 35 fF attenuates every DAC step by
       Ct/(Ct + Cp), so the reach 0.595 V x Ct/(Ct + Cp) falls below the
       outer DC level of 0.5625 V and dc_levels reads 1.5 to 4.6 LSB after
       the fit at ff_hot and over the seeds.
     - blocks dc_levels
     - The 8-unit group is a gain group. Its bottom plates track the input and
       return to VCM at the hold, so the reach is
       0.595 V x Ct/(Ct + Cp - Cx). Ron relaxed to 300 ohm and comparator
       offset sigma to 5 mV to keep Cp down.
     - ``cdac_cap`` prints Ct, Cp, Cx, attenuation and reach at every corner.
       ``dc_levels`` at every corner and over 20 seeds, with the end levels
       of S2.
   * - R2
     - The hv PMOS of each switch never conducts, since its well at VDDH
       lifts its threshold to about 1.24 V. The NMOS alone sets Ron and the
       instant, and its uncancelled charge pulls the top-plate common mode
       down 33 to 46 mV.
     - erodes margins
     - The NMOS is sized for Ron and the instant, the PMOS balances its
       feedthrough, and the comparator is specified at 0.50 V common mode.
     - ``sampsw_ron`` at ss_cold, sf_hot and ff_hot; ``thd`` prints the
       common-mode step at the hold; ``comparator`` times 2.3 mV at 0.50 V
       common mode at ss_cold.
   * - R3
     - With the next group set by the sequencer on the falling edge, a slow
       flip-flop, clock tree and decode left 1.5 to 1.9 ns of the 2.6 ns
       phase against 1.8 ns of settling.
     - erodes dc_levels
     - The comparator's raw decision sets the enabled group's latch in
       ``cdac_switch``, so the DAC settles in the 3.4 ns after a 1.5 ns
       decision. Sequencer outputs change only on falling edges.
     - ``dac_settle`` reads the residue of the 32-unit step at the next
       clock edge (row ``dac_residue``, at every corner).
   * - R4
     - Thirty-seven whole-converter runs at an estimated 4 CPU minutes per
       simulated microsecond take about 46 minutes.
     - erodes the 30-minute aim
     - VALID withheld 4 frames, dc_levels one level a frame from VCM at its
       operating point, faults on short rows only.
     - The simulation rate of the whole converter and the wall time of the
       sign-off run, in the design notes.
   * - R5
     - At ff_hot the hv devices see 3.6 V across gate and drain, above the
       kit's 3.3 V rating and its models' fitted range.
     - minor
     - hv L of at least 0.6 um (NMOS) and 0.5 um (PMOS) wherever a gate sees
       VDDH. The datasheet states the excess.
     - ``skew`` prints the largest abs(Vgs) and abs(Vds) of the hv devices.
   * - R6
     - A synchronized-only power-down misses stopped clocks, and a power-down
       edge late in a conversion can flag a code filled from a stale latch.
     - minor
     - PD asserts through asynchronous resets and releases synchronously, the
       wake count restarts on assertion, and PD blocks both clocks at each
       block's first gate.
     - The sequencer testbench (``make -C logic test``): PD with CLKB stopped,
       a PD edge in each of the 12 periods, a short PD pulse, and a release
       with the clocks stopped.
   * - R7
     - CODE changed on the edge that raised VALID, so a receiver capturing on
       VALID's rising edge saw bits moving.
     - minor
     - VALID rises half a period after CODE changes.
     - The sequencer testbench checks CODE stable around VALID. The code
       reader's test feeds a change on VALID's edge and must fail.
   * - R8
     - 57 registers with their clock tree draw about 470 uW against a 400 uW
       budget.
     - minor
     - Sequencer budget 500 uW, total still under 1.0 mW.
     - ``power``, whose logic part waits for the routed design.
   * - R9
     - lv off current at 1.32 V and 125 C is 1e-8 to 1e-7 A/um, and a clock
       running into the comparator adds 1.5 to 2 uA in power-down.
     - may block pd_current
     - PD blocks the clocks at each block's first gate. Leakage is measured
       per block at ff_hot.
     - ``pd_current`` at every corner with both clocks running; the leakage
       of each block at ff_hot, in the design notes.
   * - S1
     - An unresolved comparison leaves its group at VCM while the sequencer
       records the SR latch's stale bit, an error of half the group's weight
       (up to 64 LSB).
     - rare wrong codes
     - Each group latches the two requests as before, and a mutual-exclusion
       element (cross-coupled NAND gates with a metastability filter) grants
       exactly one side. When the enable falls with neither request set, a
       force term requests the 0 direction. The grant drives the switches and
       is the group's STATE output, and the sequencer publishes
       ``{STATE[6:0], DECP}`` on the edge that ends period 8, a period after
       the last enable fell and 0.9 ns before RST rises.
     - ``late_decision`` cuts the group 2 comparison short in ten steps and
       compares the bottom plates with the code (rows ``late_agreement``,
       ``late_undecided``, ``late_margin``, ``late_forced_move`` and
       ``vref_crowbar``, at every corner). The sequencer testbench compares
       each published code with the group states.
   * - S2
     - SMP taken from the lv side falls before CKN, so the gain group's VCM
       switch closes while its input switch conducts and Cx counts about
       half. The reach falls to about 0.577 V and inputs beyond it clip.
     - clips full scale
     - SMP is the OR of the lv tracking request and a VDD-level sense of CKN,
       so it rises before CKN rises and falls after CKN falls.
     - ``skew`` prints both margins; ``dc_levels`` converts a level 2.5 LSB
       inside each end of full scale (row ``dc_ends``, at every corner).
   * - S3
     - A divider left connected in power-down draws 5 uA from VREF, which no
       supply current shows.
     - breaks power-down
     - The divider's PD switch opens it.
     - ``pd_current`` prints the VREF pin current (row ``pd_vref_current``,
       at most 2 uA, at every corner). The bound is 2 uA rather than the
       0.1 uA first proposed, because the VREF switches' NMOS leak 1.38 uA at
       ff_hot with the bottom plates at VSS. A divider left connected draws
       5 uA and still fails the row.
   * - C1
     - Proposed fix for S1: the comparator's SR latch clears at each
       evaluation and an unset group moves in the 0 direction when the next
       enable rises. A P decision that fires 0.11 ns before the CLKB falling
       edge sets the group latch while DECP rises 0.29 ns after the edge, so
       the bit is recorded as 0 against a DAC moved for 1. The window is
       about 1.4 uV wide at ss_cold, against under 0.22 uV for the case that
       the fix covers, and its error is the full bit weight.
     - fix withdrawn
     - The group latch and the sequencer sample the decision at different
       times. Candidate fixes record the bit at the following rising edge with
       a delayed clear, or take it from the enabled group's latch.
     - The fix built for S1 (one grant decides the move and the recorded
       bit), covered by ``late_decision``.
   * - C2
     - In the same fix, a short DECRP pulse at about 8.18 uV leaves the group's
       SP latch undecided, its default path then sets SN too, and 0.81 mA
       flows from VREF to VSS until RST.
     - fix withdrawn
     - A default set must also reset SP, and the group latch must resolve well
       within the 0.9 ns before the next enable.
     - The fix built for S1, covered by ``late_decision``, and the sticky
       grant of L3, covered by ``runt``.
   * - C3
     - An unresolved termination comparison repeats in the last comparison,
       so the code lands 1 LSB beyond the transition, not 1/2 LSB.
     - minor
     - Stated here. The termination group has no next enable to move it.
     - None committed. The error is at most 1 LSB.
   * - D1
     - Review of the built fix. The plates, STATE and CODE come from the same
       grant, so the agreement count alone cannot catch a forced move that
       lands after the next comparison, which would leave the code off by up
       to the group's step.
     - erodes a margin
     - ``late_decision`` also times the forced move of group 2 against the
       next rising edge.
     - Row ``late_forced_move`` (at least 0.5 ns).
   * - D2
     - A crowbar in a low group draws only 52 uA, below the 0.14 mA peak of
       a normal 32-unit step, so the peak VREF current cannot show it.
     - minor
     - The bench also takes the largest VREF current in the 1 ns before RST,
       when every group holds and only the buffer's 5 uA divider draws.
     - Row ``vref_crowbar`` (at most 10 uA).
   * - D3
     - Bisecting the high-phase width never lands within the 1 mV window of
       DECRP pulse height that leaves RP half set when the force term arrives
       (case C2).
     - minor
     - Not covered by a committed bench. The reviewer's scratch simulation
       at ss_cold held RP at 0.41 to 0.49 V for about 1 ns, granted GN
       0.35 ns after the force request, and kept GN when RP later resolved
       high, with no crowbar.
     - None committed at the time. The ``runt`` bench, added with the sticky
       grant of L3, steps the height of a half-set request.
   * - D4
     - Eight converter runs a corner cost about 4 CPU minutes, against the
       30-minute aim of the whole CI run.
     - erodes the 30-minute aim
     - Each run simulates one frame of 66 ns with a 0.1 ns output step.
     - The CPU time of ``late_decision``, in the design notes.
   * - D5
     - The grant path adds three gates, so the 32-unit bottom plate crosses
       half its step 0.54 ns after DECRP at ss_cold (0.33 ns before), against
       the architecture's 0.3 ns target.
     - erodes a margin
     - The target is restated as the residue at the next comparison.
       ``dac_settle`` reads 0.0044 LSB at ss_cold against 0.25 LSB.
     - Row ``dac_residue``, at every corner.

   * - G1
     - Group 2's bus couples about 60 fF to its neighbours in the drawn array,
       so a 0.5 um VCM switch left BP2 at 0.574 V at the 2.6 ns read at
       ss_cold, an error of 0.75 LSB in the held sample near the input's peak.
     - may block thd
     - Group 2's VCM switch is 2 um, as group 4's.
     - ``thd`` at every corner on the extracted core.
   * - G2
     - A 0.5 um input switch left BP2 31.5 mV behind the input at ss_cold
       just before CKN fell, about 1.6 mV in the held sample.
     - erodes the THD margin
     - The group-2 input switches are 2 um, as group 4's.
     - ``thd`` at every corner on the extracted core.
   * - G3
     - ``cdac_cap`` drove whole shorted arrays, so on the extracted array it
       counted bus-to-bus coupling into Cx (150.9 fF) and left group 2 out.
     - erodes the reach check
     - The bench drives TOPP alone and reads each bus's current through its
       own ammeter, so each group's capacitance, Ct, Cx (groups 4 and 2) and
       Cp come from one AC run of the core.
     - ``cdac_cap`` at every corner.
   * - G4
     - Group 2 returning to VCM lowers the top plates' common mode at the
       hold by a further 8.5 mV, to about 0.50 V at ss_cold.
     - erodes a margin
     - None. The comparator is specified at 0.50 V common mode.
     - ``comparator`` at ss_cold; ``dc_levels`` at every corner.

The same review found that the reach with groups 4 and 2 together comes to
0.615 V at tt, 0.620 V at ss_cold and 0.611 V at ff_hot on the extracted
array, that group 2's weight is unchanged once it is back at VCM, and that the
added switch's kT/C (about 15 uV at the top plate), its charge injection
(wiped by the return to VCM) and power-down hold.

The review of the built fix of S1 (cases D1 to D5) also worked these cases
through it and found that they held:
a decision 0.11 ns before the falling edge (C1), a half-set RP (C2, in
simulation at ss_cold), an unresolved termination comparison (C3, at most
1 LSB), no decision at all in the 32-unit group's period (GN 0.55 ns after the
enable fell at ss_cold, in simulation), a decision as the enable falls (cannot
occur, since DECR is low within 0.3 ns of the falling edge), the first period
with RST falling as EN6 rises, the reset between frames, power-down in
mid-frame (the filter held GN under 12 mV at ss_cold and ff_hot, with a thin
margin), the gain group while SMP is high, and the determinism of the bench
(``alterparam`` and ``reset`` restart the d_cosim model).

Review of the landed converter
------------------------------

The landed converter with its drawn core, the model and the routed sequencer
was read as a design review: every netlist, layout script, bench and model
file, a CPU profile of the whole sign-off, and cases kept out of the project
on the extracted core. The findings below are the ones that this change
mends, under the review's numbers, and E1, which this change adds. The
review's figures come from its own runs, and the covering figures from the
runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - The ``.ci/run`` of the landed converter took 7006 s of the 7200 s that
       CI allows. The sign-off was about 588 CPU minutes, half of it the 20
       seeds of ``dc_levels``, at 8.4 to 8.7 CPU minutes per simulated
       microsecond of a converter deck of 669 MOS.
     - blocks every landing
     - ``cdac_switch`` redrawn with 225 MOS (517 before), ``dc_levels``
       converting in the frames whose VALID is withheld, shorter
       ``late_decision`` cases, and one held-sample run for ``thd`` and the
       model's agreement in place of ``thd`` and ``model_check``. The solver
       settings proposed with the finding (KLU, and a truncation tolerance of
       14) were measured and not taken: started together with the settings
       in use they saved under 6% on ``dc_levels``, ``trtol=14`` moved held
       samples by up to 0.14 LSB, and KLU found no operating point where the
       top plates float. ``dc_levels`` steps up to 0.2 ns and ``dac_settle``
       up to 0.1 ns. Counted in Newton iterations, a truncation tolerance of
       14 takes 18% off the converter decks; it is taken where it moved no
       code, with 10 in ``dc_levels``, the sequencer model's delay of 300 ps
       (which ended two 'timestep too small' stops), and a switch fit at
       reltol 1e-5 on eight samples. The clock generator is drawn in fingers
       of up to 18 um (103 to 79 MOS in the extracted core), ``dc_levels``
       carries a level in its first frame and its seeds stop before the end
       levels. The ``.ci/run`` of commit c475c43 took 57 minutes and its
       sign-off 371 CPU minutes, within 60 minutes and 400; the aim of 30
       minutes is missed.
     - The per-bench CPU table and wall time of the final ``.ci/run``, and
       the comparison of the solver settings, in the design notes.
   * - L2
     - ``thd`` read its held samples 2.6 ns after the edge, before the gain
       groups' return at ss_cold and during it at sf_hot, while the model
       read at 4.5 ns (4.1 and 4.6 dB apart). ``model_check`` compared 16
       samples at 71 MHz, where harmonics 2 to 9 fold onto every bin but DC
       and the tone.
     - the row can pass untrue
     - Every held sample is read at 4.75 ns, after the return at every corner
       and before the first comparison. ``thd`` is a command bench that runs
       the 64-point transistor deck and the model, whose switch is fitted on
       its own run at 68.25 MHz.
     - Locked row ``model_agreement`` on ``thd.thd_delta_db`` at every
       corner.
   * - L3
     - In ``cdac_switch`` the grant was A = NAND(RP, B). A runt decision that
       holds RP near mid-rail (0.41 to 0.49 V for about 1 ns at ss_cold, case
       D3) can grant P while QN is low, and if RP then resolves low, the force
       term grants N after the lower bits were decided against P. Plates and
       code agree at the read, so ``late_decision`` passes.
     - rare wrong codes of a group's weight
     - One grant cell a group, in which the first side to fall blocks the
       other and holds until RST through its own keeper. An undecided group
       is forced to N by the next group's enable.
     - ``runt``: a runt of stepped height on group 6's decision, plates,
       states and code compared at every later comparator edge (row
       ``runt_agreement``, every corner). A copy with the force NMOS moved past
       the blocker reads 448 disagreements at ss_cold.
   * - L8a
     - ``wake`` converted +0.2 V differential, where an error of VCM cancels
       between the sides, and read 0.341 us at every corner, which is the
       frame counter.
     - figure cannot fail
     - ``wake`` converts +0.55 V and releases PD three times, at 1.75, 5.75
       and 9.75 periods after a sampling edge, with a stale sample of -0.55 V
       held through each power-down.
     - ``wake`` and ``wake_first_valid`` at every corner. A copy of the
       sequencer that withholds VALID for no frame reads a first-code error
       of 237 LSB at tt. A VCM held at VSS through the first valid
       conversion's sample moved no code, so the bench cannot show a VCM
       error.
   * - L8b
     - ``dac_settle`` ran the schematic array with an ideal 0.3 V VCM through
       100 ohm, while the drawn buses add about 18 fF a side and couple up to
       60 fF into groups held by VCM switches.
     - figure untrue
     - ``dac_settle`` runs the drawn core with ``cdac_switch`` and
       ``cmbuf``, one group at a time, and reads every group's residue at the
       next comparator edge.
     - Row ``dac_residue``, at every corner.
   * - L8c
     - ``cdac_cap`` counted 4 LSB a unit where the model counts 2.
     - figure untrue
     - 2 LSB a unit of a binary group and 1 LSB for the termination unit, in
       ``cdac_cap`` and the model bench.
     - ``cdac_cap`` prints each group's weight in units.
   * - L9
     - The ``tool:`` item ``core_top_cell_substrate`` claimed that shapes in
       the core's top cell extract without substrate capacitance. signoff
       flattens the GDS before it extracts, and a 10 um Metal1 loop joined to
       the CKP strap with vias raised CKP's capacitance to VSS from 4.62 to
       123.42 fF.
     - a fault candidate lost
     - The item is removed, and the long CKP route is drawn again as a planted
       layout fault, joined to CKP.
     - Fault ``sampling_core_long_ckp_route`` on ``skew``, caught at every
       corner (21.5 to 37.0 ps).
   * - E1
     - The architecture wants CKN and CKP edges under 100 ps, and ``skew``
       printed them (``ckn_fall_ps`` 92 ps at sf_hot), but no row held them.
     - slow edges unguarded
     - Rows of the project's own on both sampling edges.
     - ``ckn_fall`` and ``ckp_rise``, at every corner. The weak CKP driver
       reads at most 91.3 ps and stays a listed miss.
   * - L12
     - The README and datasheet said that the held charge stops at one
       instant because NMOS and PMOS turn off together, though the hv PMOS
       never conducts (R2). The hv excess was quoted at ss_cold (3.09 V)
       while the rating is broken at ff_hot. ``make spectrum`` overwrote a
       committed plot, labelled it 'schematic' and printed nothing for half
       an hour. The README lacked Yosys and OpenROAD. Figures disagreed
       between documents, and this document cited a removed item.
     - misleads users
     - The documents say what the circuit does, quote the largest voltage
       and its corner, name the run of every figure, and list every tool and
       target. ``make spectrum`` writes under ``build/`` and reports its
       progress.
     - Reading.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second reading of the plan
added the cases S1 to S3. Each case below held for the plan as it stood, and
the plan or the design was changed where it did. The cases C1 to C3 came from
a review of a proposed fix for S1, and were shown in scratch simulations of
the block netlists at ss_cold. Figures in the failing cases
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
     - Still open. The fix proposed first was reviewed and withdrawn (cases
       C1 to C3). A fix must let one latch decide both the recorded bit and
       the group's move.
     - The pending item ``unresolved_comparison``.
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
     - The pending item ``unresolved_comparison``.
   * - C2
     - In the same fix, a short DECRP pulse at about 8.18 uV leaves the group's
       SP latch undecided, its default path then sets SN too, and 0.81 mA
       flows from VREF to VSS until RST.
     - fix withdrawn
     - A default set must also reset SP, and the group latch must resolve well
       within the 0.9 ns before the next enable.
     - The pending item ``unresolved_comparison``.
   * - C3
     - An unresolved termination comparison repeats in the last comparison,
       so the code lands 1 LSB beyond the transition, not 1/2 LSB.
     - minor
     - Stated here. The termination group has no next enable to move it.
     - The pending item ``unresolved_comparison``.

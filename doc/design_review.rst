Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and who had only the
specification and the plan. Each finding below is a failing case that they worked through by hand. The plan
carries every fix, and no limit of the specification was eased. The last column names the bench or test
that covers the case in this project, and says so plainly where that bench does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 3.0 V, -20 C, a floating PMOS copy with its well at vdd gains about 0.35 V of body effect. The P
       replica stack then leaves fp at 0.1 to 0.2 V, the fixed sink drops into triode and the untrimmed
       current follows the supply.
     - risks iq_cal
     - Mfp and its copy each sit in an n-well tied to their own source. One wide fixed sink and one wide fixed
       source with a low saturation voltage.
     - iq_cal at ss_cold and 3.0 V. The saturation margins ``sink_margin_mv`` and ``source_margin_mv`` left
       the startup bench when sukha_dac was drawn, because its extracted devices have no names.
   * - R2
     - The trim range was quoted for the copy current. With 5.2 uA plus 0.3 uA a code and nominal at code 16,
       a part 43% slow ends at 0.83 mA.
     - risks iq_cal
     - 7.0 uA fixed plus 0.3 uA a code, nominal at code 10, which covers an untrimmed error of -39% to +43%.
     - loop bench prints the untrimmed current at codes 0, 10 and 31 at every corner
   * - R3
     - Into 32 ohm the output stage gain is only 0.6 to 0.7 and the array gate capacitance adds to Cc, so a
       3 to 6 MHz GBW leaves 45 to 51 dB of loop gain at 3 kHz and the crossover harmonics reach -65 dB.
     - risks thd
     - gm1/(2 pi Cc) of 10 to 12 MHz. The 10 kohm || 100 pF line load must then hold 50 degrees too.
     - loop bench prints the loop gain at 3 kHz and both phase margins
   * - R4
     - With vcm as both the reference and the load return, 1 ohm of return resistance makes the output 3.2%
       high, and at 32 ohm the output latches. A fixed mid-supply source present during the supply ramp
       forward-biases the Mp junctions.
     - breaks function
     - vcm is a reference pin with no load current. Benches return the load to a stiff mid-supply source that
       ramps with vdd, and feed vcm through 1 kohm.
     - startup and drive benches, by their sources
   * - R5
     - A continuous comparator sampled with no strobe can sit mid-level when a seed lands within 0.1 uA of
       the threshold. The bridge into the logic then gives an unknown, which stays in the code until reset.
     - breaks co-simulation, risks iq_cal
     - A regenerative latch in sukha_icmp, strobed on the falling clock edge, gives full dvdd levels at every
       rising edge.
     - icmp bench at 0.5% above and below threshold at every corner, and the logic bench, which counts
       unknown outputs
   * - R6
     - A clock that stops during the search leaves a trial code in the DAC (11000 gives 1.24 times the
       untrimmed current) with done low and nothing to restore it.
     - wrong current in an unlisted mode
     - Asynchronous reset to the nominal code. The clock must run until done, and the codec resets the
       driver when done has not risen.
     - logic bench cases for a stopped clock and a reset in the middle of the search
   * - R7
     - A sense unit taken from the 100 array units leaves 99 in the output, a 1% systematic error.
     - risks iq_cal
     - 100 output units plus one separate sense unit in each array.
     - the netlist of sukha_out. The array bench of the drawn core, which measures the sense ratio, does not
       exist yet and is on the pending list.
   * - S1
     - A signal at the input during the search. With in 100 mV from vcm the 32 ohm load takes 3.1 mA, so
       the mean of the PMOS and NMOS currents can't fall below 1.56 mA at any code. The comparator then
       reads high on all five trials and the search ends at code 0, about 0.7 mA on a nominal part, which
       holds until the next reset.
     - risks iq_cal in use
     - While done is low, sukha_fb mutes the input. A switch hands the input current from a tap of Rin
       to the output before it reaches inn, and a second one ties inn to vcm through one resistor unit, so
       the loop's feedback factor stays near 0.5 and its margins hold. 100 mV at the input then moves the
       output by about 1 mV. The pin rule still asks for in at vcm until done, since a full-scale input
       during the search costs up to about 7% of the current. The tie to vcm was later replaced by a hold
       capacitor (M1 below).
     - the row iq_cal_input (bench cal_input) at every corner, and the rows pm_muted and pm_muted_line
       of the loop bench

The second review of the plan (S1 above) was also done by reading the plan alone. The case was then
simulated with the cal_input bench, which runs the whole start-up with 100 mV at the input until after done.
Before the mute, `signoff sim` of that bench at tt ended the search at code 0 and 0.73 mA.

Review of the first cut
-----------------------

The first cut was read by one reviewer who had the specification, the plan and the project, and who
simulated the cases below on a copy of it. Each row gives the fix made here and the bench or test that now
covers it. The figures in the last column come from the sign-off run named in the README, on the extracted
output core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - While muted, the unit from inn to the vcm pin carried Vos over about 4 kohm. A codec's VMID divider
       (25 kohm) then moved vcm, the output sat 12 to 16 Vos from vmid during the search, and the load
       current biased the trim: the calibrated current moved by +2.9% to -10.9% over 8 seeds at tt.
     - risks iq_cal in use
     - The mute now ties inn through its unit and the hold switch to a 40 pF MIM capacitor (node hold),
       not to vcm. vcm reaches MOS gates only, so it carries no DC current in either mode. While muted the
       feedback factor is 1 at DC and about 0.6 above 1 MHz. This changed the mute's topology, so it had
       the review of its own below.
     - startup and cal_input feed vcm through 25 kohm with no capacitor; rows iq_cal, cal_time and
       iq_cal_input at every corner, supply and seed (iq_cal 0.948 to 1.037 mA over its 30 runs,
       iq_cal_input 1.004 to 1.024 mA); rows pm_muted and pm_muted_line of the loop bench
   * - M2
     - The arrays sat on vddo and vsso but the sense units on vdd and vss. With 1 ohm in each array supply
       path the calibrated current fell 1.4% to 1.8%, which the search can't see.
     - risks iq_cal, blocks a matched layout
     - The sense units and also the replica output copies now sit on vddo and vsso, in the array's well. With
       the replica left on vdd, a drop would still move the untrimmed current by about 2%, which the search
       can only take back in 3% steps. sukha_out has no vdd pin left. The benches take the quiescent
       current as the mean of the two 100-unit array currents: the supply pin currents less the sense and
       replica currents, read from the comparator's and the DAC's devices.
     - row supply_path of the loop bench: a trim search with 1 ohm in each array supply path and one
       without, at most 0.3% apart (0.017% to 0.027% over the corners)
   * - M3
     - The loop bench fed vcm through 1 kohm with no capacitor, which set the muted feedback factor through
       the old tie to vcm.
     - minor margin
     - The loop and noise benches feed vcm through 25 kohm with 1 uF, as a codec's VMID pin. With M1 fixed
       the mute no longer reaches vcm, so its margins no longer depend on it.
     - rows pm_muted, pm_muted_line and noise
   * - D1
     - Start-up pop. While vdd passes about 1.2 to 2.1 V the output stage is on with no loop headroom and
       out leaves vmid by up to 0.5 V.
     - audible pop, no row
     - Measured, not fixed. The plan's standby mode is later work.
     - startup prints pop_mv, the largest abs(out - vmid) from the start of the ramp to 5 us after done;
       reported row pop (248 to 475 mV over the 30 runs of iq_cal)
   * - D2
     - The loop in sukha_icmp that holds sn at vcm had no stability figure.
     - unshown stability
     - A loop-gain bench, sn_loop. It opens the loop at the error amplifier's gate on a copy of the block's
       netlist and takes the loop gain by Tian's double injection, with the sense units stood in by
       transistors of their own size at 10 uA.
     - row sn_loop_pm, at least 45 degrees at every corner (66.4 to 74.4); the planted fault
       sn_miller_small, a 0.1 pF Miller capacitor, which left 8.8 to 16.8 degrees in `signoff sim` of
       the bench on a patched copy
   * - D3
     - benches/cosim_example.sp was run by no configuration.
     - dead file
     - Removed.
     - none needed
   * - D4
     - The final current was the mean of the last 5% of the record, so a long record put the search into
       that window.
     - fragile measurement
     - measure.py takes the final value over 10 to 14 us after done and fails when that window is not
       inside the record.
     - unit tests on a 2 ms record (test_settle_time_on_a_long_record, test_startup_from_a_long_record)

Review of the mute and supply-pin change
----------------------------------------

The fixes of M1 and M2 change the mute's topology and the pins of sukha_out. One reviewer with no part in
the design was given the specification, the plan and a description of the change, and worked cases through
it by hand, with no simulation. The figures in the first column are the reviewer's hand figures. The last
column names the run or row that was then made here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - After done the hold switch is open and nothing drives hold but junction leakage. At 85 C that walks
       40 pF to a rail within minutes. A reset that mutes again then pulls about 0.5 mA through the unit,
       the output clips for about 40 ns and settles over 0.1 us, a pop of 0.8 to 1.3 V.
     - minor, no row
     - A 200 kohm keeper from the switch's far side to hold, so hold follows inn while the switch is open.
       Without it the loop bench's operating point at ff_hot, on a copy with no keeper, put hold 1.45 V
       from inn.
     - row hold_track of the loop bench, the distance of hold from inn after calibration, at most 10 mV
       (0.6 uV at most). No bench yet resets a calibrated driver.
   * - C2
     - vcm fed through 25 kohm with no capacitor. The input pair's gate capacitance against that source
       adds a pole near the crossover and costs up to 20 degrees. The source's noise adds about 5.7 uVrms.
     - risks pm and noise in use
     - A 10 pF MIM capacitor on the OTA's vcm input. `signoff sim` of the loop bench at ff_hot on a copy
       with no board capacitor gave 46.0 degrees (line load) and 41.5 (line load, muted) without it, and
       62.6 and 61.3 with it. The noise bench on such a copy gave 8.1 uVrms at tt and 8.8 at ff_hot.
     - row pm_vcm_bare of the loop bench, the least line-load margin with vcm through 25 kohm and no
       capacitor (60.6 deg at least); noise row with 1 uF
   * - C3
     - While muted the DC feedback factor is 1, so the output sits Vos from vcm during the search and 2 Vos
       after done. The class-AB mean rises by about 3k (Vos / 64 mV) squared at unmute, 0.9% at 5 mV.
     - minor margin
     - None. The quiescent current is measured after done, unmuted, so the rows see the shift.
     - rows iq_cal and iq_cal_input over the mismatch seeds
   * - C4
     - The plan's quantisation line (+-2.1%) is understated at the ends of the range: -2.8% to +1.5% at
       an untrimmed error of +43%.
     - minor margin
     - None. The logic bench's sweep finds -2.6% to +1.5%, and the total stays under 15%.
     - logic bench (row logic_bench)
   * - C5
     - The plan still gives sukha_out a vdd pin and lets the replica keep its source on vdd. Guard rings
       and dummies need a net once vdd is gone.
     - minor
     - The project's pin table and netlists follow the change. The dummies sit on the array supply, the
       n-well of the PMOS array on vddo and the substrate ring on vss.
     - DRC and LVS of sukha_out (signoff/sukha_out.toml)

Review of the drawn core and the model
--------------------------------------

Once every row of the specification was met, one reviewer with the specification, the plan and the
project read the drawn core, the model, the faults and the benches, and ran the model bench with
mismatch. The rows below give the finding, the fix made here and the run or test that now covers it. The
figures in the last column come from the sign-off run named in the README. None of the fixes changes a
circuit, a pin or a mode.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M4
     - The model took the translinear gain and the sense ratio from the operating point at code 10 of the
       same channel deck whose transistor search it was compared with, so the two agreed by construction
       (0.0004% at tt), and the row ran with no mismatch. Run at two mismatch samples at tt and ff_hot,
       the model bench failed on one sample of each, because its comparator sweep missed the crossing.
     - the agreement row showed nothing
     - The model's parameters now come from block decks of its own. The trim DAC drives the replica stacks
       with the arrays held off, the output stage runs at code 0 with extra trim currents, and the
       comparator takes test currents at its inputs and latches each trial on a clock edge. Every deck
       holds the whole core first, in the core's order, so that its devices take the driver's mismatch
       draws, and prints probes of those draws, which the bench compares with the driver deck's. The
       transistor figure is the whole driver's start-up with the logic in the loop, from the startup
       bench's own deck. The locked row model_iq ran at five samples at tt, and the row
       model_iq_corners at five samples at every corner. The lock has since named the three corners for
       model_iq, and model_iq_corners was removed.
     - rows model_iq and model_iq_corners, at most 0.011% over the 15 samples, with the model's code equal
       to the driver's at every corner and sample; row iq_model; unit tests
       test_a_wrong_ratio_or_threshold_moves_the_calibrated_current,
       test_a_wrong_gain_hides_in_the_current_and_shows_in_the_code and
       test_equal_draws_pass_and_one_moved_draw_fails; the design note on the model's mismatch draws
   * - M5
     - The model's comparator was the preamplifier's DC crossing, ahead of the latch. The planted fault
       latch_inputs_swapped then moved the transistors' code alone, and the fault was caught by the
       agreement row for that reason.
     - a fault caught for the wrong reason
     - The model's comparator is its latched decision, with the reference, the mirror gain and the
       polarity taken from strobed trials. With the latch inputs swapped the decisions invert, and the
       model's search runs to code 31 as the driver's does. The agreement row can't see such a fault, so
       the fault now aims at the row iq_model, which holds the model's own calibrated current to the
       specification's 0.85 to 1.15 mA.
     - the run of the fault latch_inputs_swapped: code_model 31 at tt, ss_cold and ff_hot (9, 13 and 7
       without it), iq_model 1.477 to 1.747 mA; unit test test_an_inverted_latch_sends_the_search_to_the_top
   * - M6
     - benches/array.sp held sp and sn with ideal sources at out's voltage and closed the floating pair
       with a current-controlled source, so p_ratio read 4e-5% where the driver leaves -0.8% at ff_hot.
     - the drawn core's row showed nothing
     - The array bench now holds the extracted sukha_out in the core with every other block from its
       schematic. The comparator and bias load sp and sn, the amplifier drives gp and gn in its own loop,
       the DAC feeds the replica stacks at the nominal code through the level shifters, and vcm comes
       through 25 kohm. No controlled source is left. Every corner meets 1%, so the circuit stays as it
       is. The P error follows sp's distance from out, by 0.6% to 0.8% for each 100 mV.
     - rows p_ratio and n_ratio of signoff/sukha_out.toml: P -0.12%, +0.64% and -0.77% at tt, ss_cold and
       ff_hot (sp 18 mV below, 84 mV above and 128 mV below out), N under 0.005%
   * - N1
     - On a fresh clone the README's first command, ``make main``, failed at once, since it built the
       logic but not the layout that every whole-driver bench simulates.
     - the main command was broken
     - ``make main`` builds the layout before it simulates.
     - ``make main`` on a fresh clone of commit 49a2b8a with an empty HOME, run once in 6 min 37 s on 8
       cores: rows idle (1.348 mA) and drive_tt (0.358%) met at tt, and iq_cal (0.948 to 1.031 mA) over
       its 10 runs there

Review of the standby mode, before design
-----------------------------------------

The plan's modes (reset, standby, wake, calibration on the first wake, operation and sleep, with an enable
pin) were reviewed once before design, by one reviewer with the specification, the plan and the circuits
as then built. The plan carries each fix. The last column names the row or test that now covers it, with
figures from the sign-off run named in the README. The same holds for the two tables that follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Standby left sukha_bias on. Its vbp, vbpc and vbnc branches serve only the OTA and draw 40 uA
       beside iref's 10 uA, against a standby budget of 20 uA.
     - fails the standby budget
     - sukha_sby gates vbn into vbng for the bias branches and the comparator and into vbnd for the DAC,
       and pulls vbp to vdd while held. Only iref's diode stays on.
     - row standby_ua of the modes bench at tt (10.47 uA at tt, and 10.51 and 10.61 uA at ss_cold and ff_hot)
   * - W2
     - With the stage held off, the mute's tap still joined the input to the jack through 7.5 kohm:
       3.3 mV for 0.8 V peak into 32 ohm, and most of the input into 10 kohm.
     - breaks standby silence
     - A W 250 PMOS breaks the input at the inn end of Rin, with a matched always-on twin in series with
       Rf. The break and the tap conduct only while released and from later ramp steps.
     - rows feedthrough (32 ohm, modes bench) and feedthrough_line (10 kohm, standby bench) (at most 0.22 uV into 32 ohm and 0.055 mV into 10 kohm)
   * - W3
     - rst_n is asynchronous, so a reset in operation dropped the mute and the gate holds within
       nanoseconds, faster than the loop: about 9 to 10 mV for each nanosecond of skew between the holds.
     - fails the pop budget
     - The mode block of sukha_cal is reset directly by rst_n only while the analog side reports the stage
       held (input live). While the stage is live, rst_n reaches the mode outputs through its
       synchroniser and runs the sleep sequence. Only the code returns to nominal at once.
     - logic bench case "reset during operation" (rel falls 7 cycles after the mute); row pop_reset (at most 2.07 mV)
   * - W4
     - Releasing the stage by weakening the gate holds left the loop out of control, with the NMOS array
       turning on first: 9 to 15 mV by hand.
     - fails the pop budget
     - The holds open in one step with every DAC current off, and the DAC's fixed currents then come up
       in four legs, one a cycle, so the quiescent current rises under the loop. Sleep runs in reverse.
     - rows pop_wake and pop_sleep at every corner (at most 4.14 and 2.09 mV); the modes bench at sf and fs (doc/crossings.rst)
   * - W5
     - The wake summed to 13 to 16 cycles against 12.
     - fails the wake budget
     - A wake sequence of its own: synchroniser, release and four ramp steps, one cycle of settling, then
       the unmute edge.
     - row wake_cycles (at most 11.64 cycles, at ss_cold); logic bench case "wake cycle count"

Review of the modes' concrete design
------------------------------------

Before the circuits were written, the concrete design of the modes (the status input live, the DAC ramp
in four legs, the PMOS break and the mute's slow edges) was given to one reviewer with the specification
and the plan, who worked cases through it by hand. Each fix was built as asked, except where its row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - A PMOS break with its well at vdd has at most 0.1 V of overdrive at vcm 1.5 V at ss, -20 C, so a
       0.8 V peak signal clips, and the even terms of the break and its twin add.
     - breaks function
     - W/L 500 for both. The break's well goes to its Rin side while it conducts and to vdd while it is
       open. The twin's well sits at inn.
     - rows drive and thd at every corner (drive at most 0.44%, thd at worst -82.5 dB)
   * - V2
     - Wake with a tone at the input: the break closed at once and the tap conducted before the loop
       could drive the output. Sleep: the tap still conducted with the output undriven.
     - breaks function
     - The tap conducts only while released, muted and from the ramp's first step, the break only from
       the second step. Both are open by construction while held.
     - rows pop_wake and pop_sleep (at most 4.14 and 2.09 mV); with a tone at the input see X2 and X3
   * - V3
     - The hold node's PMOS pull-up gave nothing below 1 V of vdd, so from 1 to 2 V of the ramp the holds
       were off and live read 1.
     - breaks function
     - A 1.5 Mohm poly pull-up, which follows vdd from 0 V.
     - row pop at every corner, both supplies and five samples (at most 8.68 mV over 30 runs); row pop_standby
   * - V4
     - With the DAC off the floating pair bridged the two gate holds in standby, tens of microamps at ss.
     - fails the standby budget
     - While held, fp is clamped to vddo and fn to vsso.
     - row standby_ua; the modes bench prints the standby current at every corner (10.51 and 10.61 uA at ss_cold and ff_hot)
   * - V5
     - An RC on the mute switch gates crosses the switching window in 40 to 175 ns, so the unmute is not
       slowed where it matters.
     - risk
     - Each mute switch gate is driven by an inverter of L 20 devices onto 1.8 pF, with no bias current,
       so a switch changes state over 0.55 to 1.2 us at every corner. The mute is slowed too, not made
       fast as the review asked, since the sleep waits three cycles after it and its pop stays small.
     - rows pop_wake (the unmute) and pop_sleep (the mute)
   * - V6
     - With rel a step of its own, the wake had no margin against 12 cycles.
     - no margin
     - The calibrated wake settles one cycle before the unmute.
     - row wake_cycles (at most 11.64 cycles)
   * - V7
     - A clock that stops in operation leaves a later reset unable to mute or hold the stage.
     - risk
     - None in the circuit. The clock must run through every transition, a reset in operation included.
       The README's pin table says so.
     - logic bench case "stopped clock during a transition"
   * - V8
     - A later supply monitor must cut the DAC alone, which a shared vbng can't do.
     - risk for planned work
     - The DAC has its own gated line, vbnd.
     - none yet; the monitor is planned
   * - V9
     - In simulation the flops start unknown; a bench that starts with vdd up, or a live that starts high,
       could leave rel unknown.
     - benches
     - The mode outputs are ANDed with the mode block's reset, which is active from time zero whenever
       live starts low. The logic bench models live as rel delayed by 0.5 us and adds a case that starts
       with live high.
     - row logic_reset; logic bench case "live high at time zero"

Review of the additions made while building the modes
------------------------------------------------------

Seven changes came in while the modes were built on transistors: a second, delayed hold on gn, MOS
capacitors on fp and fn, a slow gate and a switched well for the break, a capacitor across Rf, a 20 kohm
keeper that opens while held, and a precharge of the hold capacitor from vcm. One reviewer with the
specification, the plan and a description of these changes worked cases through them by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - Precharged from vcm alone, the hold capacitor drew 66 pC through vcm's 25 kohm during the ramp, so
       vcm and hold lagged by tens of millivolts at the release, against the rule that vcm carries no
       current.
     - fails a budget with an undecoupled vcm
     - A second 40 pF from hold to a plate that is tied to vdd while held splits the supply, so hold
       follows vdd/2 with no current. vcm only trims what the split leaves, through an NMOS.
     - rows pop and pop_standby; the modes bench's power-up (pop at most 8.68 mV and pop_standby at most 9.54 mV; the modes bench's power-up 2.81 to 4.22 mV)
   * - X2
     - Wake with a tone at the input: the tap conducted on the first ramp step, before the loop could
       drive the output, so the input reached a 10 kohm load through 7.5 kohm for up to 1.4 us.
     - breaks function with a signal at the input
     - None in the circuit. Moving the tap to the second step and the break to the third raised the
       wake's pop at tt from 3.65 to 9.63 mV (design note), so V2's order stays. A signal at the input
       during a wake or a sleep is not budgeted, and the README's pin rules ask the codec to hold the
       input at mid-supply through both.
     - not covered by a bench; listed in the README's pin rules
   * - X3
     - Sleep with a tone at the input: the break's slow gate had not blocked the input when the tap
       opened, so the output followed the input for a fraction of a microsecond at ss.
     - breaks function with a signal at the input
     - None beyond V2's order, in which the break opens one ramp step before the tap. As for X2, a signal
       during a sleep is not budgeted.
     - as X2
   * - X4
     - At ss the break's slow gate closes the break late in the wake, close to the unmute edge.
     - risk
     - None beyond X2's order. The wake's pop and cycle count are measured at every corner.
     - rows pop_wake and wake_cycles at ss_cold (2.77 mV and 11.64 cycles at ss_cold)
   * - X5
     - A PMOS in the precharge gate puts a p+ junction on the vcm pin in a well at vdd, which a decoupled
       vcm forward-biases when vdd dips.
     - risk
     - The precharge gate is an NMOS alone.
     - none; by construction
   * - X6
     - The break gate's capacitor returned to vss, so the gate lagged vdd by a volt during the ramp and the
       break could conduct with a large input.
     - risk
     - The capacitor returns to vdd, so the gate follows the supply up from 0 V.
     - row pop_standby and feedthrough_line
   * - X7
     - The delayed gn hold might not re-arm on a short hold.
     - risk
     - None needed: its gate is pulled up at once by a W 2 PMOS while held, and only its release is slow.
     - logic bench case "en toggled mid-wake"; the circuit as drawn
   * - X8
     - The break's well switches move 1.5 V in 0.1 to 0.3 us, and the drain junction puts 0.1 to 0.25 pC on
       inn, 3 to 25 mV by hand.
     - risk for the pop budget
     - None. The well's charge goes to rin_end, which the tap holds at the output, and the measured wake
       and sleep pops stay under the budget at every corner.
     - rows pop_wake and pop_sleep (at most 4.14 and 2.09 mV)
   * - X9
     - With the MOS capacitors on fp and fn, the quiescent current stays near zero for the first steps and
       then rises within about 0.35 us, so the four steps no longer shape it.
     - note
     - None. The design note on the first DAC step says so.
     - row pop_wake

Review of the model's repairs and the array bench
-------------------------------------------------

Once the model's repairs had landed, one reviewer with the specification, the plan and the project read
the model, its block decks, the array bench, the faults and the docs, and ran operating points on a copy
with the code held and the supply and temperature moved. The rows give the fix made here and the run or
test that now covers it, with figures from the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - With the trim code held after calibration, the array current rose 5.6 to 8.9% from 3.0 to 3.6 V and
       2.2 to 5.6% from -20 to 85 C. Held at the five samples that CI runs at ss_cold and 3.0 V, it rose
       11.1 to 13.5% at 3.6 V, 85 C, and one sample reached 1.165 mA. The replica's copies were diodes,
       while the arrays' drains sit at out and the floating pair's VDS follows vdd.
     - the replica did not hold the current against the supply
     - Each copy's drain is now held where the device it copies has its drain: Mpr and Mnr at vcm, Mfpr at
       rn and Mfnr at rp, by four loops in sukha_dac that come on at the ramp's last step, and each copy's
       current is forced at its drain. The change had its own review (L1 to L6 below). The model bench holds
       the code that the driver's calibration found and takes operating points at both ends of the ranges.
     - rows iq_hold (0.85 to 1.15 mA; 0.926 to 1.051 mA), iq_hold_change (at most 5%; 3.72% at most) and
       iq_supply_change (at most 2%; 1.32% at most), every corner, five samples
   * - Q2
     - A 10% error in the model's translinear gain moved its code from 10 to 7 but its current by under 3%,
       so model_iq passed, and the unit test asserted exactly that. Nothing judged the code.
     - the model's main prediction was unjudged
     - The model bench prints the distance between the model's code and the driver's.
     - row model_code (at most one code, every corner, five samples; one code at ss_cold sample 1, none
       elsewhere); unit test test_a_wrong_gain_hides_in_the_current_and_shows_in_the_code
   * - Q3
     - Every quiescent-current figure subtracted the sense and replica currents read from devices inside
       sukha_icmp and sukha_dac by name, which extraction renumbers.
     - blocked the layout of those blocks
     - Zero-volt ammeters in the core at each of sukha_out's supply, sense and replica pins. The design note
       "Currents at the output core's ports" sets the figures before and after side by side.
     - every quiescent-current row, through benches/array_current.inc, the loop bench's own ammeters and
       the model's pin list
   * - Q4
     - hold_track read only leakage at an operating point; no bench re-muted a calibrated driver.
     - minor
     - A transient bench (remute) calibrates, runs at the found code and mutes again at 2.5 us.
     - row hold_track on remute.hold_mv (0.49 mV at most)
   * - Q5
     - The comparator bench stepped around the designed threshold and ran no samples.
     - minor
     - The bench finds the threshold by bisection with the latch clocked as in the search, then steps 0.5%
       either side of it.
     - row icmp, every corner, three samples (99.999% at least)
   * - Q6
     - The model's stage deck parked the clock low, the array bench high.
     - minor
     - Every block deck but the comparator's parks it high, with the reason beside it.
     - model_cal at tt, unchanged to ten digits

Review of the replica's drain loops
-----------------------------------

The answer to Q1 adds pins to sukha_out (fpd, fnd, rpd, rnd) and four loops to sukha_dac. One reviewer
with no part in it was given the specification, the plan and a description of the change with its
netlists, and worked cases through it with scratch decks of their own (nominal, schematic, the output
OTA replaced by an ideal source). The change they reviewed ran every loop from the ramp's first step,
and each loop's amplifier also carried the floating copy's current. The figures in the first column are
theirs. The fix column describes the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The rp and rn amplifiers also fed Mfpr's and Mfnr's 7 uA, so their pairs ran at 11.5 and 4.5 uA and
       held rpd 114 to 159 mV above vcm and rnd 125 to 188 mV below it.
     - medium
     - A feed of 7 uA into rp and a drain of 7 uA from rn carry the floating copies' currents, so both
       pairs run balanced. Operating points at code 10 put rpd within 17 mV of vcm and rnd 32 to 38 mV above
       it at every corner and both supply ends.
     - operating points of the change (design note "Replica copies at their originals' drain voltages");
       rows iq_hold_change and iq_supply_change
   * - L2
     - At ff, 3.6 V, 85 C the rn amplifier's output device was in triode (rn sits below the NMOS pair's
       tail) and the fp amplifier had 5 mV of margin (fp climbs with vdd above the PMOS pair's tail).
     - high
     - rn's loop has a PMOS pair. fp's and fn's amplifiers turn both pair currents to an output that swings
       rail to rail. At code 10 and 31, ss at -20 C and ff at 85 C, 3.0 and 3.6 V, every loop device keeps at
       least 0.14 V of VDS over VDSAT.
     - the same operating points; no row
   * - L3
     - The 6 pF MOS capacitors on fp and fn put those loops' second pole at their crossover, and at the
       ramp's first step, with the copies at a quarter of their current, the fn loop had -4 degrees.
     - high
     - The copies stay diodes until the ramp's last step, and the loops, their tails and the feeds come on
       with u3, so the loops run at the copies' full current alone. The Miller capacitors of the fp and fn
       loops are 4 pF against the 6 pF MOS capacitors, and each Miller capacitor has a nulling resistor. A
       step of 0.3 uA into each drain at codes 0 and 31, ss at -20 C and ff at 85 C, settles after one or two
       overshoots. Running the loops from the first step with their tails in ramp legs removed that
       oscillation but gave a 119 mV wake pop at ss_cold (design note).
     - step tests of the design note; no loop-gain bench of the drain loops was built
   * - L4
     - Every ramp step started a large-signal slew from the rails, fp and fn arrived 1.5 us apart and the
       current overshot 11 to 21%.
     - high
     - As in L3: during the ramp the copies are diodes carrying what they carried before the change (the
       output copies' own currents come on at u3), and the loops take over at the last step with a
       correction of a few percent. While a copy is a diode, its loop's Miller capacitor waits at the
       voltage its drain will take, so the step of the drain at u3 does not kick the gate through it.
     - rows pop, pop_wake, pop_standby and wake_cycles
   * - L5
     - The W 2 L 4 legs on the W 10 L 4 diode give 1.68 to 1.84 uA each (narrow-width effect), and drift
       1.5% against the PMOS legs from -20 to 85 C.
     - low
     - None beyond stating it beside the legs. The calibration takes up the offset, and the drift is inside
       the held current's rows.
     - row iq_hold_change
   * - L6
     - The change's figures were nominal, at code 10 and one start-up.
     - medium
     - The rows run at every corner with five samples in CI.
     - rows iq_hold, iq_hold_change, iq_supply_change, iq_cal, pop and the mode rows

Review of the drain loops as built
----------------------------------

The form that was built (diodes until u3, the output copies' currents and the feeds on at u3, switched
plates on the fp and fn Miller capacitors) came after the review above. One reviewer with the
specification, the plan, that review and a description of the built form worked cases through it by hand,
with no simulation, after the whole CI run of commit e4753bc had passed. None of these findings is mended
yet. The last column says what covers each today and what it asks for.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The rp and rn loops' 1.25 pF Miller capacitors are not switched. At u3 rpd and rnd must slew 0.3 to
       1 V to vcm on the 3.5 uA tails, 0.1 to 0.35 us with the output copies about a third low; at sleep
       the shorts close across the charged capacitors and pull rp down and rn up by 0.2 to 0.27 V (by hand,
       ff, 3.6 V), the largest disturbance of either handover.
     - high
     - None yet. The fix asked for is the fp and fn treatment: the far plate waits at vcm while the copy is
       a diode and leaves before the short closes (break before make).
     - rows pop_wake (3.87 mV at most), pop_sleep (5.01 mV) and pop_reset (5.04 mV); no probe of rp and rn
       at the edges
   * - F2
     - If a ramp down cleared u0 before u3, the loops would run with the floating copies at a quarter of
       their current, where the first review found 7 to 8 degrees.
     - medium
     - None yet. The logic's sleep and reset run the ramp steps backwards, so u3 falls first; no assertion
       in the logic bench says so.
     - logic bench cases of sleep and reset; rows pop_sleep and pop_reset
   * - F3
     - A trial latches half a clock after its bit is set. A one-code step at ss is still 0.2% off then, and
       the search's larger steps (8 and 4 units) may be off by more than half a code step, which fits the
       ss_cold sample that ends a code below the model.
     - medium
     - None yet. Asked for: latch on the second falling edge, or show the error at the strobe under 0.5%
       for the largest steps, and trace the ss_cold miss.
     - rows model_code (one code at ss_cold sample 1) and model_iq (2.58%)
   * - F4
     - No loop gain or phase margin of the four loops in this form; the plate switch on fn adds 12 to 25
       kohm by hand to its nulling resistor.
     - medium
     - None yet; a loop-gain bench breaking each loop with the others closed is asked for.
     - scratch step tests only (design note "Replica copies at their originals' drain voltages")
   * - F5
     - The rn loop's tail keeps only 0.1 to 0.15 V over its saturation voltage at ss, 3.0 V, and bit 4's
       NMOS trim switch into rnd has 0.2 to 0.3 V of overdrive.
     - low
     - The scratch headroom table (nominal) gives 0.14 V for the tail; seeds and the trim switch not run.
     - design note headroom table
   * - F6
     - The figures of the built form are given as maxima, without rpd and rnd against vcm, loop margins or
       the wake's settled current per corner.
     - medium
     - Partly answered by the design notes' per-corner figures; the runs of F1 to F5 are not made.
     - rows iq_hold, iq_hold_change, iq_supply_change and the mode rows, every corner

Review of the comparator's local diode
--------------------------------------

The comparator's sources used to gate on vbng, so its 20.3 uA reference rested on a match with the vbn
diode in sukha_bias across the die. The change feeds a current on a new pin, ibc, into a local copy of the
vbn diode beside the reference mirror. One reviewer with the specification, the plan and the change (first
form: ibc from a PMOS on vbp, reusing Xmnp and Xmpd, and a local diode of W 10 L 4) worked cases through it
by hand and with scratch decks of 60 mismatch copies, before it was built. The built form is the fix of C1
and C2.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The copies sat at other drain voltages than their diodes (Xmnp at vbp, about 2.0 V, against Xmref's
       1.07 V; the PMOS copy at vdd - 1.07 V against its diode's 1.28 V), so the threshold moved +2.5% at
       tt, +1.3% at ss_cold and +3.6% at ff_hot, about 2.2%/V with the supply.
     - fails a limit
     - ibc has a stage of its own: 20 uA in two W 10 L 4 units on vbng under a cascode whose gate comes from
       a stack fed from vbp, into a W 40 L 8 PMOS diode with a matched cascoded copy, into a local diode of
       two W 10 L 4 units. Scratch decks on the schematic: +0.05% at the three corners, 0.04%/V.
     - row threshold of signoff/sukha_icmp.toml on the extracted block, every corner; row icmp
   * - C2
     - Three mirrors in series spread 1.8% (one sigma) against 0.97% for the one match they replaced.
     - risks a limit
     - Larger devices in the new stage. 24 mismatch samples of the schematic chain at tt gave 1.14% against
       0.86% for the old match on the same samples, still above the aim of about 1%. A 4-unit copy with a
       2:1 PMOS mirror would give about 1.05% for 20 uA more; not built.
     - rows iq_cal and model_code, 5 samples a corner; no many-seed run of the threshold alone
   * - C3
     - In standby the local node decays slowly (0.37 V 10 us after cut-off at ff_hot), so the comparator's
       sinks draw nanoamps for a while.
     - note
     - None; nanoamps against the standby budget.
     - row standby current
   * - C4
     - The estimated 150 fF of the long wire stayed on vbng, which now carries ibc.
     - note
     - Moved onto ibc in sukha_bias (Cwibc); vbng keeps 30 fF for its short run.
     - startup and modes benches

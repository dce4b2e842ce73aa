Design notes
============

Each note records something that did not work while the first cut was designed, what caused it and what
changed. Its figures come from the runs made while designing: plain ngspice runs of scratch decks of the
block, or `signoff sim` of one bench, at the corner that the note names (tt where it names none). They were
not repeated after the change that each note describes, except where the note gives a figure after it.

Signal path
-----------

Tail current short with L = 1 mirrors
  The vbp diode and the OTA tail were first drawn at L = 1. Their drain voltages differ by about 0.6 V, so the
  tail gave 67 uA where 76 uA was meant. The floating-pair branch then carried more and the quiescent current
  fell to 0.93 mA at tt. Both devices now use L = 4, which brings the ratio back.

Loop gain at 3 kHz stuck near 56 dB
  A smaller Cc barely moved it, because into 32 ohm the array gate capacitance dominates. The DC loop gain was
  only 59 dB, since the folding sinks and the PMOS mirror sat just above saturation with an intrinsic gain of 9
  to 13. Wider sinks (W/L 22), a W/L 20 mirror and wider NMOS cascodes gave 69 dB at DC and 60 dB at 3 kHz.

Noise of 10.9 uVrms from the folding sinks
  The flicker noise of an L = 4 sink mirrored from vbn can't be lowered by width at a fixed current. The
  sinks now take a local L = 8 bias fed from vbp, and the input pair is 400/1. The amplifier then gives
  5.8 uVrms at tt. The bias noise is common to both sinks and cancels through the mirror.

Line-load margin lost with a large nulling resistor
  With 3.5 kohm or more beside 3 to 4 pF, the crossover into 10 kohm || 100 pF rose into the output pole and
  the phase margin fell to 27 degrees. About 2 kohm keeps it between 60 and 69 degrees.

iref and vbn as two ports of one node
  No ideal element may join them inside the bias block, so a kit resistor that carries only gate leakage does.
  vbn is then exactly the gate voltage of the reference diode.

Calibration logic
-----------------

Trim unknown until the first clock
  A reset held low from time zero has no falling edge, in Icarus and under d_cosim, so the flops stayed
  unknown until the first rising clock edge and the DAC saw 00000. The trim and done outputs are now also
  gated by the reset level, one OR or AND gate a bit.

Comparator model stuck high in the co-simulation deck
  A deck parameter named e in a B-source expression was taken as Euler's number, so cmp was always high and
  every bit was cleared. The parameter is now called untrimmed.

Logic lost on a second analysis
  With d_cosim and Icarus, a second analysis in one ngspice process (an op before the tran, or a second tran)
  reloads the logic with no ports. ngspice warns of mismatched input counts, holds the outputs at 0 and exits
  0. Every bench with the logic in the loop runs exactly one transient, and the trim search of the loop bench
  uses no logic.

A missing logic image
  When the .vvp file is missing, ngspice reports that it cannot open it and then either hangs or runs on with
  the outputs at 0. The Makefile builds the image before any bench, and the benches measure from the rise of
  done, so a run without it gives no figure.

Comparator, DAC and level shifters
----------------------------------

No room for a simple NMOS-sense mirror
  At ss, 3.0 V, -20 C, an accurate L = 4 PMOS diode needs 1.5 to 1.6 V of VSG, which leaves no room above an
  NMOS cascode that holds sn at vcm = 1.5 V. A wide diode that fits would mismatch by about 10%. sn is now
  held at vcm by a regulated PMOS source with a small loop, and a matched copy feeds the summing node.

The sn loop rang
  A 0.3 pF Miller capacitor put the loop's unity-gain frequency on the non-dominant pole, and the summing node
  rang by 0.3 V. 0.6 pF with a 15 kohm nulling resistor and a 2 uA tail gives about 71 degrees.

sp as the loop reference latched
  With sp as the reference of the sn loop, a positive loop closed through the copy, the 200 kohm summing
  node and the cascode back to sp, and the loop latched although the DC solver found an operating point.
  The loop now takes vcm as its reference, which carries gates only.

Latch kickback
  The latch threw about 0.3 V onto the summing node, against a 20 mV signal at 0.5% from the threshold. A
  preamplifier, equal 0.2 pF MIM capacitors on both comparison nodes and a current-limited tail keep the
  kick off it.

Decisions that depended on the time step
  A strobe edge under 1 ns let the latch decide inside one simulator step. A weak strobe driver and a 5 uA
  switched tail make the decision independent of the step, checked down to 0.05 ns.

Copy offset at ff
  sp sits 0.14 V from vcm at ff. That changed the copy's VSD and moved the trip point by 0.13%, enough to
  fail decisions at 0.2% from the threshold. Cascodes on both the regulated source and its copy removed it.

DAC widths and monotonicity
  Binary widths drawn as single devices of w = 1 to 16 missed their ratios through the narrow-width effect
  (the NMOS LSB 22% low, the PMOS one 52% high), and the source lost monotonicity between codes 15 and 16.
  Every trim device is now the same w = 2, l = 8 unit, repeated.

Fixed source droop
  A w = 40, l = 2 PMOS lost about 6% a volt and gave 6.83 uA with fn at vdd - 0.65 V. It is now w = 80, l = 4.

Quantisation at the end of the range
  The logic bench, which sweeps the untrimmed error from -39% to +43%, finds calibrated errors from -2.6% to
  +1.5%. The plan's budget was +-2.1%. The extra 0.5% sits at +43%, where a step is 3% of a current that is
  already 43% high. Nothing was changed, since the sum of the budget still has room under 15%.

Bench measures in a control block
  ngspice runs the analysis of a deck a second time after its control block in batch mode. With the logic
  in the loop the second run found the co-simulation already used and hung. Every bench now ends its
  control block with quit. Measures on expressions (par) made vectors that a save list dropped, so the
  measures moved into the control block, on vectors made with let.

Input mute
----------

Shorting Rf lost the line-load margin
  The first mute was a transmission gate across Rf, 200 ohm at ss, 3.0 V, -20 C. It held the output, but it
  raised the feedback factor to about 1 and doubled the crossover to 21 to 26 MHz into 10 kohm || 100 pF,
  where the margin fell to 38 degrees. A series resistor would have needed about 2 kohm, which lets the output
  move 18 mV for 100 mV at the input. The mute now takes the input current off at a tap of Rin and ties inn
  to vcm through one unit, which keeps 64 to 69 degrees.

Injection at inn misread the loop
  A series source at the OTA's inn input read 72.8 degrees into the line load at tt where the injection at
  the output read 64.9, because the summing node's 5 kohm is not small against the input pair's gate. With
  the unit to vcm it also leaves a path through the OTA's other input. The loop bench keeps the injection
  between the output and the feedback network, which breaks every path in both modes and agreed with a
  double injection within 0.6 degrees.

Off-switch capacitance
  A 40/80 gate on the summing node or the tap cost 1.1 to 1.5 degrees of line-load margin. The tap switch is
  now 60/30, and the vcm switch is small and sits on the far side of its unit, which brings the cost to 0.5
  to 0.8 degrees.

Review repairs
--------------

Replica units on the array supply
  Moving only the sense units onto vddo and vsso would still leave the replica stacks on vdd. A drop in the
  array supply path then lowers the arrays' VSG against the replica's by the drop, about 2% of the
  untrimmed current for 1 mV, and the search can only take that back in 3% steps. The replica output copies
  sit on vddo and vsso too, so the drop moves the array, its sense unit and its replica alike. The loop bench
  at tt gives 0.019% between searches with and without 1 ohm in each path.

Mute hold capacitor
  With the mute tied to a capacitor in place of vcm, 20 pF and the first cut's small switch (about 1 to
  2 kohm) left the muted line-load margin at 60.8 degrees at tt, because the doublet sat near 2 to 3 MHz
  and the switch raised the feedback factor. A 16/0.5 and 8/0.5 switch and 40 pF put the doublet near
  1 MHz and gave 66.1 degrees.

Hold capacitor left floating
  Once done rises the hold switch opens, and an operating point at ff_hot put hold 1.45 V from inn, where
  junction leakage takes it. A later reset would then mute into a volt of error. A 200 kohm keeper from the
  switch's far side to hold keeps it within microvolts of inn.

Undecoupled vcm
  With vcm fed through 25 kohm and no capacitor, the input pair's gate capacitance against the source cost
  the line-load margin 14 degrees at ff_hot (46.0, and 41.5 muted). A 10 pF MIM capacitor on the OTA's vcm
  input holds the reference at high frequency and gives 62.6 and 61.3 degrees there. The figures are from
  `signoff sim` of the loop bench at ff_hot on a copy with the board capacitor removed.

Device currents in control-block functions
  An ngspice `define` function whose body names device currents (@m...[id]) returned 0 without a warning.
  The loop bench keeps those sums in string variables and substitutes them into each `let`.

Standby and wake
----------------

These came up while adding the standby block, the split DAC legs, the input break and the slow mute
switches, in scratch decks of the core with its logic signals driven by PWL sources through 1 kohm (at
the corner each note names) and in `signoff sim` of the loop bench.

The amplifier's start-up lifted gn
  After rel the OTA's tail conducts within 0.3 us, but its folding sinks take their bias from 10 uA into
  the 8 pF of their gates and need about 1 us. Until then the tail current reaches gn backwards through
  the NMOS cascode and lifts it to 0.7 V (tt) or 0.81 V (ff_hot), where the NMOS array already carried
  0.87 mA at ff_hot and out fell 27 mV before the DAC had taken its first step. A second hold on gn now
  lets go 1.4 to 1.7 us after rel, through a gate that falls at 1.6 V/us, and the output stays within
  0.4 mV of vmid until the first step.

The first DAC step turned the NMOS array on first
  With the gate lines of the floating pair bare, fp and fn left the rails at 8 V/us on the first step.
  The pair then dumped gp's charge into gn, whose capacitance is 0.6 times gp's, so the NMOS array
  conducted before the PMOS array and out fell 0.26 V at tt (with gn lifted as above). 1 pF on each line
  left 17 mV at ff_hot and 3 pF left 4 to 8 mV, since the pair then first conducted on a later step
  with more legs on. A MOS capacitor (W 100, L 20) adds little while its line is still far from the
  pair's threshold and about 6 pF once the pair conducts. The wake now leaves out within 2.8 mV (ss_cold),
  3.7 mV (tt) and 4.3 mV (ff_hot) of vmid. What remains is set by the amplifier's transconductance against
  the rate at which gn nears the array's threshold, so the 1 mV goal would need a ramp several times
  slower.

The break's gate edge kicked the hold capacitor
  With its gate switched at logic speed, the W 250 break put about 0.3 pC on inn when it opened. The
  hold capacitor took it and out moved 15 to 22 mV at tt for 0.5 us, with the break's well held at inn or
  switched between inn and vdd alike. The gate now moves at about 1 V/us through L 20 devices into
  1.8 pF, the well goes to rin_end rather than inn, where the tap takes its charge to the output, and two
  inverters on the slow gate switch the well break before make. The sleep now stays within 2.2 mV at
  every corner.

The well followed the slow gate during power-up
  The inverters that switch the well read the slow gate, which lags vdd by a threshold while the supply
  ramps, so the well sat on rin_end instead of vdd until the end of a 10 us ramp. Both well switches now
  also take holdb, which puts the well on vdd while held whatever the gate does.

Line-load margin lost to the break and its twin
  The two W 250 devices put about 0.5 pF on inn. With Rin that made a pole near 60 MHz and the margin into
  10 kohm || 100 pF fell from 66.3 to 56.8 degrees at tt. A 15 by 15 um capacitor across Rf cancels the
  pole and gives 65.7 degrees, and 58.7 at ff_hot.

Mute switches closed in 0.42 us
  With a W 3, L 20 pull-up the NMOS gates of the tap and hold switches rose through the switches'
  window in 0.42 us at tt, under the 0.5 us that the slow mute asks for. W 2 gives 0.55 to 0.71 us at
  the three corners, and the mute still completes within 2.3 us.

The hold capacitor lagged the supply ramp
  In standby the hold switch is on, but at mid-supply it conducts only once vdd passes about 2 V. Until
  then the 200 kohm keeper alone charged the 40 pF, which fell 0.78 V behind inn at tt, and when the
  switch came on it drew the difference from the output through Rf: 0.84 mV into 32 ohm at tt (0.86 mV
  at ff_hot) with the stage held. A 20 kohm keeper keeps hold close to inn and gives 0.60, 0.65 and
  0.41 mV at tt, ss_cold and ff_hot. In operation it leaves the 40 pF on inn through 22.5 kohm, which
  lowers the feedback factor above 180 kHz and raised the line-load margin to 72.5 degrees at tt and
  65.3 at ff_hot, with the loop gain at 3 kHz unchanged (59.6 and 56.4 dB).

The line load moved at power-up
  The standby bench powers the driver up into 10 kohm || 100 pF with en low. With the hold switch on in
  standby, as first built, the 40 pF hold capacitor took its charge from the undriven output through Rf,
  and `signoff sim` of that bench at tt gave 123 mV. Into 32 ohm the same charge had been only 0.6 mV.
  While held, the hold capacitor is now cut off from inn (its switch and its keeper open), and a second
  40 pF from hold to a plate tied to vdd splits the supply, so hold follows vdd/2 without current. An NMOS
  to vcm trims what the split leaves. The same bench then gave 5.9, 9.5 and 3.8 mV at tt, ss_cold and
  ff_hot. The largest excursion comes while vdd passes about 1 V, and its cause there was not examined.

The break closed late, and the wake's pop grew
  Moving the tap to the second DAC step and the break to the third, so that a signal at the input would
  meet a driven output, raised the wake's pop in the modes bench at tt from 3.65 to 9.63 mV. With the
  break still open when the floating pair first conducts, the muted loop feeds back through Rf alone, at
  about a quarter of the feedback it has with the break closed. The tap conducts from the first step and
  the break from the second again.

The logic stayed unknown with dvdd late
  The first run of the modes bench with dvdd 5 us behind vdd released rst_n at 10 us, while dvdd was
  still ramping and before the logic had seen a clock edge. Icarus then never applied the reset, done sat
  at the bridges' unknown level and the driver ran at 2.07 mA. A codec releases rst_n only once both
  supplies are up, so the bench now moves the release and every later event with dvdd's delay, and the
  crossing gave a 3.63 mV power-up.

Output core layout
------------------

These came up while drawing sukha_out, in `signoff extract` and `signoff run` of signoff/sukha_out.toml.

Ring contacts at the corners
  The device generator's own guard ring with contacts on all four sides failed DRC by itself (10 errors,
  mcon spacing and metal1 width at the ring's corners). The floating pair's rings now carry contacts on
  their long sides only.

Implant spacing at the generator's pitch
  Units placed at the generator's own tap spacing across a row (2.63 um) left the thick-oxide implant of
  neighbouring NMOS units 0.68 um apart, against 0.7 um (hvntm.2). Both arrays use a 2.66 um column pitch.

Latch-up distance along a 25 um finger
  A guard ring around each array alone left the middle of the 25 um PMOS fingers more than 15 um from a tap
  (LU.2, LU.3). A tap mesh now runs between every two units, and its outer lines form the guard ring.

Model and flow
--------------

A DC sweep of the closed loop took six minutes
  The first static transfer came from a DC sweep of the input over 381 points, with the whole channel in
  the loop. Each point needed about a second of Newton iterations (the comparator's latch also forced gmin
  stepping at every point), so the transfer deck alone ran for 6 min 13 s at tt. The input now ramps over
  100 us in a transient. The output stage is static at that rate (the 100 pF load draws under 2 uA), the
  points agree with the DC sweep to 0.5 mV, and the deck takes about 6 s.

One gate was a poor measure of the drive
  Out against v(gp) alone is nearly flat while the stage sinks, since gp then stays at its clamp and only
  gn moves. The model now takes the mean of gp and gn as the drive, which is monotonic over the whole swing.
  Its slope still rises from 0.84 at the quiescent point to 3.3 at 0.8 V, so a fixed-point iteration on
  the harmonic balance diverged. A damped Newton solve from the sine that gives the right fundamental
  settles in a few steps.

The 1 + T law at large swing
  With a strong cubic the third harmonic fell by 1 + 1.09 T rather than 1 + T. The loop works through the
  stage's mean slope over the swing, which is above its small-signal slope. This is what the harmonic
  balance solves for, so the unit test that checks the 1 + T law uses a weak cubic.

The comparator's sweep missed its crossing under mismatch
  The model first took the comparator's threshold from a DC sweep of one sense current over 10.5 to 12.5 uA,
  read at the preamplifier's outputs. With mismatch the crossing left that window on one sample at tt
  ("measure p_crossing ... out of interval"), and the figure never saw the latch at all, so a slip in the
  latch moved only the transistors. The model now takes each threshold from latched decisions. Each trial
  starts from rest and is latched on one falling clock edge, and a bisection over 9.5 to 14 uA finds the
  crossing to 1 nA. The decisions at both ends of that range are taken first, which gives the latch's
  polarity and stops the bench with its reason when the range holds no threshold.

Block decks drew other mismatch than the driver
  ngspice draws a device's mismatch from one seeded sequence as it expands the netlist, so a draw follows
  the number of draws made before it. In scratch decks at seed 1 with mismatch on, the reference device
  xref_a of sukha_icmp got a delvto of +0.400 mV in the whole core and -0.469 mV in a deck of sukha_bias
  and sukha_icmp alone. A deck with the core's leaves in the core's order but wired to other nets gave
  +0.400 mV again, and so did every other device probed. Every block deck of the model therefore holds the
  whole core as its first devices (model/fixture.py) and only rewires the nets that the block is measured
  at. Each deck prints the delvto of the last transistor of every leaf, and the bench stops when any of
  them differs from the driver deck's. In the run of `.ci/run` on a clean clone of commit 3a2ed66, the
  twelve probes of all five decks agreed at each of the five samples at tt (the last transistor of
  sukha_bias read +4.71 mV at sample 1 and -3.01 mV at sample 5).

A straight line across the threshold put the model one code high
  The output stage was first measured at five copy currents from 6.6 to 17.6 uA and the sense ratio drawn
  straight between them. Above the threshold the comparator's summing node rises through its 200 kohm and
  squeezes the sense cascodes, so the sense current at 12.6 uA read 3% low and at 15.6 uA 12% low. That
  never turns a decision by itself, but the line from 9.6 to 12.6 uA crossed the threshold too late, and the
  model chose code 10 where the driver chose 9 (2.99% apart at tt). The bench now measures the stage again
  at the DAC's currents for the codes from one below the model's decision to two above, and those points
  take over there. The same run then gave code 9 for both and 0.007%.

Clock parked alike in the model and the array bench
  The model's block decks parked the comparator clock low and the array bench parked it high. Every block
  deck but the comparator's now parks it high too, so the latch rests in reset with its tail off and an
  operating point can't hold it halfway through a decision. The clock reaches neither sp nor sn, and
  nothing moved. model_cal at tt printed the same figures either way (code 9, 0.99863 mA, gains 100.073
  and 102.558), and the held current's deck at tt, code 9, gave the same array current to ten digits
  (0.99867908 mA).

The calibrated current did not hold
  The model bench holds the code that the driver's calibration found and takes operating points at the
  ends of the supply and temperature ranges. At ss_cold (`signoff sim` of the model bench with five samples,
  commit 93b8e84, before the drain loops) the operating point at the calibration point reproduced the
  transient's current to 0.003%, and with the code held the current rose 10.4 to 14.6% at 3.6 V, 85 C and
  8.5 to 9.2% from 3.0 to 3.6 V at -20 C. The highest was 1.145 mA (sample 4, calibrated at code 13 and
  1.026 mA). The replica's copies were diodes, while the arrays' drains sit at out and the floating pair's
  VDS follows vdd. The section below gives the change.

Currents at the output core's ports
-----------------------------------

Each array shares its supply pin with its sense unit and its replica stack, so the quiescent current is
the supply pin's current less theirs. The benches took those off with the drain currents of devices inside
sukha_icmp and sukha_dac, read by their schematic names (xpcasc, xfixed_sink0 and so on). Extraction
renumbers devices, so every quiescent-current figure would have been lost as soon as either block was drawn.

The core now places a zero-volt source in series with each of sukha_out's pins that carries the array
supply or a sense or replica current, named after the pin (vam_vddo, vam_vsso, vam_sp, vam_sn, vam_rp,
vam_fp, vam_rn and vam_fn, and since the drain loops also vam_rpd, vam_fpd, vam_rnd and vam_fnd). In
silicon they are wires. Each is oriented out of sukha_out on the P side and into it on the N side, so that

    P array = i(vam_vddo) - i(vam_sp) - (i(vam_rp) + i(vam_fp) + i(vam_rpd) + i(vam_fpd))

    N array = i(vam_vsso) - i(vam_sn) - (i(vam_rn) + i(vam_fn) + i(vam_rnd) + i(vam_fnd))

With the drain loops the floating copy's current enters at rp and leaves at fpd, so the two cancel and the
sum is the output copy's current at rpd.

The benches that hold the core as xdut take both from benches/array_current.inc, the loop bench wires its
own ammeters beside its leaves, and the model lists the pins once (``REPLICA_PINS`` in model/decks.py). A
new replica pin is then one more ammeter, one more term in each of these, and one more saved vector in the
startup and cal_input benches. The model's fixture copies the ammeters with the leaves, after them, so the
mismatch draws keep their order.

The figures before and after, each from `signoff sim` of one bench at tt with ``--samples 0`` (array through
signoff/sukha_out.toml, on the extracted core), on commit f7e30ac and on commit 93b8e84, which made the
change:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - f7e30ac
     - 93b8e84
   * - startup
     - iq_ma, code_end, cal_cycles
     - 0.99867, 9, 32.523
     - 0.99867, 9, 32.523
   * - startup
     - idd_ma (row idle)
     - 1.361236
     - 1.361234
   * - startup
     - vos_mv, pop_mv
     - -0.052638, 3.6099
     - -0.052638, 3.6117
   * - cal_input
     - iq_ma (row iq_cal_input)
     - 0.998674
     - 0.9986739
   * - loop
     - iq_code0_ma, iq_code10_ma, iq_code31_ma
     - 0.73667, 1.0279, 1.6378
     - 0.73667, 1.0279, 1.6378
   * - loop
     - iq_trim_ma, code_trim, supply_shift_pct
     - 0.99868, 9, 0.01932553
     - 0.99868, 9, 0.01932553
   * - array
     - p_array_ma, n_array_ma
     - 1.027, 1.0286
     - 1.027, 1.0286
   * - array
     - p_ratio_pct, n_ratio_pct
     - -0.1119706, 0.00418751
     - -0.111978, 0.004170273
   * - model_cal
     - code_model, iq_model_ma, gain_p, gain_n
     - 9, 0.99863, 100.073, 102.558
     - 9, 0.99863, 100.073, 102.558
   * - model_cal
     - threshold_ua
     - 20.2666
     - 20.2833

The sense ratios move by under 0.00002 points, since a pin's current also carries what else flows on its
net, such as junction leakage, which a drain current leaves out. The pop, a peak in a transient, moved by
0.05% with the netlist's new elements. The comparator deck's N crossing moved by one step of its
bisection (11.3303 to 11.3260 uA), which moves the threshold by 17 nA. A latched decision within one step
of the threshold turns on the numerics of its transient, and neither the model's code nor its current moved.

Replica copies at their originals' drain voltages
-------------------------------------------------

Operating points at code 10 with ideal elements standing in (scratch decks, ss at -20 C) split the rise of
the held current from 3.0 to 3.6 V: about 1.4% from the output copies (Mpr and Mnr were diodes at VDS =
VGS, while the arrays' drains sit at out), about 2.4% from the floating copies (diodes, while the pair's
VDS is gp - gn and follows vdd one for one) and about 3% from the DAC's own mirrors, whose drains followed
vdd. With all three ideal the rise was 0.0% and the temperature term under 1%.

The change gives sukha_out four pins (rpd, rnd, fpd, fnd) for the copies' drains. In sukha_dac each copy's
current is forced at its drain by four ramp legs, and a loop holds that drain where the copied device has
its drain: rpd and rnd at vcm, fpd at rn (the replica's image of gn) and fnd at rp. The NMOS legs now
mirror vbn directly, since their drains sit at rn or vcm, and the source into fnd sees vdd - rp, which is
constant. It took three tries.

Loops that rang
  Four five-transistor loops with 1.25 pF Miller capacitors (commit 548e8e3) held the supply term to
  1.46% at ss, -20 C, code 10. A 0.5 uA step into each drain rang for four to five cycles at 2.5 MHz in
  the fp and fn loops, since the 6 pF MOS capacitors on fp and fn put their second pole near the crossover.

Loops that oscillated at the ramp's first step
  The review of that change (L1 to L6 in the design review) found the rp and rn amplifiers carrying the
  floating copies' 7 uA, the rn and fp outputs out of headroom at ff, 3.6 V, and too little margin at the
  ramp's first step. Feeds for the floating copies' currents, a PMOS pair for rn, rail-to-rail outputs for
  fp and fn, nulling resistors and no MOS capacitors gave clean steps at full current, but at the first
  step, with the copies at a quarter of their current and the amplifiers at full tail
  current, a 0.05 uA kick set all four loops into a relaxation oscillation rail to rail, with a period of
  about 3 us at ss and ff, code 0. With the tails in ramp legs too (commit d8a956e) the loops were stable
  there, but they
  now rose from dead tails at each wake: fp fell from vdd in 0.5 us while fn rose more slowly, the PMOS
  array came on first and out jumped. The modes bench at ss_cold gave a 119 mV wake pop and a 67 mV
  power-up pop (47 and 16 mV at ff_hot).

Diodes until the last step
  The copies are now diodes through switches until u3, as the replica always was, so the stage wakes on
  the ramp exactly as before the change, and the MOS capacitors on fp and fn are back. The loops, their
  tails and the feeds come on with u3 and make a correction of a few percent at full current. The Miller
  capacitors of fp and fn are 4 pF against the 6 pF MOS capacitors. A 0.3 uA step into each drain at codes
  0 and 31, ss at -20 C and ff at 85 C (scratch decks on the schematics of commit bc55736, nominal), then
  settles after one or two overshoots. With `signoff sim` at
  --samples 0 (commit bc55736) the power-up pop was 3.94 mV at ss_cold and 5.39 mV at ff_hot, the wake pop 4.03 and 5.61 mV,
  and the model bench's held current changed by 1.74% (ss_cold), 0.54% (tt) and 0.54% (ff_hot) to the far
  end of the ranges, and by 1.24%, 0.34% and 0.01% from 3.0 to 3.6 V.

What the diodes carried
  In that version the output copies' own 7 uA ran in ramp legs while the copies were diodes, so through
  the ramp Mpr carried its own legs, the trim and Mfpr's current, 17 uA at code 10 against 10 uA once the
  loops took over. The whole run of `.ci/run` on commit 6b3f091 then missed pop at ff_hot, 3.6 V, sample 2
  (10.44 mV) and pop_wake at ff_hot (10.99 mV). The output copies' own currents, the feed into rp and the
  drain from rn now come on with u3 alone, so each diode carries what the replica always carried, and the
  current through Mpr is the same on either side of u3.

The Miller capacitors' charge at u3
  At u3 fpd moved from fp, where the diode held it, to rn, about 0.75 V at ff, 85 C, and took the far plate
  of fp's 4 pF Miller capacitor with it. fp, with its 6 pF MOS capacitor, jumped by about 0.3 V before its
  loop pulled it back, and the power-up pop at ff_hot was 10.7 mV (`signoff sim`, --samples 0). While the
  copy is a diode the far plate now waits at rn through a switch (fn's at rp), so the capacitor already
  holds its loop-mode charge. The same run then gave 1.16 mV, 1.63 mV at ss_cold and 0.98 mV at tt, and the
  modes bench at ff_hot 0.79 mV at wake and 5.0 mV at sleep and at a reset.

Headroom
  Operating points (scratch decks of the core on the schematics of commit 5dce2ee, nominal) at codes 10 and
  31, ss at -20 C, tt and ff at 85 C, each at 3.0 and 3.6 V, leave every
  loop device at least 0.14 V of VDS over VDSAT (the rn tail at ss, 3.0 V, after its pair was widened from
  W 8 to W 20). rpd sits within 17 mV of vcm and rnd 32 to 38 mV above it, fpd within 2.4 mV of rn and fnd
  within 1.9 mV of rp.

CI time
-------

With the drain loops, the held current's operating points, the comparator bench at samples and the
re-mute bench, the whole run of `.ci/run` on commit 6b3f091 took 39 min 33 s on 8 cores (272 CPU-minutes),
against 27 min 14 s before. The model bench's run at ss_cold also ran past its 10 minutes. Four changes
took the time back without moving a limit:

- The row iq_model reads the model bench's own corner runs, so the separate model_cal bench is gone, and
  the planted latch fault is caught by the comparator's bench in seconds. With the latch the wrong way
  round the latch decides high at 9 uA and low at 11.5 uA a side, and the bench prints the level at those
  ends (about 0% against at least 90%) where before it printed nothing.
- The comparator bench takes three samples a corner. An eight-step comparator search in the model was
  tried too (commit 4280413). The model then stood a code from the driver at ss_cold sample 1 (2.58%
  apart), and the search went back to ten steps, but the run on commit e4753bc, with ten steps, gave the
  same code and the same 2.58% there, so the step count was not the cause (see the next note).
- The calibration transients (startup and cal_input) take 20 ns steps, as drive, standby and modes did.
  At tt the startup deck gave the same current to 0.001% and the same pop to 0.02%, 97 s against 116 s.
- The model bench may run for 15 minutes.

The model bench's time-out, again
  In the passing run of `.ci/run` on f1c5b4e (51 min 28 s on 8 cores) the model bench's run at ss_cold
  took 13.9 minutes against its 15, and its corner runs at tt and ff_hot 12.0 and 12.6. No other run of
  any configuration came within a tenth of its time-out; the next nearest, modes at 12.3 of 30 minutes,
  had more than twice its time to spare. The next run, on 146c518, a change to the documents alone,
  failed after 54 min 20 s. Only the last lines of its log were kept, and they show the comparator's and
  the output core's configurations passing, so the item that failed was not seen there. A second run of
  `.ci/run` on 146c518, on a clean clone here, showed it: the model bench's run at ss_cold was stopped at
  15.0 minutes, in its noise decks, before it printed a figure, and the corner runs at tt and ff_hot took
  13.5 and 13.8 minutes (that run was then ended by hand). Of the ss_cold run's time, the comparator
  search (24 transients of the whole core, each with gmin stepping at its operating point) takes about
  four minutes, and the untrimmed sweep and the driver's calibration three each. The bench may now run
  for 30 minutes; no deck, figure or limit moved. With that, the run of `.ci/run` on cc52ae5 passed in
  54 min 16 s on 8 cores, its ss_cold model run taking 14.7 minutes, with the same figures as on f1c5b4e.

A code's edge in the supply-path row
  The row supply_path took the change of the calibrated current between two transistor searches, one
  with 1 ohm in each array supply path and one without. In the run of `.ci/run` on commit 4280413 the
  ff_hot search landed on code 10 without the drop and on code 9 with it, and the row read 2.88%. Code 10
  gave 1.0149 mA against a threshold near 1.015 mA, so the comparator decided within about 0.01% of its
  threshold, and any shift at all would have turned that bit. The figure is now the drop's own shift of the
  calibrated current: the search holds the sense current at the reference, so the calibrated current moves
  with the arrays' current over their sense current, taken at the code the search found, with and without
  the drop. The same ff_hot run then read 0.00011%. The two searches' codes and currents are still
  printed. The figure still sees the case the row was made for, sense units on another supply than their
  arrays, since the drop then moves the array's current and not its sense unit's; that case was reasoned,
  not simulated with a planted fault.

A code apart at ss_cold sample 1
  In the runs of `.ci/run` on commits 4280413 and e4753bc the driver's own search ended at code 15
  (0.965 mA) at ss_cold sample 1, where the model's block decks chose 16 (0.990 mA), with a threshold of
  20.35 uA. In the run of commit 6b3f091, before the output copies' own currents moved to u3 and the
  Miller capacitors' far plates got their switches, both chose 16 there, 0.0004% apart. The rows model_iq (2.58% against 5%) and model_code (one code against one) are met. The likely
  cause, not yet shown, is settling: each trial of the search latches half a clock after its bit is set,
  and with the drain loops in charge fp must follow rp through the fp loop, which the step tests show
  settling in about 0.5 to 1 us, where the diode followed at once. The run left it there.

The comparator's first layout
  The first drawing of sukha_icmp put its devices in one row with long tracks, which left about 190 fF on
  the latch nodes out_a and out_b. The threshold bench of signoff/sukha_icmp.toml on that extracted block
  read -0.86, -0.50 and -1.49% against 20.3 uA at tt, ss_cold and ff_hot, and ff_hot missed its 1%. The
  block was redrawn in two bands with short gate and drain channels, and the same bench then read +0.47 to
  +0.64% (the run named in the README). Scratch copies with groups of the drawn wiring capacitance taken
  out (sum and balance, latch and preamplifier, the sn loop, clock, bias) each still read +0.48 to
  +0.68%, and with all of it out +0.12%, so the remaining shift is spread over the block.

Line drive into cable capacitance
---------------------------------

A line output with a few metres of cable sees 10 kohm || 1 nF. The loop as built keeps about 24 degrees
there at ff_hot (13 muted). A cascoded Miller compensation was built and drawn, reviewed four times, and run
whole, and the run failed: it is not in the circuits, and the notes below are what the next attempt starts
from. The whole run of `.ci/run` on that design (commit 0b37cbf, the OTA, comparator and DAC as schematics
in the driver's benches) took 33 min 52 s and missed pop_sleep (10.4 to 19.0 mV, every corner, worst
ss_cold), pop_reset (10.4 to 16.0 mV), and at ss_cold sample 2 model_iq (5.50%), model_code (2 codes: the
driver's search ended at code 15, the model at 17) and iq_hold_change (5.27%). Every other row was met,
among them pop 7.06 mV, pop_wake 5.92 mV, pop_standby 8.47 mV, loop_gain_3k and both cable rows. The
sleep and reset pops come from the moment of hold, when the gate holds snap gp and gn and the cascodes drag
fold1 and top1, each with 16 pF to out; the code miss fits a search trial that latches before the muted
loop has settled, which is slower with the new compensation.

Plain Miller compensation runs out
  Into 10 kohm || 1 nF the loop bench at ff_hot read 23.7 degrees calibrated and 13 muted. The output
  stage's idle transconductance is only about 12.5 mS, so 1 nF puts a pole near 2 MHz, while the line-load
  crossover sat at 7.5 MHz. With Miller capacitors at the gates the loop gain into 10 kohm exceeds the one
  into 32 ohm by (1 + A2) / A2 with A2 = gm2 x 32 ohm, about 3.5, so the 55 dB that the 32 ohm load needs at
  3 kHz fixes the line crossover near 6 MHz. Scratch decks at ff on the schematics: 8 pF Miller capacitors
  read 53.2 dB at 3 kHz; an RC from inn to vss lowering the feedback factor above a few hundred kHz gave at
  most 42 and 26 degrees, since inn's few kohm would need nanofarads; a doubled OTA or a doubled nulling
  resistor moved the 1 nF margin by 0 to 4 degrees.

Cascoded Miller compensation
  Each capacitor feeds the source of its output cascode (fold1 and top1), so the arrays' several pF
  of gate no longer share the compensation current, the cable's pole moves up by about Cc/C1, and the
  32 ohm loop gain goes as gm1 / (Cc + C1/A2), which a larger Cc barely moves. Scratch decks at ff: 8 pF
  gave 46.6 degrees calibrated and 27.6 muted at 56.6 dB; 16 pF 58.4 muted at 53.9 dB; 16 pF with the
  pair at 180 uA gave 53.3 muted at 55.7 dB. A series resistor in the capacitor's branch cost margin.

A tail that set 240 uA
  A first try at more tail headroom drew the tail W 720 at L 4, which mirrors 24 times the vbp diode and
  not 18. The pair then took 120 uA a side out of the sinks' 132 uA, the cascode branches were starved and
  the loop bench at ff_hot read 1.73 mA at code 0 against 0.72. The tail went back to W 540, and the pair
  to W 520, which keeps its VSG where 68 uA in W 400 had it.

The extracted core cost the muted margin
  On the extracted output core the muted cable margin at ff_hot fell from 51 to 53 degrees (schematic
  scratch decks) to 38.9 (pair W 520) and 41.7 (W 400). In the mute, the units of Rin between the tap and inn
  lie across Rf, and the hold capacitor makes a doublet in the feedback factor near 1 MHz. Loop bench at
  ff_hot on the extracted core: the tap two units from inn alone 46.5 degrees, the tap three units 47.7,
  Rg halved 38.0 (the doublet moved up), the tap two units with 60 pF of hold 51.7 and with 80 pF 54.6.
  The design tapped Rin two units from inn, with 80 pF of hold and 80 pF of split.

The OTA's held state
  The compensation nodes float while the stage is held. At ff_hot the power-up pop was 13.2 mV: at rel
  gp sagged to 2.7 V for about 1 us while top1 climbed its 16 pF, and the PMOS array conducted. Power-up
  into standby read 12.8 mV into 10 kohm and the standby feedthrough 1.50 mV, through the pair's drain
  capacitance onto the floating fold1. Ties of top1 and fold1 to the rails fixed the power-up pop (1.5 mV)
  and the feedthrough (0.06 mV) but put 20.7 mV into 10 kohm at power-up into standby, since the NMOS and
  PMOS ties close at different supplies on the ramp. Ties to vcm move no charge on the ramp, since out
  sits there too, and a late hold on gp keeps gp up until top1 is at its level: power-up 5.6 mV, standby
  6.7 mV, feedthrough 0.50 mV at ff_hot. Closed at once in a sleep, the ties pulled top1 and fold1 to vcm
  through the still-conducting cascodes and 124 mV reached out, so they were made to close through a
  slow gate about 1.5 us after hold, and the mirror's gate went to vdd while held (without it the mirror drove
  60 uA through top1's tie into the vcm pin).

The drawn blocks in the driver's benches
  In that design the OTA was drawn as well (units with dummies, 124 devices against 18 in the schematic).
  With sukha_ota, sukha_icmp and sukha_dac simulated from their extracted netlists beside sukha_out, a
  16 us start-up transient of the whole driver at tt (scratch copy of the startup bench, one ngspice process
  on a quiet machine) took 44.3 s against 29.3 s with sukha_out alone extracted: 38.6 s with the DAC back
  on its schematic and 40.7 s with the OTA back on its schematic. The extracted DAC carries 292 devices and
  1316 capacitors. A whole run of `.ci/run` with all four extracted was stopped after 27 minutes with the
  model's sampled runs still going. The driver's benches therefore simulate the comparator and the DAC from
  their schematics, and each drawn block is signed off on its extracted netlist by its own configuration,
  with the driver's other blocks around it. A netlist of the project's own for each drawn block, with its
  parallel units merged and its dummies dropped, which signoff accepts when it matches the schematic and
  holds at least half of Magic's capacitance, is the step that would bring the drawn blocks into the
  driver's benches within the run's time. Run beside the driver's configuration at a lower priority, the
  DAC's own bench (32 operating points a corner, each with gmin stepping) ran past 25 minutes, so the
  drawn blocks' configurations run after the driver's, side by side.

The reviews of that design
  One reviewer each, with the specification, the plan and the change, worked cases by hand and with
  reduced scratch decks. The compensation: the loop gain at 3 kHz stays within 1 dB of its row at ff_hot,
  the tail keeps 54 mV at ss, 3.0 V with the larger pair (so the pair went to W 520), the capacitors'
  bottom plates belong on out, and the OTA draws 44 uA more. The mute's tap and 80 pF hold: with vcm
  undecoupled at ss_cold about 10 mV reaches out at power-up, and a sleep after the supply has moved since
  the wake jumps hold by a quarter of the move (36 mV into 10 kohm, 26 mV with 40 pF, so that fault is in
  the circuits as built). The held state: ties to the rails race on the supply ramp; the two late holds
  from separate chains let go up to 0.5 us apart at the sf and fs crossings; the ties closed at once in a
  sleep disturb vcm.

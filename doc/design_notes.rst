Design notes
============

Each note records something that did not work while the first cut was designed, what caused it and what
changed. The figures come from hand runs of scratch decks at the corner named, unless a note names a
sign-off run.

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

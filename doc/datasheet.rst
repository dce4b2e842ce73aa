Sukha-drive datasheet
=====================

Sukha-drive is one channel of a class-AB headphone and line driver for SKY130 audio codecs. It drives
1.6 Vpp into 32 ohm (25 mA peak) or a 10 kohm line from a 3.0 to 3.6 V supply, across -20 to 85 C. It is
an inverting amplifier of gain -1 around a pair of 10 kohm poly resistors, built from a folded-cascode OTA
with a PMOS input pair, a floating class-AB control pair and common-source output arrays of 100 units each,
with Miller compensation from the output.

A replica of the output stage sets the quiescent current. Its copies see the drain voltages of the
devices they copy (loops hold the output copies' drains at vcm and the floating copies' drains at the other
stack's gate node), so the current holds when the supply or the die temperature moves after calibration. At
start-up the driver measures the current with 1:100 sense units in both arrays, compares their mean with
the 10 uA reference, and trims the replica with a 5-bit successive-approximation search, so mismatch
between the replica and the arrays is calibrated out. Every device is a g5v0d10v5 transistor or a kit
passive of sky130A. The comparator's reference mirror sits beside its own copy of the vbn diode, which the
bias block feeds with a current, so the threshold rests on a match inside the comparator. The output core
(arrays, sense units, floating pair and replica) is drawn, and its figures below come from its extracted
layout. The trim DAC and the comparator are drawn too, and each is signed off on its extracted layout by a
configuration of its own; in the figures below they are schematics.

An enable pin and a standby block keep the jack quiet through power-up, standby, wake, sleep and a reset
in operation. While held, both output arrays are off at their gates, the input is broken at the inn end of
Rin and only iref's diode draws current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Use
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddo, vsso
     - supply
     - vdd, 0 V
     - supply and return of the output arrays, their sense units and replica units, tied to vdd and vss on
       the board
   * - dvdd
     - supply
     - 1.62 to 1.95 V
     - logic supply, also the comparator latch
   * - vss
     - supply
     - 0 V
     - ground
   * - in
     - input
     - vcm +- 0.8 V
     - audio input, 10 kohm to the virtual ground
   * - vcm
     - input
     - vdd/2
     - reference, from a source of up to 25 kohm; carries no current in either mode
   * - out
     - output
     - vcm +- 0.8 V
     - into 32 ohm or more with up to 100 pF, returned to the codec's mid-supply node
   * - iref
     - input
     - 10 uA
     - reference current flowing in
   * - clk
     - input
     - 1 MHz, dvdd level
     - calibration and mode clock, needed through every transition
   * - rst_n
     - input
     - dvdd level
     - reset, active low
   * - en
     - input
     - dvdd level
     - enable, high to operate and low for standby
   * - done
     - output
     - dvdd level
     - calibrated since the last reset, held through standby
   * - trim[4:0]
     - output
     - dvdd level
     - trim code, for test

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Output stage
     - Input
     - Supply current
   * - Reset
     - rst_n low, and from vdd = 0
     - held off, code nominal, DAC currents off
     - broken
     - iref's diode only
   * - Standby
     - en low with rst_n high
     - held off, calibrated code kept
     - broken
     - iref's diode only
   * - Wake
     - en high and rst_n high, through the synchroniser
     - holds opened, then the DAC currents in four steps
     - muted
     - rising
   * - Calibration
     - the first wake after reset
     - on, trial codes from the search
     - muted
     - on
   * - Operation
     - done, or the settle of a later wake
     - on, at the calibrated code
     - connected, through a slow unmute
     - on
   * - Sleep
     - en low, or rst_n low in operation, through the synchroniser
     - muted, the DAC currents down in four steps, then held
     - muted, then broken
     - falling

A wake runs as follows at 1 MHz. Two cycles of synchroniser (and up to one more for en's phase) lead to rel,
which opens the gate holds and starts the bias with every DAC current off. The four DAC steps follow, one a
cycle: the fixed currents of the floating copies come up a quarter at a time and the trim current comes in
whole with the first, so the quiescent current rises under the loop. The tap of the mute conducts from the
first step and the input break closes from the second. On the first wake after reset the code then settles
six cycles at the nominal 01010 and the search decides one bit every two cycles from the MSB, and done and
the unmute rise together. A later wake settles one cycle and unmutes. The unmute switches change state over
0.5 to 1.2 us, so the wake ends about 11 cycles after en rises. A sleep mutes, waits three cycles, steps
the DAC currents down and holds the stage one cycle after the last step. A reset in operation runs the same
sleep, and only the code returns to nominal at once.

While the stage is held, the hold capacitor of the mute is split between vss and a plate tied to vdd, so it
follows mid-supply without drawing current, and vcm only trims what the split leaves. The input should
stay at vcm during the calibration and during each wake and sleep. A large input during the search shifts
the calibrated current by a few percent (row iq_cal_input). In standby the input may carry a signal.

Electrical characteristics
--------------------------

The figures come from the run of ``signoff run signoff/sukha.toml`` and ``signoff run
signoff/sukha_out.toml`` that ``.ci/run`` made in a clean clone of commit e4753bc on 2026-12-25, except
the two THD rows marked as older. Both ended SIGNOFF PASS. The comparator has since moved onto its local
vbn diode and the DAC and the comparator were drawn; the run of that state (commit c364a61) met every row
again, and its figures are in the README's results. The corners are tt (3.3 V, 27 C), ss_cold (ss,
3.0 V, -20 C, passives high) and ff_hot (ff, 3.6 V, 85 C, passives low). Typical is tt. Where a row sets
mismatch, the worst is over 5 fixed seeds at both supplies of every corner. "Extracted core" means
sukha_out from its extracted layout (capacitance only) and every other block from its schematic. The load
is 32 ohm || 100 pF unless stated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
     - Source
   * - Quiescent current after calibration
     - zero input, mean of both arrays
     - 0.999 mA
     - 0.934 to 1.041 mA
     - 0.85 to 1.15 mA
     - extracted core
   * - Held current
     - code held after calibration, at the far end of the supply and temperature ranges
     - 0.993 mA
     - 0.926 to 1.051 mA
     - 0.85 to 1.15 mA
     - extracted core
   * - Held current's change
     - from the calibrated value to that end; from 3.0 to 3.6 V at the corner's temperature
     - 0.61%; 0.35%
     - 3.72%; 1.32%
     - at most 5%; at most 2%
     - extracted core
   * - Calibration time
     - from the start of a 10 us supply ramp, with rst_n released at its end, to a settled current
     - 32.5 cycles
     - 32.9 cycles
     - 40 cycles
     - extracted core
   * - Phase margin
     - calibrated, 32 ohm || 100 pF
     - 87.0 deg
     - 85.7 deg
     - at least 50 deg
     - extracted core
   * - Phase margin
     - calibrated, 10 kohm || 100 pF
     - 71.4 deg
     - 64.7 deg
     - at least 50 deg
     - extracted core
   * - Phase margin while muted
     - 32 ohm and 10 kohm, each || 100 pF
     - 79.6, 65.3 deg
     - 75.2, 58.4 deg
     - at least 50 deg
     - extracted core
   * - Unity-gain frequency
     - calibrated, 32 ohm || 100 pF
     - 2.49 MHz
     -
     -
     - extracted core
   * - Loop gain at 3 kHz
     - calibrated
     - 59.6 dB
     - 56.7 dB
     - at least 55 dB
     - extracted core
   * - THD at 1 kHz
     - 1.6 Vpp
     - -85.0 dB
     - -82.5 dB
     - at most -60 dB (stretch -70 dB)
     - model
   * - THD at 1 kHz
     - 1.6 Vpp, transistor transient, before the modes (commit 6ed482e)
     - -87.4 dB
     - -83.5 dB
     -
     - extracted core, ``make thd-sweep``
   * - THD at 20 kHz
     - 1.6 Vpp, before the modes (commit 6ed482e)
     - -58.9 dB
     - -57.8 dB
     -
     - model, ``make thd-sweep``
   * - Input-referred noise
     - 20 Hz to 20 kHz, from .noise
     - 5.68 uVrms
     - 6.15 uVrms
     - at most 12 uVrms
     - extracted core
   * - Idle supply current
     - calibrated, tt
     - 1.39 mA
     -
     - at most 3 mA
     - extracted core
   * - Tracking of a 1.6 Vpp output
     - 10 kHz sine, largest error over a period
     - 0.40%
     - 0.44%
     - at most 2%
     - extracted core
   * - Output offset, untrimmed
     - zero input
     - -0.05 mV
     - -2.65 to -0.40 mV
     - reported
     - extracted core
   * - Power-up pop
     - en high, 10 us supply ramp, largest abs(out - vmid) from its start to 20 us after done
     - 0.98 mV
     - 3.65 mV
     - at most 10 mV
     - extracted core
   * - Power-up pop into a line
     - en low, 10 us supply ramp, 10 kohm || 100 pF; a 1 us ramp exceeds 10 mV (12.2 mV from the standby
       bench with 1 us ramps, run once at tt on the circuit of f1c5b4e)
     - 5.89 mV
     - 9.53 mV
     - at most 10 mV
     - extracted core
   * - Wake pop
     - calibrated, largest abs(out - vmid) over 20 us from en rising
     - 2.11 mV
     - 3.87 mV
     - at most 10 mV
     - extracted core, no mismatch
   * - Sleep pop
     - over 20 us from en falling
     - 3.41 mV
     - 5.01 mV
     - at most 10 mV
     - extracted core, no mismatch
   * - Reset pop
     - in operation, over 20 us from rst_n falling
     - 3.38 mV
     - 5.04 mV
     - at most 10 mV
     - extracted core, no mismatch
   * - Wake time
     - en rising to both mute switches off
     - 11.0 cycles
     - 11.6 cycles
     - at most 12 cycles
     - extracted core, no mismatch
   * - Standby supply current
     - vdd, vddo and dvdd, clock running, iref's 10 uA included, logic not included
     - 10.51 uA
     - 10.61 uA (ff_hot)
     - at most 20 uA at tt
     - extracted core
   * - Standby feedthrough
     - 0.8 V peak at 10 kHz at the input, 32 ohm and 10 kohm
     - 0.04 uV, 0.011 mV
     - 0.22 uV, 0.055 mV
     - at most 1 mV
     - extracted core
   * - Model against transistors, calibrated current
     - model from its block decks, against the whole driver's calibration, 5 samples at every corner
     - 0.0005%
     - 2.58% (codes 16 and 15)
     - at most 5%
     - model
   * - Sense ratio error
     - array over 100 times its sense unit, quiescent point, sukha_out in the driver
     - -0.16% (P), 0.004% (N)
     - -0.86% (P, ff_hot)
     - at most 1%
     - extracted core, no mismatch
   * - Comparator level
     - 0.5% above and below the threshold
     - 99.999%
     - 99.999%
     - at least 90% of dvdd
     - schematic
   * - Calibration logic slack
     - routed, slow and fast libraries, 5% derate
     - 0.198 ns
     -
     - at least 0 ns
     - OpenROAD, sky130hd
   * - Routing violations
     - after detailed routing
     - 0
     -
     - 0
     - OpenROAD, sky130hd

The drawn output core is 22306 um2, with 4042 fF of extracted wiring. It has no DRC error in KLayout's and
Magic's decks and matches its schematic in LVS (212 devices, 16 ports). The logic, sukha_cal, was placed and
routed on a 65 x 65 um die of sky130_fd_sc_hd cells. Its worst slack is hold at the fast corner. Setup has
more than 27 ns of slack at a 1000 ns period.

Typical curves
--------------

The figures are made by ``make plots`` (``doc/plots.py``), which runs each bench once at tt and reads what
it wrote, and the THD figures are drawn from ``doc/thd_sweep.csv``. The start-up and modes figures were
drawn from the tt runs of the sign-off named above. The loop, noise and code figures and the THD record
were made before the modes went in and were not drawn again.

.. figure:: thd_level.png

   THD at 1 kHz against output level at the three corners (model). The distortion is crossover
   distortion, worst near 0.4 Vpp.

.. figure:: thd_frequency.png

   THD at 1.6 Vpp against frequency (model). It rises by 6 dB an octave above about 500 Hz and passes
   -60 dB between 10 and 20 kHz at every corner.

.. figure:: loop_gain.png

   Loop gain and phase at the calibrated point into 32 ohm || 100 pF (extracted core, tt).

.. figure:: iq_code.png

   Untrimmed quiescent current against trim code, model and transistors, with the code that the model
   and the driver's calibration chose (model bench, tt).

.. figure:: calibration.png

   Quiescent current and done during start-up (startup bench, extracted core, tt, 3.3 V). The stage is
   held until rst_n's release, comes up in the four DAC steps from 13 us, settles at the nominal code and
   then follows the search.

.. figure:: modes.png

   The modes into 32 ohm || 100 pF (modes bench, extracted core, tt, 3.3 V): power-up and calibration, a
   20 kHz tone, sleep, standby with half a period of 10 kHz at the input, wake and a reset in operation.
   The output is drawn in millivolts about vmid, with the tones off scale.

.. figure:: noise_density.png

   Input-referred noise density (noise bench, extracted core, tt).

.. figure:: sukha_out_layout.png

   The drawn output core.

Not measured
------------

- Power-supply rejection, slew rate, settling and recovery from clipping were not simulated.
- THD on the transistors was simulated only at 1 kHz and 1.6 Vpp, once at each corner (``make
  thd-sweep``). The THD rows and the sweeps are the model's.
- The noise figures come from .noise with the clock stopped after calibration. ngspice has no periodic
  noise analysis, so the noise of the clocked comparator during calibration is not known.
- Mismatch was simulated only in the rows that set samples (quiescent current, calibration time, offset,
  pop and the model's agreement), with 5 fixed seeds. The THD, noise and loop rows and the sense ratio
  rows ran without mismatch.
- Only sukha_out is drawn. The OTA, bias, comparator, DAC, level shifters and feedback block are simulated
  from their schematics, and the wiring between the blocks is not extracted. Wire resistance is not
  extracted anywhere.
- The pops of the wake, the sleep and the reset, the feedthrough and the standby current were simulated at
  the three corners without mismatch, and the power-up pop into 32 ohm with mismatch. A signal at the input
  during a wake or a sleep was not simulated. By hand analysis it would reach the jack for up to about a
  microsecond, so the codec must hold its output at mid-supply through both.
- The standby current is taken from the analog blocks alone. The logic's own current at 1 MHz is not in it,
  since the logic runs in Icarus.
- A supply that dips below its range with rst_n high is not watched by anything in the driver.
- No ESD, latch-up or electromigration check was made.

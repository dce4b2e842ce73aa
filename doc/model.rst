Error and noise model
=====================

The model in ``model/`` predicts three things from block simulations: the code and quiescent current that
the start-up search will reach, the distortion at 1 kHz, and the input-referred noise. Its bench, ``model``
in the sign-off configuration, runs every simulation it needs at the corner that signoff gives it, on the
same netlists that the other benches use (sukha_out from its extracted layout). It shares no results with
other benches and writes no cache. It prints the model's figures beside the transistors' own.

Quiescent current
-----------------

The P and N sides are modelled alike. The trim DAC is measured into the replica stacks of the output core,
with the arrays held off (gp at vddo, gn at ground), at code 0 and at each lone bit. The current of the
replica's output copy at any code is then

    I_r(code) = I_r(0) + sum of b_k w_k

The translinear loop holds each array at the gate voltage of its output copy, and the drain loops hold
each copy at its original's drain voltage, so the array carries
``gain x I_r``, and its sense unit carries the array current over the sense ratio. Both come from a deck of
the output stage at code 0 with extra trim currents sunk from rpd and sourced into rnd (the output copies'
drains, where the DAC's own trim currents go), at five copy currents
from about 6.6 to 17.6 uA, with the input muted as during the search and again unmuted. The sense
units are loaded by the comparator as in the driver, and gp and gn are driven by the amplifier in its own
loop. Between the measured points both are taken as straight lines.

Above the threshold the comparator's summing node rises and squeezes the sense cascodes, so there a
sense current reads low. That never turns a decision, but a straight line from such a point back across
the threshold would. The stage is therefore measured once more at the DAC's own currents for the codes
from one below the model's decision to two above, and those points replace the coarse ones among them. If
the decision then leaves those codes, the stage is measured again around it, three times at most.

The comparator is modelled by its latched decision. Each trial sets the two sense currents at its inputs,
starts from rest and is latched on the first falling clock edge, as in the search. With the N current at
9 uA a bisection over 9.5 to 14 uA finds the P current at which the decision turns, to about 1 nA, and then
the other way round. The decisions at both ends of the range give the polarity. That gives the reference
and the gain of the N current's mirror, and the latch decides high when

    polarity x (I_sp + mirror x I_sn - reference) > 0

with polarity +1 as designed. The model runs the same five-bit search on these relations and gives the
code and the mean array current unmuted.

The transistor figure is the whole driver's calibration. The bench runs the startup bench's own deck and
harness, with the logic in Icarus through d_cosim, a 10 us supply ramp and vcm through 25 kohm, and reads
its calibrated current and final code. The row model_iq holds the difference between the two currents to
5% at each corner and at five mismatch samples at each. The row iq_model holds the model's own current to
the specification's 0.85 to 1.15 mA at each corner.

The row model_code holds the model's code within one code of the driver's, at the same corners and
samples, and the bench prints the distance as ``code_distance``. The current alone can't show a wrong
translinear gain. The search reads each array through its sense unit, so a gain 10% high moves the code
from 10 to 7 and the calibrated current by under 3%, well inside the 5% of model_iq. The code is what the
model is for, since the spread of codes over the samples is the margin left in the trim range. One code of
slack is allowed because a part whose current at a code lies next to its threshold can be decided either
way, as at tt, sample 1 below.

Every deck draws its own mismatch in ngspice, and a device's draw follows the number of draws made before
it in the deck. A deck of the comparator alone would thus give the comparator other devices than the
driver has. Each block deck of the model holds the whole core instead, its leaves in the core's own order
and as its first devices, and rewires only the nets that it measures the block at (model/fixture.py). The
comparator deck, for example, cuts sp and sn between sukha_out and sukha_icmp, holds the core's sense
drains at mid-supply and drives the comparator's inputs from current sources. The standby block is
released and the DAC ramp stands at its top step in every deck, as in operation. Each deck prints the delvto
of the last transistor of every leaf, and the bench stops if any differs from the driver deck's.

Every current of the quiescent model is read at sukha_out's pins, through the zero-volt sources that the
core places in series with them, and the fixture carries those sources with the leaves. The array current
of each side is its supply pin's current less that of its sense pin and its replica pins (``REPLICA_PINS``
in model/decks.py). Every block deck but the comparator's parks the clock high, as the array bench does,
so the latch rests in reset and no operating point catches it halfway through a decision.

Held current
------------

The search runs once, at power-up, and the code then holds while the supply and the die temperature move.
After the driver's calibration the bench holds the code that it found and takes operating points of the
driver at that code: released, the ramp at its top step, unmuted, the clock parked high, zero input and
32 ohm || 100 pF to vmid. The trim bits are dvdd levels through 1 kohm, and dvdd stays at the corner's own
value. The points are

.. list-table::
   :header-rows: 1

   * - Point
     - Supply
     - Temperature
     - Figure
   * - calibration
     - the corner's
     - the corner's
     - ``iq_held_ma``
   * - cold end
     - 3.0 V
     - -20 C
     - ``iq_held_low_cold_ma``
   * - hot end
     - 3.6 V
     - 85 C
     - ``iq_held_high_hot_ma``
   * - low supply
     - 3.0 V
     - the corner's
     - ``iq_held_low_ma``
   * - high supply
     - 3.6 V
     - the corner's
     - ``iq_held_high_ma``

They all run in one ngspice process, which moves vdd and vmid with ``alter`` and the temperature with
``option temp`` before each ``op``, so the five points cost seconds. The deck holds the core as the block
decks do, and its draws are checked against the driver's. ``iq_held_core_pct`` compares the first point
with the transient's calibrated current, which it should reproduce to a few hundredths of a percent.
``iq_hold_ma`` is the current at whichever end moves it further from the calibration, ``iq_hold_change_pct``
that change, and ``iq_supply_change_pct`` the change from 3.0 to 3.6 V at the corner's temperature, both as a
share of the calibrated current. The rows iq_hold, iq_hold_change and iq_supply_change judge them at every
corner and at five samples at each.

Distortion
----------

The output stage's static transfer is taken from the whole channel at its calibrated code, unmuted, into
32 ohm. Its input ramps from -1.2 V to +1.2 V over 100 us, slowly enough that the stage is static, and the
output is recorded against the mean of the two output gates (gp and gn). The mean is used because each gate
alone stops moving while the other side drives. The loop gain T = -v(out)/v(fb) is measured in the same run
by a 0 V source between the output and the feedback block, at the harmonics of 1 kHz (1 to 10 kHz) and from
10 Hz to 100 MHz.

The harmonics of the closed loop follow from a harmonic balance over one period. The path from the output
back to the drive is linear and was measured through the stage's small-signal slope G0, so every harmonic
k >= 2 of the drive v and output satisfies

    G0 v_k + T_k out_k = 0,    out = g(v)

while the output's fundamental is 0.8 V and its DC is held at zero. For a mild nonlinearity this is the
familiar ``out_k = n_k / (1 + T_k)``, where n is what the stage adds to a straight line. The balance is
solved with damped Newton steps over harmonics 2 to 10, and ``thd_db`` sums them. The Miller capacitors
also close a local loop around the stage, which the model leaves out, so it reads a little high.

Noise
-----

The amplifier (OTA, output stage, DAC, comparator and bias) is simulated as a follower into the load with
``.noise``, which gives its input-referred density e_amp. The feedback block's Rin and Rf are measured at DC.
The inverting stage's input-referred density is then

    e^2 = 4kT Rin + 4kT Rf (Rin/Rf)^2 + e_amp^2 (1 + Rin/Rf)^2

and the model integrates it from 20 Hz to 20 kHz. The bench prints this as ``vn_model_uvrms`` beside the
whole channel's own ``.noise`` figure, ``vn_channel_uvrms``.

Results
-------

The figures below are those that the model bench printed in the run of ``signoff run
signoff/sukha.toml`` that ``.ci/run`` made in a clean clone of commit e4753bc on 2026-12-25, with the
standby block, the DAC's ramp legs and the replica's drain loops in the driver. Gain and ratio are given at the copy current of the
model's code. Rin and Rf include the input break and its twin, which the model's feedback deck measures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Comparator reference, latched (sum of sense currents)
     - 20.330 uA
     - 20.171 uA
     - 20.709 uA
   * - N mirror gain of the comparator
     - 1.000
     - 0.987
     - 1.044
   * - Translinear gain, P and N (array over output copy)
     - 95.6, 97.2
     - 94.0, 93.4
     - 96.0, 99.9
   * - Sense ratio, P and N
     - 99.86, 100.00
     - 100.72, 100.01
     - 99.11, 100.01
   * - Code, model and driver's calibration
     - 11, 11
     - 14, 14
     - 9, 9
   * - Calibrated current, model and driver
     - 0.9986, 0.9986 mA
     - 1.0175, 1.0175 mA
     - 0.9853, 0.9853 mA
   * - iq_error_pct (row model_iq, at most 5%)
     - 0.0005%
     - 0.0014%
     - 0.00003%
   * - Loop gain at 2, 3 and 5 kHz
     - 62.9, 59.6, 55.3 dB
     - 64.1, 60.6, 56.3 dB
     - 58.3, 56.4, 53.2 dB
   * - Third and fifth harmonics, 1.6 Vpp at 1 kHz
     - -88.0, -90.7 dB
     - -89.0, -91.4 dB
     - -84.9, -88.8 dB
   * - thd_db (rows thd, at most -60 dB, and thd_stretch, -70 dB)
     - -85.0 dB
     - -85.9 dB
     - -82.5 dB
   * - Rin and Rf
     - 10.07 kohm
     - 11.13 kohm
     - 8.96 kohm
   * - Noise, model and transistors
     - 5.68, 5.68 uVrms
     - 5.33, 5.34 uVrms
     - 6.15, 6.15 uVrms

The same run held the agreement at five mismatch samples at each corner. At 14 of the 15 samples the
model chose the driver's own code and stayed within 0.003% of its current. At ss_cold, sample 1, the driver
chose code 15 (0.965 mA) and the model code 16 (0.990 mA), 2.58% apart. In the run of commit 6b3f091,
before the output copies' own currents moved to u3 and the Miller capacitors' far plates got their
switches, both chose 16 there. The design note on that sample gives the likely cause, the
settling of the drain loops within a trial of the search, which was not shown. The held current's figures
(iq_hold, iq_hold_change and iq_supply_change) of that run are in the README.

The model and the driver agree this closely because at a given code both rest on the same devices with the
same draws, and the decks differ only in what they leave out: the search's clock and logic, the supply ramp
and the transient itself. What the row checks is that the model's comparator, DAC and stage relations pick the
driver's code. A wrong sense ratio or threshold moves the model's current by its own size, and a wrong
translinear gain moves its code by three or four, which model_code refuses, as the unit tests show. The row
iq_model holds the model's own current to 0.85 to 1.15 mA, from the model bench's runs at the corners. The
block decks and the model's calibration can also be run alone, without the whole driver
(``python -m model.bench --blocks``, at a corner), which takes about a third of the time.

The planted fault latch_inputs_swapped, which turns the latch's decisions round, is caught by the
comparator's own bench: the latch then decides high at 9 uA and low at 11.5 uA a side, no threshold lies
between, and the bench prints the level at those ends, near 0%.

THD against level and frequency
-------------------------------

``make thd-sweep`` runs the model at the three corners with the THD at 0.1 to 1.8 Vpp at 1 kHz, and at
1.6 Vpp from 20 Hz to 20 kHz. The loop gain at the harmonics is interpolated from the 10 Hz to 100 MHz
curve. Its record is ``doc/thd_sweep.csv``, written by ``model/sweep.py``, and the figures of the datasheet
draw it. The run below was made on the tree of commit 6ed482e on 2026-12-25. Every point settled.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ff_hot
   * - 0.1 Vpp, 1 kHz
     - -86.5 dB
     - -87.3 dB
     - -82.8 dB
   * - 0.4 Vpp, 1 kHz (worst level)
     - -82.2 dB
     - -83.0 dB
     - -79.5 dB
   * - 1.8 Vpp, 1 kHz
     - -85.4 dB
     - -86.4 dB
     - -83.1 dB
   * - 1.6 Vpp, 20 Hz
     - -100.3 dB
     - -105.6 dB
     - -88.1 dB
   * - 1.6 Vpp, 5 kHz
     - -71.0 dB
     - -71.8 dB
     - -69.9 dB
   * - 1.6 Vpp, 10 kHz
     - -64.9 dB
     - -65.7 dB
     - -63.8 dB
   * - 1.6 Vpp, 20 kHz
     - -58.9 dB
     - -59.7 dB
     - -57.8 dB

The distortion is crossover distortion, so it is worst at small levels (0.4 Vpp) and falls slowly above.
It rises by 6 dB an octave above about 500 Hz, as the loop gain at the harmonics falls. Above 10 kHz at
1.6 Vpp it passes -60 dB at every corner (-57.8 to -59.7 dB at 20 kHz). The specification sets its THD
limit at 1 kHz only, so no row fails, but a user who needs -60 dB across the audio band does not get it
from this loop.

Checks of the model
-------------------

``make thd-sweep`` also runs the bench ``thd_check`` at each corner. It drives the channel at the
calibrated code with a 0.8 V, 1 kHz sine for 6 ms (reltol 1e-6, 0.2 us steps) and takes the harmonics of
the last five periods, then runs the model at the same fundamental. The run named above gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - THD, model
     - THD, transistors
     - H2, model and transistors
     - H3, model and transistors
   * - tt
     - -84.9 dB
     - -87.4 dB
     - -113.9, -98.7 dB
     - -87.9, -91.0 dB
   * - ss_cold
     - -85.8 dB
     - -88.9 dB
     - -120.6, -100.2 dB
     - -89.0, -92.7 dB
   * - ff_hot
     - -82.5 dB
     - -83.5 dB
     - -104.9, -97.3 dB
     - -84.9, -85.9 dB

The model reads 1 to 4 dB high on the odd harmonics, which fits the local Miller loop that it leaves
out. The transistors' second harmonic is 8 to 20 dB above the model's. The model has no source of it beyond
the output stage's static transfer. The input stage and the feedback resistors are likely sources, which
were not examined. It stays at least 7 dB below the third harmonic, so the THD is still set by the odd
ones.

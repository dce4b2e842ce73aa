Crossings of the ranges
=======================

The sign-off corners pair slow transistors with the cold end, the low supply and high passives, and fast
transistors with the hot end, the high supply and low passives. A real part can sit at any mix of these, so
the shortest bench of each block was run once at four crossings that the specification's ranges allow.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - vdd
     - dvdd
     - Resistors and capacitors
   * - ss_cold_3v6
     - ss
     - -20 C
     - 3.6 V
     - 1.62 V
     - high
   * - ff_hot_3v0
     - ff
     - 85 C
     - 3.0 V
     - 1.95 V
     - low
   * - ss_cold_rc_low
     - ss
     - -20 C
     - 3.0 V
     - 1.62 V
     - low
   * - ff_hot_rc_high
     - ff
     - 85 C
     - 3.6 V
     - 1.95 V
     - high

The first crossing also puts the lowest logic supply under the highest analog supply, which is the hard
case for the level shifters' weak pull-ups.

Runs
----

The driver's figures below come from one `make crossings` on 2026-12-25, which ran `signoff sim` of each
bench with no mismatch samples through signoff/crossings/crossings.toml (the driver's configuration with the
four crossings added). The array figures come from four `signoff sim` runs of the array bench made the same
day, one for each crossing, through signoff/crossings/crossings_out.toml (the same for sukha_out alone); make
crossings now runs them too. sukha_out was simulated from its extracted layout, every other block from its
schematic. The array bench and the model bench were later rebuilt on the driver's own blocks and were run
again at the four crossings, each with one `signoff sim` of all four on the tree of commit 3a2ed66 on
2026-12-25, through the same configurations. Their rows below come from those runs. The logs are in
build/crossings and are not kept. The runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Why that bench
   * - sukha_bias, sukha_icmp
     - icmp, sn_loop
     - the comparator's decision at 0.5% from its threshold, and the stability of its sn loop
   * - sukha_ota, sukha_fb, sukha_dac, sukha_lvl, sukha_out
     - loop
     - untrimmed current at three codes through the level shifters and the DAC, two trim searches with the
       transistor comparator, and every loop margin
   * - sukha_ota, sukha_fb
     - noise
     - input-referred noise
   * - the whole driver with the logic
     - startup
     - start-up from the supply ramp, calibration and idle current
   * - sukha_out
     - array
     - array current over 100 times the sense current at the quiescent point, with the comparator, the
       amplifier and the DAC around the drawn core
   * - every analog block
     - model
     - the model's calibrated current against the whole driver's calibration, and its THD

Results
-------

Nothing stopped working and no row was missed at any crossing, so no crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - comparator level, % of dvdd (icmp, at least 90)
     - 99.999
     - 99.998
     - 99.999
     - 99.999
   * - sn loop margin, deg (sn_loop_pm, at least 45)
     - 74.2
     - 66.8
     - 65.1
     - 74.9
   * - untrimmed current at codes 0, 10, 31, mA
     - 0.716, 0.999, 1.593
     - 0.742, 1.039, 1.661
     - 0.654, 0.918, 1.476
     - 0.786, 1.098, 1.747
   * - trimmed current, mA, and code (loop bench search)
     - 0.999, 10
     - 1.009, 9
     - 0.997, 13
     - 1.004, 7
   * - change with 1 ohm in the array supply, % (supply_path, at most 0.3)
     - 0.023
     - 0.020
     - 0.027
     - 0.017
   * - phase margin into 32 ohm, deg (pm, at least 50)
     - 88.7
     - 86.1
     - 85.2
     - 88.6
   * - into 10 kohm, deg (pm_line, at least 50)
     - 70.6
     - 61.4
     - 60.6
     - 72.3
   * - muted into 32 ohm, deg (pm_muted, at least 50)
     - 84.8
     - 76.6
     - 79.0
     - 81.7
   * - muted into 10 kohm, deg (pm_muted_line, at least 50)
     - 71.1
     - 59.9
     - 60.0
     - 73.2
   * - line load with vcm undecoupled, deg (pm_vcm_bare, at least 50)
     - 72.0
     - 60.7
     - 60.9
     - 73.3
   * - loop gain at 3 kHz, dB (loop_gain_3k, at least 55)
     - 60.8
     - 56.6
     - 61.8
     - 55.8
   * - hold capacitor from inn, mV (hold_track, at most 10)
     - 0.000
     - 0.001
     - 0.000
     - 0.001
   * - input-referred noise, uVrms (noise, at most 12)
     - 5.33
     - 6.17
     - 5.19
     - 6.35
   * - calibrated current, mA (startup)
     - 0.999
     - 1.009
     - 0.997
     - 1.004
   * - calibration time, cycles (at most 40)
     - 29.6
     - 29.6
     - 29.6
     - 29.7
   * - supply current, mA (startup)
     - 1.36
     - 1.37
     - 1.36
     - 1.37
   * - start-up pop, mV (reported)
     - 441
     - 308
     - 482
     - 244
   * - fixed sink and source margins, mV (startup)
     - 965, 1200
     - 844, 939
     - 366, 596
     - 1444, 1542
   * - sense ratio error P and N, % (p_ratio and n_ratio, at most 1)
     - +0.11, +0.004
     - -0.43, +0.006
     - +0.64, +0.005
     - -0.75, +0.005
   * - model's code and the driver's calibrated code (model bench)
     - 10, 10
     - 9, 9
     - 13, 13
     - 7, 7
   * - model against the driver, % (model_iq, at most 5)
     - 0.0072
     - 0.0076
     - 0.0006
     - 0.0071
   * - THD at 1 kHz, 1.6 Vpp, dB (thd, at most -60, model)
     - -86.0
     - -82.8
     - -87.1
     - -81.7

The closest figure is the loop gain at 3 kHz at ff_hot_rc_high, 0.8 dB above its row. The same crossing
gives the highest THD of the model, -81.7 dB, still 21.7 dB inside its row. High resistors and
capacitors at the fast, hot corner slow the compensation, and the same row reads 56.6 dB at ff_hot_3v0.
The line-load margins are lowest with fast transistors and low passives (60 to 61 degrees), where the output
pole sits closest to the crossover. The untrimmed current at code 10 spans 0.918 to 1.098 mA over the
crossings, well inside the trim range, and every search ended between codes 7 and 13.

The P sense ratio follows the distance of sp from out, which the comparator's follower and cascode set
open loop: 17 mV above out at ss_cold_3v6, 61 mV below at ff_hot_3v0, 85 mV above at ss_cold_rc_low
and 124 mV below at ff_hot_rc_high. The N side is held within 2 mV of out by its loop. The closest case,
-0.75% at ff_hot_rc_high, is 0.25% inside the row. The runs have no mismatch, so they
say nothing about the spread between parts.

The four crossings above were run before the standby block, the DAC's ramp legs and the input break
went in, and were not run again on the tree with the modes.

Modes at the skewed processes and with dvdd late
------------------------------------------------

The wake and sleep release and close the P and N arrays in turn, so their pops were also run where the P
and N thresholds are moved apart: the sf and fs process corners at 3.3 V and 27 C, with nominal passives.
The power-up was run once more at tt with dvdd 5 us behind vdd. There the codec releases rst_n 5 us later,
once both supplies are up, and every later event of the bench moves with it (bench modes_late). Each
figure comes from one `signoff sim` of the modes bench with no mismatch samples, through
signoff/crossings/crossings.toml, on the circuits of commit 02bc8a5 on 2026-12-25. `make crossings` runs
the same three. The load is 32 ohm || 100 pF.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - sf
     - fs
     - tt, dvdd 5 us late
   * - power-up pop to 5 us after done, mV
     - 7.56
     - 2.19
     - 3.63
   * - sleep pop, mV (pop_sleep, 10)
     - 1.75
     - 1.61
     - 1.57
   * - wake pop, mV (pop_wake, 10)
     - 7.76
     - 2.08
     - 3.65
   * - reset pop, mV (pop_reset, 10)
     - 1.75
     - 1.61
     - 1.56
   * - standby current, uA (standby_ua, 20 at tt)
     - 10.48
     - 10.46
     - 10.47
   * - feedthrough into 32 ohm, mV (feedthrough, 1)
     - 0.00005
     - 0.00003
     - 0.00004
   * - wake, cycles (wake_cycles, 12)
     - 10.79
     - 11.21
     - 10.99

Every row holds. The wake's pop is largest at sf, 7.76 mV against 2.08 mV at fs and 3.65 mV at tt, so
the order in which the two arrays reach their thresholds matters, but the cause at sf was not examined
further. A late dvdd changes nothing, since the holds are on by construction while the logic is
unpowered.

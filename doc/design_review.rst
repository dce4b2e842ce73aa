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
     - startup bench at ss_cold and 3.0 V, which prints the saturation margins ``sink_margin_mv`` and
       ``source_margin_mv``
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
       during the search costs up to about 7% of the current.
     - the row iq_cal_input (bench cal_input) at every corner, and the rows pm_muted and pm_muted_line
       of the loop bench

The second review of the plan (S1 above) was also done by reading the plan alone. The case was then
simulated with the cal_input bench, which runs the whole start-up with 100 mV at the input until after done.
Before the mute, `signoff sim` of that bench at tt ended the search at code 0 and 0.73 mA. The sign-off
run named in the README gives the figures with the mute. The mute changes the feedback network, and it has
not had a review of its own yet.

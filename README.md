# Sukha-drive

Sukha-drive is a class-AB headphone and line driver for SKY130 audio codecs. One channel drives 1.6 Vpp
into 32 ohm (25 mA peak) from a 3.0 to 3.6 V supply across -20 to 85 C. It is an inverting amplifier of
gain -1 around an on-chip pair of 10 kohm poly resistors. A folded-cascode OTA with a PMOS input pair drives
common-source PMOS and NMOS output arrays through a floating class-AB pair, with Miller compensation from the
output.

The quiescent current of the output arrays is set by replica stacks, one array unit and one floating-pair
copy a side. Each copy sees the drain voltage of the device it copies: loops in sukha_dac hold the output
copies' drains at vcm, where out sits, and the floating copies' drains at the other stack's gate node, where
the pair's drains sit. So the current holds when the supply or the die temperature moves after calibration.
While the DAC ramps up at a wake the copies are plain diodes, and the loops take over at the ramp's last step.
Mismatch between the replica and the arrays still moves the current, so on its first wake after reset the driver
measures it with 1:100 sense units in both arrays, compares their mean with the 10 uA reference, and trims
the replica current with a 5-bit successive-approximation search. The comparator's reference mirror sits beside its own copy of
the vbn diode, which sukha_bias feeds with 20 uA on the pin ibc, so the threshold rests on a match inside the
comparator and not on one across the die. The sense units and the replica units
share their array's supply pin and well, so a drop in the board's array supply path moves all three alike.
Every device is a 5 V g5v0d10v5 transistor or a kit passive of sky130A. The output core sukha_out, the
trim DAC sukha_dac and the comparator sukha_icmp are drawn in Magic, each signed off by its own
configuration. The driver's benches simulate sukha_out from its extracted netlist and the other
blocks from their schematics.

The driver keeps the jack quiet through every change of mode. From vdd = 0, and whenever rst_n or the
enable pin en is low, the standby block sukha_sby holds both output arrays off at their gates, the input is
broken at the inn end of Rin, and every bias branch but iref's diode is off. A wake opens the holds with
every DAC current off and then raises the DAC's currents in four steps, one a clock cycle, so that the
quiescent current comes up under the loop. The mute then lets go on a slow edge. The first wake after reset
calibrates, and later wakes only settle. Sleep, and a reset during operation, run the same steps backwards.

```
              Rf 10k
        +-----/\/\/-----------------------+
  in --/\/\/--/ --+ inn                    |
      Rin 10k break|  +----------+  gp  +-+-------------------+
                   +--| sukha_ota|----->| sukha_out           |-- out --[32R || 100p]-- vmid
  vcm ----------------| folded   |  gn  | Mp, Mn arrays,      |
                      | cascode  |----->| sense, floating pair|
                      +----------+      | and replica         |
                         holds -------->+--+------+-------+---+
  iref --> sukha_bias --+   sukha_sby      rp-fpd | rn-fnd|   | sp, sn
                        |   ^ rel  | live         |       |   +--> sukha_icmp --> cmp --+
                        +--> sukha_dac <----------+-------+                              |
                             ^ t[4:0], ramp[3:0] (vdd)                                    v
                             +--- sukha_lvl x10 <--- trim, ramp, unmute --- sukha_cal <-- clk, rst_n, en
```

rp-fpd stands for the P replica's pins rp, fp, rpd and fpd, and rn-fnd for rn, fn, rnd and fnd.

## Results

The figures below come from the runs of `signoff run` on signoff/sukha.toml, signoff/sukha_out.toml,
signoff/sukha_dac.toml and signoff/sukha_icmp.toml that `.ci/run` made in a clean clone of commit c364a61 on
2026-12-25, in 31 min 35 s on 8 cores (a model bench of two samples ran beside it for its first 14 minutes).
All four ended SIGNOFF PASS, the first with all 37 rows met and nothing pending. "Extracted core" means that
sukha_out was simulated from its extracted layout (capacitance only) and every other block from its
schematic: the drawn sukha_dac and sukha_icmp are simulated from their extracted layouts only in the
benches of their own configurations, below. Worst is the worst value over the corners, supplies and
mismatch samples that the row sets.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| iq_cal, quiescent current after calibration | 0.85 to 1.15 mA | 1.063 mA (least 0.977) | ss_cold, 3.6 V, sample 5 | met, extracted core |
| pm, phase margin into 32 ohm \|\| 100 pF | at least 50 deg | 85.6 deg | ff_hot | met, extracted core |
| cal_time, calibration time | at most 40 cycles | 32.91 cycles | tt, 3.0 V, sample 4 | met, extracted core |
| thd, THD at 1 kHz, 1.6 Vpp into 32 ohm (model) | at most -60 dB | -82.5 dB | ff_hot | met, model on the extracted core |
| thd_stretch (model) | at most -70 dB | -82.5 dB | ff_hot | met (stretch) |
| noise, input-referred, 20 Hz to 20 kHz | at most 12 uVrms | 6.15 uVrms | ff_hot | met, extracted core |
| idle, supply current at typical | at most 3 mA | 1.43 mA | tt | met, extracted core |
| model_iq, model against the whole driver's calibration, 5 samples at every corner | at most 5% | 2.59% | ss_cold, sample 3 | met, model and extracted core |
| offset, output offset untrimmed | reported | -1.46 to 2.12 mV | every corner, 30 samples | reported, extracted core |
| drive_tt, tracking of 1.6 Vpp into 32 ohm | at most 2% | 0.40% | tt | met, extracted core |
| drive, the same at every corner | at most 2% | 0.44% | ff_hot | met, extracted core |
| logic_bench, failed checks (Icarus) | 0 | 0 | | met |
| logic_reset, unknown outputs (Icarus) | 0 | 0 | | met |
| flow_slack, worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.198 ns | hold at the fast corner | met, routed on sky130hd |
| flow_drc, violations after detailed routing | 0 | 0 | | met |

The project's own rows on the modes, from the same runs. Each pop is the largest abs(out - vmid) in its
transition, and each has a stretch row of 1 mV beside it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pop, power-up with en high from a 10 us supply ramp, from its start to 20 us after done, 32 ohm | at most 10 mV | 3.00 mV (least 0.85) | ss_cold, 3.0 V, sample 5 | met, extracted core |
| pop_wake, wake of a calibrated driver, 32 ohm | at most 10 mV | 3.85 mV | ss_cold | met, extracted core |
| pop_sleep, sleep from operation, 32 ohm | at most 10 mV | 5.10 mV | ff_hot | met, extracted core |
| pop_reset, reset during operation, 32 ohm | at most 10 mV | 5.12 mV | ff_hot | met, extracted core |
| pop_standby, power-up with en low from a 10 us supply ramp into 10 kohm \|\| 100 pF | at most 10 mV | 9.54 mV | ss_cold | met, extracted core |
| pop stretch rows | at most 1 mV | 3.00 to 9.54 mV | | missed (stretch) |
| feedthrough, 0.8 V peak at 10 kHz at the input in standby, 32 ohm | at most 1 mV | 0.22 uV | ff_hot | met, extracted core |
| feedthrough_line, the same into 10 kohm \|\| 100 pF | at most 1 mV | 0.055 mV | ff_hot | met, extracted core |
| standby_ua, vdd, vddo and dvdd with the clock running, iref included | at most 20 uA at tt | 10.53 uA | tt | met, extracted core |
| wake_cycles, en rising to both mute switches off | at most 12 cycles | 11.64 cycles | ss_cold | met, extracted core |

A 1 us supply ramp with en low into 10 kohm || 100 pF exceeds the 10 mV of pop_standby: 12.2 mV at tt, from
the standby bench with both supply ramps shortened to 1 us, run once on the circuit of f1c5b4e (that ramp is
not one of the project's benches, and no other corner or sample was run).

The project's other rows, from the same runs:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| icmp, comparator level at 0.5% from the threshold the bench measures, 3 samples a corner | at least 90% of dvdd | 99.999% | ff_hot, sample 1 | met, schematic |
| sn_loop_pm, margin of the loop holding sn at vcm | at least 45 deg | 68.8 deg | ff_hot | met, schematic |
| iq_cal_input, current after a search with 100 mV at the input | 0.85 to 1.15 mA | 1.018 mA | ss_cold | met, extracted core |
| pm_line, phase margin into 10 kohm \|\| 100 pF | at least 50 deg | 64.3 deg | ff_hot | met, extracted core |
| pm_muted, muted, 32 ohm \|\| 100 pF | at least 50 deg | 75.0 deg | ff_hot | met, extracted core |
| pm_muted_line, muted, 10 kohm \|\| 100 pF | at least 50 deg | 58.0 deg | ff_hot | met, extracted core |
| pm_vcm_bare, line load, vcm through 25 kohm with no capacitor | at least 50 deg | 58.9 deg | ff_hot | met, extracted core |
| hold_track, hold capacitor from inn as a re-mute in operation closes its switch | at most 10 mV | 0.49 mV | ff_hot | met, extracted core |
| supply_path, shift of the calibrated current with 1 ohm in each array supply path | at most 0.3% | 0.00054% | ss_cold | met, extracted core |
| loop_gain_3k, loop gain at 3 kHz into 32 ohm | at least 55 dB | 56.4 dB | ff_hot | met, extracted core |
| iq_hold, current with the calibrated code held at the far end of the supply and temperature ranges, 5 samples at every corner | 0.85 to 1.15 mA | 1.062 mA (least 0.975) | ss_cold, sample 5 | met, extracted core |
| iq_hold_change, its change from the calibrated value | at most 5% | 2.64% | ss_cold, sample 2 | met, extracted core |
| iq_supply_change, change with the code held from 3.0 to 3.6 V at the corner's temperature | at most 2% | 1.28% | ss_cold, sample 2 | met, extracted core |
| model_code, the model's code against the driver's, 5 samples at every corner | at most 1 code | 1 code | ss_cold, sample 3 | met, model and extracted core |
| iq_model, the model's own calibrated current, from its block decks | 0.85 to 1.15 mA | 1.018 mA (least 0.999) | ss_cold | met, model on the extracted core |
| p_ratio, n_ratio, array current over 100 sense currents, sukha_out in the driver | at most 1% | 0.86% (P) | ff_hot | met, extracted |

The drawn sukha_out is 22306 um2 with 4042 fF of extracted wiring. It has no DRC error in KLayout's and
Magic's decks and matches its schematic in LVS (212 devices, 16 ports). All five planted faults were caught:
sn_miller_small by the row sn_loop_pm, cal_settle_short and mode_reset_direct (which lets rst_n reset the
mode logic at once) by logic_bench, latch_inputs_swapped by the row icmp, and sense_drain_on_out by LVS.

The drawn sukha_dac (doc/sukha_dac_layout.png) holds the trim units in two common-centroid arrays, one N
and one P, each point-symmetric about its centre and ringed with dummies. Each mirror row has its diode in
the middle with the loop tails beside their references, and every transistor sits in its own guard ring.
Each pin runs on metal2 straight to a metal3 track in the channel beside its row, and metal4 trunks on the
left join the channels. It is 115245 um2 with 7281 fF of extracted wiring, most of the area in those
channels. It has no DRC error in either deck and matches its schematic in LVS (196 devices, 132 once
parallel devices are merged and shorted dummies dropped, 21 ports). Its configuration ended SIGNOFF PASS in
the run named above. Its dac bench sets every
code on the extracted sukha_dac and sukha_out with the loop muted, and a step is the change of the array
current from the code below, as a percentage of 1 mA.

| Corner | Code 0 | Code 10 | Code 31 | Least step, at least 2.5% | Largest step, at most 3.5% |
|---|---|---|---|---|---|
| tt | 0.688 mA | 0.966 mA | 1.555 mA | 2.78% (0 to 1) | 2.81% (30 to 31) |
| ss_cold | 0.645 mA | 0.907 mA | 1.464 mA | 2.61% (0 to 1) | 2.67% (30 to 31) |
| ff_hot | 0.719 mA | 1.010 mA | 1.624 mA | 2.91% (15 to 16) | 2.93% (30 to 31) |

The drawn sukha_icmp (doc/sukha_icmp_layout.png) stands in two bands of ringed devices, each with a metal3
channel below it for drains, sources and rings and one above it for gates, and metal4 columns where a net
reaches more than one channel. The reference mirror and the local vbn diode are placed A B B A between
dummies, and so are the sense-current mirror and its cascodes. The MIM capacitors sit above the upper band
and the 200 um summing resistor is a snake of eight segments. The block is 26171 um2 with 1099 fF of
extracted wiring. It has no DRC error in either deck and matches its schematic in LVS (67 devices, 9
ports), and its configuration ended SIGNOFF PASS in the run named above. Its threshold bench
sets the muted driver at the nominal code on the extracted sukha_icmp and sukha_out, with every other
block from its schematic, and bisects an extra replica current sunk from rpd and sourced into rnd; the
threshold is sp + sn, read on the ammeters on either side of the latch's flip, against 20.3 uA.

| Corner | Threshold | Error against 20.3 uA, within 1% |
|---|---|---|
| tt | 20.395 uA | +0.47% |
| ss_cold | 20.404 uA | +0.51% |
| ff_hot | 20.430 uA | +0.64% |

On the schematic the same bench reads +0.14 to +0.15% at the three corners (`signoff sim --schematic`, outside
CI), so the drawn block's wiring moves the threshold by about +0.35 to +0.5%; the cause was not traced to
one set of nets.

The model, its checks against the transistors and its THD record against level and frequency are in
doc/model.rst, and the datasheet in doc/datasheet.rst.

## Benches

Most benches are plain ngspice decks. sn_loop and model are Python commands that write and simulate their
own decks on the netlists that signoff hands them. signoff runs them at the corners of the specification:
tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 85 C,
low), with the rows that the specification sets on mismatch and supply. rtl and flow run once, with no
corner. The benches with the logic in the loop run the SystemVerilog of sukha_cal in Icarus through
ngspice's d_cosim, behind ADC and DAC bridges with 20 ns edges and 1 kohm drivers whose level follows dvdd,
since the logic's outputs can't rise above its own supply while it ramps (benches/harness.inc).

| Bench | What it runs | Figures |
|---|---|---|
| startup | the core and the logic from a 10 us ramp of both supplies with en high, calibration, then idle at zero input; the pop runs from the start of the ramp to 20 us after done | iq_ma, cal_cycles, idd_ma, vos_mv, pop_mv, code_end |
| cal_input | as startup, with 100 mV at the input until after done | iq_ma, code_end |
| drive | calibration, then a 10 kHz sine of 1.6 Vpp at the output into 32 ohm \|\| 100 pF | err_pct |
| modes | into 32 ohm \|\| 100 pF: power-up with en high and calibration, one period of a 20 kHz tone at 0.8 V peak, sleep (en falls at 95 us), standby with half a period of 10 kHz at 0.8 V peak at the input, wake (en rises at 180 us), reset in operation (rst_n falls at 205 us) | pop_power_mv, pop_sleep_mv, pop_wake_mv, pop_reset_mv, standby_ua, feedthrough_mv, wake_cycles |
| standby | into 10 kohm \|\| 100 pF: power-up with en low, reset released, standby with half a period of 10 kHz at 0.8 V peak at the input | pop_mv, standby_ua, feedthrough_mv |
| loop | untrimmed current at codes 0, 10 and 31, trim searches with the transistor comparator with and without 1 ohm in each array supply path, then the loop gain into 32 ohm \|\| 100 pF and 10 kohm \|\| 100 pF, calibrated and muted, and into the line load with vcm undecoupled | iq_code0_ma, iq_code10_ma, iq_code31_ma, iq_trim_ma, supply_shift_pct, pm_deg, pm_line_deg, gain_3k_db, pm_mute_deg, pm_mute_line_deg, pm_vcm_bare_deg |
| noise | .noise at the nominal code, 20 Hz to 20 kHz, referred to the input | vn_uvrms |
| icmp | sukha_bias and sukha_icmp, a bisection of the latch's threshold with both sense currents equal and the latch clocked as in the search, then the currents 0.5% above and then below that threshold | threshold_ua, level_pct |
| remute | the core with the logic's outputs driven from sources, a trim search with the transistor comparator, then operation at that code from its operating point and a re-mute at 2.5 us, as a sleep or a reset in operation begins, into 32 ohm \|\| 100 pF | code_trim, hold_start_uv, hold_mv, out_step_mv |
| sn_loop | sukha_bias and sukha_icmp with sense units at 10 uA, the sn regulation loop opened at its amplifier's gate on a copy of the netlist, loop gain by Tian's double injection | pm_deg, ugf_mhz, dc_gain_db |
| array (signoff/sukha_out.toml) | the extracted sukha_out in the core with every other block from its schematic, operating point in operation (released, ramp at its top step, unmuted) at the nominal code and zero input | p_ratio_pct, n_ratio_pct, p_ratio_err_pct, n_ratio_err_pct, p_array_ma, n_array_ma, sp_out_mv, sn_out_mv, out_mv |
| dac (signoff/sukha_dac.toml) | the extracted sukha_dac and sukha_out in the core with every other block from its schematic, released with the ramp at its top step, muted and the clock parked high, an operating point at each of the 32 codes; a step is the change of the array current from the code below, as a percentage of 1 mA | iq_code0_ma to iq_code31_ma, step_min_pct, step_min_code, step_max_pct, step_max_code |
| threshold (signoff/sukha_icmp.toml) | the extracted sukha_icmp on the sense units of the extracted sukha_out, in the muted driver at the nominal code with every other block from its schematic; a bisection of an extra replica current sunk from rpd and sourced into rnd, each trial latched on the first falling clock edge, with the threshold read as sp + sn on the ammeters on either side of the flip | threshold_ua, threshold_error_pct, trim_ua |
| rtl | the Icarus bench of sukha_cal around a model of the analog side | failures, unknowns |
| model | its own block decks on the driver's core (the latched comparator, the trim DAC, the output stage against its replica current), the model's calibration from them, the whole driver's calibration with the logic in the loop as the startup bench runs it, and operating points at the code it found with the supply and temperature moved; at the corners alone also THD and noise (doc/model.rst) | iq_error_pct, iq_model_ma, iq_core_ma, code_model, code_core, code_distance, iq_held_ma, iq_hold_ma, iq_hold_change_pct, iq_supply_change_pct, threshold_ua, gain_p, gain_n, ratio_p, ratio_n, thd_db, h2_db to h10_db, loop_2k_db to loop_10k_db, vn_model_uvrms, vn_channel_uvrms |
| flow | sukha_cal through the OpenROAD flow on sky130hd, timed at the slow and fast libraries with a 5% derate | slack_ns, violations |

The load returns to a stiff mid-supply source that ramps with vdd, through 0.1 ohm. vcm is fed from the same
source through 25 kohm, a codec's 2 x 50 kohm VMID divider, with no capacitor in the benches that calibrate
and with 1 uF in the loop and noise benches. The quiescent current is the mean of the two 100-unit array
currents: the array supply pin currents less the sense and replica currents. The benches read all of
them at sukha_out's own pins, through zero-volt sources that the core places in series with vddo, vsso,
sp, sn, rp, fp, rn and fn (benches/array_current.inc), since extraction renumbers the devices of the
neighbouring blocks. iref is a 10 uA source with 100 Mohm beside it. The noise bench
drives the input with no source resistance, so that only the driver's own noise is referred to it. The loop
bench breaks the loop with a 0 V source between the output and the feedback network for its AC runs only.
The drive figure err_pct is the largest deviation of out from the inverted input over one whole period, after the output offset is removed, as a
percentage of 0.8 V. cal_cycles counts 1 us cycles from the start of the ramp to the point after done from
which the quiescent current stays within 1% of its final value. Each pop is the largest abs(out - vmid)
over 20 us from the edge of en or rst_n that starts the transition. The standby current is the mean of the
vdd, vddo and dvdd supply currents, iref's 10 uA included, over 10 us of standby with the clock running.
The logic's own supply current is not in it, since Icarus models no current. The feedthrough is the
largest abs(out - vmid) while the tone plays in standby. wake_cycles counts 1 us cycles from en rising to
the point where the NMOS gates of both mute switches have fallen below vdd/2, below which a switch whose
channel sits at mid-supply no longer conducts. In the remute bench, hold_mv is the largest abs(hold - inn)
over the 8 us from the re-mute, while the mute's hold switch closes again, and out_step_mv the largest move
of out from its value at the re-mute. In operation the mute's keeper holds the hold capacitor to inn's side
of the mute through 20 kohm, so the leakage that the capacitor sees moves it by a fixed amount within
microseconds and no further. The bench starts operation from its operating point at the corner's
temperature, which is the hold after an operation of any length, and prints that distance as hold_start_uv.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddo, vsso | supply | vdd, 0 V | supply and return of the output arrays, their sense units and replica units, tied to vdd and vss on the board |
| dvdd | supply | 1.62 to 1.95 V | logic supply, also the comparator latch |
| vss | supply | 0 V | ground |
| in | input | vcm +- 0.8 V | audio input |
| vcm | input | vdd/2 | reference from a source of up to 25 kohm, decoupled by the codec; carries no current in either mode |
| out | output | vcm +- 0.8 V | into 32 ohm or more, returned to the codec's mid-supply node |
| iref | input | 10 uA | reference current flowing in |
| clk | input | 1 MHz, dvdd level | calibration and mode clock |
| rst_n | input | dvdd level | reset, active low |
| en | input | dvdd level | enable: high to operate, low for standby |
| done | output | dvdd level | calibrated since the last reset, held through standby |
| trim[4:0] | output | dvdd level | trim code |

The codec releases rst_n only once both supplies are up, and with en high the driver then wakes and calibrates
by itself. The calibration time is counted with rst_n released at the end of a 10 us supply ramp, and a later
release adds its delay to it. With en low it stays in standby and calibrates on its first wake. vcm and vmid
must be settled before rst_n is released. The clock must run through every transition: the wake, the sleep,
and a reset in operation, which mutes and ramps the stage down before it holds it. Only the code returns to
the nominal 01010 at once on a reset, and done falls at once. A clock that stops during a transition leaves
the stage where it is until the clock returns.

The input must stay at vcm during the calibration and during each wake and sleep. During the search the
input is muted: a switch hands the input current from a tap of Rin to the output, and inn is tied through
one resistor unit to an on-chip 40 pF hold capacitor, so a signal can't add load current to the sense
units. By our estimate the input current through the tap switch moves the output by about 2 mV for 100 mV
at the input, which shifts the calibrated current by a few percent. By hand analysis (findings X2 and X3
of doc/design_review.rst, not simulated), a wake and a sleep each pass through a ramp step where the tap
already conducts while the stage does not yet drive the output, so a signal at the input would then reach
the jack. In standby the input may carry a signal, which the break keeps off the jack.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit per leaf block, and sukha_core.spice, which wires them |
| layout/ | the Magic scripts that draw sukha_out, sukha_dac and sukha_icmp, their shared geometry helpers, and the script of their pictures |
| rtl/ | the calibration logic sukha_cal in SystemVerilog, and its Icarus bench |
| benches/ | ngspice benches and the harness that they share |
| model/ | the error and noise model in Python, with the decks of its block simulations |
| flow/ | the script, configuration and constraints that take sukha_cal through OpenROAD |
| tools/ | waveform measurements used by the benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list; crossings/ holds the configuration of the crossing runs, records/ that of the model's long records |
| doc/ | the datasheet, the model, the design review table, design notes, the crossing runs, the THD record and the figures with their script |
| tests/ | unit tests of the measurement code and the model, and faults/ with the planted faults |

## Use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45,
Icarus Verilog, Magic, OpenROAD with its flow scripts (in `$FLOW_HOME`), Yosys, KLayout, GNU make and
Python 3. The unit tests and the model run in a virtual environment under build/venv with pytest, NumPy
and SciPy from PyPI, which `make setup` installs. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Run the whole driver at the typical corner (start-up, drive and the modes) and print its figures:

    make main

Build everything, run the unit tests and the whole sign-off, and print the pending list:

    make test

Draw the output core, the trim DAC and the comparator into build/layout, or run the shortest bench of each block at the crossings of the
ranges and the modes at the skewed processes and with dvdd late (outside CI, logs in build/crossings):

    make layout
    make crossings

Take the calibration logic through the OpenROAD flow alone (results in build/flow), record the model's THD
against level and frequency at the three corners in doc/thd_sweep.csv together with its check against a
transistor transient (logs in build/records), or redraw the figures of the datasheet (each bench once at
tt, matplotlib in build/plotvenv):

    make flow
    make thd-sweep
    make plots

# Sukha-drive

Sukha-drive is a class-AB headphone and line driver for SKY130 audio codecs. One channel drives 1.6 Vpp
into 32 ohm (25 mA peak) from a 3.0 to 3.6 V supply across -20 to 85 C. It is an inverting amplifier of
gain -1 around an on-chip pair of 10 kohm poly resistors. A folded-cascode OTA with a PMOS input pair drives
common-source PMOS and NMOS output arrays through a floating class-AB pair, with Miller compensation from the
output.

The quiescent current of the output arrays is set by replica stacks, so it holds against supply changes.
Mismatch between the replica and the arrays still moves it, so at start-up the driver measures it with 1:100
sense units in both arrays, compares their mean with the 10 uA reference, and trims the replica current with
a 5-bit successive-approximation search. Every device is a 5 V g5v0d10v5 transistor or a kit passive of
sky130A.

```
              Rf 10k
        +-----/\/\/---------------------+
  in --/\/\/--+ inn                      |
      Rin 10k |  +----------+  gp  +-----+-----------------+
              +--| sukha_ota|----->| sukha_out             |-- out --[32R || 100p]-- vmid
  vcm -----------| folded   |  gn  | Mp, Mn arrays, sense, |
                 | cascode  |----->| floating pair, replica|
                 +----------+      +--+------+------+------+
  iref --> sukha_bias --+        rp, fp|  rn, fn|   |sp, sn
                        +--> sukha_dac +------+     +--> sukha_icmp --> cmp --> sukha_cal --> trim[4:0]
                        |        ^ t[4:0] (vdd)       20.3 uA ^   ^ clk (latch)      |
                        |        +---- sukha_lvl x5 <--------------------------------+ (dvdd)
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddo, vsso | supply | vdd, 0 V | output-array supply and return, tied to vdd and vss on the board |
| dvdd | supply | 1.62 to 1.95 V | logic supply, also the comparator latch |
| vss | supply | 0 V | ground |
| in | input | vcm +- 0.8 V | audio input |
| vcm | input | vdd/2 | reference, no load current |
| out | output | vcm +- 0.8 V | into 32 ohm or more, returned to the codec's mid-supply node |
| iref | input | 10 uA | reference current flowing in |
| clk | input | 1 MHz, dvdd level | calibration clock |
| rst_n | input | dvdd level | asynchronous reset, active low |
| done | output | dvdd level | calibration finished |
| trim[4:0] | output | dvdd level | trim code |

The codec releases rst_n once both supplies are up, and calibration then runs by itself. The clock must run
until done rises. vcm and vmid must be settled before rst_n is released, and in must stay at vcm until done.
A signal at the input during the search adds load current to both sense units, so the search would end at
too low a code. Reset returns the code to the nominal 01010 at once.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit per leaf block, and sukha_core.spice, which wires them |
| rtl/ | the calibration logic sukha_cal in SystemVerilog, and its Icarus bench |
| benches/ | ngspice benches and the harness that they share |
| tools/ | waveform measurements used by the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and design notes |
| tests/ | unit tests of the measurement code |

## Use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45,
Icarus Verilog, GNU make and Python 3 with NumPy. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Run the whole driver at the typical corner and print its figures:

    make main

Build everything, run the unit tests and the whole sign-off, and print the pending list:

    make test

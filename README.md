# elkvco

elkvco is a 10 MS/s, 8-bit analog-to-digital converter for SKY130 built around a resettable ring
VCO. It digitises the phase-current shunt amplifier of a motor-inverter controller: 0.75 to 1.35 V
single-ended, driven through 1 kOhm, on a 1.71 to 1.89 V supply from -40 to 125 C. Every conversion
starts the ring from one fixed phase, so the count of phase steps in an 80 ns window follows the held
input with no memory of the sample before. The converter calibrates itself at start-up against a
33-tap resistor string.

```
            +-------------+  hold   +----------------+  ph1..ph16  +----------------+  fq[7:0]
  vin ----->| sampler     |-------->| ring core      |------------>| fine quantizer |---------+
   1 kOhm   | input select|         | 8 delay cells, |      |      +----------------+         |
            | and one     |         | LVT tail,      |      |      +----------------+  counts |
  vrefn --->| bootstrap   |         | adaptive reset |      +----->| ripple counter |------+  |
            | switch      |         +----------------+  ph1, ph2   +----------------+      |  |
  vrefp -+  +-------------+                ^ rst/rstb                   ^ cnt_en, cnt_clr   v  v
         |        ^ cal_bus         +----------------------------------------------+   +--------+
         |  +-------------+         | clock driver (track, plates, reset, release, |<--| logic  |
         +->| reference   |<--cal---| PHIBUF, counter gate from a replica latch)    |   | (RTL)  |
            | string, 33  |         +----------------------------------------------+   +--------+
            | tap switches|<-sel-------------------------------------------------------  phis_req,
            +-------------+                                                              count_clear
```

## Design

- The sampler has one bootstrapped switch for both paths. VIN reaches the calibration bus through
  a second bootstrapped switch (the input select) that opens a few gate delays after the sampling
  switch, and the taps reach it through statically boosted NMOS switches. A 0.3 pF capacitor on the
  bus makes the sampling switch's charge split the same way whichever source drives it.
- Three MIM capacitors on the hold node attenuate and shift the held input onto the tail gate,
  0.7 vin + 0.125 V (0.65 to 1.07 V), so the whole input span fits the tail's window at ss, -40 C.
- The ring core has LVT pull-downs, a wide and short LVT tail with light res_high_po degeneration,
  and a switched diode-connected PMOS that holds the reset tail level within tens of mV of the
  running one (doc/ring_core.rst).
- The counters are gated off by a replica of the fine quantizer's latch on the same PHIBUF net,
  which the capture sets again while the ring is in reset (doc/timing.rst).

Loop break. The specification names transmission gates for breaking the loop in reset. The ring
opens it with series enable devices inside every inverter instead, tied on except across the break.
The ``ring_break`` deck runs the specification's form (transmission gates in the break links alone,
the other links loaded alike) beside the kept one. At ss, with the gate at 1.07 V, the gates ran at
0.468 GHz against 0.769 GHz, their step spread was 0.65% against 0.39%, and at 0.65 V they launched
with 2 steps out of order against none. We keep the enable devices.

## Results

Every figure is from the transistor-level schematic with estimated wire loads. The ring core is
not drawn yet, so no figure is from an extracted layout. The run that made each figure is named
beside it.

RESULTS_TABLE

The figures that are not met, and every part of the specification that is not built yet, are listed
in `signoff/pending`, which CI prints.

## Set up and run

The project needs the machine's EDA tools (ngspice 45, xschem, Icarus Verilog, GNU make, Python 3)
and the SKY130 kit under `$PDK_ROOT`, plus the sign-off command `signoff`, which is a tool the
project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; a
`SIGNOFF OPEN` run has items on the pending list.

```
python3 -m venv .venv && . .venv/bin/activate && python3 -m pip install -r requirements.txt && make test
make typ
```

The first command builds the netlists and the logic model and runs the tests; the second converts
the 33 taps, the 32 midpoints and a full-scale step at the typical corner. `bash .ci/run` does what
CI does: a clean build, the tests, and `signoff run` on every configuration in `signoff/`.

| Target | What it runs |
|---|---|
| `make netlist` | xschem netlists of every cell into `build/spice/` |
| `make rtl` | the Icarus model of the logic that ngspice runs through d_cosim |
| `make test` | the decode testbench and the Python tests of the measurements |
| `make typ` | `convert` and `step` at tt |
| `make corners` | `convert` and `step` at ss and ff |
| `make convergence` | the simulator-setting check of doc/simulation.rst at tt, ss and ff |
| `make mc` | the fixed-seed mismatch run of the ring core and fine quantizer (doc/mismatch.rst) |
| `make signoff` | the whole sign-off run |
| `make blocks` | the ring core's frequency sweep at tt and ss |
| `make core`, `make model` | not built yet; they fail with a pointer to `signoff/pending` |

## Simulation time

SIMULATION_TIME

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a block, with symbols for the blocks placed inside others |
| `spice/` | `elkvco_core.spice`, the hand-written analog top |
| `rtl/` | sequencer, decode and the d_cosim wrapper, in SystemVerilog |
| `benches/` | sign-off benches; `benches/blocks/` holds the design-time block decks |
| `elkvco/` | the measurements (calibration table, INL, segments, step error, path offset, ring events, terminal pairs) and the conversion runner |
| `tests/` | tests of the measurements, the log readers and the decode |
| `doc/` | design notes, the review table and notes on design failures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

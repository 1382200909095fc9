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
- The counters are gated off by a transistor-level replica of the fine quantizer's latch on the
  same PHIBUF net, whose decision pulls the gate down through a 2 um LVT device and which the
  capture sets again while the ring is in reset (doc/timing.rst).
- The ring core is drawn by a Magic script (`layout/ring_core.tcl`, `make core`): eight identical
  cells in one row, placed in the folded order 1, 8, 2, 7, 3, 6, 4, 5 so that every link has the
  same length, with dummies at both ends (doc/ring_core_layout.rst). The converter's benches
  simulate it from its capacitance-only extraction.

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

The CI run named below is `.ci/run` on a clean clone of commit "CI converts the taps alone at ss
and ff" (the commit before the documents were updated), which ended SIGNOFF FAIL: the step bench
timed out at tt and ff while waiting for cores, and the alignment row missed at ff. The step rows at
tt and ff come from `signoff sim signoff/elkvco.toml step` runs with the same cells and benches.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Power while converting, tt, worst of bottom, middle, top | at most 1.5 mW | 0.996 mW (top), 0.694 mW (middle), 0.425 mW (bottom) | CI run |
| Conversions out of order, 33 taps and 32 midpoints, tt | 0 | 0 | CI run |
| INL at the 32 midpoints after calibration, tt | within 1.0 LSB (extracted core) | 0.444 LSB on the schematic | CI run |
| Fewest raw codes in a segment | at least 16 (extracted core) | 24 at tt, 17 at ss, 23 at ff, on the schematic (met there, design target 22) | CI run |
| First conversion after a full-scale step | within 1 LSB | 0 LSB at ss, 0.333 LSB at tt, 0 LSB at ff | CI run (ss); step bench runs (tt, ff) |
| Ring start from reset, bottom, middle and top | 0 steps out of order | 0 at tt, ss and ff | CI run |
| Decode errors over one ring period, both ends (project row) | 0 | 0 at tt and ss, 2 at ff (bottom, unmet) | CI run |
| Terminal pairs, every device, ff (project row) | at most 1.95 V | 2.59 V (unmet): stack nodes of the break-link inverters in ring cells 1 and 2, then 2.33 V in clock_driver | CI run |
| Raw span, 0.75 to 1.35 V | | 831 raw codes at tt, 757 at ss, 840 at ff | CI run |
| Path offset, VIN against taps 1, 16 and 31 | (design aim 0.25 LSB) | -0.33 LSB at tt, -0.46 at ss, -0.62 at ff | CI run |
| Raw INL and DNL before calibration | | 3.6 and 0.6 LSB at tt, 7.5 and 2.3 at ss, 7.4 and 1.0 at ff | CI run |
| Spread of the 16 step times | (not a limit) | 45 to 52% at tt, 41 to 86% at ss, 49 to 52% at ff | CI run, ring bench |
| Counter gate after the latch decision, top | (design aim one step) | 1.53 steps at tt, 1.49 at ss, 1.64 at ff | CI run, alignment bench |

The two bounds marked extracted core are judged on the schematic until the ring core is drawn. The
step spread comes from the clock shifters, which load ph1 and ph2 alone (doc/failures/step_spread.rst).
The decode errors at ff are a runt at the start of the count that count_b takes at the bottom of
the range (design review D5), and the terminal pairs at ff are floating stack nodes kicked above
the supply. Both are new faults of this revision, found by the benches of this run.

The figures that are not met, and every part of the specification that is not built yet, are listed
in `signoff/pending`, which CI prints.

## Set up and run

The project needs the machine's EDA tools (ngspice 45, xschem, Magic, Netgen, KLayout, Icarus
Verilog, GNU make, Python 3)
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
| `make core` | the ring core's layout, from `layout/ring_core.tcl` into `build/layout/` |
| `make crossed` | the block testbenches at the crossed corners (doc/crossed_corners.rst) |
| `make model` | not built yet; it fails with a pointer to `signoff/pending` |

## Simulation time

Each conversion is one ngspice transient of the whole converter (1,064 devices) from the end of the
previous count through the whole track, the count and the capture (101 ns), with the logic in
d_cosim (doc/simulation.rst). The largest step is 20 ps at tt and ss and 10 ps at ff, chosen by the
convergence check. In the CI run one conversion took 134 s of CPU at tt, 154 s at ss and 247 s at
ff, against a budget of 60 s at tt, so the budget is not met. The machine runs about 1.9 times
slower a process with eight simulations at once than with one (5.5 ms against 13 ms a Newton
iteration in a profile of the same deck), so these figures are CPU times under the load of CI.

All benches of a run share the cores through lock-file slots in `build/ngspice_slots`, one ngspice
process a slot. CI converts 33 taps and three VIN-path points at every corner, the 32 midpoints at
tt, six step conversions a corner, three power conversions at tt, the terminal check, the alignment
sweep and the ring bench. The midpoints at ss and ff run in `make corners`. The CI run named under Results took 4,368 s (73 minutes) on the
8 cores, 4,107 s of it in the benches and 243 s in the planted fault. That is over both the
60-minute bound for this project and the specification's 30-minute aim, and the pending list
carries it (conversion_cpu). The step bench's 60-minute limit ran out in that run while it waited
for cores, so every bench now has 115 minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a block, with symbols for the blocks placed inside others |
| `spice/` | `elkvco_core.spice`, the hand-written analog top |
| `layout/` | the Magic script that draws the ring core, and the script that renders its picture |
| `rtl/` | sequencer, decode and the d_cosim wrapper, in SystemVerilog |
| `benches/` | sign-off benches; `benches/blocks/` holds the design-time block decks |
| `elkvco/` | the measurements (calibration table, INL, segments, step error, path offset, ring events, terminal pairs) and the conversion runner |
| `tests/` | tests of the measurements, the log readers and the decode |
| `doc/` | design notes, the review table and notes on design failures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

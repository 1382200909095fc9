# elkvco

elkvco is a 10 MS/s, 8-bit analog-to-digital converter for SKY130 built around a resettable ring
VCO. It digitises the phase-current shunt amplifier of a motor-inverter controller: 0.75 to 1.35 V
single-ended, driven through 1 kOhm, on a 1.71 to 1.89 V supply from -40 to 125 C. Every conversion
starts the ring from one fixed phase, so the count of phase steps in an 80 ns window follows the held
input with no memory of the sample before. The converter calibrates itself at start-up against a
33-tap resistor string. The start-up calibration logic is not built yet (signoff/pending).

The table holds only at the die temperature and supply at which it was made. After either has moved,
the converter must be calibrated again by a reset, because background tracking is not built.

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
- The counters are 7-bit ripple counters of TSPC toggle flops, each flop after the first clocked
  from a restored output so that the dynamic node carries only its own flop (doc/timing.rst).
- The counters are gated off by a transistor-level replica of the fine quantizer's latch on the
  same PHIBUF net, whose decision pulls the gate down through a 2 um LVT device and which the
  capture sets again while the ring is in reset (doc/timing.rst).
- The reference pins must each be driven from at most 0.25 Ohm. The string draws about 0.3 mA from
  them only while calibrating, and the benches drive both pins through 0.25 Ohm. Inside the IP the
  string's power switch (10,800 um) moves no tap by more than 0.026 LSB, and the sampler's plates
  take VREFN at the pin (doc/sampler.rst).
- The ring core is drawn by a Magic script (`layout/ring_core.tcl`, `make core`): eight identical
  cells in one row, placed in the folded order 1, 8, 2, 7, 3, 6, 4, 5 so that every link has the
  same length, with dummies at both ends (doc/ring_core_layout.rst). The converter's benches
  simulate it from its capacitance-only extraction. A compact drawing (two rows of four cells,
  9.4 fF of wiring a phase against 23.5 fF, 1596 um2) passed DRC and LVS and meets 16 raw codes a
  segment at tt and ff, but is not landed: its faster ring needs 20 ps at ff and about twice the
  CPU a conversion, and a clean CI run with it was on course for about 130 minutes, past the 120
  after which a run does not land (doc/simulation.rst, doc/ring_core.rst, doc/failures/compact_core_ci_cost.rst).

Loop break. The specification names transmission gates for breaking the loop in reset. The ring
opens it with series enable devices inside every inverter instead, tied on except across the break.
The ``ring_break`` deck runs the specification's form (transmission gates in the break links alone,
the other links loaded alike) beside the kept one. At ss, with the gate at 1.07 V, the gates ran at
0.468 GHz against 0.769 GHz, their step spread was 0.65% against 0.39%, and at 0.65 V they launched
with 2 steps out of order against none. We keep the enable devices.

## Results

The ring core is simulated from its drawn layout (capacitance-only extraction) in every bench of
the converter. Every other block is its transistor-level schematic with estimated wire loads.

The CI run named below is `.ci/run` on a clean clone of commit 0fb905c ("Design review row X4 names
what no bench judges; README points to the simulation notes for the earlier CPU times"), with HOME
empty and a copy of the locked limits beside the clone, started at 16:50 UTC on 2026-12-21 on the
eight cores of this machine, with nothing else of the project running. The runs of 566b394 and
d834b85, on the same circuits, printed the same figures and differed only in CPU time. Later commits
change documents, the reasons in the pending list and the run lengths of the `ring_sweep` block
deck, which CI does not run. A clean CI run of 14627d9 printed the same figures.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Power while converting, tt, worst of bottom, middle, top | at most 1.5 mW | 0.926 mW (top), 0.655 mW (middle), 0.407 mW (bottom) | CI run |
| Conversions out of order, 33 taps and 32 midpoints | 0 | 0 at tt, ss and ff | CI run |
| INL at the 32 midpoints after calibration | within 1.0 LSB | 0.308 LSB at tt, 0.571 at ss, 0.571 at ff | CI run |
| Fewest raw codes in a segment | at least 16 | 12 at tt, 7 at ss, 12 at ff (unmet); at ss one output code is missing, so the no-missing-codes row fails there | CI run |
| First conversion after a full-scale step | within 1 LSB | 0.615 LSB at tt, 0 at ss and ff | CI run |
| Ring start from reset, bottom, middle and top | 0 steps out of order | 0 at tt, ss and ff, in both configurations | CI run |
| Decode errors over one ring period, both ends (project row) | 0 | 0 at tt, ss, ff and at ff with -40 C (project row alignment_cold) | CI run |
| Path offset, VIN against taps 1, 16 and 31, from the held voltages (project row) | within 0.25 LSB | -0.072 LSB at tt, -0.064 at ss, -0.031 at ff | CI run |
| Terminal pairs, every device, ff (project row) | at most 1.95 V | 2.40 V (unmet), on the fall step; 2.20 V on the rise step and 2.22 V on the tap 31 to 32 change | CI run |
| Raw span, 0.75 to 1.35 V | | 418 raw codes at tt, 364 at ss, 435 at ff | CI run |
| Raw INL and DNL before calibration | | 2.1 and 0.65 LSB at tt, 10.8 and 3.1 at ss, 5.9 and 0.94 at ff | CI run |
| Ring period at the bottom and top of the range | | 8.81 and 2.14 ns at tt, 28.57 and 2.86 ns at ss, 4.18 and 1.66 ns at ff, 8.94 and 1.83 ns at ff with -40 C | CI run, alignment bench |
| Counter gate after the latch decision, top | (design aim one step) | 0.27 steps at tt, 0.27 at ss, 0.26 at ff, 0.22 at ff with -40 C | CI run, alignment bench |
| Step spread of the 16 phase steps, worst of three inputs | | 30.3% at tt, 66.3% at ss, 27.9% at ff | CI run, ring bench |
| Ring core area | | 7,603 um2 (147.3 by 51.6 um) | CI run, ring configuration |

The CI run of f9c385a failed `function` (16 conversions) and `inl`
(29 LSB) at ss, because the floating-node search took a selected tap switch's gate as driven and
started it unboosted; that is mended (doc/failures/bus_start_state.rst). The first drawn core
carries 21 to 25 fF of wiring on each phase, most of it coupling between its phase tracks, so it
runs 2.3 to 2.8 times slower than its schematic and the segments fall short of 16 codes
(doc/ring_core.rst, doc/failures/ring_track_coupling.rst). The compact drawing holds 18.2 to 21.7
codes in the segments checked at tt and ff (12.0 at the bottom at ss), but costs about twice the
CPU a conversion, which CI cannot carry yet (doc/simulation.rst). The INL meets its limit at every
corner even so. The path offset is taken from the held voltages, because a raw code is worth about
0.6 LSB with the drawn core. The ring configuration stays open because its ring bench loads the
drawn core with the fine quantizer and counters, which are not drawn.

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

The first command builds the netlists, the logic model and the ring core's layout and runs the tests; the second converts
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

A target that runs several benches runs every one of them, even after one misses a row, and fails
at the end with the list of runs that did not pass.

## Simulation time

Each conversion is one ngspice transient of the whole converter (1,144 devices, the drawn ring core
among them) from the end of the previous count through the whole track, the count and the capture
(101 ns), with the logic in d_cosim (doc/simulation.rst). The largest step is 40 ps at tt and ss
and 30 ps at ff, chosen on the landed drawing by the earlier rule, under which no code moved by
more than one raw code from a 5 ps run. The check on continuous counts (`make convergence`) was run
at every corner on the compact drawing only. The `terminals` bench keeps 10 ps and the `alignment`
bench 20 ps. In the CI run named under Results one conversion took 76.0 s of CPU at tt, 65.6 s at
ss and 97.6 s at ff, with eight or more simulations sharing the eight cores, against a budget of
60 s at tt, so the budget is not met. Three CI runs of the same circuits gave 57.0 to 118 s at tt
(doc/simulation.rst, section Cost).

All benches of a run share the cores through lock-file slots in `build/ngspice_slots`, one ngspice
process a slot. CI converts the 33 taps, the 32 midpoints and three VIN-path points at every corner,
six step conversions a corner, three power conversions at tt, three terminal-check conversions at
ff, the alignment sweep at every corner and at ff with -40 C, and the ring bench, and it runs the
drawn core's configuration at the same time. The CI run named under Results took 3,560 s
(59 minutes), 40 s inside the 60-minute bound of this project and nearly twice the specification's
30-minute aim. The same circuits took 2,173 to 5,518 s in other runs, among them 2,446 and 4,574 s
in two clean runs of 67e8060, which changes documents only, so the bound is not held, and the
pending list carries it (conversion_cpu). Each conversion runs two operating points before its
transient, to find the floating nodes (doc/simulation.rst).

A ring at full speed costs about twice as much a conversion. The compact drawing, with the steps
that the continuous check allows on it (80 ps at tt and ss, 20 ps at ff), cost 133 to 209 s at tt,
103 to 190 s at ss and 284 to 352 s at ff under CI load, and a clean `.ci/run` with it (commit
a4bf7c6) was stopped after 27 minutes with 48 conversions done, on course for about 130 minutes.
That is why it is not landed.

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

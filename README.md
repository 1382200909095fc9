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
   1 kOhm   | 2 bootstrap |         | 8 delay cells, |      |      +----------------+         |
            | switches,   |         | LVT tail,      |      |      +----------------+  counts |
  vrefp --->| shifted hold|         | adaptive reset |      +----->| ripple counter |------+  |
  vrefn -+  +-------------+         +----------------+  ph1, ph2   +----------------+      |  |
         |        ^ cal_bus                ^ rst/rstb                   ^ cnt_en, cnt_clr   v  v
         |  +-------------+         +----------------------------------------------+   +--------+
         +->| reference   |<--cal---| clock driver (track, bottom plate, reset,      |<--| logic  |
            | string, 33  |         | release delay, PHIBUF and its replica)        |   | (RTL)  |
            | tap switches|<-sel----+----------------------------------------------+   +--------+
            +-------------+                                           phis_req, count_enable, count_clear
```

## Results

Figures come from the transistor-level schematic (estimated wire loads, no layout yet) unless a row
says otherwise. The run that made each figure is named beside it.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Power while converting, tt, worst of bottom, middle, top | at most 1.5 mW | 0.94 mW (top), 0.59 mW (middle), 0.28 mW (bottom) | CI run on a clean clone, schematic |
| First conversion after a full-scale step | within 1 LSB | 0 LSB at tt, ss and ff | CI run on a clean clone (`.ci/run`), schematic |
| Raw span, 0.75 to 1.35 V, tt | | 60 to 845 raw codes (3.1 raw codes a LSB) | same step run |
| Ring start from reset, bottom, middle and top | 0 steps out of order | 0 at tt and ff; no figure at ss | `ring` bench in a CI run on a clean clone (ring bench alone) |
| Spread of the 16 step times | (not a limit) | 27 to 53% at tt, 29 to 43% at ff | same ring run |
| Decode errors over one ring period, both ends, tt | 0 (project row) | 0 | `signoff sim ... alignment --corner tt` |
| Tail gate shift s | | 0.21 to 0.22 V | `input_linearity` block deck |
| Conversions out of order, 33 taps and 32 midpoints, tt | 0 | 0 | CI run on a clean clone, schematic |
| INL at the 32 midpoints after calibration, tt | within 1.0 LSB (extracted core) | 1.65 LSB, unmet: midpoints read low against the calibration path | same CI run |
| Fewest raw codes in a segment | at least 16 (extracted core) | 17 at tt, 23 at ff, 5 at ss (unmet) | same CI run (taps only at ss and ff) |
| Raw INL and DNL before calibration, tt | | 6.5 LSB and 2.5 LSB | same CI run |


The figures that are not met, and every part of the specification that is not built yet, are listed
in `signoff/pending`, which CI prints.

## Set up and run

The project needs the machine's EDA tools (ngspice 45, xschem, Icarus Verilog, GNU make, Python 3)
and the SKY130 kit under `$PDK_ROOT`, plus the sign-off command `signoff`, which is a tool the
project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; an
`SIGNOFF OPEN` run has items on the pending list.

```
python3 -m pip install -r requirements.txt && make test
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
| `make signoff` | the whole sign-off run |
| `make blocks` | the ring core's frequency sweep at tt and ss |
| `make mc`, `make core`, `make model` | not built yet; they fail with a pointer to `signoff/pending` |

## Simulation time

Each conversion is one ngspice transient of the whole converter (about 1,060 MOSFETs), started
from a solved operating point near the end of track, at a largest step of 20 ps with the KLU solver.
A convergence check repeats the fastest conversion at 10 ps at every corner. One conversion takes
about 100 to 116 s on a quiet core. All benches of a run share the
cores through lock-file slots in `build/ngspice_slots`, one ngspice process a slot.

The whole `.ci/run` converts about 153 times (65 at tt and the 33 taps at ss and at ff, each set with
one step check at 10 ps, four step conversions at each corner and three power conversions at tt).
On 8 cores it took 2079 s (35 minutes), just over the 30-minute aim, with 94.7 s of wall time a
conversion at tt. The midpoints at ss and ff (`make corners`) and the alignment sweep
(`make alignment`) run outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a block, with symbols for the blocks placed inside others |
| `spice/` | `elkvco_core.spice`, the hand-written analog top |
| `rtl/` | sequencer, decode and the d_cosim wrapper, in SystemVerilog |
| `benches/` | sign-off benches; `benches/blocks/` holds the design-time block benches |
| `elkvco/` | the measurements (decode, calibration table, INL, segments, step error, ring events) and the conversion runner |
| `tests/` | tests of the measurements and the decode |
| `doc/` | design notes, the review table and notes on design failures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

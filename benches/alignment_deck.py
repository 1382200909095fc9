from dataclasses import dataclass

from elkvco.bench import RAW_BITS, bus, vector, wrap

CLOCK_NS = 20
COUNT_NS = 80
# The first conversion only has to close and reopen the counter gate once, so its clock runs fast
# to save simulated time; the judged second conversion runs on the real clock.
FIRST_CLOCK_NS = 6
SOURCE_OHMS = 1000
HOLD_FARADS = 1.5e-12
LATCHES = 8

# first release after the transient starts, past the spike of the uic start
RELEASE_NS = 4.0
# Largest simulator step. The skew times latch decisions against the counter gate, so this bench
# keeps 20 ps, which moved no code at any corner in the convergence check (doc/simulation.rst).
STEP_PS = 20
# The period is timed over up to this many ph1 rises, starting this long after the second release.
# A slow ring (the bottom of the range at ss) fits fewer into the count, so the rises that are found
# are used, and two are enough.
PERIOD_RISES = 3
PERIOD_START_NS = 5.0


@dataclass
class Conversion:
    """Two conversions of one tail gate voltage; the second count period is longer by stretch_ns."""
    name: str
    gate: float
    stretch_ns: float = 0.0

    @property
    def second_release_ns(self):
        return RELEASE_NS + FIRST_CLOCK_NS * 5

    @property
    def sample_ns(self):
        """The second count end, where PHIBUF rises."""
        return self.second_release_ns + COUNT_NS + self.stretch_ns

    @property
    def read_ns(self):
        return self.sample_ns + CLOCK_NS / 2 + 0.5

    @property
    def first_read_ns(self):
        return RELEASE_NS + FIRST_CLOCK_NS * 4.5 + 0.5


def phases():
    return bus("ph", 17)[1:]


def clock_edges(c):
    """CLK rises at each release and count edge of both conversions, then at the second count end."""
    rises = [(RELEASE_NS + FIRST_CLOCK_NS * m, FIRST_CLOCK_NS) for m in range(5)]
    rises += [(c.second_release_ns + CLOCK_NS * m, CLOCK_NS) for m in range(4)]
    rises.append((c.sample_ns, CLOCK_NS))
    points = ["0", "0"]
    for rise, period in rises:
        points += [f"{rise - 0.1:.4f}n", "0", f"{rise + 0.1:.4f}n", "{vdd}",
                   f"{rise + period / 2 - 0.1:.4f}n", "{vdd}", f"{rise + period / 2 + 0.1:.4f}n", "0"]
    return points


def blocks():
    """The blocks under test, their loads and the wire estimates of elkvco_core."""
    return f"""* BLOCKS UNDER TEST
xclk phis_req count_enable count_clear cal trk_vin trk_cal bp rst rstb phibuf cnt_en cnt_clr vdd 0 clock_driver
xring vg rst rstb {' '.join(phases())} vdd 0 ring_core
xfq {wrap(phases() + ['phibuf'] + bus('fq', LATCHES) + ['vdd', '0'])} fine_quantizer
xcnt {wrap(['ph1', 'ph2', 'cnt_en', 'cnt_clr'] + bus('ca', 7) + bus('cb', 7) + ['vdd', '0'])} ripple_counter
vcal cal 0 0

* SAMPLER LOAD ESTIMATES
cl_trk_vin trk_vin 0 40f
cl_trk_cal trk_cal 0 40f
cl_bp bp 0 100f

* WIRE ESTIMATES
cw_trkv trk_vin 0 10f
cw_trkc trk_cal 0 10f
cw_bp bp 0 10f
cw_rst rst 0 15f
cw_rstb rstb 0 15f
cw_phibuf phibuf 0 15f
cw_en cnt_en 0 5f
cw_clr cnt_clr 0 10f"""


def surroundings(c, header, netlist):
    return f""".include {header}
.include {netlist}

* SUPPLY
vdd vdd 0 {{vdd}}

* TAIL GATE THROUGH THE SOURCE RESISTANCE, HELD BY A HOLD-SIZE CAPACITOR
vgate gate_source 0 {c.gate:.4f}
rgate gate_source vg {SOURCE_OHMS}
cgate vg 0 {HOLD_FARADS:.3g}"""


def operating_point_deck(c, header, netlist):
    """The logic's three controls held at their reset levels, so the ring sits in reset and the counters clear."""
    return f"""alignment operating point {c.name}
{surroundings(c, header, netlist)}
vphis phis_req 0 {{vdd}}
venable count_enable 0 {{vdd}}
vclear count_clear 0 {{vdd}}
{blocks()}
.control
set num_threads=1
set width=1000
op
print all > op.txt
.endc
.end
"""


def period_rises(period_from):
    """One measurement for each ph1 rise of the period run; a rise that is not found stays at -1."""
    lines = []
    for k in range(1, PERIOD_RISES + 2):
        lines += [f"let rise{k} = -1",
                  f"meas tran rise{k} when v(ph1)=v(ph2) rise={k} td={period_from:.3f}n",
                  f'echo "result_rise{k} = $&rise{k}"']
    return lines


def transient_deck(c, header, netlist, initial):
    """Both conversions from the operating point, with the logic in d_cosim."""
    analog_in = ["clk", "rst_n"] + bus("fq", LATCHES) + bus("ca", 7) + bus("cb", 7)
    digital_in = [f"{n}_d" for n in analog_in]
    to_logic = list(reversed(digital_in))
    from_logic = (["raw_valid_d"] + [f"raw{i}_d" for i in reversed(range(RAW_BITS))]
                  + ["count_clear_d", "count_enable_d", "phis_req_d"])
    logic_out = ["phis_req", "count_enable", "count_clear"] + bus("raw", RAW_BITS) + ["raw_valid"]
    dac_in = [f"{n}_d" for n in logic_out]
    # A .ic on a node that a dac_bridge drives makes ngspice abort the transient (out of memory),
    # and the kit devices' internal nodes take none, so both are left out.
    ic_lines = "\n".join(f".ic v({node})={value:.8g}" for node, value in initial.items()
                         if node not in logic_out and "#" not in node)

    period_from = c.second_release_ns + PERIOD_START_NS
    window = c.sample_ns - 1.0
    stop_ns = c.read_ns + 0.1
    latches = []
    for k in range(1, LATCHES + 1):
        latches.append(f"let split = abs(v(xfq.x{k}.out_a) - v(xfq.x{k}.out_b)) / v(vdd)\n"
                       f"let decision = -1\n"
                       f"meas tran decision when split=0.5 rise=1 td={window:.3f}n\n"
                       f"echo \"result_decision{k} = $&decision\"")
    saves = (["vdd", "ph1", "ph2", "cnt_en", "raw_valid"] + bus("raw", RAW_BITS)
             + [f"xfq.x{k}.out_{side}" for k in range(1, LATCHES + 1) for side in "ab"])
    return f"""alignment {c.name}
{surroundings(c, header, netlist)}

* CLOCK AND RESET
vclk clk 0 pwl({wrap(clock_edges(c))})
vrst rst_n 0 pwl(0 0 0.4n 0 0.5n {{vdd}})

* LOGIC
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p
.model logic d_cosim simulation="ivlng" sim_args=["logic_model"] delay=10p
ain {wrap(vector(analog_in))}
+ {wrap(vector(digital_in))} to_logic
alogic {wrap(vector(to_logic))}
+ {wrap(vector(from_logic))} logic
aout {wrap(vector(dac_in))}
+ {wrap(vector(logic_out))} from_logic

{blocks()}
{ic_lines}
.options klu

.control
set num_threads=1
save {wrap(saves)}
tran {STEP_PS}p {stop_ns:.3f}n 0 {STEP_PS}p uic

* CODES OF BOTH CONVERSIONS
meas tran valid find v(raw_valid) at={c.read_ns:.3f}n
{chr(10).join(f'meas tran bit{i} find v(raw{i}) at={c.read_ns:.3f}n' for i in range(RAW_BITS))}
meas tran first_valid find v(raw_valid) at={c.first_read_ns:.3f}n
{chr(10).join(f'meas tran first{i} find v(raw{i}) at={c.first_read_ns:.3f}n' for i in range(RAW_BITS))}
echo "result_valid = $&valid"
{chr(10).join(f'echo "result_bit{i} = $&bit{i}"' for i in range(RAW_BITS))}
echo "result_first_valid = $&first_valid"
{chr(10).join(f'echo "result_first{i} = $&first{i}"' for i in range(RAW_BITS))}

* RING PERIOD IN THE SECOND COUNT
{chr(10).join(period_rises(period_from))}

* GATE AND LATCH DECISIONS AT THE SECOND COUNT END
let enable = v(cnt_en) / v(vdd)
let gate = -1
meas tran gate when enable=0.5 fall=1 td={window:.3f}n
echo "result_gate = $&gate"
{chr(10).join(latches)}
.endc
.end
"""

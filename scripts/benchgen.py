"""Shared parts of the generated macro benches: drivers, supply, loads, start states and checks."""

COLUMNS = ROWS = 16
PERIOD_NS = 20.0
EDGE_NS = 0.05
SETUP_NS = 5.0
SAMPLE_NS = 18.0
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUTS = ["clk", "ce", "we", "sleep"] + [f"a{b}" for b in range(4)] + [f"d{c}" for c in range(COLUMNS)]


def checkerboard(word):
    """Bit c of a word holds (word + c) mod 2, so neighbours differ in both directions."""
    return [(word + c) % 2 for c in range(COLUMNS)]


def inverse(bits):
    return [1 - bit for bit in bits]


class Waves:
    """Piecewise-linear input levels (0 or 1) with edges of EDGE_NS, changed at given times."""

    def __init__(self, names, high=()):
        self.events = {name: [(0.0, int(name in high))] for name in names}

    def set(self, name, time_ns, level):
        if self.events[name][-1][1] != level:
            self.events[name].append((time_ns, level))

    def source(self, name):
        points = []
        for time, level in self.events[name]:
            if time > 0:
                points.append(f"{time - EDGE_NS / 2:.4f}n {{{1 - level}*vdd}}")
            points.append(f"{time + EDGE_NS / 2 if time > 0 else 0:.4f}n {{{level}*vdd}}")
        return f"v{name}_src {name}_src 0 pwl(" + " ".join(points) + ")"


def drivers(waves):
    """Each input through a kit buffer, so the macro sees a real edge and source impedance."""
    lines = ["* inputs through kit buffers"]
    for name in waves.events:
        lines.append(waves.source(name))
        lines.append(f"xdrv_{name} {name} {name}_src vdd_io 0 sg13g2_buf_1")
    return lines


# KLU also finds the operating point of the whole macro asleep in about 60 s, where the sparse
# solver's gmin stepping took about 250 s of the wake run at ss_cold.
RELTOL = ["* The project's reltol of 1e-4 doubles the run time of these large transients for about 3% in a split.",
          "* At 1e-3 alone the step control stalled on vdd at the cold corners, and the looser absolute tolerances cure it.",
          "* The 1e12 ohm shunt on every node gives the nets that float in sleep and the dummy gates a path to ground,",
          "* which the step control needed, for at most a few nA of supply current over the whole macro.",
          ".option reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12",
          "* KLU takes about a fifth off the whole-macro transients.",
          ".option klu"]


def supply():
    """No decoupling capacitor: the kit's MIM model has 55 mOhm in series, which stalled the step control at ss_cold."""
    return RELTOL + [
        "* supply through its source impedance",
        "vsupply vdd_src 0 {vdd}",
        "xsupply_r vdd_src vdd Rparasitic r=2",
        "vio vdd_io 0 {vdd}",
    ]


def macro_instance(top):
    pins = " ".join(["clk ce we a0 a1 a2 a3"] + [f"d{c}" for c in range(COLUMNS)] + [f"q{c}" for c in range(COLUMNS)])
    return [f"xdut {pins} sleep ready vdd 0 {top}"]


def output_loads(timed=(15,)):
    """A kit flip-flop on each timed bit, elsewhere a kit delay cell, whose input pair is the flip-flop's D input (0.42 um each)."""
    lines = ["* read data loads"]
    for c in range(COLUMNS):
        if c in timed:
            lines.append(f"xcapture{c} qff{c} qffn{c} clk q{c} vdd_io vdd_io 0 sg13g2_dfrbp_1")
        else:
            lines.append(f"xload{c} qload{c} q{c} vdd_io 0 sg13g2_dlygate4sd1_1")
    return lines


def awake_state(top, words, outputs=None):
    """Start states of the latches of an awake, idle macro, and of every real cell from words[row]."""
    ic = {
        "xdut.xsleep.grant": 0, "xdut.xsleep.grant_n": 1, "xdut.xsleep.ready_q": 1, "xdut.xsleep.ready_qn": 0,
        "xdut.xsleep.act_q": 0, "xdut.xsleep.act_qn": 1, "xdut.xsleep.armed": 1, "xdut.xsleep.armed_n": 0,
        "xdut.xsleep.mx_s_n": 1, "xdut.xsleep.mx_a_n": 1, "xdut.vvdd": 1, "xdut.sae_n": 1, "xdut.rbl": 1,
    }
    for c in range(COLUMNS):
        level = outputs[c] if outputs else 0
        ic[f"xdut.xout{c}.data"] = level
        ic[f"xdut.xout{c}.data_n"] = 1 - level
        ic[f"xdut.bl{c}"] = 1
        ic[f"xdut.blb{c}"] = 1
        for row, bits in words.items():
            if real_cell(top, row, c):
                ic[storage_node(top, row, c)] = bits[c]
                ic[storage_node(top, row, c, "qb")] = 1 - bits[c]
    return ic_lines((node, f"{{{level}*vdd}}") for node, level in ic.items())


def asleep_state(top, words, floating):
    """Start states of a macro granted sleep, with VVDD clamped, the floating nodes at given volts and every real cell from words[row]."""
    ic = {
        "xdut.xsleep.grant": 1, "xdut.xsleep.grant_n": 0, "xdut.xsleep.ready_q": 0, "xdut.xsleep.ready_qn": 1,
        "xdut.xsleep.act_q": 0, "xdut.xsleep.act_qn": 1, "xdut.xsleep.armed": 0, "xdut.xsleep.armed_n": 1,
        "xdut.xsleep.mx_s_n": 0, "xdut.xsleep.mx_a_n": 1, "xdut.vvdd": 0,
    }
    for row, bits in words.items():
        for c in range(COLUMNS):
            if real_cell(top, row, c):
                ic[storage_node(top, row, c)] = bits[c]
                ic[storage_node(top, row, c, "qb")] = 1 - bits[c]
    lines = ic_lines((node, f"{{{level}*vdd}}") for node, level in ic.items())
    lines += ic_lines((f"xdut.{node}", volts) for node, volts in floating.items())

    # With nominal devices every sense amplifier would power up exactly balanced, and the step
    # control stalled there at the cold corners. latchb starts 1 mV above latch in place of the
    # mismatch that nominal devices lack.
    latches = {}
    for c in range(COLUMNS):
        latches[column_node(top, c, "xsense", "latch")] = 0
        latches[column_node(top, c, "xsense", "latchb")] = SENSE_START_V
    return lines + ic_lines(latches.items())


SENSE_START_V = 0.001


def real_cell(top, row, column):
    return top == "murrep" or row == ROWS - 1 or column == COLUMNS - 1


def drawn_column(top, column):
    return top == "murrep" or column == COLUMNS - 1


def column_node(top, column, instance, net):
    """A net inside a column. The drawn columns are simulated as their flat extraction, where
    the net xcell3/q of the schematic is named xcell3_q, and signoff does not rename probes
    that reach into a column through the macro top."""
    join = "_" if drawn_column(top, column) else "."
    return f"xdut.xcolumn{column}.{instance}{join}{net}"


def storage_node(top, row, column, side="q"):
    return column_node(top, column, f"xcell{row}", side)


def ic_lines(values):
    """.ic lines of six (node, value) pairs each, the value as it is written in the deck."""
    return [".ic " + " ".join(f"v({node})={value}" for node, value in chunk) for chunk in _chunks(list(values), 6)]


def timed_pwl(name, edges, start_high=False):
    """A PWL source whose edge times are expressions in ns, so that a .param can move them."""
    points = ["0 {vdd}" if start_high else "0 0"]
    for time, level in edges:
        points.append(f"{{({time}-{EDGE_NS / 2})*1e-9}} {{{1 - level}*vdd}}")
        points.append(f"{{({time}+{EDGE_NS / 2})*1e-9}} {{{level}*vdd}}")
    return f"v{name}_src {name}_src 0 pwl(" + " ".join(points) + ")"


def _chunks(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]
